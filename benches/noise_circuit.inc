* ----------------------------------------------------------------------------
* noise_circuit.inc  macro at its working point, output 0 as a voltage
* ----------------------------------------------------------------------------
* The circuit of the noise deck without its analyses; model/noise.py runs it
* alone first for the listing that names every res_xhigh_po body.

.include hopbias_bench.inc
.include trim_code.inc
.include nodeset.inc

* Sparse 1.3: with KLU, ngspice refuses .noise ("not (yet) supported")
.option sparse

* ac 1: the noise input; the body transfers set it back to 0
vdd  VDD 0 dc {vdd} ac 1
rpd  PD 0 10k

* Output 0 as a voltage, 1 V per A. A CCVS makes no noise and reads i(vm0),
* the current the load diode carries; v(IOUT0) times the diode's gm would
* add the load's own channel noise, which i(vm0) all but rejects.
hhb_out  HB_NOUT 0 vm0 1
