* ----------------------------------------------------------------------------
* hopbias.spice  top cell: five leaves and rail wire loads
* ----------------------------------------------------------------------------
* Hand-written. Buses are spelled without brackets, which ngspice's vector
* syntax would take as an index: TRIM[3:0] is TRIM3..TRIM0, IOUT[7:0] is
* IOUT7..IOUT0. The leaves come from their xschem netlists (build/xschem).

.subckt hopbias VDD VSS PD TRIM3 TRIM2 TRIM1 TRIM0
+ IOUT7 IOUT6 IOUT5 IOUT4 IOUT3 IOUT2 IOUT1 IOUT0

* blocks
xcore  VDD VSS VBPP VBPC VBNP VCD                         hb_core
xstart VDD VSS PDB VBPP VBNP                              hb_start
xsum   VDD VSS PDD VBPP VBPC TRIM3 TRIM2 TRIM1 TRIM0 ISUM ICB hb_sum
xpd    VDD VSS PD PDB PDD VBPP VBPC VBNP VCD VBN VCN      hb_pd
xdist  VSS ISUM ICB VBN VCN
+      IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7    hb_dist

* estimated wire loads, M1/M2 runs between blocks at about 0.1 fF/um
cw_vbpp  VBPP VSS 30f    $ core to sum, pd, start: about 300 um
cw_vbpc  VBPC VSS 25f    $ core to sum, pd
cw_vbnp  VBNP VSS 10f    $ core to start, pd
cw_vcd   VCD  VSS 5f     $ core to pd
cw_isum  ISUM VSS 10f    $ sum to dist
cw_icb   ICB  VSS 10f    $ sum to dist
cw_vbn   VBN  VSS 40f    $ dist rail, eight sinks apart, and pd
cw_vcn   VCN  VSS 40f    $ dist rail and pd
cw_pdb   PDB  VSS 20f    $ pd to start
cw_pdd   PDD  VSS 20f    $ pd to sum
.ends hopbias
