* stab: loop gains of the CTAT follower loop and the beta-multiplier
* ----------------------------------------------------------------------------
* The operating point is set with .nodeset and checked: the outputs and the
* core's PTAT and CTAT currents (its VBPP and VBPC diodes, read on the
* schematic's devices) must carry at least half their design currents. Each
* loop is opened by injecting an AC current at one of its two nodes and then
* at the other; for a unilateral two-node loop the product of the two
* transfers is the loop gain, so no node is broken.
*   CTAT loop: VCD (MN5 drain, MN6 gate) and VX (MN6 source, MN5 gate, RC top)
*   beta-multiplier: VBNP (MN1/MN2 gates) and VBPP (MP1/MP2 gates)

.include hopbias_bench.inc
.include trim_code.inc
.include nodeset.inc

vdd  VDD 0 dc {vdd}
rpd  PD 0 10k

iinj_vcd  0 xtop.vcd       dc 0 ac 0
iinj_vx   0 xtop.xcore.vx  dc 0 ac 0
iinj_vbnp 0 xtop.vbnp      dc 0 ac 0
iinj_vbpp 0 xtop.vbpp      dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let hb_iout = (i(vm0) + i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vm7)) / 8
let iout_na = 1e9 * hb_iout
let hb_ip = abs(@m.xtop.xcore.xmp2_1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtop.xcore.xmp2_2.msky130_fd_pr__pfet_01v8[id])
let hb_ip = hb_ip + abs(@m.xtop.xcore.xmp2_3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtop.xcore.xmp2_4.msky130_fd_pr__pfet_01v8[id])
let hb_ic = abs(@m.xtop.xcore.xmp6_1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtop.xcore.xmp6_2.msky130_fd_pr__pfet_01v8[id])
let hb_ic = hb_ic + abs(@m.xtop.xcore.xmp6_3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtop.xcore.xmp6_4.msky130_fd_pr__pfet_01v8[id])
let hb_ic = hb_ic + abs(@m.xtop.xcore.xmp6_5.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtop.xcore.xmp6_6.msky130_fd_pr__pfet_01v8[id])
let ip_na = 1e9 * hb_ip
let ic_na = 1e9 * hb_ic
print iout_na ip_na ic_na v(xtop.vbpp) v(xtop.vbpc) v(xtop.vbnp) v(xtop.vcd) v(xtop.xcore.vx)
echo "iout ip ic" > op.txt
echo "$&hb_iout $&hb_ip $&hb_ic" >> op.txt

alter @iinj_vcd[acmag] = 1
ac dec 20 1 1e8
let hb_vcd_f = v(xtop.vcd)
let hb_vx_f = v(xtop.xcore.vx)
alter @iinj_vcd[acmag] = 0
alter @iinj_vx[acmag] = 1
ac dec 20 1 1e8
let h_fwd = ac1.v(xtop.xcore.vx) / ac1.v(xtop.vcd)
let h_back = v(xtop.vcd) / v(xtop.xcore.vx)
let re_fwd = real(h_fwd)
let im_fwd = imag(h_fwd)
let re_back = real(h_back)
let im_back = imag(h_back)
wrdata loop_ctat.txt re_fwd im_fwd re_back im_back

alter @iinj_vx[acmag] = 0
alter @iinj_vbnp[acmag] = 1
ac dec 20 1 1e8
alter @iinj_vbnp[acmag] = 0
alter @iinj_vbpp[acmag] = 1
ac dec 20 1 1e8
let h_fwd = ac3.v(xtop.vbpp) / ac3.v(xtop.vbnp)
let h_back = v(xtop.vbnp) / v(xtop.vbpp)
let re_fwd = real(h_fwd)
let im_fwd = imag(h_fwd)
let re_back = real(h_back)
let im_back = imag(h_back)
wrdata loop_beta.txt re_fwd im_fwd re_back im_back
.endc
