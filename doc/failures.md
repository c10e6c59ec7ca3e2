# Design failures

Each entry is a failure met while building the macro, with its cause and the fix. Figures come
from schematic simulation in ngspice 45 with the kit's models unless an entry says otherwise.

## 1. Leaves and tools

| # | block | failure | cause | fix |
|---|---|---|---|---|
| F1 | hb_core | IP came out at 31.6 nA, not 25 nA, with RP = 2.15 Mohm; IP·RP/UT read 2.63 against ln 8 = 2.08 (block bench hb_core_tc, tt). | MN2 works at a VDS of 0.86 V against MN1's 0.46 V; in the kit's models its current depends on drain voltage (DIBL), so the weak-inversion law IP = UT·ln K/RP does not hold exactly. | RP raised to five units (2.69 Mohm); IP = 25.1 nA. The model takes IP·RP/UT from the simulation, not ln K. |
| F2 | hb_start, hb_pd | nfet_01v8 and pfet_01v8 at W = 0.42 um, L = 20 um stop ngspice at the ss corner ("Pclm is not positive"). | That model bin gives a negative Pclm at the slow corner. | W = 0.5 um for every L = 20 um device. |
| F3 | hb_start | A Schmitt trigger's inner node was pumped to 4.6 V, above VDD, and gave false pin currents. | Gate coupling when SB rose, with no discharge path at gmin = 1e-15 S. | The Schmitt trigger was replaced by hysteresis from a second sense copy switched in on release. |
| F4 | hb_start | Power-down current of 0.3 to 0.7 nA at tt from the start-up cell alone. | Gate tunnelling of about 0.2 to 0.3 nA/um² at 1.8 V in the kit's models, on long inverters with VDD across their oxide. | Logic and switch devices at W = 0.42 um, L = 1 um; 2.6 pA at tt, 14 pA at ff and 70 C. |
| F5 | tools | Two ngspice runs in one folder overwrote each other's listing, and one run restored the TC of only 5 of 63 resistor bodies without failing. | The restore reads the listing from the run folder, shared by two runs. | One folder per run, as signoff does; the benches print the count of restored bodies (hb_bodies). |
| F6 | hb_pd | The Schmitt trigger of the wake one-shot drew 6 to 20 uA while its timing node ramped. | Minimum-size input and L = 1 um feedback devices conducted through the slow ramp. | Input and feedback devices at W = 0.42 um, L = 4 um: about 1 uA on average over the kick. |
| F7 | hb_pd | The kick ended before VBPC had moved. | A kick-time sink of about one IC could not pull VBPC down 0.86 V within 8 us. | A stronger sink (six times 50 nA) balanced by kick-switched extra VBPC diode units. |
| F8 | hb_pd | VCD rose too slowly during the kick. | A precharge of twice IP could not lift VCD in time. | About six times IP. |
| F9 | hb_pd | Kick copies at L = 1 um carried about 2.5 times the current per square of the L = 4 um diodes they mirror. | Short-channel and narrow-width effects. | Each short copy sized from a simulated ratio, within 4% over tt, ss and ff. |
| F10 | benches | Control-language values measured in one analysis were gone after the next (pd bench). | ngspice keeps `meas` results in the plot of their analysis. | Each result is moved into a shell variable before the next analysis. |
| F11 | benches | One supply ramp (tt, 70 C, 1.98 V) jumped in a single time step to a false state with VX at -0.9 V and VBPC at -0.2 V, and stayed there: every output read 7 uA. | The trapezoidal rule accepted a non-physical Newton solution on the ramp; a 0.05 us step limit or Gear integration both give the right 104.6 nA. | `.option method=gear` in benches/loads.inc, which every bench includes. |
| F12 | benches | trimsweep read a largest step of 3.04% at ss_cold, against 2.84% from one operating point per code. | With 40 us per code, the stacked PTAT devices of the smallest legs had not settled after their switch closed. | 100 us per code; 2.83% at ss_cold. |
| F13 | benches | The start-up ramp at ff_hot ran over 8 minutes, and VBPP read 0.71 V at zero supply. | With `uic`, ngspice started the nodes at their .nodeset values instead of zero. | The ramp runs start from the operating point at zero supply, where every node is at zero. |
| F14 | hb_sum | W = 0.42 um legs carried about ten times their W/L share against the W = 4 um core diodes, and the ratio fell 42% from 0 to 70 C. | Narrow-width model bin. | Legs at W = 0.6 um and L = 8 to 20 um only, where current scales as 1/L within 0.1%. |
| F15 | hb_sum | Identical-unit PTAT legs put 1500 to 2040 um² of gate on VBPP (2.9 pF, a 6.6 us rail). | A PTAT unit of 0.29 nA needs a four-device stack in every one of 43 units. | Four-unit single devices plus two calibrated stacks for legs 0 and 1: 156 um², 0.67 pF, 1.5 us. |
| F16 | hb_sum | Series pfet stacks did not add up as one long device (two L = 14.7 um in series carried 0.59 of one, four carried 0.335). | Drain-voltage and body effects along the stack. | Stack lengths set in simulation (L = 19.7 and 17.4 um). |
| F17 | hb_sum | The base leg's switch dropped 0.23 to 0.27 V. | Its body at VDD raised its threshold to 1.12 V. | Each switch's body on its own source: 70 mV at tt, 150 mV at ss. |
| F18 | hb_dist | A W = 2 um output over a W = 1 um master gave a ratio of 2.24 (ff) to 2.48 (ss), beyond the trim range at ss. | W = 1 and 2 um fall in different model bins. | Each output is two W = 1 um, L = 20 um devices: ratio 2.000 at every corner. |
| F19 | hb_dist | VBN read 1871 V in the first netlist. | ICB did not reach the VCN stack and VBN was not tied to ISUM: an xschem cell cannot put two ports on one net without a device. | Kit metal resistors (res_generic_m1) tie VBN to ISUM and VCN to ICB. |
| F20 | hb_pd | The wake chain is still moving when the kick ends at tt in the block bench (VBN 0.39 V against 0.63 V). | Each step waits for the one before: VBPP, then VCD, then VBPC, and only then the VBN copies deliver. | Not changed in this cut: the whole-circuit wake bench reads at most 24.7 us at every corner, within the 50 us row. |
