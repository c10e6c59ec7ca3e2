* inj: start-up injector's own supply current once the core conducts
* ----------------------------------------------------------------------------
* The macro is wired as in spice/hopbias.spice, except that hb_start has its
* own VDD and VSS sources, so that an injector stuck on shows on either pin;
* tests/test_inj_top.py holds the two to the same instances, nets and loads.
* The supply ramps from zero in 10 us; the pins are read after 350 us, and
* with them the voltages on RP and RC and the reference segment, from which
* measure.py reads the core's currents. A second run in power-down prints the
* cell's own share of the PD current.

.include loads.inc
.include trim_code.inc

vdd   VDD  0 pwl(0 0 10u {vdd})
vdds  VDDS 0 pwl(0 0 10u {vdd})
vsss  VSSS 0 0
vpd   PDS 0 0
rpd   PDS PD 10k

* macro, hb_start apart
xcore  VDD 0 VBPP VBPC VBNP VCD                               hb_core
xstart VDDS VSSS PDB VBPP VBNP                                hb_start
xsum   VDD 0 PDD VBPP VBPC TRIM3 TRIM2 TRIM1 TRIM0 ISUM ICB   hb_sum
xpd    VDD 0 PD PDB PDD VBPP VBPC VBNP VCD VBN VCN            hb_pd
xdist  0 ISUM ICB VBN VCN
+      IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7        hb_dist

* wire loads as in the top
cw_vbpp  VBPP 0 30f
cw_vbpc  VBPC 0 25f
cw_vbnp  VBNP 0 10f
cw_vcd   VCD  0 5f
cw_isum  ISUM 0 10f
cw_icb   ICB  0 10f
cw_vbn   VBN  0 40f
cw_vcn   VCN  0 40f
cw_pdb   PDB  0 20f
cw_pdd   PDD  0 20f

.include reference_segment.inc

.control
save all v(vdd) i(vdds) i(vsss) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
save v(xcore.sp) v(xcore.vx) v(hb_rref) i(vhb_rref)
tran 0.5u 400u
.include end_state.inc
meas tran hb_vdd_pin avg i(vdds) from=350u to=400u
meas tran hb_vss_pin avg i(vsss) from=350u to=400u
let isum = i(vm0) + i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vm7)
meas tran hb_out avg isum from=350u to=400u
let hb_mean = hb_out / 8
meas tran hb_vsp avg v(xcore.sp) from=350u to=400u
meas tran hb_vvx avg v(xcore.vx) from=350u to=400u
meas tran hb_vref avg v(hb_rref) from=350u to=400u
meas tran hb_iref avg i(vhb_rref) from=350u to=400u
echo "ivdd ivss imean vsp vvx vref iref" > inj.txt
echo "$&hb_vdd_pin $&hb_vss_pin $&hb_mean $&hb_vsp $&hb_vvx $&hb_vref $&hb_iref" >> inj.txt

* the start-up cell's own share in power-down, printed only (review R8)
let hb_vdd = v(vdd)[length(v(vdd)) - 1]
set hb_supply = "$&hb_vdd"
alter vpd dc = $hb_supply
tran 1u 300u
.include end_state.inc
meas tran hb_pd_vdd avg i(vdds) from=200u to=300u
meas tran hb_pd_vss avg i(vsss) from=200u to=300u
let hb_pins = vector(2)
let hb_pins[0] = abs(hb_pd_vdd)
let hb_pins[1] = abs(hb_pd_vss)
let istart_pd_na = 1e9 * vecmax(hb_pins)
print istart_pd_na
.endc
