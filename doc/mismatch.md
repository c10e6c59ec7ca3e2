# Output-to-output mismatch

## 1. Scope

The specification's mismatch row judges the sigma of the difference between outputs 0 and 7, as a
share of the mean of the eight, before trim, at tt and at ss_cold, from 30 samples with fixed seeds.
A sigma from 30 samples carries a standard error of about 13% of itself; one from 300 samples, about
4%. This page records the same bench with 300 samples at both corners. The record is made outside CI
by `make mismatch-record`, which runs the row's own deck and measurement through `signoff sim` with
300 samples, takes signoff's sigma and status, and refuses a tree with uncommitted changes. It gates
nothing; the row itself stays at 30 samples.

## 2. Distribution mirror

Each output of hb_dist is four nfet_01v8 units of W 1 L 20 in parallel under one W 4 L 1 cascode,
and the master is eight such units under two cascodes, so each output carries half of ISUM. Each
unit is an instance of its own and draws its own mismatch. The cascodes keep their size: master and
outputs carry 100 nA in each W 4 L 1 cascode, so the master's and the outputs' lower units sit at one
VDS (233 and 235 mV at tt) and the ratio holds; the cascodes' own mismatch reaches the outputs only
through the lower units' drain conductance.

With four master units and two an output, the row read 1.82% at ss_cold against its 2% limit, and the
design review of the drawn macro (finding W3) gave 1.47% at tt and 1.58% at ss_cold from 300 samples.
Doubling the area of every output and of the master takes the sigma down by less than the square
root of two, since each unit then runs at half the current and closer to weak inversion, where a
threshold offset moves the current further. The gate capacitance on VBN doubles as well.

The table compares the two sizes by the row's own 30-sample runs (`signoff sim` of the mismatch bench
with seeds 1 to 30; hb_core, hb_start, hb_sum and hb_pd extracted, hb_dist schematic; the four-unit
master at commit eadaca2, the eight-unit master at commit 21b07bb) and by the block
bench benches/blocks/hb_dist_out.sp (schematic, ideal ISUM of 200 nA, at tt 1.8 V 27 C and ss 1.62 V
0 C).

| figure | corner | master 4, output 2 | master 8, output 4 |
|---|---|---|---|
| mismatch row, sigma of 30 samples | tt | 1.689% | 1.286% |
| mismatch row, sigma of 30 samples | ss_cold | 1.817% | 1.381% |
| VBN | tt / ss, 0 C | 626 / 662 mV | 587 / 624 mV |
| lower unit VGS - VTH | tt / ss, 0 C | 88 / 79 mV | 49 / 42 mV |
| lower unit VDS over VDSAT | tt / ss, 0 C | 235 over 101 / 228 over 95 mV | 235 over 78 / 228 over 73 mV |
| output 7 current drop, 0.9 V to 0.25 V | tt / ss, 0 C | 0.18 / 0.15% | 0.17 / 0.14% |

## 3. Record

<!-- mismatch-record: begin -->
The table gives the sigma of the mismatch row's figure over 300 samples at each corner, as `signoff sim` computes it, with the standard error that the sample count leaves.

| corner | conditions | samples | seeds | sigma (%) | standard error (%) |
|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 300 | 1 to 300 | 1.347 | 0.055 |
| ss_cold | ss, 1.62 V, 0 C, res high, cap high | 300 | 1 to 300 | 1.446 | 0.059 |

Signoff's status against the specification's limit, at the worst corner (ss_cold): met on the schematic.

Run: commit d44a6d9, 2026-12-24 09:09 UTC, `signoff sim signoff/hopbias.toml mismatch --corner tt,ss_cold --samples 300 -j 2 --out build/records/mismatch`, 26 minutes on 2 cores. Netlists simulated: hb_core.spice (extracted, sha256 53f5fd5ca5a5), hb_dist.schematic.spice (schematic, sha256 d61a8f587dbf), hb_pd.spice (extracted, sha256 dadd00b4185b), hb_start.spice (extracted, sha256 c85e1b31fd2a), hb_sum.spice (extracted, sha256 6dda22039655).
<!-- mismatch-record: end -->
