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
(no sign-off run recorded yet)
<!-- results: end -->

Rows not yet met, cells and faults not yet built, and the reasons, stand in `signoff/pending`, which CI
prints.

## 3. Use

Set up and run the main job, the whole circuit at typical (trim code 8):

    make sim BENCH=func CORNER=tt

Run the tests (installs the packages, builds the netlists, runs `make test` and the whole sign-off):

    bash .ci/run

`make test` alone runs the project's own tests (pytest). `make sim BENCH=NAME CORNER=NAME` runs any
bench at one corner, and `make signoff` runs the whole sign-off.

## 4. Sign-off

The project needs the `signoff` tool (`signoff help`), which CI runs whole on every configuration in
`signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`. The machine must also provide ngspice 45, xschem
and the sky130A kit under `$PDK_ROOT`.
