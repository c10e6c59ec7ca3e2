# ----------------------------------------------------------------------------
# hb_sum.tcl  summing mirror and trim legs layout
# ----------------------------------------------------------------------------
# Run in build/layout: magic -dnull -noconsole -rcfile $MAGICRC hb_sum.tcl
# (make layout). Picture: $PYTHON_EXE tools/layout_png.py hb_sum
#
# Every leg device is the unit pfet W 2 L 5, source on the left, in four
# rows of twelve with a shorted dummy at each row end, one n-well. The top
# two rows are the bottom two turned through 180 degrees with each PTAT unit
# (VBPP) swapped for its CTAT twin (VBPC), so every leg has its centroid in
# the middle of the array. A stack stays together, its units in series from
# left to right. Switches, TRIM buffers and their header sit in the two
# rows below.
source [file join [file dirname [info script]] place.tcl]

set cell  hb_sum
set ports {VDD VSS PDD VBPP VBPC TRIM3 TRIM2 TRIM1 TRIM0 ISUM ICB}

# a stack of N units from VDD into LEG, gate G, inner nets PREFIX_A ...
proc stack {name gate leg prefix n} {
    set units {}
    set from VDD
    foreach s [lrange {A B C D} 0 [expr {$n - 1}]] {
        set to [expr {$s eq [lindex {A B C D} [expr {$n - 1}]] ? $leg : "${prefix}$s"}]
        lappend units [list ${name}$s pfet 2 5 $from $gate $to]
        set from $to
    }
    return $units
}
proc single {name gate leg} { return [list [list $name pfet 2 5 VDD $gate $leg]] }

# leg groups, PTAT and CTAT twins
set g(PB0) [single MPPB_0A VBPP LEGB]
set g(PB1) [single MPPB_1A VBPP LEGB]
set g(PB2) [single MPPB_2A VBPP LEGB]
set g(PB3) [single MPPB_3A VBPP LEGB]
set g(PB4) [single MPPB_4A VBPP LEGB]
set g(PB5) [single MPPB_5A VBPP LEGB]
set g(CB0) [single MPCB_0A VBPC LEGB]
set g(CB1) [single MPCB_1A VBPC LEGB]
set g(CB2) [single MPCB_2A VBPC LEGB]
set g(CB3) [single MPCB_3A VBPC LEGB]
set g(CB4) [single MPCB_4A VBPC LEGB]
set g(CB5) [single MPCB_5A VBPC LEGB]
set g(PB6) [stack MPPB_6 VBPP LEGB NPB_6 2]
set g(CB6) [stack MPCB_6 VBPC LEGB NCB_6 2]
set g(PB7) [stack MPPB_7 VBPP LEGB NPB_7 4]
set g(CB7) [stack MPCB_7 VBPC LEGB NCB_7 4]
set g(P0)  [stack MPP0_0 VBPP LEG0 NP0_0 4]
set g(C0)  [stack MPC0_0 VBPC LEG0 NC0_0 4]
set g(P1)  [stack MPP1_0 VBPP LEG1 NP1_0 2]
set g(C1)  [stack MPC1_0 VBPC LEG1 NC1_0 2]
set g(P2)  [single MPP2_0A VBPP LEG2]
set g(C2)  [single MPC2_0A VBPC LEG2]
set g(P30) [single MPP3_0A VBPP LEG3]
set g(P31) [single MPP3_1A VBPP LEG3]
set g(C30) [single MPC3_0A VBPC LEG3]
set g(C31) [single MPC3_1A VBPC LEG3]
set g(B0)  [single MCB0 VBPC ICB]
set g(B1)  [single MCB1 VBPC ICB]
set g(B2)  [single MCB2 VBPC ICB]
set g(B3)  [single MCB3 VBPC ICB]
set g(B4)  [single MCB4 VBPC ICB]
set g(B5)  [single MCB5 VBPC ICB]

# bottom two rows; twin: PTAT and CTAT swapped, base units shifted by three
array set twin {
    PB0 CB3  PB1 CB4  PB2 CB5  CB0 PB3  CB1 PB4  CB2 PB5
    PB6 CB6  PB7 CB7  P0 C0  P1 C1  P2 C2  P30 C30  P31 C31
    B0 B3  B1 B4  B2 B5
}
set low {
    {PB7 PB0 B0 P30 CB0 P0}
    {PB6 PB1 CB1 P1 P2 B1 P31 CB2 B2 PB2}
}
set order $low
foreach line [lreverse $low] {
    set up {}
    foreach k [lreverse $line] { lappend up $twin($k) }
    lappend order $up
}

set legrows {}
set dummy 0
foreach line $order {
    set list [list [list MPD_[incr dummy] pfet 2 5 VDD VDD VDD]]
    foreach k $line { set list [concat $list $g($k)] }
    lappend list [list MPD_[incr dummy] pfet 2 5 VDD VDD VDD]
    lappend legrows [list up pfet $list]
}

# rows, bottom up: {name model W L left gate right}
set rows [concat {
    {up nfet {
        {MSWB   nfet 1    1   LEGB   VDD    ISUM}
        {MIN3   nfet 0.42 1   VSS    TRIM3  TRIMB3}
        {MJN3   nfet 0.42 1   VSS    TRIMB3 TRIMS3}
        {MSW3   nfet 1    1   LEG3   TRIMS3 ISUM}
        {MIN2   nfet 0.42 1   VSS    TRIM2  TRIMB2}
        {MJN2   nfet 0.42 1   VSS    TRIMB2 TRIMS2}
        {MSW2   nfet 1    1   LEG2   TRIMS2 ISUM}
        {MIN1   nfet 0.42 1   VSS    TRIM1  TRIMB1}
        {MJN1   nfet 0.42 1   VSS    TRIMB1 TRIMS1}
        {MSW1   nfet 1    1   LEG1   TRIMS1 ISUM}
        {MIN0   nfet 0.42 1   VSS    TRIM0  TRIMB0}
        {MJN0   nfet 0.42 1   VSS    TRIMB0 TRIMS0}
        {MSW0   nfet 1    1   LEG0   TRIMS0 ISUM}
    }}
    {up pfet {
        {MHDR   pfet 0.42 1   VDD    PDD    HDR}
        {MIP3   pfet 0.42 1   HDR    TRIM3  TRIMB3}
        {MJP3   pfet 0.42 1   HDR    TRIMB3 TRIMS3}
        {MIP2   pfet 0.42 1   HDR    TRIM2  TRIMB2}
        {MJP2   pfet 0.42 1   HDR    TRIMB2 TRIMS2}
        {MIP1   pfet 0.42 1   HDR    TRIM1  TRIMB1}
        {MJP1   pfet 0.42 1   HDR    TRIMB1 TRIMS1}
        {MIP0   pfet 0.42 1   HDR    TRIM0  TRIMB0}
        {MJP0   pfet 0.42 1   HDR    TRIMB0 TRIMS0}
    }}
} $legrows]

load $cell
hb::build $cell $rows $ports
hb::drc_report $cell
gds write $cell
quit -noprompt
