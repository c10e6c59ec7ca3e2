# ----------------------------------------------------------------------------
# hb_core.tcl  PTAT and CTAT core layout
# ----------------------------------------------------------------------------
# Run in build/layout: magic -dnull -noconsole -rcfile $MAGICRC hb_core.tcl
# (make layout). Picture: $PYTHON_EXE tools/layout_png.py hb_core
#
# MN1 sits in the middle of the eight MN2 units, one row, same orientation,
# with a shorted dummy at each end, in a substrate ring. RP (6) and RC (15)
# are one array of straight 51.7 um segments, the RP segments spread
# through the RC ones and a shorted dummy segment at each end, in one
# substrate ring. The pfet units all face one way in one n-well: MP1 and
# MP2 on a checkerboard of five rows, MP5 and MP6 interleaved in three, a
# shorted dummy at each row end. MN5, MCC and MN6 stand beside the array.
source [file join [file dirname [info script]] place.tcl]

set cell   hb_core
set ports  {VDD VSS VBPP VBPC VBNP VCD}
set labels {SP VX}

# resistor segments, left to right: {name bottom-head top-head}
set segs {
    {RD_1  VSS  VSS}
    {RC_1  VX   RC1}    {RC_2  RC2  RC1}    {RP_1  SP   RP1}
    {RC_3  RC2  RC3}    {RC_4  RC4  RC3}    {RC_5  RC4  RC5}
    {RP_2  RP2  RP1}    {RC_6  RC6  RC5}    {RC_7  RC6  RC7}
    {RP_3  RP2  RP3}    {RC_8  RC8  RC7}    {RP_4  RP4  RP3}
    {RC_9  RC8  RC9}    {RC_10 RC10 RC9}    {RP_5  RP4  RP5}
    {RC_11 RC10 RC11}   {RC_12 RC12 RC11}   {RC_13 RC12 RC13}
    {RP_6  VSS  RP5}    {RC_14 RC14 RC13}   {RC_15 RC14 VSS}
    {RD_2  VSS  VSS}
}

# pfet unit W 2 L 5, source on the left; a = MP1, b = MP2, c = MP5, d = MP6
set unit(a) {VDD VBPP VBNP}
set unit(b) {VDD VBPP VBPP}
set unit(c) {VDD VBPP VCD}
set unit(d) {VDD VBPC VBPC}
set pattern {
    {a b a b a b a b}
    {b a b a b a b a}
    {a b a b a b a b}
    {b a b a b a b a}
    {a b a b a b a b}
    {d c d c d c d c}
    {c d c d c d c d}
    {d c d d c d}
}
array set count {a 0 b 0 c 0 d 0}
array set base  {a MP1 b MP2 c MP5 d MP6}
set prows {}
set dummy 0
foreach line $pattern {
    set list [list [list MPD_[incr dummy] pfet 2 5 VDD VDD VDD]]
    foreach u $line {
        lassign $unit($u) left gate right
        lappend list [list $base($u)_[incr count($u)] pfet 2 5 $left $gate $right]
    }
    lappend list [list MPD_[incr dummy] pfet 2 5 VDD VDD VDD]
    lappend prows [list up pfet $list]
}

# rows, bottom up: {name model W L left gate right}
set rows [concat [list \
    {up nfet {
        {MND_1  nfet 4   4   VSS   VSS   VSS}
        {MN2_1  nfet 4   4   VBPP  VBNP  SP}
        {MN2_2  nfet 4   4   VBPP  VBNP  SP}
        {MN2_3  nfet 4   4   VBPP  VBNP  SP}
        {MN2_4  nfet 4   4   VBPP  VBNP  SP}
        {MN1    nfet 4   4   VBNP  VBNP  VSS}
        {MN2_5  nfet 4   4   VBPP  VBNP  SP}
        {MN2_6  nfet 4   4   VBPP  VBNP  SP}
        {MN2_7  nfet 4   4   VBPP  VBNP  SP}
        {MN2_8  nfet 4   4   VBPP  VBNP  SP}
        {MND_2  nfet 4   4   VSS   VSS   VSS}
    } ring} \
    [list up nfet [list \
        [list RES array 51.7 $segs] \
        {MN5_1  nfet 16  2   VCD   VX    VSS} \
        {MN5_2  nfet 16  2   VCD   VX    VSS} \
        {MN5_3  nfet 16  2   VCD   VX    VSS} \
        {MN5_4  nfet 16  2   VCD   VX    VSS} \
        {MCC    nfet 7   7   VSS   VCD   VSS} \
        {MN6    nfet 4   4   VBPC  VCD   VX} \
    ]]] $prows]

load $cell
hb::build $cell $rows $ports $labels
hb::drc_report $cell
gds write $cell
quit -noprompt
