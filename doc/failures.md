# Design failures

Each entry is a failure met while building the macro, with its cause and the fix. Figures come
from schematic simulation in ngspice 45 with the kit's models unless an entry says otherwise.

## 1. Leaves and tools

| # | block | failure | cause | fix |
|---|---|---|---|---|
| F1 | hb_core | IP came out at 31.6 nA, not 25 nA, with RP = 2.15 Mohm; IP·RP/UT read 2.63 against ln 8 = 2.08 (block bench hb_core_tc, tt). | MN2 works at a VDS of 0.86 V against MN1's 0.46 V; in the kit's models its current depends on drain voltage (DIBL), so the weak-inversion law IP = UT·ln K/RP does not hold exactly. | RP raised to five units (2.69 Mohm); IP = 25.1 nA. The model takes IP·RP/UT from the simulation, not ln K. |
| F2 | hb_start, hb_pd | nfet_01v8 and pfet_01v8 at W = 0.42 um, L = 20 um stop ngspice at the ss corner ("Pclm is not positive"). | That model bin gives a negative Pclm at the slow corner. | W = 0.5 um for every L = 20 um device. |
| F3 | hb_start | A Schmitt trigger's inner node was pumped to 4.6 V, above VDD, and gave false pin currents. | Gate coupling when SB rose, with no discharge path at gmin = 1e-15 S. | The Schmitt trigger was replaced by hysteresis from a second sense copy switched in on release. |
| F4 | hb_start | Power-down current of 0.3 to 0.7 nA at tt from the start-up cell alone. | First put down as gate tunnelling, which is wrong: the kit's cards set igcmod = igbmod = 0, and a W 5 L 5 nfet with 1.8 V on its gate draws no gate current in ngspice (0 A in a one-off operating point at tt). The circuit that showed the current was not kept, so its cause was not recovered; a sense node left between the rails in power-down, driving the first inverter into a crowbar current, fits the fix. | MPPD holds the sense node at VDD in power-down; logic and switch devices at W = 0.42 um, L = 1 um; 2.6 pA at tt, 14 pA at ff and 70 C. |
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

## 2. Corners closed over the crossings, and the drawn blocks

| # | block | failure | cause | fix |
|---|---|---|---|---|
| F21 | hb_sum | With legs of W 0.6 um copying core diodes of W 4 um, the trimmed mean's box TC read 377 ppm/C at tt, and the untrimmed output ran from 68.5 nA (sf, res high) to 144 nA (fs, res low), beyond a 4-bit trim. | The legs and the diodes lay in different model bins: their ratio bent with temperature and moved -13% at sf and +15% at fs. | Core diodes and legs from one unit pfet, W 2 L 5 (mid-bin), leg-to-diode ratios as unit counts: 72 ppm/C at tt and 78 to 132 nA untrimmed over the twelve crossings (schematic, 1.8 V, 27 C). |
| F22 | hb_core | The first unit-device cut (12 units on each diode, RC 15 segments of 65 um) read +780 ppm/C at tt, a straight PTAT slope. | Too much PTAT weight: a core-only estimate put the cancelling PTAT share at 36%, while the whole circuit needs about 28%. | The VBPP diode grew to 20 units (MP1 to 20, MP5 to 10), cutting the PTAT weight of each leg unit by 12/20: 34 to 72 ppm/C at tt. The segment length then set the level. |
| F23 | hb_sum | The untrimmed spread over the twelve crossings was 1.59:1, while a base leg of 28 unit legs reaches 1.58:1 including two half steps. | The CTAT current's own process spread (about ±9% at sf and fs) on top of the resistor's 1/R (+17.6%, -13%). | Base leg of 27 unit legs (reach ±21.7%, steps 2.90%), code 8 centred on the crossings' spread. |
| F24 | hb_sum | Fractional legs from series stacks of the unit pfet did not divide: two in series carried 0.597 of one unit and four carried 0.333 (a fit of about 1.506/(n + 0.522) for n in series), at every MOS corner, so the least trim step read 3.80% (hb_sum block bench, schematic, tt). | The kit's model of a stacked device does not add up as one device of the summed length, also at a drain-source voltage equal to the diode's. | Stacks dropped; see F25 for the next attempt and its fix. |
| F25 | hb_sum | Quarter rails for the fractional legs (one unit copy through a 1:1 nfet mirror into a 4-unit pfet diode) met the step at 2.95%, but the whole-circuit wake read 200 to 280 us against the 50 us row. | A quarter rail carries about 1.5 nA: its diode and the gates on it slew for hundreds of microseconds after power-down, and the kick cannot reach it. | No fractional legs: every leg is whole unit pfets (base 27, binary legs 8, 4, 2, 1 on each rail), so ISUM is 200 nA at code 8 and the hb_dist master is four units, halving it at the outputs. Wake 24.4 us, step 2.90% at tt (schematic run build/lead/p1). |
| F26 | hb_pd | The wake kick at ss_cold lasts 10.68 us extracted against 9.68 us on the schematic, past the one-shot's planned 5 to 10 us. | About 35 fF of wiring on the one-shot's timing node T, which counts while the MOS timing capacitors MC1 and MC2 are still below threshold. | Judged against the wake budget's 12 us at the long corner (hb_pd's own row); the whole-circuit wake row holds. Shortening the RC, or placing the Schmitt inverter next to it, is left open. |
| F27 | layout | hb_core's first draw had 16 met2 spacing errors. | Nets reached from both sides of a channel (SP, VX, VSS) shared the top track zone with nets reached only from above. | Tracks packed in three zones (below, both sides, above); the resistor heads on VSS tied to the ring on local interconnect. |
| F28 | benches | Mismatch runs started from a DC operating point could settle in a false operating point, the core far below its design current, and then report that as mismatch. | Newton's DC solution found the core's second stable state. | Mismatch runs start from a supply ramp, as start-up does; every bench that starts from an operating point checks the working state (V11, tests/test_working_state.py). |
| F29 | benches | After the unit-device core, the stab bench read the master loop's current from 4 of the 20 MP2 units. | It read device currents by instance name, and the core now holds MP2 as 20 unit copies. | Currents read from nets through a reference segment (benches/reference_segment.inc), not from device names (V14). |
| F30 | benches | The hb_sum block bench read code 0 before the legs had settled. | Too short a time per code for the core's slow rails in front of the legs. | 100 us per code, as in trimsweep. |
| F31 | hb_core, hb_sum | At the crossing sf with res high the trimmed mean read 94.70 nA at 70 C and 1.62 V (limit 95), at code 15, the top of the trim; fs with res low trimmed at code 0 to 97.3 to 99.1 nA (make crossings on 45dfe75 with the drawn blocks extracted, 2026-12-24, before the fix). | The untrimmed output spans 1.60:1 over the twelve crossings and the 4-bit trim reaches 42/27 = 1.556:1, so the two ends must share the window; with the level set for 100 nA at tt, sf with res high sat 2.5% low and fs with res low had room above. | Both resistor strings' unit segment from 53.3 to 51.7 um, raising IP and IC together by about 3%: the typical trims one code lower, fs with res low still at code 0 but centred, and sf with res high moves up by the same 3%. The crossings ran again after the change (doc/crossings.md). |
| F32 | benches | At the crossing ss with res low, 70 C and 1.62 V, the wake bench read 155 us, the whole window: after the release that PD interrupts mid-kick, every output stayed at 719 nA (make crossings, 2026-12-24). | A false transient solution, not a state of the circuit: at the kick's falling edge ngspice, with signoff's start-up file (ngbehavior=hsa), jumped within 1 us to a point with SP at 810 V, VBPP above VDD and VBPC below VSS, and stayed there. The same deck without that start-up file, or with the step limited, settles at 127.1 nA. | The release run of the wake bench limits its step to 0.1 us; wake ran again at every crossing. |
| F33 | benches | The compliance record as a `.dc` sweep of output 0 from the working point ran gmin stepping at every 10 mV point and took minutes a corner. | The sweep restarts the Newton solve at each point on a nanoamp circuit with a zero state. | A slow transient ramp of the output voltage (0 to the supply in 10 ms), read as a DC sweep (benches/compliance.sp). |
| F34 | model | The first wake-up overshoot read 13 times final at tt, 151 us after release. | The peak was taken over the whole wake run, which goes on to the later PD pulses and their releases. | The window ends at the next PD edge (model/page.py); 5.6 times at tt. |
| F35 | model | The kit's `mc` section, tried for the process part of the Monte Carlo, moved a pfet diode's VGS by 0.04 mV and a res_xhigh_po segment not at all from seed to seed. | Its process draws are nearly empty in this kit and ngspice. | Process drawn as three deviates with the kit's corners at three sigma, the model's parameters interpolated between its fits at the corners (model/records.py). |
| F36 | benches | make block did not stop when restore_tc.inc failed in a hand-run block bench (hb_bodies read -1), and hb_sum_trim lost the vectors it made after its first operating point. | $ROOT was filled in the netlist lines only, not for the .control lines of restore_tc.inc; vectors made in an analysis plot are gone after the next analysis. | The run deck sets ROOT as an ngspice variable and the Makefile fails on any ngspice error; the vectors are made before any analysis. |
| F37 | model | The output noise took each res_xhigh_po body's resistance as its voltage over the B-source's own current, which leaves out the restored TC: away from the TC's reference every body's 4kT/R was off by the TC factor, about 7% high at 0 C and 10% low at 70 C, a few tenths of a percent of the band noise (estimated from the TC factor, not simulated). | ngspice reports a B-source's current (@b...[i]) before it applies tc1 and tc2, which act only where it loads the matrix. | The current is read in the body's head (@r...rend1[i]), which carries it; tests/test_model_noise.py refuses a resistance read from the B-source. |

## 3. Bounded wake, and the review of the drawn macro

Runs of this section are whole-circuit wake runs on the schematic of hb_start and hb_pd with hb_core
and hb_sum extracted, at tt, ss_cold and ff_hot, with the PD glitches of the wake bench.

| # | block | failure | cause | fix |
|---|---|---|---|---|
| F38 | hb_start | A long device in series with the injector (one to sixteen nfets of W 0.5 L 20 on INJ) bounded the overshoot only by slowing the wake: sixteen gave 2.4 to 3.4 times at 70 to 102 us, one gave 5 to 13 times at 35 us. | A current-limited injector slews VBPP past its working level before the sense on VBNP can release it; VBNP is even pushed below VSS by MN2's gate overlap while VBPP falls. | A clamp that stops the pull at VBPP's working level: a VBPP detector (four W 20 L 2 copies of the units) over a resistor reference drives MNG in series with MNI. |
| F39 | hb_start | With the clamp device at L 2, VBPP still fell 150 mV below its working level within 0.5 us of release (overshoot 2.2 to 2.8 times). | The detector responds in about 0.1 us, and the unlimited injector moved VBPP faster than that. | MNG at L 8: VBPP slews slower than the detector follows; 1.05 times after a long power-down. |
| F40 | hb_pd | Starving both halves of the one-shot's Schmitt trigger left the kick unfired at ss_cold after a 0.2 us PD pulse: the outputs overshot 2.4 times and woke in 83 us. | When MR resets the timing node in nanoseconds, the starved pull-up cannot lift ST, which the falling gates couple to -0.44 V; ST is still low when PD falls. | Only the pull-down (MT1) is starved: the crowbar flows through both halves, and the trigger must be fast only when the timer resets. |
| F41 | hb_pd | A starving nfet on VBNP, or two of W 0.5 L 20 in series, stretched the kick to 12.4 to 14.9 us. | A weaker pull-down raises the trigger's upper threshold and slows ST's fall. | One W 0.5 L 20 starver and a timer of three segments instead of four: kick about 8 to 10 us. |
| F42 | hb_pd | A PD glitch too short to reach the rails still fires the kick on a running macro, and the outputs dip by up to a quarter for about 10 us at tt (wake figures of 18 to 21 us for the glitches), deeper and longer at ss_cold. | The kick's VBPC sinks and extra VBPC diodes do not balance exactly at the rails' own level, so a kick on settled rails moves them. | Left as it is: the glitch cases wake within the row, and arming on every pulse is what makes the pulses that do reach the rails safe (W4). |
| F43 | benches | The start-up figure of the outputs' peak read 28 to 36 times final with the 1 us ramp. | The bench took each load diode's current, which also charges the load's 2 pF as VLD ramps: 2 pF at 1.8 V/us is 3.6 uA, whatever the macro does. | The startup bench writes each output's sink current, its capacitor's current (@clK[i]) taken out; 2.2 to 2.6 times remain (stretch row startup_overshoot). |
| F44 | layout | The first interleaved hb_core pfet arrays left the VBPP and VBPC groups 25 to 33 nm apart. | The row builder lets two nets share a track when they lie 0.6 um or more apart, so a row and its reflected twin can get different track counts and one row pitch comes out short. | A pattern that keeps five tracks in every channel: a uniform row pitch of 6.79 um, centroids equal. |
| F45 | hb_start | The hb_core block bench at the crossing tt, 0 C, 1.98 V (signoff/crossings/hb_core.toml) read 19.0 uA of core supply, about 150 times its design current: the VBPP detector's node D at -754 V, its reference string at 126 to 132 kV, G high, and the clamp MNG holding VBPP at 0.79 V. | Once the injector released, MNRS was off and left the foot DR8 of the res_xhigh_po reference open. ngspice admits a false root of such a string, and the bench's 10 us supply ramp reached it. | MPRS, a pfet of W 0.42 L 1 gated by INJ, ties DR8 to VDD once released, where D already sits, so both ends of the string are driven in every state (MNRS holds the foot at VSS while injecting and in PD). It is of MNRS's size: off, it leaks picoamps into a reference of about 90 nA (the start-up cell draws 0.05 nA in PD at ff, 70 C, with it); on, it carries nothing, the string having VDD at both ends. The same point reads 120.7 nA with every string node at VDD, injector_release stays at 3.16 nA at ff_hot, and the detector is unchanged while injecting. |
| F46 | hb_start | With the node shunt of 1e15 ohm in every run, the wake bench at ff_hot stopped at its first step ("Timestep too small" at 3e-18 s), its operating point in power-down at full supply holding a node of the detector's reference string at -1.7e11 V (signoff sim of the wake bench, 2026-12-24). | In PD the string's top, the detector node D, was held by off devices alone (the MPD units off with VBPP at VDD), so the string hung from its foot at VSS with its top open, and the operating-point solve found a false root of it. | First try: an nfet MND, gated from a local inverter of PDB, holding D at VSS in PD. Every PD glitch then left D low after the glitch, the clamp open while the rails were still up, and the outputs overshot 5.5 times at ff_hot. Fix: the string's foot is NAND(INJ, PDB) (MPRP and MNRP added to MNRS and MPRS), and MPDP holds D at VDD in PD, so the string sits at VDD at both ends with no current, and after a glitch the clamp stays off. The wake bench at ff_hot then read 24.3 us, overshoot 1.22, 20.2 pC; at ss_cold 42.9 us (37.5 before: the clamp lets VBPP run less far past its level, review X1), overshoot 1.24; ipd 0.19 nA at ff_hot (signoff sim, drawn blocks extracted). |
| F47 | benches | The first end-state check, every node within 0.1 V of the rails at the end of each transient, voided three runs of the CI run of commit 16727ac that hold no false root: hb_pd's kick block bench at ss_cold (a kick stack's top node at 2.13 V against 1.62 V), the wake bench under the planted fault injector_blocked (a node of hb_pd at -0.116 V), and, with the node shunt, the model bench (a body of the detector's reference, at VDD at both ends, reading 3.3 nV over 0.33 fA, past the noise model's idle bounds of 1 nV and 1 aA). | A floating diffusion keeps for milliseconds the level that an edge coupled onto it: one below VSS until its junction conducts at about 0.5 V, an n+ one above VDD with no junction to stop it; and the shunt draws fA through any string. The false roots that the check is for sit at hundreds of volts or more. | The check fails a node under VSS by more than 0.5 V or above twice the top rail (tests/test_end_state.py); the noise model counts a body idle under 1 uV and 10 fA. The floating kick-stack nodes are listed (signoff/pending, key hb_pd_floating_nodes). |
| F48 | hb_start | The brown-out record at ss_cold (make model-records on c382fd1, drawn blocks extracted) shows no recovery within its 400 us window after the supply drops to 0 V for 50 us, and 154 us after a drop to 0.5 V (47 and 36 us on the layout of 2687285); tt and ff_hot recover as before. | After the supply returns, the core sits near its zero state (VBPP at 1.27 V of 1.62) and the sense node S rises to only 0.46 V on MCU's coupling, below the inverter that fires the injector, so the injector never acts. With hb_start's schematic in the same deck, old or new, S fires and the outputs recover in about 40 us: the redrawn layout's parasitics on S cut the coupling that the recovery rested on. | Not mended. The power-on hold of review Y3, which re-asserts on a supply dip and makes every dip a wake, is the planned fix (signoff/pending, key power_on_hold); until then the datasheet's brown-out figures at ss_cold are stated as they are. |
