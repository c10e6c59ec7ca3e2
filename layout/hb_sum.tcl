# ----------------------------------------------------------------------------
# hb_sum.tcl  summing mirror and trim legs layout
# ----------------------------------------------------------------------------
# Run in build/layout: magic -dnull -noconsole -rcfile $MAGICRC hb_sum.tcl
# (make layout). Picture: $PYTHON_EXE tools/layout_png.py hb_sum
#
# All 90 unit pfets (W 2 L 5, source on the left, one orientation): base
# leg 27 + 27, legs 3 to 0 of 8, 4, 2 and 1 on each rail, cascode bias 6,
# in six rows of fifteen with a shorted dummy at each row end, one n-well.
# The top three rows are the bottom three turned through 180 degrees, so
# every unit has a twin on the same leg and rail at the mirror place: each
# leg's PTAT part and its CTAT part have their centroids in the middle of
# the array. Odd counts pair across rails: one base pair (X) and leg 0
# (0x) put PTAT below and CTAT above. Legs 0 and 1 ring the centre, legs 2
# and 3 and the cascode bias interleave with the base across the width,
# each row pair holding at most two of them beside the base (six tracks a
# channel). Switches, TRIM buffers and their header sit in two rows below,
# a column for each bit.
source [file join [file dirname [info script]] place.tcl]

set cell  hb_sum
set ports {VDD VSS PDD VBPP VBPC TRIM3 TRIM2 TRIM1 TRIM0 ISUM ICB}

# unit kinds: {prefix gate drain count}
array set kind {
    P   {MPPB_ VBPP LEGB 27}   C   {MPCB_ VBPC LEGB 27}
    3p  {MPP3_ VBPP LEG3  8}   3c  {MPC3_ VBPC LEG3  8}
    2p  {MPP2_ VBPP LEG2  4}   2c  {MPC2_ VBPC LEG2  4}
    1p  {MPP1_ VBPP LEG1  2}   1c  {MPC1_ VBPC LEG1  2}
    0p  {MPP0_ VBPP LEG0  1}   0c  {MPC0_ VBPC LEG0  1}
    b   {MCB   VBPC ICB   6}
}
# cross pairs: PTAT below, CTAT twin above
array set self {X P  0x 0p}
array set twin {X C  0x 0c}

# bottom three rows, outer first; P C base, Np Nc leg N, b cascode bias
set low {
    {b  P  3c C  P  3p C  b  C  3p P  C  3c P  b }
    {3p P  2c C  3c 2p P  X  C  2p 3p C  2c P  3c}
    {P  C  P  C  P  C  1p 0x 1c P  C  P  C  P  C }
}
set order {}
foreach line $low {
    set row {}
    foreach k $line { lappend row [expr {[info exists self($k)] ? $self($k) : $k}] }
    lappend order $row
}
foreach line [lreverse $low] {
    set row {}
    foreach k [lreverse $line] { lappend row [expr {[info exists twin($k)] ? $twin($k) : $k}] }
    lappend order $row
}

# name the units in order, then check every count
foreach k [array names kind] { set used($k) 0 }
set legrows {}
set dummy 0
foreach line $order {
    set list [list [list MPD_[incr dummy] pfet 2 5 VDD VDD VDD]]
    foreach k $line {
        lassign $kind($k) prefix gate drain n
        lappend list [list $prefix$used($k) pfet 2 5 VDD $gate $drain]
        incr used($k)
    }
    lappend list [list MPD_[incr dummy] pfet 2 5 VDD VDD VDD]
    lappend legrows [list up pfet $list]
}
foreach k [array names kind] {
    if {$used($k) != [lindex $kind($k) 3]} {
        error "array holds $used($k) units of $k, not [lindex $kind($k) 3]"
    }
}

# rows, bottom up: {name model W L left gate right}; a bit's inverters
# and switch stand in one column 24 um wide, gaps left for its spines
set rows [concat {
    {up nfet {
        {-      gap  3.00}
        {MIN3   nfet 0.42 1   VSS    TRIM3  TRIMB3}
        {-      gap  2.50}
        {MJN3   nfet 0.42 1   VSS    TRIMB3 TRIMS3}
        {-      gap  2.50}
        {MSW3   nfet 1    1   LEG3   TRIMS3 ISUM}
        {-      gap 12.76}
        {MIN2   nfet 0.42 1   VSS    TRIM2  TRIMB2}
        {-      gap  2.50}
        {MJN2   nfet 0.42 1   VSS    TRIMB2 TRIMS2}
        {-      gap  2.50}
        {MSW2   nfet 1    1   LEG2   TRIMS2 ISUM}
        {MSWB   nfet 1    1   LEGB   VDD    ISUM}
        {-      gap 10.68}
        {MIN1   nfet 0.42 1   VSS    TRIM1  TRIMB1}
        {-      gap  2.50}
        {MJN1   nfet 0.42 1   VSS    TRIMB1 TRIMS1}
        {-      gap  2.50}
        {MSW1   nfet 1    1   LEG1   TRIMS1 ISUM}
        {-      gap 12.76}
        {MIN0   nfet 0.42 1   VSS    TRIM0  TRIMB0}
        {-      gap  2.50}
        {MJN0   nfet 0.42 1   VSS    TRIMB0 TRIMS0}
        {-      gap  2.50}
        {MSW0   nfet 1    1   LEG0   TRIMS0 ISUM}
    }}
    {up pfet {
        {MHDR   pfet 0.42 1   VDD    PDD    HDR}
        {-      gap  0.96}
        {MIP3   pfet 0.42 1   HDR    TRIM3  TRIMB3}
        {-      gap  2.50}
        {MJP3   pfet 0.42 1   HDR    TRIMB3 TRIMS3}
        {-      gap 17.42}
        {MIP2   pfet 0.42 1   HDR    TRIM2  TRIMB2}
        {-      gap  2.50}
        {MJP2   pfet 0.42 1   HDR    TRIMB2 TRIMS2}
        {-      gap 17.42}
        {MIP1   pfet 0.42 1   HDR    TRIM1  TRIMB1}
        {-      gap  2.50}
        {MJP1   pfet 0.42 1   HDR    TRIMB1 TRIMS1}
        {-      gap 17.42}
        {MIP0   pfet 0.42 1   HDR    TRIM0  TRIMB0}
        {-      gap  2.50}
        {MJP0   pfet 0.42 1   HDR    TRIMB0 TRIMS0}
    }}
} $legrows]

load $cell
hb::build $cell $rows $ports
hb::drc_report $cell
gds write $cell
quit -noprompt
