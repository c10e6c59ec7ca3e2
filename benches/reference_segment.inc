* ----------------------------------------------------------------------------
* reference_segment.inc  one unit of the core's RP and RC strings
* ----------------------------------------------------------------------------
* Its body TC is restored with the others, so V/I gives the unit's resistance
* at the run's own corner and temperature; measure.py reads IP and IC from the
* voltages on the strings with it. 20 mV lies between a unit's share of RP and
* of RC. Include it after the macro: a device placed before the macro takes a
* mismatch draw of its own first and moves every draw of the macro's devices,
* so a seed would no longer give the same sample.

vhb_rref  HB_RREF 0 dc 20m
xhb_rref  HB_RREF 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=73 mult=1 m=1
