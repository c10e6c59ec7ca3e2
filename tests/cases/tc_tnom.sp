* tc_tnom: one restored body read at 0, 25, 27 and 70 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 abstol=1e-16
.include $ROOT/benches/restore_tc.inc
* 0.1 V keeps the body's voltage coefficient under 1e-6
xr1 top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
v1 top 0 0.1
.control
set num_threads=1
foreach hb_temp 0 25 27 70
  option temp=$hb_temp
  op
  let hb_r = (v(xr1.x0.t1) - v(xr1.x0.t2)) / -i(v1)
  echo "r_at_$hb_temp = $&hb_r"
end
.endc
.end
