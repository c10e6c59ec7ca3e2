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
# substrate ring. The 62 pfet units all face one way in one n-well, in
# eight rows with a shorted dummy at each row end. MP1, MP2, MP5 and MP6
# units mix in every row, and the top four rows are the bottom four
# reflected through the array's centre, so the VBPP units (MP1, MP2) and
# the VBPC units (MP5, MP6) share one centroid and a linear gradient
# leaves the PTAT to CTAT weight alone. The two seven-unit rows are
# centred. The run prints each unit group's centroid from the placed
# boxes ("centroid: GROUP N X Y", um) and the pfet unit pitch ("pitch: X
# Y"). MN5, MCC and MN6 stand beside the array.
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
# rows bottom up; rows 4 to 7 are rows 3 to 0 reversed, so every group is
# point-symmetric about the array's centre. Each row's MP5 and MP6 units
# sit so that VCD and VBPC take two tracks in its channel: a shared track
# would make one row pitch short and move the centroids apart.
set pattern {
    {a b d a b c a b}
    {c a d b a d b c}
    {a c b d a b a b}
    {d a b c a b d}
    {d b a c b a d}
    {b a b a d b c a}
    {c b d a b d a c}
    {b a c b a d b a}
}
set upitch 6.04                ;# unit box 5.94 + 0.10, as drawn
set width [tcl::mathfunc::max {*}[lmap line $pattern {llength $line}]]
array set count {a 0 b 0 c 0 d 0}
array set base  {a MP1 b MP2 c MP5 d MP6}
set prows {}
set dummy 0
foreach line $pattern {
    # short rows centred, half a pitch a missing unit
    set list {}
    if {[llength $line] < $width} {
        lappend list [list - gap [expr {($width - [llength $line]) * $upitch / 2.0}]]
    }
    lappend list [list MPD_[incr dummy] pfet 2 5 VDD VDD VDD]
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

# centroid of each unit group from the placed boxes, and the pfet unit pitch
proc centroids {cell groups} {
    set insts [cellname list childinst $cell]
    foreach {group pats} $groups {
        set n 0
        set sx 0.0
        set sy 0.0
        foreach inst $insts {
            set hit 0
            foreach p $pats { if {[string match $p $inst]} { set hit 1 } }
            if {!$hit} continue
            lassign [hb::bbox $inst] x1 y1 x2 y2
            set sx [expr {$sx + ($x1 + $x2) / 2.0}]
            set sy [expr {$sy + ($y1 + $y2) / 2.0}]
            incr n
        }
        if {$n == 0} { error "centroid: no instance of $group" }
        puts [format "centroid: %s %d %.3f %.3f" $group $n [expr {$sx / $n}] [expr {$sy / $n}]]
    }
    # pitch: nearest unit centres along a row, and row to row
    set rows {}
    foreach inst $insts {
        if {![string match MP* $inst]} continue
        lassign [hb::bbox $inst] x1 y1 x2 y2
        dict lappend rows [format %.3f [expr {($y1 + $y2) / 2.0}]] [expr {($x1 + $x2) / 2.0}]
    }
    set px {}
    dict for {y xs} $rows {
        set xs [lsort -real $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] { lappend px [expr {$b - $a}] }
    }
    set ys [lsort -real [dict keys $rows]]
    set py {}
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] { lappend py [expr {$b - $a}] }
    if {![llength $px] || ![llength $py]} { error "centroid: no pfet rows" }
    puts [format "pitch: %.3f %.3f" [tcl::mathfunc::min {*}$px] [tcl::mathfunc::min {*}$py]]
}

load $cell
hb::build $cell $rows $ports $labels
centroids $cell {
    MP1 MP1_* MP2 MP2_* MP5 MP5_* MP6 MP6_*
    VBPP {MP1_* MP2_*} VBPC {MP5_* MP6_*}
    MN1 MN1 MN2 MN2_* RP RP_* RC RC_*
}
hb::drc_report $cell
gds write $cell
quit -noprompt
