* tc_body: one res_xhigh_po body at 1 V, read at 0, 27 and 70 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 abstol=1e-16
xr1 top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
v1 top 0 1
.control
set num_threads=1
listing e > hb_listing.txt
set hb_tc = ( `python3 $ROOT/tools/restore_tc.py hb_listing.txt tt` )
set hb_tc1 = $hb_tc[1]
set hb_tc2 = $hb_tc[2]
foreach hb_body $hb_tc[3-$#hb_tc]
  alter $hb_body tc1 = $hb_tc1
  alter $hb_body tc2 = $hb_tc2
end
foreach hb_temp 0 27 70
  option temp=$hb_temp
  op
  let i_body = -i(v1)
  echo "i_at_$hb_temp = $&i_body"
end
.endc
.end
