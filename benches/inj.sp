* inj: start-up injector's own supply current once the core conducts
* ----------------------------------------------------------------------------
* The macro is wired as in spice/hopbias.spice, except that hb_start has its
* own VDD and VSS sources, so that an injector stuck on shows on either pin.
* The supply ramps from zero in 10 us; the pins are read after 350 us.

.include loads.inc
.include trim_code.inc

vdd   VDD  0 pwl(0 0 10u {vdd})
vdds  VDDS 0 pwl(0 0 10u {vdd})
vsss  VSSS 0 0
rpd   PD 0 10k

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

.control
save i(vdds) i(vsss) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 0.5u 400u
meas tran hb_vdd_pin avg i(vdds) from=350u to=400u
meas tran hb_vss_pin avg i(vsss) from=350u to=400u
let isum = i(vm0) + i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vm7)
meas tran hb_out avg isum from=350u to=400u
let hb_mean = hb_out / 8
echo "ivdd ivss imean" > inj.txt
echo "$&hb_vdd_pin $&hb_vss_pin $&hb_mean" >> inj.txt
.endc
