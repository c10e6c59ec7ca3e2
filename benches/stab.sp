* stab: loop gains of the CTAT loop, the master loop and the beta-multiplier
* ----------------------------------------------------------------------------
* The operating point is set with .nodeset and written whole (hb_state.raw);
* measure.py refuses it when a node lies beyond a rail or the core's currents,
* read from the voltages on RP and RC, or the outputs fall under half their
* design values. Each loop is opened by injecting an AC current at one of its
* two nodes and then at the other; for a unilateral two-node loop the product
* of the two transfers is the loop gain, so no node is broken.
*   CTAT loop: VCD (VGS device's drain, follower's gate) and VX (RC's top)
*   master loop: NM (master's drain, cascode's source) and VBN (master's gate,
*   tied to ISUM, the cascode's drain)
*   beta-multiplier: VBNP (nfet gates) and VBPP (pfet mirror gates)

.include hopbias_bench.inc
.include trim_code.inc
.include nodeset.inc

vdd  VDD 0 dc {vdd}
rpd  PD 0 10k

iinj_vcd  0 xtop.vcd       dc 0 ac 0
iinj_vx   0 xtop.xcore.vx  dc 0 ac 0
iinj_nm   0 xtop.xdist.nm  dc 0 ac 0
iinj_vbn  0 xtop.vbn       dc 0 ac 0
iinj_vbnp 0 xtop.vbnp      dc 0 ac 0
iinj_vbpp 0 xtop.vbpp      dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* working point
op
write hb_state.raw
print v(xtop.vbpp) v(xtop.vbpc) v(xtop.vbnp) v(xtop.vcd) v(xtop.xcore.vx) v(xtop.xcore.sp) v(xtop.vbn)

* CTAT loop
alter @iinj_vcd[acmag] = 1
ac dec 20 1 1e8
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

* beta-multiplier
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

* master loop
alter @iinj_vbpp[acmag] = 0
alter @iinj_nm[acmag] = 1
ac dec 20 1 1e8
alter @iinj_nm[acmag] = 0
alter @iinj_vbn[acmag] = 1
ac dec 20 1 1e8
let h_fwd = ac5.v(xtop.vbn) / ac5.v(xtop.xdist.nm)
let h_back = v(xtop.xdist.nm) / v(xtop.vbn)
let re_fwd = real(h_fwd)
let im_fwd = imag(h_fwd)
let re_back = real(h_back)
let im_back = imag(h_back)
wrdata loop_master.txt re_fwd im_fwd re_back im_back
.endc
