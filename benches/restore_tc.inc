* restore_tc.inc  res_xhigh_po body TC put back before any analysis
* ngspice turns each res_xhigh_po body into a B-source and drops its tc1 and tc2. This block reads the
* netlist that is really simulated (listing e), and restore_tc.py returns tc1, tc2 and dtemp for the run's
* resistor corner and every body. With no body or no corner it returns a name that alter refuses,
* so the run ends in an error. signoff writes the deck as run.sp in the run folder.
* The kit states the body's TC about 25 C; a B-source takes its TC about 27 C whatever tnom is,
* so dtemp = 2 puts the reference at 25 C exactly (tools/restore_tc.py).
* ngspice lowercases .control lines except those of setcs, echo, shell and a few others, so setcs
* holds the script's path: a checkout path with capitals reaches python3 as it is. `make block`
* sets ROOT as a variable instead (lowercased by ngspice).
* The last body is read back and echoed; a value that did not take also ends the run.
.control
listing e > hb_listing.txt
if $?root
  set hb_restore = $root/tools/restore_tc.py
else
  setcs hb_restore = $ROOT/tools/restore_tc.py
end
set hb_tc = ( `python3 $hb_restore hb_listing.txt run.sp` )
set hb_tc1 = $hb_tc[1]
set hb_tc2 = $hb_tc[2]
set hb_dtemp = $hb_tc[3]
foreach hb_body $hb_tc[4-$#hb_tc]
  alter $hb_body tc1 = $hb_tc1
  alter $hb_body tc2 = $hb_tc2
  alter $hb_body dtemp = $hb_dtemp
end
let hb_bodies = $#hb_tc - 3
print hb_bodies

* read back
let hb_set1 = $hb_tc1
let hb_set2 = $hb_tc2
let hb_setd = $hb_dtemp
let hb_back1 = @{$hb_body}[tc1]
let hb_back2 = @{$hb_body}[tc2]
let hb_backd = @{$hb_body}[dtemp]
echo "restore_tc: tc1 $hb_tc1 tc2 $hb_tc2 dtemp $hb_dtemp; $hb_body reads back tc1 $&hb_back1 tc2 $&hb_back2 dtemp $&hb_backd"
if abs(hb_back1 - hb_set1) > 1e-6 * abs(hb_set1) | abs(hb_back2 - hb_set2) > 1e-6 * abs(hb_set2) | abs(hb_backd - hb_setd) > 1e-6 * abs(hb_setd)
  alter error_res_xhigh_po_tc_read_back tc1 = 0
end
.endc
