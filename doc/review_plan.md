# Design review: findings and the runs that cover them

The plan was reviewed twice before design work. The first review found R1 to R15 below; the second
found two more cases (S1, S2), whose short record is kept in doc/design_review.rst. This table names,
for each finding, the test or sign-off run that covers it and its state in the sign-off run named in
README.md, section 2. Every figure is from schematic simulation; nothing is drawn or extracted yet.

| id | finding, in short | covered by | state |
|---|---|---|---|
| R1 | Devices beyond the kit's L = 20.2 um bins stop ngspice. | Every bench runs at all three corners; no device exceeds L = 20 um (longer ones are stacks). No test yet lists each device's L and W against the bins. | Met by the runs; the bin-listing test is not written (pending row `bin_check`). |
| R2 | IP = UT·ln K/RP (substrate body), not n·UT·ln K/RP. | Block bench benches/blocks/hb_core_tc.sp prints IP·RP/UT at 0, 27 and 70 C. | Run at tt: 2.61 to 2.62 against ln 8 = 2.08 (failure F1 in docs/failures.md); RP set from the simulation. The model, which must use the simulated form, is not built. |
| R3 | The MN5-MN6 loop needs compensation. | stab bench, loop gain by two injections at VCD and VX, every corner (row stability); the operating point's outputs, IP and IC are printed and must reach half their design values. | Met: 67 to 72 degrees. |
| R4 | Final values must come from a reference run at the working point; stab must not land in the zero state. | startup and wake take finals from a separate reference run and reject a reference outside 85 to 125 nA; startup counts an unreleased injector as a miss; stab refuses an operating point with outputs under 50 nA; the planted fault `injector_never_released`. | Met; the planted never-released injector fails injector_release. |
| R5 | Wake must count rail settling and slewing, with the kick at its long corner. | wake bench at every corner. | Met: at most 24.7 us (ss_cold). |
| R6 | Short PD pulses and PD mid-kick must still give a full kick. | wake bench: long PD, 0.2, 1 and 5 us pulses, and PD again 4 us into a kick. | Met at every corner. |
| R7 | An injector that senses the rail it forces releases too early. | startup at ss_cold with the 1 ms ramp; the planted fault `sense_on_forced_rail`. | startup met. The fault is caught by startup, not by injector_release (listed miss, see signoff/pending). |
| R8 | The injector's pull-up must be cut in power-down. | pd bench at ff_hot (row ipd). | Met. The inj bench also prints the start-up cell's own current in power-down at every corner (0.019 nA at ff_hot). |
| R9 | Trim step s/B within (0.0333, 0.0387); legs sized for wake. | trimsweep at every corner (trim rows). | Met. The model's mismatch sigma of the 7-to-8 step is not built (pending). |
| R10 | Output devices at L = 20 um, W·L 20 to 40 um². | mismatch row at tt and ss_cold; wake row. | Met: sigma 1.48% (tt), 1.59% (ss_cold). |
| R11 | Logic left powered in PD leaks too much. | pd bench at ff_hot with trim codes 0000 and 1111; ipd_tolerance_shift. | Met. |
| R12 | An accuracy allocation, and a 27 C trim target with one offset. | trim bench (mean_trimmed) at every corner over 1.62/1.98 V and 0/27/70 C; target 98 nA. | Met on the schematic. |
| R13 | CI time: fold sweeps into one run. | Codes stepped in one transient, temperatures looped in one run; CI time in README. | Met. |
| R14 | A stuck injector shows only on VSS. | inj bench with the start-up cell on its own VDD and VSS; the larger pin is the figure. | Met. |
| R15 | function_corners window 85 to 125 nA. | The row itself. | Met. |
| S1 | The CTAT branch wakes after the kick. | hb_pd precharges VCD and VBPC during the kick; wake bench at ss_cold. | Met: at most 24.7 us at ss_cold. |
| S2 | The wake bench could pass a circuit that never woke. | The wake bench reads finals from a separate reference run and counts an output outside 2% at the end of its window as the whole window; the planted fault `injector_blocked` (the macro does not wake after power-down) must fail wake. | Handled; the planted case fails wake (145 to 155 us at tt). |
