* ----------------------------------------------------------------------------
* hopbias_bench.inc  macro under test, output loads, reference segment
* ----------------------------------------------------------------------------

.include ../spice/hopbias.spice
.include loads.inc

xtop VDD 0 PD TRIM3 TRIM2 TRIM1 TRIM0
+    IOUT7 IOUT6 IOUT5 IOUT4 IOUT3 IOUT2 IOUT1 IOUT0 hopbias

.include reference_segment.inc
