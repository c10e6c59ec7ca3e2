* ----------------------------------------------------------------------------
* end_state.inc  every node within the rails after a transient
* ----------------------------------------------------------------------------
* Included inside a .control block right after each tran of a deck that saves
* every node (save all). hb_rails names the supply nodes, vdd unless the deck
* sets it. A node under VSS by more than 0.5 V or above twice the top rail (a
* res_xhigh_po false root sits at hundreds of volts or more) ends the run with
* an error, so no figure is read in that state (tools/end_state.py).
* Every raw file the project reads is ascii, so the filetype goes back to ascii.
set filetype=binary
write hb_end.raw
set filetype=ascii
if $?root
  set hb_endcheck = $root/tools/end_state.py
else
  setcs hb_endcheck = $ROOT/tools/end_state.py
end
if $?hb_rails
  set hb_end = ( `python3 $hb_endcheck hb_end.raw $hb_rails` )
else
  set hb_end = ( `python3 $hb_endcheck hb_end.raw vdd` )
end
echo "end state: nodes $hb_end[2] to $hb_end[3] V ($hb_end[4], $hb_end[5])"
let hb_end_ok = $hb_end[1]
if hb_end_ok < 1
  alter error_node_beyond_rails_at_end tc1 = 0
end
