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
a 4-bit binary leg array in the same mirror trims the sum. A start-up injector brings the core up
and lets go once it conducts, power-down switches clear every bias rail, and a wake-up kick
precharges the rails on release. A cascoded long-channel nfet mirror distributes the sum to the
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
<!-- datasheet: characteristics end -->

## 4. Typical curves

The trimmed mean output against temperature at the three locked corners, from the model bench
(the model's line against the whole circuit's points at the same code), and the trim transfer at
27 C and 1.8 V from the model fitted at each corner:

![Trimmed mean against temperature](img/trimmed_mean.png) ![Trim transfer](img/trim_transfer.png)

Start-up from zero with a 1 us supply ramp and wake-up after a long power-down, and output 0's
current against its voltage at code 8, from the record benches at the locked corners
(benches/startup.sp, wake.sp, compliance.sp):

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
<!-- datasheet: trim end -->

The 7-to-8 carry switches 7 unit legs off and 8 on, so its mismatch is that of 15 units: the
model gives its sigma as a share of one nominal step in the table of section 9 (review R9).

## 6. Power-down and wake-up

PD = 1 turns the core, the sum, the distribution and the injector off and clears every bias rail
(VBPP and VBPC to VDD; VBNP, VCD, VBN and VCN to VSS). The TRIM buffers sit behind a header that
PD opens, so no code leaves a gate powered. On release, a one-shot kick precharges VCD from a VBPP
copy, pulls VBPC towards its level and boosts the master and the VCN stack; the injector restarts
the beta-multiplier if needed. Wake-up is the time from release until every output is within 2% of
its final value; the wake bench takes it after a long power-down, after pulses of 0.2, 1 and 5 us,
and after a release that PD interrupts during the kick. Power-down current and wake-up time stand
in section 3; the wake-up overshoot stands in section 7.

## 7. Start-up and recovery after a supply drop

With all nodes at zero, the supply ramps in 1 us or in 1 ms; the injector pulls VBPP until the
sense device, a copy of MN1 on VBNP, shows that the core conducts, and then lets go. Because the
injector pulls VBPP with no limit, every PTAT leg opens fully for about a microsecond after a fast
ramp, and the outputs overshoot (review V15). The overshoot, its duration, the wake-up overshoot
and the recovery after a supply drop (review V12: the supply falls in 1 us to 0, 0.5 or 1.0 V,
holds 50 us and returns in 1 us) are given in the following table, from the record benches at the
locked corners. A downstream LDO amplifier sees the start-up overshoot as a bias step; its loop
should tolerate it, or hold its enable until the macro has settled.

<!-- datasheet: startup begin -->
<!-- datasheet: startup end -->

## 8. Noise

The output current noise of output 0 is an estimate from ngspice's `.noise` at the working point,
with each res_xhigh_po body's thermal noise 4kT/R added by hand through its simulated transfer to
the output: ngspice models the body as a B-source without noise. The band of 10 Hz to 100 kHz is the
one a comparator's or LDO amplifier's bias cares about; below 10 Hz the output's movement counts as
drift (temperature and line). The following table gives the figures of the model bench at each
locked corner.

<!-- datasheet: noise begin -->
<!-- datasheet: noise end -->

## 9. Mismatch

Output-to-output mismatch is set by the distribution mirror's units (two W 1 L 20 devices an
output). The locked row reads it from 30 seeded mismatch samples of the whole circuit (section 3);
the model gives it, with the sigma of the untrimmed mean and of the 7-to-8 step, from Pelgrom
coefficients of the kit's mismatch draws (100 copies of each device group, one fixed seed) at each
corner, as in the following table.

<!-- datasheet: mismatch begin -->
<!-- datasheet: mismatch end -->

A Monte Carlo of process and mismatch through the 27 C trim, on the model, stands in doc/model.md,
section 4.

## 10. Layout

hb_core, hb_start, hb_sum and hb_pd are drawn by one Magic Tcl script each (layout/), and pass DRC
and LVS in their own sign-off configurations. hb_core has MN1 among the MN2 units with dummies in a
substrate ring, RP and RC interleaved in one segment array with end dummies, and MP1 and MP2 in a
checkerboard. hb_sum has its 90 unit pfets in six rows, the top three the bottom three turned
through 180 degrees, with a dummy at each row end. hb_dist is not drawn. The areas are given in the
following table.

<!-- datasheet: layout begin -->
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
<!-- datasheet: verification end -->

The model bench also ran at every crossing (doc/model.md, section 1), where the model and the
transistors agree as at the locked corners.

## 12. Open items

The items that signoff/pending lists, each with its reason, are given below.

<!-- datasheet: pending begin -->
<!-- datasheet: pending end -->
