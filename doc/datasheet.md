# hopbias datasheet

Nanoamp current reference and bias-distribution hard macro, SKY130

The tables between the `datasheet:` markers are written by `tools/datasheet.py` from the sign-off
run named in section 12 and from the model records of doc/model.md; the text around them is written
by hand. Each figure says which run made it and whether it comes from the model, from the
schematic or from an extracted layout.

## 1. Description

hopbias sinks eight trimmed 100 nA currents for the comparators and LDO error amplifiers of a
power-management chip. A subthreshold beta-multiplier makes a PTAT current (IP) and a VGS-over-R
branch makes a CTAT current (IC), both on res_xhigh_po. A pfet mirror sums the two with unit
counts that cancel the first-order temperature coefficient, the resistor's own drift included, and
a 4-bit binary leg array in the same mirror trims the sum. A start-up injector brings the core up,
clamped at about VBPP's working level (a wake still drives VBPP past it, since the clamp lets go
late), and lets go once the core conducts;
power-down switches clear every bias rail, and a wake-up kick precharges the rails on release. A cascoded long-channel nfet mirror distributes the sum to the
eight outputs.

```
 VDD ─────────┬───────────────────────────┬────────────────────────────────┐
 hb_start ──► │ hb_core                   │ hb_sum                         │ hb_dist
 inject VBPP  │ PTAT: MN1 / 8 x MN2 + RP  ├VBPP─► base leg 27 units         ├ISUM─► cascoded master ─VBN, VCN─►
 sense VBNP   │ CTAT: VGS(MN5) / RC, Cc   ├VBPC─► legs 8,4,2,1 (TRIM3:0)   │  (200 nA)  8 cascoded sinks ─► IOUT7..IOUT0
              │ RP, RC: one unit segment  │       cascode-bias leg ──ICB───┤
 hb_pd: PD buffers, rail switches (VBPP VBPC VBNP VCD VBN VCN), wake kick and its one-shot
 VSS ─────────┴───────────────────────────┴────────────────────────────────┘
```

IP is set by the beta-multiplier's 1:8 nfet pair and RP (6 segments), with IP·RP/UT = 2.64 at
typical from simulation (an ideal pair in weak inversion would give ln 8 = 2.08). IC is VGS of MN5
over RC (15 segments). Every pfet that carries IP or IC is one unit device (W 2 um, L 5 um): the
core's diodes are 20 units on VBPP and 12 on VBPC, and each leg of hb_sum has the same count of
units on each rail, 27 in the base leg and 8, 4, 2 and 1 in the trim legs. ISUM is therefore
(27 + code) units of IP/20 + IC/12, about 200 nA at code 8, and the master of hb_dist halves it at
each output. The PTAT share of the output is about 25% at typical.

## 2. Pins

The pins of the top cell `hopbias` (spice/hopbias.spice) are listed in the following table. Buses
are spelled without brackets in SPICE.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 70 C |
| PD | input | 1 = power-down; any pulse width |
| TRIM3..TRIM0 | input | static trim code, 1 = leg on; code 8 is the untrimmed default |
| IOUT7..IOUT0 | output | 100 nA sinks, each into a diode-connected pfet_01v8 to VDD with 2 pF |

## 3. Electrical characteristics

The following table gives each row of the specification and of the project over the three locked
corners (tt at 1.8 V and 27 C; ss with res and cap high at 1.62 V and 0 C; ff with res and cap low
at 1.98 V and 70 C, each row at the supply and temperature points it names). Typical is the tt
value, or its range where the row has several points at tt. The last column says which netlists
were simulated.

<!-- datasheet: characteristics begin -->
| row | parameter | min | typ | max | limit | unit | kind |
|---|---|---|---|---|---|---|---|
| mean_trimmed | Mean of the eight outputs after trim (code chosen at 27 C and 1.8 V at each corner), over supply and temperature | 96.49 | 97.21 to 98.82 | 100.2 | 95 to 105 (binding) | nA | extracted (hb_dist schematic) |
| iq | Supply-pin quiescent current, outputs excluded, from a settled transient | 363.8 | 363.8 | 363.8 | at most 600 (binding) | nA | extracted (hb_dist schematic) |
| ipd | Supply-pin current in power-down | 0.1655 | - | 0.1901 | at most 2 (binding) | nA | extracted (hb_dist schematic) |
| ipd_tolerance_shift | Change of the power-down current when gmin and abstol are tightened by a further decade | 1.292 | - | 1.441 | at most 5 (binding) | % | extracted (hb_dist schematic) |
| wake | Wake-up: power-down release (after long and short power-down pulses) until every output, the current in its load's diode-connected pfet, is within 2% of its final value | 0 | 19.38 to 32.38 | 42.85 | at most 50 (binding) | us | extracted (hb_dist schematic) |
| startup | Start-up from all nodes at zero with 1 us and 1 ms supply ramps: worst output's distance, 2 ms after the ramp ends, from its final value in a reference run started at the working point | 0 | 0.0001 | 0.0024 | at most 2 (binding) | % | extracted (hb_dist schematic) |
| injector_release | Start-up injector's own supply current once the core conducts | 0.6518 | 0.9565 | 3.156 | at most 10 (binding) | nA | extracted (hb_dist schematic) |
| mismatch | Output-to-output mismatch before trim: sigma of the difference of the two farthest outputs, as a share of the mean | 1.346 | 1.346 | 1.446 | at most 2 (binding) | % | extracted (hb_dist schematic) |
| model_agreement | Model against transistors: largest difference of the mean output current over eight temperatures from 0 to 70 C | 0.03595 | 0.03595 | 0.06888 | at most 2 (binding) | % | extracted (hb_dist schematic) |
| trim_range_low | Trim reach of code 0 below the mid-scale output (the mean of codes 7 and 8), at 27 C and 1.8 V | 21.72 | 21.72 | 21.72 | at least 20 (binding) | % | extracted (hb_dist schematic) |
| trim_range_high | Trim reach of code 15 above the mid-scale output (the mean of codes 7 and 8), at 27 C and 1.8 V | 21.72 | 21.72 | 21.72 | at least 20 (binding) | % | extracted (hb_dist schematic) |
| trim_step | Largest step between neighbouring codes, as a share of the mid-scale output, at 27 C and 1.8 V | 2.897 | 2.897 | 2.897 | at most 3 (binding) | % | extracted (hb_dist schematic) |
| function_tt | Whole circuit at trim code 8, untrimmed: mean of the eight outputs at typical | 104 | 104 | 104 | 90 to 110 (binding) | nA | extracted (hb_dist schematic) |
| function_corners | Whole circuit at trim code 8, untrimmed: mean of the eight outputs lies where any trim that meets the trim rows reaches 100 nA | 91.28 | 104 | 119.8 | 85 to 125 (binding) | nA | extracted (hb_dist schematic) |
| stability | Smallest phase margin among the circuit's feedback loops | 71.67 | 73.8 | 75.09 | at least 45 (binding) | deg | extracted (hb_dist schematic) |
| tempco | Temperature coefficient of the trimmed mean, box method, 0 to 70 C | 35.55 | 35.55 | 35.55 | at most 200 (stretch) | ppm/C | extracted (hb_dist schematic) |
| line | Line sensitivity of the mean output, 1.62 to 1.98 V | 3.825 | 3.851 | 3.995 | at most 1 (stretch) | %/V | extracted (hb_dist schematic) |
| beta_loop_gain | Beta-multiplier's positive loop gain at its working point, below 1 so that the working point holds | 0.3261 | 0.3297 | 0.3336 | at most 1 (binding) | - | extracted (hb_dist schematic) |
| tempco_corners | Temperature coefficient of the trimmed mean, box method, 0 to 70 C, at every corner (the locked row tempco judges typical) | 35.55 | 35.55 | 210.5 | at most 200 (stretch) | ppm/C | extracted (hb_dist schematic) |
| model_tempco | Temperature coefficient of the model's trimmed mean, box method, 0 to 70 C, from the block runs' fit | 36.78 | 36.78 | 36.78 | at most 200 (binding) | ppm/C | extracted (hb_dist schematic) |
| wake_overshoot | Largest output during any wake case of the wake bench (long and short power-down, PD again mid-kick, glitches of 5 to 50 ns) over its final value | 1.108 | 1.108 | 1.24 | at most 2 (binding) | - | extracted (hb_dist schematic) |
| wake_charge | Supply charge of the first 50 us after a long power-down's release, beyond the steady current | 13.11 | 16.46 | 20.19 | at most 20 (stretch) | pC | extracted (hb_dist schematic) |
| startup_overshoot | Largest output during start-up from zero (1 us and 1 ms supply ramps) over its final value | 1.541 | 1.738 | 2.335 | at most 2 (stretch) | - | extracted (hb_dist schematic) |
<!-- datasheet: characteristics end -->

## 4. Typical curves

The trimmed mean output against temperature at the three locked corners, from the model bench
(the model's line against the whole circuit's points at the same code), and the trim transfer at
27 C and 1.8 V from the model fitted at each corner:

![Trimmed mean against temperature](img/trimmed_mean.png) ![Trim transfer](img/trim_transfer.png)

Start-up from zero with a 1 us supply ramp and wake-up after a long power-down, and output 0's
current against its voltage at code 8, from the record benches at the locked corners
(benches/startup.sp, wake.sp, compliance.sp). Each output holds its current within 1% down to
about 0.2 V (section 7), so a load whose VSG leaves the output above that is served:

![Start-up and wake-up](img/startup_wake.png) ![Compliance](img/compliance.png)

The output current noise density at typical, from `.noise` with the resistor bodies added by hand
(section 8):

![Output noise density](img/noise_density.png)

## 5. Trim

The code is chosen once, at 27 C and 1.8 V, as the code whose mean output lies nearest 99 nA. The
target sits 1% under 100 nA at every corner, which centres the spread of the trimmed mean over
supply and temperature. In production the trim search steps all 16 codes and keeps the nearest;
in simulation `tools/trim_bench.py` does the same in one transient (benches/trimsweep.sp) and then
runs the chosen code at each point of the mean_trimmed row.

Each code adds one unit leg per step on each rail, so the output is proportional to 27 + code at
every corner. The table below gives the model's code table at typical (27 C, 1.8 V) and the reach
and step figures of the sign-off run.

<!-- datasheet: trim begin -->
| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| code chosen by the model's 27 C trim | 6 | 10 | 2 | model bench |
| model's mean at that code, 27 C, 1.8 V (nA) | 98.13 | 97.83 | 99.41 | model bench |
| reach of code 0 below mid-scale (%) | 21.72 | 21.72 | 21.72 | trimsweep, transistors |
| reach of code 15 above mid-scale (%) | 21.72 | 21.72 | 21.72 | trimsweep, transistors |
| largest step between neighbours (%) | 2.90 | 2.90 | 2.90 | trimsweep, transistors |

The model's code table at typical, 27 C and 1.8 V (nA):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mean | 80.3 | 83.3 | 86.2 | 89.2 | 92.2 | 95.2 | 98.1 | 101.1 | 104.1 | 107.0 | 110.0 | 113.0 | 116.0 | 118.9 | 121.9 | 124.9 |
<!-- datasheet: trim end -->

The 7-to-8 carry switches 7 unit legs off and 8 on, so its mismatch is that of 15 units: the
model gives its sigma as a share of one nominal step in the table of section 9 (review R9).

## 6. Power-down and wake-up

PD = 1 turns the core, the sum, the distribution and the injector off and clears every bias rail
(VBPP and VBPC to VDD; VBNP, VCD, VBN and VCN to VSS). The TRIM buffers sit behind a header that
PD opens, so no code leaves a gate powered. The rail switches take PD about 0.1 us late and let go
at once, while the kick's timer and the injector's sense take it at once: a PD pulse too short to
reset the timer never reaches the rails, and any pulse that does reach them has armed the kick and
the injector, so every PD pulse, glitches included, ends in a normal wake. On release, a one-shot
kick precharges VCD from a VBPP copy, pulls VBPC towards its level and boosts the master and the
VCN stack, while the injector pulls VBPP down to its working level and no further: a detector of
four copies of the VBPP units over a resistor reference turns the injector's clamp device off
there, so every kick source, which copies VBPP or VBPC, acts at its rail's own level.

Wake-up is the time from release until every output is within 2% of its final value; the wake
bench takes it after a long power-down, after pulses of 0.2, 1 and 5 us, after a release that PD
interrupts during the kick, and after glitches of 5, 10, 15, 20 and 50 ns. The same bench gives
the largest output over its final value in any of these cases (row wake_overshoot, at most 2) and
the supply charge of the first 50 us after a long power-down beyond the steady current (row
wake_charge, stretch, at most 20 pC); their figures stand in section 3. A glitch too short to reach
the rails still fires the kick on a running macro, and at typical the outputs dip by up to a
quarter for about 10 us before they settle. The dip is deeper and longer at ss_cold (failure F42
of doc/failures.md).

## 7. Start-up and recovery after a supply drop

With all nodes at zero, the supply ramps in 1 us or in 1 ms; the injector pulls VBPP through its
clamp, which lets go at about VBPP's working level, until the sense device, a copy of MN1 on VBNP,
shows that the core conducts, and then lets go. Each output's start-up figure is its sink current, its load
capacitor's charging current taken out (a 1 us ramp charges each load's 2 pF through its own
diode at about 3.6 uA). With the 1 us ramp the outputs still overshoot about 1.5 to 2.3 times for
up to 2 us (review V15, stretch row startup_overshoot). The overshoot, its duration, the wake-up
overshoot and the recovery after a supply drop (review V12: the supply falls in 1 us to 0, 0.5 or 1.0 V,
holds 50 us and returns in 1 us) are given in the following table, from the record benches at the
locked corners. A downstream LDO amplifier sees the start-up overshoot as a bias step; its loop
should tolerate it, or hold its enable until the macro has settled.

<!-- datasheet: startup begin -->
Record run: `signoff sim build/model_records/waveforms.toml wake startup compliance brownout` on commit c382fd1 with uncommitted changes, 2026-12-24T21:37:09+00:00; drawn blocks extracted.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| start-up, 1 us ramp: peak mean sink current (x final) | 1.7 | 1.5 | 2.3 |
| start-up, 1 us ramp: time above twice final (us) | 0.0 | 0.0 | 2.0 |
| start-up, 1 us ramp: every output within 2%, from the ramp's start (us) | 31.7 | 38.4 | 25.9 |
| start-up, 1 ms ramp: peak mean sink current (x final) | 1.10 | 1.12 | 1.07 |
| start-up, 1 ms ramp: every output within 2%, from the ramp's start (us) | 1002 | 1002 | 1002 |
| wake-up after a long power-down: peak (x final) | 1.05 | 1.09 | 1.04 |
| wake-up: time above twice final (us) | 0.0 | 0.0 | 0.0 |
| supply drop to 0 V: within 2% again, from the supply's return (us) | 40.4 | 400.0 | 25.7 |
| supply drop to 0.5 V: recovery within 2% (us) | 31.7 | 154.3 | 24.5 |
| supply drop to 1.0 V: recovery within 2% (us) | 27.7 | 31.4 | 23.0 |

At ss_cold the outputs had not recovered at the end of the record's 400 us after the drop to 0 V
(the table's 400.0 is the end of that window, not a recovery time), and took 154 us after the drop
to 0.5 V: the injector's sense node does not reach its threshold on the supply's return with the
drawn start-up cell, and the core recovers on its own from near its zero state (failure F48). The
power-on hold that makes every supply dip a wake is not built yet.

Output 0 against its voltage at code 8 (compliance, from the same record run):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| output current at 1.2 V (nA) | 104.05 | 91.31 | 119.76 |
| lowest output voltage within 1% of that (V) | 0.171 | 0.165 | 0.181 |
<!-- datasheet: startup end -->

## 8. Noise

The output current noise of output 0 is an estimate from ngspice's `.noise` at the working point,
with each res_xhigh_po body's thermal noise 4kT/R added by hand through its simulated transfer to
the output: ngspice models the body as a B-source without noise. The band of 10 Hz to 100 kHz is the
one a comparator's or LDO amplifier's bias cares about; below 10 Hz the output's movement counts as
drift (temperature and line). The following table gives the figures of the model bench at each
locked corner.

<!-- datasheet: noise begin -->
| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| density at 10 Hz (pA/√Hz) | 2.109 | 2.139 | 2.085 |
| density at 1 kHz (pA/√Hz) | 0.469 | 0.461 | 0.485 |
| rms, 10 Hz to 100 kHz (pA) | 99.005 | 96.053 | 102.823 |
| as a share of the output, rms (ppm) | 1009 | 982 | 1034 |

At typical the largest generator is m.xtop.xdist.xmom0a.msky130_fd_pr__nfet_01v8.id (33.5 pA over the band), an output device's channel noise. Model bench, extracted drawn blocks.
<!-- datasheet: noise end -->

## 9. Mismatch

Output-to-output mismatch is set by the distribution mirror's units (two W 1 L 20 devices an
output). The locked row reads it from 30 seeded mismatch samples of the whole circuit (section 3);
the model gives it, with the sigma of the untrimmed mean and of the 7-to-8 step, from Pelgrom
coefficients of the kit's mismatch draws (100 copies of each device group, one fixed seed) at each
corner, as in the following table.

<!-- datasheet: mismatch begin -->
| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| output to output, sigma of outputs 0 and 7 (%) | 1.35 | 1.45 | - | mismatch row, 30 samples |
| output to output, sigma of a difference (%) | 1.39 | 1.40 | 1.36 | model |
| untrimmed mean (%) | 1.21 | 1.21 | 1.21 | model |
| trimmed mean at 27 C, quantisation (%) | 0.87 | 0.78 | 1.00 | model |
| 7-to-8 step, as a share of one step (%) | 9.56 | 9.65 | 9.48 | model |

Pelgrom coefficients of a pair at typical, from the model bench: pfet_unit_ptat 16.56 %·um, pfet_unit_ctat 13.69 %·um, nfet_dist 12.40 %·um, nfet_core 5.07 mV·um, nfet_mn5 4.13 mV·um, res_segment 6.49 %·um.
<!-- datasheet: mismatch end -->

A Monte Carlo of process and mismatch through the 27 C trim, on the model, stands in doc/model.md,
section 4.

## 10. Layout

hb_core, hb_start, hb_sum and hb_pd are drawn by one Magic Tcl script each (layout/), and pass DRC
and LVS in their own sign-off configurations. hb_core has MN1 among the MN2 units with dummies in a
substrate ring, RP and RC interleaved in one segment array with end dummies, and its pfet array
point-symmetric, MP1, MP2, MP5 and MP6 in every row and the top four rows the bottom four
reflected, so the VBPP and VBPC units share one centroid. hb_sum has its 90 unit pfets in six rows, the top three the bottom three turned
through 180 degrees, with a dummy at each row end. hb_dist is not drawn. The areas are given in the
following table.

<!-- datasheet: layout begin -->
| block | area (um²) | verdict of its configuration |
|---|---|---|
| hb_core | 7576 | SIGNOFF PASS |
| hb_start | 5837 | SIGNOFF PASS |
| hb_sum | 5597 | SIGNOFF PASS |
| hb_pd | 6228 | SIGNOFF PASS |
<!-- datasheet: layout end -->

![hb_core](img/hb_core_layout.png) ![hb_sum](img/hb_sum_layout.png)

![hb_start](img/hb_start_layout.png) ![hb_pd](img/hb_pd_layout.png)

## 11. Verification

Sign-off is `signoff run` on each configuration of signoff/, as CI runs it; only SIGNOFF PASS is
signed off. The macro's configuration (signoff/hopbias.toml) simulates the extracted drawn blocks
with hb_dist's schematic at the three locked corners; each drawn block has its own configuration
with DRC, LVS and one row; signoff/crossings.toml runs the crossings of each MOS corner with the
passives low, typical and high at both supply ends. Planted faults are patches applied to a copy,
each of which must fail the row named. The following table gives the verdicts and the faults.

<!-- datasheet: verification begin -->
Run: the CI run of commit 5f1eda8 on a clean clone (bash .ci/run, empty HOME, system Python), 2026-12-24

| configuration | verdict |
|---|---|
| hopbias | SIGNOFF OPEN |
| crossings | SIGNOFF OPEN |
| hb_core | SIGNOFF PASS |
| hb_start | SIGNOFF PASS |
| hb_sum | SIGNOFF PASS |
| hb_pd | SIGNOFF PASS |

| planted fault | row it must fail | result |
|---|---|---|
| resistor_length_swapped | spec:function_tt | pass: caught by spec:function_tt: 384.2931 nA (at least 90, at most 110) at tt |
| ctat_leg_on_ptat_rail | spec:model_tempco | pass: caught by spec:model_tempco: 804.074 ppm/C (at most 200) at tt |
| sense_on_forced_rail_startup | spec:startup | pass: caught by spec:startup: 99.9581 % (at most 2) at tt; 3 values from 0.0025 to 99.958, 2 outside |
| injector_never_released | spec:injector_release | fail: no item of spec:injector_release went from pass to fail; see build/signoff/hopbias/faults/injector_never_released |
| clamp_reference_never_cut | spec:injector_release | pass: caught by spec:injector_release: 18406.1 nA (at most 10) at ff_hot; 3 values from 6355.6 to 18406, 3 outside |
| sense_on_forced_rail | spec:injector_release | fail: no item of spec:injector_release went from pass to fail (error injector_release: 3 of 3 runs gave no value: at tt, the post of bench inj exited with 1: Error: measure inj: outputs at 0.3 nA: the core does not conduct, so the injector was never due to release; see build/signoff/hopbias/faults/sense_on_forced_rail/run/spec/inj/tt/post.log); see build/signoff/hopbias/faults/sense_on_forced_rail |
| injector_blocked | spec:wake | pass: caught by spec:wake: 154.995 us (at most 50) at tt; 30 values from 99.948 to 155, 30 outside |
<!-- datasheet: verification end -->

The model bench also ran at the three locked corners and the 24 crossing corners outside CI
(doc/model.md, section 1), where the largest difference between the model and the transistors was
0.083%, against the limit of 2%.

## 12. Open items

The items that signoff/pending lists, each with its reason, are given below.

<!-- datasheet: pending begin -->
| item | reason |
|---|---|
| hopbias:faults:injector_never_released | listed miss: the injector MNI with its gate on VDD is no longer a slip that shows, since the clamp MNG in series with it is off once the VBPP detector reads VBPP at its working level, and after release the detector's reference sits at VDD at both ends, so the never-released MNI draws nothing (injector_release unchanged, at most 3.16 nA at ff_hot). The injector clamp's own slip is planted as clamp_reference_never_cut and is caught by injector_release |
| hopbias:faults:sense_on_forced_rail | listed miss: with this start-up cell the slip (sense on VBPP) lets the injector go within 0.4 us of a 1 us ramp (180 us of a 1 ms ramp), since VBPP sits near VDD while the core is off; the core falls back to its zero state, and inj then has no conducting core to read and gives no value (an error, which is no catch). The same patch is caught by startup (fault sense_on_forced_rail_startup). |
| crossings_macro:spec:cross_function | out of reach, as crossings:spec:cross_function below (the same row in the configuration that make crossings runs at all twelve crossings, signoff/crossings/macro.toml) |
| crossings_macro:spec:cross_wake_overshoot | listed, not mended: 2.13 at ff with res high, 0 C, 1.98 V (limit 2; 1.92 to 1.99 at ff_rtyp 0 and 70 C, ff_rhigh 70 C and fs_rhigh 0 and 70 C, all at 1.98 V; every crossing at 1.62 V under 2), in the case of the 5 us PD pulse. The rails follow the same course as after the long power-down, but the kick lifts VBN about 50 mV over its final value for about 6 us (0.632 against 0.579 V), about twice the output current; after a long power-down the outputs are still pulling their loads' 2 pF down then and the overshoot does not show (1.07), while after 5 us of PD the loads are still near their working voltage and pass it on. The kick's VBN copies (short L 1 devices mirroring L 5 units, failure F9) run high at the fast corner, cold, at the high supply; fewer or matched kick copies would mend it, at some cost in wake time |
| crossings:spec:cross_function | out of reach: the untrimmed output at code 8 spans 81.7 nA (sf, res high, 70 C, 1.62 V) to 132.9 nA (fs, res low, 70 C, 1.98 V) over the twelve crossings, 1.63:1, where the window of 85 to 125 nA spans 1.47:1, so no level fits all twelve; best figures 81.72 and 132.91 nA, missed at sf and ff with res high and at ss and fs with res low (doc/crossings.md). Analysis in doc/spread_budget.md: resistor 1/R +17.6/-13.0%, VGS5 of the CTAT branch -6.6/+6.6% at sf/fs, both set by the kit. Three recorded attempts: the first circuit (68.5 to 144 nA, review V2), one unit device for legs and diodes (78 to 132 nA, failure F21), the level centred on the trim (failure F31). The window stands for trim reach, and the trimmed mean meets 95 to 105 nA at every crossing (cross_mean_trimmed) |
| line_stretch | stretch row line unmet: 3.83 to 4.00 %/V over the three corners (limit 1). The core has no cascodes (review V4): MN2 sits at about 0.88 V against MN1's 0.45 V, MP1 at 1.35 V against MP2's 0.86 V, and every hb_sum leg at VDD less ISUM's node. The planned fix, low-voltage (wide-swing) cascodes on the core's pfet mirror and nfet pair, MP6 cascoded like MP2 and each leg under its count of one unit cascode (architecture, section Core by design; review Y1, Y2, Y4), is not built, nor its VDS-against-saturation table, the ratio bench at every crossing, or the model's supply slope for it |
| tempco_corners_stretch | project stretch row tempco_corners unmet at ss_cold: 210.5 ppm/C (limit 200; 35.6 at tt, where the locked row tempco is judged and met; 144.4 at ff_hot). The unit counts cancel the first-order TC at typical; at the slow corner with res high the PTAT and CTAT slopes differ from typical, and the trim scales both weights alike, so it cannot restore the balance |
| trim_step_mismatch | stated, not gated: the locked row trim_step judges the nominal step (2.90%, limit 3%); with mismatch the 7-to-8 carry (15 unit legs) has a sigma of 9.5 to 9.7% of a step in the model at the three corners (model bench), so about 3.7% at three sigma, and hb_sum's own 20-seed block run (benches/blocks/hb_sum_mm.sp) gave a largest step of 3.29% at tt. Larger units would cut it, at the cost of VBPP and VBPC capacitance and wake-up time (review R9) |
| wake_charge_stretch | project stretch row wake_charge unmet at ff_hot: 20.2 pC (limit 20; 16.5 pC at tt, 13.1 at ss_cold; CI run of commit 16727ac on a clean clone). Most of it is the kick's own boost current, N-fold copies at each rail's level for about 7 us; the one-shot's Schmitt trigger, starved (review W2), still takes about 2 uA at its peak at ff_hot. Attempts recorded in doc/failures.md (F40, F41): a starved pull-up kept the kick from firing, a pull-down starved harder stretched the kick past hb_pd's 12 us. The detector reference driven at both ends (F46) took it from 23.7 to 20.2 pC |
| startup_overshoot_stretch | project stretch row startup_overshoot unmet: 2.34 times final at ff_hot (1.54 at ss_cold, 1.74 at tt; CI run of commit 16727ac on a clean clone), each output's sink current with its load capacitor's current taken out, a few us after the 1 us ramp ends; the 1 ms ramp peaks at about 1.1. A fast ramp starts VBPP at zero, below its working level, before the core's diodes bring it up, so the legs conduct hard for a moment; the power-on hold (key power_on_hold) would make a start-up a wake, not built |
| sampled_mode | not built: the sampled bias mode of the architecture (hb_hold, the sequencer hb_seq, hb_pd's SLEEP and isolation, the sampled rows sampled_iq to sampled_hold_tolerance_shift, seq_failures and seq_unknowns) and the findings D1 to D5 of its review |
| crossings_core_supply_stretch | stretch row core_supply_crossings of signoff/crossings/hb_core.toml unmet: 177.5 nA at fs with res low, 70 C, 1.98 V (limit 150 nA; 98.0 to 177.5 nA over the 52 points, 9 over 150 nA, all at 70 C: the eight res-low points at 1.62 and 1.98 V, 162 to 178 nA, and fs_rtyp at 1.98 V, 150.3 nA). The core's current rises with 1/R and with temperature, and the 150 nA budget is the specification's at typical, 1.8 V and 27 C (128.3 nA there). The 19.0 uA once read at tt, 0 C, 1.98 V was a false state of the start-up cell's open reference string, mended (failure F45): 120.7 nA there now |
| wake_by_design | not built: the wake by design of review X1, Y1 and Y2. The clamp still lets go late and a wake drives VBPP past its working level (175 to 213 mV in the review, on the macro before the detector's reference was driven at both ends); VBNP is not precharged by the kick, the start-up sense reads VBNP's voltage, not MN1's current, and the project row wake_rail_overshoot (every bias rail's excursion past its final value, at most 30 mV), the runs with D's load changed by +100 fF and -50%, and the run with a cascode bias branch halved are not built or run |
| kick_level | not built: the kick's VBN copies from the W 2 L 5 unit pfet in the legs' PTAT to CTAT ratio (review X2) and the wake case of a 2 ms PD with each load held near its working voltage; the listed miss crossings_macro:spec:cross_wake_overshoot stands until then |
| power_on_hold | not built: the power-on hold of review Y3 (forcing the internal PD node, asserted at power-up and on a supply dip), with its runs (both ramps with the kick's length, the supply current during the hold, PD released mid-hold, a drop to 0 V for 50 us and a dip resting at 1.3 V, at the three corners) |
| mismatch_record_seeds | not run: the 300-sample mismatch records at tt and ss_cold with two sets of seeds under the node shunt (review X4); doc/mismatch.md is the record of commit d44a6d9, without the shunt |
| hb_pd_floating_nodes | stated, not gated: in hb_pd's kick block bench at ss_cold the top node of a VCN kick stack (between the kick switch, off after the kick, and its L 20 units) ends the run at 2.13 V against 1.62 V (2.89 V without the node shunt), a floating n+ node that the kick's falling edge left high; the end-state check admits up to twice the top rail for such nodes (tools/end_state.py). Tying each kick stack's top node after the kick is not built |
| crossings_record | not rerun: `make crossings` was not run after the detector reference was driven at both ends (failures F45, F46) and the node shunt was added; doc/crossings.md and the corners of signoff/crossings.toml are the record of commit 88748ad. CI's crossing rows (signoff/crossings.toml) ran on the new circuit and are met but for cross_function; signoff/crossings/hb_core.toml and hb_start.toml passed whole on the first fix (F45) |
| make_block_config_benches | stated: the decks that the drawn blocks' own configurations run (benches/blocks/hb_core_block.sp, hb_start_block.sp, hb_sum_block.sp, hb_sum_ratio.sp, hb_pd_block.sp) leave the block under test to signoff, so `make block` stops on them with an unknown subcircuit; they run through `signoff sim` of their configuration (for example signoff/crossings/hb_core.toml with --at vdd=1.98 --at temp=0) |
<!-- datasheet: pending end -->
