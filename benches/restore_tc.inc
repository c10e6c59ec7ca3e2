* restore_tc.inc  res_xhigh_po body TC put back before any analysis
* ngspice turns each res_xhigh_po body into a B-source and drops its tc1 and tc2. This block reads the
* netlist that is really simulated (listing e), and restore_tc.py returns tc1, tc2 for the run's
* resistor corner and every body. With no body or no corner it returns a name that alter refuses,
* so the run ends in an error. signoff writes the deck as run.sp in the run folder.
* The last body is read back and echoed; a value that did not take also ends the run.
.control
listing e > hb_listing.txt
set hb_tc = ( `python3 $ROOT/tools/restore_tc.py hb_listing.txt run.sp` )
set hb_tc1 = $hb_tc[1]
set hb_tc2 = $hb_tc[2]
foreach hb_body $hb_tc[3-$#hb_tc]
  alter $hb_body tc1 = $hb_tc1
  alter $hb_body tc2 = $hb_tc2
end
let hb_bodies = $#hb_tc - 2
print hb_bodies

* read back
let hb_set1 = $hb_tc1
let hb_set2 = $hb_tc2
let hb_back1 = @{$hb_body}[tc1]
let hb_back2 = @{$hb_body}[tc2]
echo "restore_tc: tc1 $hb_tc1 tc2 $hb_tc2; $hb_body reads back tc1 $&hb_back1 tc2 $&hb_back2"
if abs(hb_back1 - hb_set1) > 1e-6 * abs(hb_set1) | abs(hb_back2 - hb_set2) > 1e-6 * abs(hb_set2)
  alter error_res_xhigh_po_tc_read_back tc1 = 0
end
.endc
