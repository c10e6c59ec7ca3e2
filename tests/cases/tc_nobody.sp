* tc_nobody: a deck with no res_xhigh_po, whose restore must fail
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
r1 top 0 1meg
v1 top 0 1
.control
listing e > hb_listing.txt
set hb_tc = ( `python3 $ROOT/tools/restore_tc.py hb_listing.txt tt` )
set hb_tc1 = $hb_tc[1]
set hb_tc2 = $hb_tc[2]
foreach hb_body $hb_tc[3-$#hb_tc]
  alter $hb_body tc1 = $hb_tc1
  alter $hb_body tc2 = $hb_tc2
end
op
.endc
.end
