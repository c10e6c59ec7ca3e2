# hopbias

hopbias is a nanoamp current reference and bias-distribution hard macro for a power-management chip
on SKY130. It sinks eight trimmed 100 nA currents for the chip's comparators and LDO error amplifiers,
draws at most 600 nA of its own, and has a power-down mode of at most 2 nA with a wake-up of at most
50 us. A subthreshold beta-multiplier makes a PTAT current and a VGS-over-R branch makes a CTAT
current, both on res_xhigh_po, and a pfet mirror sums the two with weights that cancel the first-order
temperature coefficient, the resistor's own drift included. A 4-bit binary leg array in the summing
mirror trims the output, a start-up injector and a wake-up kick bring the macro up, and a cascoded
long-channel nfet mirror distributes the eight outputs.

## 1. Block diagram

```
 VDD ─────────┬───────────────────────────┬────────────────────────────────┐
 hb_start ──► │ hb_core                   │ hb_sum                         │ hb_dist
 clamp VBPP   │ PTAT: MN1 / 8 x MN2 + RP  ├VBPP─► base leg 27 units         ├ISUM─► cascoded master ─VBN, VCN─►
 sense VBNP   │ CTAT: VGS(MN5) / RC, Cc   ├VBPC─► legs 8,4,2,1 (TRIM3:0)   │  (200 nA)  8 cascoded sinks ─► IOUT7..IOUT0
              │ RP, RC: one unit segment  │       cascode-bias leg ──ICB───┤
 hb_pd: PD buffers, rail switches (VBPP VBPC VBNP VCD VBN VCN) on a delayed PD, wake kick and its one-shot
 VSS ─────────┴───────────────────────────┴────────────────────────────────┘
```

Every pfet that carries IP or IC is one unit device (W 2 um, L 5 um). The core's diodes are 20 units
on VBPP and 12 on VBPC, and each leg of hb_sum is the same count of units on each rail: 27 in the
base leg and 8, 4, 2 and 1 in the trim legs. A leg's share of IP and IC is therefore a ratio of
counts at every corner and temperature. RP (6) and RC (15) are segments of one res_xhigh_po_0p35
unit (L 51.7 um) in one interleaved array. ISUM is about 200 nA at code 8, and the master of hb_dist
halves it at each output (eight units of W 1 L 20 in the master, four in each output).

The start-up injector of hb_start pulls VBPP through a clamp device that a VBPP detector (four copies
of the VBPP units over a res_xhigh_po reference) turns off once VBPP has come down to about its
working level. The clamp lets go late, so a wake still drives VBPP past its working level (by 175 to
213 mV in the review of the bounded wake, on the macro before the detector's reference was driven
at both ends); no bench measures that excursion yet. The reference's foot is at VSS only while the
injector acts and at VDD otherwise, and its top is held at VDD in power-down, so no res_xhigh_po
string has an open end in any state. The rail switches
of hb_pd take PD about 0.1 us late and release at once, while the kick's timer and the injector's
sense take it at once: a PD pulse too short to arm the kick never reaches the rails.

The pins are listed in the following table. Buses are spelled without brackets in SPICE, since
ngspice reads brackets as a vector index.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 70 C |
| PD | in | 1 = power-down |
| TRIM3..TRIM0 | in | static trim code, 1 = leg on; code 8 is the untrimmed default |
| IOUT7..IOUT0 | out | 100 nA sinks, each into a diode-connected pfet_01v8 to VDD with 2 pF |

The leaves are xschem schematics in `xschem/`, drawn in their topology with unit copies as vector
instances, the top cell `spice/hopbias.spice` is written by hand, the benches are plain ngspice decks
in `benches/`, the measurement and trim scripts are in `tools/`, and the Python model is the package
`model/`. hb_core, hb_start, hb_sum and hb_pd are drawn by
one Magic Tcl script each in `layout/` (`make layout` writes the GDS into `build/layout/`), on the
row, strap and track procedures of `layout/place.tcl`. hb_dist is not drawn.

## 2. Results

The tables below come from the sign-off runs named in their first line and are copied by
`tools/readme_results.py` from those runs' tables. In every run of the macro, hb_core, hb_start,
hb_sum and hb_pd are simulated from their extracted layouts (capacitance only) and hb_dist from its
schematic, with the res_xhigh_po body TC restored. signoff words such a run "on the schematic",
since one cell has no layout, and the Simulated column says which netlists were used. Every
simulation runs with gmin at 1e-15 S, abstol at 1e-16 A and a shunt of 1e15 ohm from every node to
ground (`option rshunt`, which removes the false roots that res_xhigh_po strings admit), and every
transient ends with a check of every node that voids the run when one lies more than 0.5 V under
VSS or above twice the supply.

<!-- results: begin -->
Run: bash .ci/run on a clean clone of commit efd91cd with an empty HOME and only the system Python on PATH (beside a copy of shared/), 2026-12-25: 476 tests passed; signoff of the six configurations 1130 s, the whole CI about 21 min on 8 cores (the same run of 3d82932, one README line earlier, gave identical figures: 476 tests, signoff 1435 s, about 27 min). Verdicts: hopbias SIGNOFF OPEN (the listed misses of two planted faults, signoff/pending), crossings SIGNOFF OPEN (cross_function, out of reach, signoff/pending), hb_core, hb_start, hb_sum and hb_pd SIGNOFF PASS

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated |
|---|---|---|---|---|---|---|---|---|
| Mean of the eight outputs after trim (code chosen at 27 C and 1.8 V at each corner), over supply and temperature | at least 95, at most 105 | 96.487 | nA | ss_cold temp=0 vdd=1.62 | 96.487 | 100.24 | met on the schematic | extracted (hb_dist schematic) |
| Supply-pin quiescent current, outputs excluded, from a settled transient | at most 600 | 363.78 | nA | tt | 363.78 | 363.78 | met on the schematic | extracted (hb_dist schematic) |
| Supply-pin current in power-down | at most 2 | 0.19015 | nA | ff_hot | 0.16552 | 0.19015 | met on the schematic | extracted (hb_dist schematic) |
| Change of the power-down current when gmin and abstol are tightened by a further decade | at most 5 | 1.4406 | % | ff_hot | 1.2923 | 1.4406 | met on the schematic | extracted (hb_dist schematic) |
| Wake-up: power-down release (after long and short power-down pulses) until every output, the current in its load's diode-connected pfet, is within 2% of its final value | at most 50 | 42.855 | us | ss_cold | 0 | 42.855 | met on the schematic | extracted (hb_dist schematic) |
| Start-up from all nodes at zero with 1 us and 1 ms supply ramps: worst output's distance, 2 ms after the ramp ends, from its final value in a reference run started at the working point | at most 2 | 0.0024 | % | ff_hot | 0 | 0.0024 | met on the schematic | extracted (hb_dist schematic) |
| Start-up injector's own supply current once the core conducts | at most 10 | 3.1557 | nA | ff_hot | 0.6518 | 3.1557 | met on the schematic | extracted (hb_dist schematic) |
| Output-to-output mismatch before trim: sigma of the difference of the two farthest outputs, as a share of the mean | at most 2 | 1.4462 | % | ss_cold, sigma of 30 samples | 1.3464 | 1.4462 | met on the schematic | extracted (hb_dist schematic) |
| Model against transistors: largest difference of the mean output current over eight temperatures from 0 to 70 C | at most 2 | 0.068884 | % | ff_hot | 0.035949 | 0.068884 | met on the schematic | extracted (hb_dist schematic) |
| Trim reach of code 0 below the mid-scale output (the mean of codes 7 and 8), at 27 C and 1.8 V | at least 20 | 21.724 | % | tt temp=27 vdd=1.8 | 21.724 | 21.724 | met on the schematic | extracted (hb_dist schematic) |
| Trim reach of code 15 above the mid-scale output (the mean of codes 7 and 8), at 27 C and 1.8 V | at least 20 | 21.718 | % | ss_cold temp=27 vdd=1.8 | 21.718 | 21.72 | met on the schematic | extracted (hb_dist schematic) |
| Largest step between neighbouring codes, as a share of the mid-scale output, at 27 C and 1.8 V | at most 3 | 2.8971 | % | ss_cold temp=27 vdd=1.8 | 2.8969 | 2.8971 | met on the schematic | extracted (hb_dist schematic) |
| Whole circuit at trim code 8, untrimmed: mean of the eight outputs at typical | at least 90, at most 110 | 104.03 | nA | tt | 104.03 | 104.03 | met on the schematic | extracted (hb_dist schematic) |
| Whole circuit at trim code 8, untrimmed: mean of the eight outputs lies where any trim that meets the trim rows reaches 100 nA | at least 85, at most 125 | 119.76 | nA | ff_hot | 91.276 | 119.76 | met on the schematic | extracted (hb_dist schematic) |
| Smallest phase margin among the circuit's feedback loops | at least 45 | 71.672 | deg | ff_hot | 71.672 | 75.087 | met on the schematic | extracted (hb_dist schematic) |
| Temperature coefficient of the trimmed mean, box method, 0 to 70 C | at most 200 | 35.55 | ppm/C | tt | 35.55 | 35.55 | met on the schematic (stretch) | extracted (hb_dist schematic) |
| Line sensitivity of the mean output, 1.62 to 1.98 V | at most 1 | 3.9951 | %/V | ff_hot | 3.8254 | 3.9951 | missed on the schematic (stretch) | extracted (hb_dist schematic) |
| Beta-multiplier's positive loop gain at its working point, below 1 so that the working point holds | at most 1 | 0.3336 |  | ss_cold | 0.3261 | 0.3336 | met on the schematic | extracted (hb_dist schematic) |
| Temperature coefficient of the trimmed mean, box method, 0 to 70 C, at every corner (the locked row tempco judges typical) | at most 200 | 210.46 | ppm/C | ss_cold | 35.55 | 210.46 | missed on the schematic (stretch) | extracted (hb_dist schematic) |
| Temperature coefficient of the model's trimmed mean, box method, 0 to 70 C, from the block runs' fit | at most 200 | 36.783 | ppm/C | tt | 36.783 | 36.783 | met on the schematic | extracted (hb_dist schematic) |
| Largest output during any wake case of the wake bench (long and short power-down, PD again mid-kick, glitches of 5 to 50 ns) over its final value | at most 2 | 1.2404 |  | ss_cold | 1.1078 | 1.2404 | met on the schematic | extracted (hb_dist schematic) |
| Supply charge of the first 50 us after a long power-down's release, beyond the steady current | at most 20 | 20.191 | pC | ff_hot | 13.112 | 20.191 | missed on the schematic (stretch) | extracted (hb_dist schematic) |
| Largest output during start-up from zero (1 us and 1 ms supply ramps) over its final value | at most 2 | 2.3354 |  | ff_hot | 1.5409 | 2.3354 | missed on the schematic (stretch) | extracted (hb_dist schematic) |

The four drawn blocks, each signed off on its own (DRC, LVS, its row extracted, at the three locked corners):

| block | verdict | area (um²) | own row | worst | limit | status |
|---|---|---|---|---|---|---|
| hb_core | PASS | 7576 | Core supply-pin current (PTAT pair, CTAT branch and its feed) in the running macro, settled, trim code 8, at typical | 128.25 nA | at most 150 | met |
| hb_start | PASS | 5837 | Start-up injector's own supply current once it has started the core and released (larger of its VDD and VSS pins) | 3.1549 nA | at most 10 | met |
| hb_sum | PASS | 5597 | Largest step of ISUM between neighbouring codes, as a share of the mid-scale ISUM (mean of codes 7 and 8), at 27 C and 1.8 V, fed from the core | 2.897 % | at most 3 | met |
| hb_sum | PASS | 5597 | Largest spread over 0, 27 and 70 C of any leg's current over its share of the core diode currents (n/20 IP + n/12 IC), at 1.8 V, fed from the core | 0.21744 % | at most 0.5 | met |
| hb_pd | PASS | 6228 | Wake kick: power-down release to the end of the kick | 11.035 us | at least 5, at most 12 | met |

The crossings configuration, signoff/crossings.toml (verdict OPEN), each crossing at the points of its trimmed mean's least and greatest values (doc/crossings.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated |
|---|---|---|---|---|---|---|---|---|
| Mean of the eight outputs after trim (code chosen at 27 C and 1.8 V at each corner), over supply and temperature; at a crossing (row mean_trimmed) | at least 95, at most 105 | 96.487 | nA | ss_rhigh_1v62_0c | 96.487 | 103.14 | met on the schematic | extracted (hb_dist schematic) |
| Whole circuit at trim code 8, untrimmed: mean of the eight outputs lies where any trim that meets the trim rows reaches 100 nA; at a crossing (row function_corners) | at least 85, at most 125 | 131.07 | nA | fs_rlow_1v62_0c | 82.267 | 131.07 | missed on the schematic | extracted (hb_dist schematic) |
| Trim reach of code 0 below the mid-scale output (the mean of codes 7 and 8), at 27 C and 1.8 V; at a crossing (row trim_range_low) | at least 20 | 21.723 | % | ss_rlow_1v62_0c temp=27 vdd=1.8 | 21.723 | 21.725 | met on the schematic | extracted (hb_dist schematic) |
| Trim reach of code 15 above the mid-scale output (the mean of codes 7 and 8), at 27 C and 1.8 V; at a crossing (row trim_range_high) | at least 20 | 21.718 | % | ss_rtyp_1v62_0c temp=27 vdd=1.8 | 21.718 | 21.721 | met on the schematic | extracted (hb_dist schematic) |
| Largest step between neighbouring codes, as a share of the mid-scale output, at 27 C and 1.8 V; at a crossing (row trim_step) | at most 3 | 2.8973 | % | ff_rhigh_1v62_0c temp=27 vdd=1.8 | 2.8968 | 2.8973 | met on the schematic | extracted (hb_dist schematic) |
| Wake-up: power-down release (after long and short power-down pulses) until every output, the current in its load's diode-connected pfet, is within 2% of its final value; at a crossing (row wake) | at most 50 | 42.977 | us | sf_rhigh_1v62_70c | 0 | 42.977 | met on the schematic | extracted (hb_dist schematic) |
| Largest output during any wake case of the wake bench (long and short power-down, PD again mid-kick, glitches of 5 to 50 ns) over its final value; at a crossing (row wake_overshoot) | at most 2 | 1.5806 |  | ss_rlow_1v62_0c | 1.0614 | 1.5806 | met on the schematic | extracted (hb_dist schematic) |
| Start-up from all nodes at zero with 1 us and 1 ms supply ramps: worst output's distance, 2 ms after the ramp ends, from its final value in a reference run started at the working point; at a crossing (row startup) | at most 2 | 0.0071 | % | sf_rhigh_1v62_70c | 0 | 0.0071 | met on the schematic | extracted (hb_dist schematic) |
| Smallest phase margin among the circuit's feedback loops; at a crossing (row stability) | at least 45 | 71.687 | deg | sf_rlow_1v62_70c | 71.687 | 75.185 | met on the schematic | extracted (hb_dist schematic) |
| Beta-multiplier's positive loop gain at its working point, below 1 so that the working point holds; at a crossing (row beta_loop_gain) | at most 1 | 0.3348 |  | ss_rlow_1v62_0c | 0.33 | 0.3348 | met on the schematic | extracted (hb_dist schematic) |
<!-- results: end -->

The quiescent current exceeds the specification's budget of about 300 nA, though not the 600 nA row.
Whole unit legs leave ISUM at 200 nA at code 8 (failure F25 of doc/failures.md), where the plan had
50 nA, so the master and cascode bias draw about 225 nA instead of about 100 nA.

The trim code is chosen at 27 C and 1.8 V at each corner as the code nearest 99 nA, one target for
every corner. Every crossing of the MOS corners ss, ff, sf and fs with the passives low, typical and
high is a corner of the configurations in signoff/crossings/ (the macro, and each drawn block on its
own), typed out by tools/crossings.py from signoff/hopbias.toml and the block configurations and
run whole by `signoff run` from `make crossings` on a committed tree, outside CI. doc/crossings.md
holds signoff's own tables of that run and names its commit (an earlier one, not rerun since the
detector reference and the node shunt changed), the spread that the trim must cover is
budgeted in doc/spread_budget.md, and signoff/crossings.toml, written from that run, keeps each
crossing's least and greatest trimmed mean as rows that CI runs.

The Python model (`model/`: circuit equations, fits, mismatch, noise) is fitted at every corner by
the sign-off's model bench from runs of the core and sum blocks, trims itself at 27 C and predicts
the trimmed mean from 0 to 70 C, which the bench compares with the whole circuit at the same code
(row model_agreement). `make model-records` runs the records too long for CI: the model bench at
every crossing, start-up, wake-up, brown-out and compliance records at the locked corners, and a
Monte Carlo of process and mismatch through the trim; doc/model.md holds them with their runs. The
datasheet is doc/datasheet.md.

Rows not yet met, parts not yet built, and the reasons, stand in `signoff/pending`, which CI prints.
The design review's findings, with the test or run that covers each, are in doc/design_review.rst,
and every design failure met so far is in doc/failures.md.

## 3. Layout

The four drawn blocks are shown below, each drawn by `$PYTHON_EXE tools/layout_png.py CELL` from
`build/layout/CELL.gds`. Their areas stand in section 2.

| block | matching |
|---|---|
| hb_core | MN1 among the eight MN2 units with dummies in a substrate ring, RP and RC interleaved in one array with end dummies, the pfet array point-symmetric with MP1, MP2, MP5 and MP6 in every row, so the VBPP and VBPC units share one centroid (the script prints each group's centroid; tests/test_layout_centroids.py) |
| hb_sum | 90 unit pfets in six rows, the top three the bottom three turned through 180 degrees, so every leg has its centroid in the middle, with a dummy at each row end |
| hb_start, hb_pd | logic and switches, no matched pairs |

![hb_core](doc/img/hb_core_layout.png)
![hb_sum](doc/img/hb_sum_layout.png)
![hb_start](doc/img/hb_start_layout.png)
![hb_pd](doc/img/hb_pd_layout.png)

## 4. Use

Set up and run the main job, the whole circuit at typical (trim code 8):

    make sim BENCH=func CORNER=tt

Run the tests (installs the packages, builds the netlists and layouts, runs `make test` and the
whole sign-off of every configuration):

    bash .ci/run

`make test` alone runs the project's own tests (pytest, with numpy and scipy). `.ci/run` installs
the three into a virtual environment, build/venv, and puts it first on PATH for the tests and every
bench's post step; after it, `export PATH=$PWD/build/venv/bin:$PATH` does the same by hand. `make sim BENCH=NAME CORNER=NAME` runs any sign-off bench at one corner (`BENCH=model` the
model bench), `make block B=NAME CORNER=tt|ss|ff` runs a hand-run block bench of `benches/blocks/`
at that kit corner (VDD and TEMP default to 1.8 V and 27 C, 1.62 V and 0 C, 1.98 V and 70 C) in a
run folder of its own, `make layout` draws the four blocks, `make compare-netlists REV=COMMIT`
compares the leaf netlists with those of another revision by Netgen, `make crossings JOBS=6` runs the
configurations of signoff/crossings/ (about 25 minutes on 8 cores), `make mismatch-record` runs
the mismatch row's bench with 300 samples at tt and ss_cold and writes doc/mismatch.md, `make model-records` writes doc/model.md and the plots of
doc/img (about 10 minutes; also needs matplotlib), `make datasheet LABEL="run" SIGNOFF_DIR=DIR`
fills the datasheet's tables from a sign-off run, and `make signoff` runs the whole sign-off of the
macro.

## 5. Sign-off

The project needs the `signoff` tool (`signoff help`), which CI runs whole on every configuration in
`signoff/`: the macro (hopbias.toml), the four drawn blocks (hb_core.toml, hb_start.toml,
hb_sum.toml, hb_pd.toml) and the crossings (crossings.toml). Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. The machine must also provide ngspice 45, xschem, Magic, Netgen, KLayout and the
sky130A kit under `$PDK_ROOT`.
