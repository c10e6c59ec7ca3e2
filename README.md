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
 inject VBPP  │ PTAT: MN1 / 8 x MN2 + RP  ├VBPP─► base leg  a·IP + b·IC    ├ISUM─► cascoded master ─VBN, VCN─►
 sense VBNP   │ CTAT: VGS(MN5) / RC, Cc   ├VBPC─► legs 1,2,4,8 (TRIM3:0)   │        8 cascoded sinks ─► IOUT7..IOUT0
              │ RP, RC: one unit segment  │       cascode-bias leg ──ICB───┤
 hb_pd: PD buffers, rail switches (VBPP VBPC VBNP VCD VBN VCN), wake kick and its one-shot
 VSS ─────────┴───────────────────────────┴────────────────────────────────┘
```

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
the measurement and trim scripts are in `tools/`.

## 2. Results

The table below is the specification table of the sign-off run named in its first line, copied by
`tools/readme_results.py` from that run's `spec/table.md`. Every figure comes from schematic
simulation in ngspice (no block is drawn yet), with the res_xhigh_po body TC restored in every run.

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

The technique shows in the tc bench of that run (schematic, tt, trim code 8 chosen at 27 C, resistor
TC restored): the trimmed mean is 100.4 nA at 0 C, 98.4 nA at 30 C and 101.0 nA at 70 C, a box TC of
377 ppm/C. The first-order TC is cancelled (the two ends lie within 0.6%), and what remains is
curvature, mostly from the summing legs and the core diodes lying in different model bins. The stretch
rows tempco and line are missed and gate nothing.

The trim code is chosen at 27 C and 1.8 V at each corner as the code nearest 98 nA, one offset of -2%
for every corner, which centres the typical 0 to 70 C box (97.6 to 101.8 nA over supply and
temperature at code 8).

Rows not yet met, cells and faults not yet built, and the reasons, stand in `signoff/pending`, which CI
prints.

## 3. Use

Set up and run the main job, the whole circuit at typical (trim code 8):

    make sim BENCH=func CORNER=tt

Run the tests (installs the packages, builds the netlists, runs `make test` and the whole sign-off):

    bash .ci/run

`make test` alone runs the project's own tests (pytest). `make sim BENCH=NAME CORNER=NAME` runs any
sign-off bench at one corner, `make block B=NAME` runs a block bench of `benches/blocks/` in a run
folder of its own, and `make signoff` runs the whole sign-off.

## 4. Sign-off

The project needs the `signoff` tool (`signoff help`), which CI runs whole on every configuration in
`signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`. The machine must also provide ngspice 45, xschem
and the sky130A kit under `$PDK_ROOT`.
