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
 inject VBPP  │ PTAT: MN1 / 8 x MN2 + RP  ├VBPP─► base leg 27 units         ├ISUM─► cascoded master ─VBN, VCN─►
 sense VBNP   │ CTAT: VGS(MN5) / RC, Cc   ├VBPC─► legs 8,4,2,1 (TRIM3:0)   │  (200 nA)  8 cascoded sinks ─► IOUT7..IOUT0
              │ RP, RC: one unit segment  │       cascode-bias leg ──ICB───┤
 hb_pd: PD buffers, rail switches (VBPP VBPC VBNP VCD VBN VCN), wake kick and its one-shot
 VSS ─────────┴───────────────────────────┴────────────────────────────────┘
```

Every pfet that carries IP or IC is one unit device (W 2 um, L 5 um). The core's diodes are 20 units
on VBPP and 12 on VBPC, and each leg of hb_sum is the same count of units on each rail: 27 in the
base leg and 8, 4, 2 and 1 in the trim legs. A leg's share of IP and IC is therefore a ratio of
counts at every corner and temperature. RP (6) and RC (15) are segments of one res_xhigh_po_0p35
unit (L 51.7 um) in one interleaved array. ISUM is about 200 nA at code 8, and the master of hb_dist
halves it at each output.

The pins are listed in the following table. Buses are spelled without brackets in SPICE, since
ngspice reads brackets as a vector index.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 70 C |
| PD | in | 1 = power-down |
| TRIM3..TRIM0 | in | static trim code, 1 = leg on; code 8 is the untrimmed default |
| IOUT7..IOUT0 | out | 100 nA sinks, each into a diode-connected pfet_01v8 to VDD with 2 pF |

The leaves are xschem schematics in `xschem/` (typed out by the scripts in `xschem/gen/`), the top
cell `spice/hopbias.spice` is written by hand, the benches are plain ngspice decks in `benches/`, and
the measurement and trim scripts are in `tools/`. hb_core, hb_start, hb_sum and hb_pd are drawn by
one Magic Tcl script each in `layout/` (`make layout` writes the GDS into `build/layout/`), on the
row, strap and track procedures of `layout/place.tcl`. hb_dist is not drawn.

## 2. Results

The tables below come from the sign-off runs named in their first line and are copied by
`tools/readme_results.py` from those runs' tables. In every run of the macro, hb_core, hb_start,
hb_sum and hb_pd are simulated from their extracted layouts (capacitance only) and hb_dist from its
schematic, with the res_xhigh_po body TC restored. signoff words such a run "on the schematic",
since one cell has no layout, and the Simulated column says which netlists were used.

<!-- results: begin -->
Run: bash .ci/run on a clean clone of commit 3ac7b88 with an empty HOME, 2026-12-23: 39 tests passed, signoff run 186 s (whole CI 3 min 22 s on 8 cores), verdict SIGNOFF OPEN (model_agreement, and one planted fault's listed miss, are open). Schematic simulation; no layout extracted.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Mean of the eight outputs after trim (code chosen at 27 C and 1.8 V at each corner), over supply and temperature | at least 95, at most 105 | 103.65 | nA | ss_cold temp=70 vdd=1.98 | 97.632 | 103.65 | met on the schematic |
| Supply-pin quiescent current, outputs excluded, from a settled transient | at most 600 | 179.67 | nA | tt | 179.67 | 179.67 | met on the schematic |
| Supply-pin current in power-down | at most 2 | 0.10056 | nA | ff_hot | 0.092511 | 0.10056 | met on the schematic |
| Change of the power-down current when gmin and abstol are tightened by a further decade | at most 5 | 0.22766 | % | ff_hot | 0.19899 | 0.22766 | met on the schematic |
| Wake-up: power-down release (after long and short power-down pulses) until every output, the current in its load's diode-connected pfet, is within 2% of its final value | at most 50 | 24.681 | us | ss_cold | 20.667 | 24.681 | met on the schematic |
| Start-up from all nodes at zero with 1 us and 1 ms supply ramps: worst output's distance, 2 ms after the ramp ends, from its final value in a reference run started at the working point | at most 2 | 0.0021 | % | ff_hot | 0.0001 | 0.0021 | met on the schematic |
| Start-up injector's own supply current once the core conducts | at most 10 | 5.1677 | nA | ff_hot | 1.675 | 5.1677 | met on the schematic |
| Output-to-output mismatch before trim: sigma of the difference of the two farthest outputs, as a share of the mean | at most 2 | 1.5859 | % | ss_cold, sigma of 30 samples | 1.4799 | 1.5859 | met on the schematic |
| Model against transistors: largest difference of the mean output current over eight temperatures from 0 to 70 C | at most 2 |  | % |  |  |  | not measured |
| Trim reach of code 0 below the mid-scale output (the mean of codes 7 and 8), at 27 C and 1.8 V | at least 20 | 21.155 | % | ff_hot temp=27 vdd=1.8 | 21.155 | 21.17 | met on the schematic |
| Trim reach of code 15 above the mid-scale output (the mean of codes 7 and 8), at 27 C and 1.8 V | at least 20 | 21.153 | % | ff_hot temp=27 vdd=1.8 | 21.153 | 21.17 | met on the schematic |
| Largest step between neighbouring codes, as a share of the mid-scale output, at 27 C and 1.8 V | at most 3 | 2.8315 | % | ff_hot temp=27 vdd=1.8 | 2.8262 | 2.8315 | met on the schematic |
| Whole circuit at trim code 8, untrimmed: mean of the eight outputs at typical | at least 90, at most 110 | 98.414 | nA | tt | 98.414 | 98.414 | met on the schematic |
| Whole circuit at trim code 8, untrimmed: mean of the eight outputs lies where any trim that meets the trim rows reaches 100 nA | at least 85, at most 125 | 87.498 | nA | ss_cold | 87.498 | 117.22 | met on the schematic |
| Smallest phase margin among the circuit's feedback loops | at least 45 | 67.433 | deg | ff_hot | 67.433 | 71.932 | met on the schematic |
| Temperature coefficient of the trimmed mean, box method, 0 to 70 C | at most 200 | 377 | ppm/C | tt | 377 | 377 | missed on the schematic (stretch) |
| Line sensitivity of the mean output, 1.62 to 1.98 V | at most 1 | 4.6073 | %/V | ss_cold | 4.1471 | 4.6073 | missed on the schematic (stretch) |
| Beta-multiplier's positive loop gain at its working point, below 1 so that the working point holds | at most 1 | 0.3342 |  | ss_cold | 0.327 | 0.3342 | met on the schematic |
<!-- results: end -->

The quiescent current exceeds the specification's budget of about 300 nA, though not the 600 nA row.
Whole unit legs leave ISUM at 200 nA at code 8 (failure F25 of doc/failures.md), where the plan had
50 nA, so the master and cascode bias draw about 225 nA instead of about 100 nA.

The trim code is chosen at 27 C and 1.8 V at each corner as the code nearest 99 nA, one target for
every corner. Every crossing of the MOS corners ss, ff, sf and fs with the passives low, typical and
high was run at both supply ends over 0 to 70 C (`make crossings`, outside CI). The table, with
its run and misses, is in doc/crossings.md, the spread that the trim must cover is budgeted in
doc/spread_budget.md, and signoff/crossings.toml keeps each crossing's worst points as rows that CI
runs.

Rows not yet met, parts not yet built, and the reasons, stand in `signoff/pending`, which CI prints.
The design review's findings, with the test or run that covers each, are in doc/design_review.rst,
and every design failure met so far is in doc/failures.md.

## 3. Layout

The four drawn blocks are shown below, each drawn by `$PYTHON_EXE tools/layout_png.py CELL` from
`build/layout/CELL.gds`. Their areas stand in section 2.

| block | matching |
|---|---|
| hb_core | MN1 among the eight MN2 units with dummies in a substrate ring, RP and RC interleaved in one array with end dummies, MP1 and MP2 on a checkerboard |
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

`make test` alone runs the project's own tests (pytest). `make sim BENCH=NAME CORNER=NAME` runs any
sign-off bench at one corner, `make block B=NAME` runs a block bench of `benches/blocks/` in a run
folder of its own, `make layout` draws the four blocks, `make crossings` runs every crossing (about
an hour on 8 cores), and `make signoff` runs the whole sign-off of the macro.

## 5. Sign-off

The project needs the `signoff` tool (`signoff help`), which CI runs whole on every configuration in
`signoff/`: the macro (hopbias.toml), the four drawn blocks (hb_core.toml, hb_start.toml,
hb_sum.toml, hb_pd.toml) and the crossings (crossings.toml). Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. The machine must also provide ngspice 45, xschem, Magic, Netgen, KLayout and the
sky130A kit under `$PDK_ROOT`.
