* tc_readback: two res_xhigh_po segments restored by the benches' own block
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 abstol=1e-16
.include $ROOT/benches/restore_tc.inc
xr1 top mid 0 sky130_fd_pr__res_xhigh_po_0p35 l=73
xr2 mid 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=73
v1 top 0 0.1
.control
set num_threads=1
op
let i_string = -i(v1)
echo "i_string = $&i_string"
.endc
.end
