# Spread budget of the untrimmed output

The untrimmed output (trim code 8) moves with the resistor corner, with the MOS corner through the
CTAT branch, and with whatever the mirrors add. The 4-bit trim must bring every crossing of process
with the passives' corner to the 27 C target, so the spread has to fit the trim's reach. The figures
below come from the run of `make crossings` recorded in doc/crossings.md (section 5, at 27 C and
1.8 V, hb_core, hb_start, hb_sum and hb_pd extracted, hb_dist schematic), and from the sign-off run
named in README.md, section 2, for typical.

## 1. How the output is built

Per unit of a leg, the output carries IP/20 + IC/12, since the core's diodes are 20 units on VBPP and
12 on VBPC. At code 8 each rail holds 35 units in the sum, and hb_dist halves ISUM, so

    IOUT = (35/2) · (IP/20 + IC/12),   IP = (IP·RP/UT) · UT / RP,   IC = VGS5 / RC

with RP and RC of 6 and 15 segments of one res_xhigh_po_0p35 unit. The CTAT part is about 74% of the
output at 27 C, so a relative move of VGS5 reaches the output at about three quarters of its size.

## 2. Items

The items below are listed in the order of their size. Each gives the move of the output at 27 C and
1.8 V that it causes on its own.

| item | cause | move of the output |
|---|---|---|
| resistor 1/R | res_xhigh_po low and high: one segment 457.5, 538.2 and 619.0 kohm | +17.6%, -13.0% on IP and IC alike |
| VGS5, MOS corner | MN5 (nfet_01v8, 4 x W 16 L 2) in weak inversion: VGS5 = IC·RC reads 0.387 V at sf and 0.463 V at fs (res typical) | -6.6% at sf, +6.6% at fs against typical; ±3.6% at ff and ss |
| VGS5 against its own current | MN5 runs on a copy of IP, which follows 1/R, so VGS5 rises where R is low: +1.9% at fs with res low, -1.9% at sf with res high | about ±1.4% at the two ends |
| IP·RP/UT | the beta-multiplier's factor moves under 0.3% between MOS corners (IP at res typical: 29.84 to 29.90 nA) | under 0.3% |
| mirrors | legs and diodes are one unit device, so each share is a count; each leg's ratio to its diodes reads 1.004 to 1.006 and moves at most 0.5% over 0 to 70 C (hb_sum's row leg_ratio_flat) | a common factor, no spread |
| hb_dist | the master and each output are W 1 um L 20 um units, four and two | a ratio of 2.000 at every corner (failure F18) |

Together they give 1.353 × 1.142 × 1.03 ≈ 1.59:1. The run measured 82.71 nA at sf with res high and
131.70 nA at fs with res low, 1.592:1.

## 3. Against the trim

Code 0 and code 15 carry 27 and 42 units against 35 at code 8, so the trim reaches 42/27 = 1.556:1,
in steps of one unit (2.90% of the mid-scale output). The spread of 1.592:1 is 2.3% wider than the
reach, and the trimmed window (95 to 105 nA) takes up the rest. The level is set so that the two
ends share the window: sf with res high trims to code 15, 82.71 × 42/35 = 99.3 nA at 27 C, and fs
with res low to code 0, 131.70 × 27/35 = 101.6 nA. What remains for temperature and supply is then
4.3 nA below the first and 3.4 nA above the second. The resistor segment's length (51.7 um) sets that level. At 53.3 um the
output sat about 3% lower, and sf with res high missed at 94.70 nA (failure F31).

A wider reach at steps under 3% is not available from 4 bits. The base leg can shrink to 26 units at
most (a step of 1/33.5 = 2.985%), which reaches 41/26 = 1.577:1, still short of the spread. The
trimmed mean therefore holds at every crossing by centring, not by reach, and its least margin is
listed in doc/crossings.md.

## 4. The untrimmed window

The specification's untrimmed window at the locked corners, 85 to 125 nA, spans 1.47:1. Over 0 to
70 C and both supplies the untrimmed output at the crossings spans 81.7 to 132.9 nA (doc/crossings.md,
cross_function), so no level fits every crossing into that window. Four crossings miss it (sf and ff
with res high below, ss and fs with res low above), and they stand in signoff/pending with this
analysis. What the window is for, that a trim meeting the trim rows reaches 100 nA, holds at every
crossing: the trimmed mean (cross_mean_trimmed) is met at all twelve.
