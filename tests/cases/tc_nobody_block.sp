* tc_nobody_block: no body, so the restore block ends the run
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/restore_tc.inc
r1 top 0 1meg
v1 top 0 1
.control
op
.endc
.end
