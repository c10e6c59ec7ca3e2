* noise: output 0's current noise at the working point, from .noise
* ----------------------------------------------------------------------------
* Run by model/noise.py, which adds after this body one current source
* across each res_xhigh_po body (dc 0, ac 0), a .save of each body's current,
* and a second .control block that runs one AC transfer a body. ngspice
* gives these bodies no thermal noise (B-sources), so .noise holds the MOS
* devices and the resistor heads only; the bodies' 4kT/R is added by hand.
*   hb_state.raw       working point, all nodes and the bodies' currents
*   noise_spectrum.txt output density 1 Hz to 10 MHz, A^2/Hz (sqrnoise)
*   noise_band.raw     every generator integrated over the model's band

.include noise_circuit.inc

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
set sqrnoise

* working point
op
write hb_state.raw

* density at 20 points a decade
noise v(hb_nout) vdd dec 20 1 10meg
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

* each generator over the band 10 Hz to 100 kHz (model/noise.py, BAND_HZ)
noise v(hb_nout) vdd dec 20 10 100k 1
setplot noise4
write noise_band.raw
.endc
