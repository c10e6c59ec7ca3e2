# ----------------------------------------------------------------------------
# place.tcl  rows, straps, per-net tracks and spines for drawn blocks
# ----------------------------------------------------------------------------
# A block is a stack of rows. The kit's generators draw every device; this
# file places them, brings each terminal on a straight M2 strap to its net's
# M1 track in the channel beside its row, and joins a net's tracks, taps and
# port label on one vertical M3 spine. Nets whose tracks do not overlap share
# a track height. Units are um.
#
# Row:     {up|down nfet|pfet|res DEVICES ?ring?}; up rows face the channel
#          above, a down row (the top row only) the channel below. An up
#          nfet row marked ring gets a substrate ring closed by its tap strip.
# Device:  {NAME nfet|pfet W L LEFT GATE RIGHT}  or  {NAME res L NX LEFT RIGHT}
#          {- gap WIDTH}: free space in the row, where spines may pass
#          LEFT and RIGHT are the nets of the diffusion strips or resistor
#          heads. A pfet in a down row gets its own n-well and tap.
#          {NAME array L {{SEG BOTTOM TOP} ...}}: straight res_xhigh_po_0p35
#          segments side by side in one substrate ring, in an up row above
#          another up row; bottom heads go to the channel below, top heads
#          to the channel above.

namespace eval hb {
    variable grid      0.005
    variable tap_h     0.53     ;# tap strip height
    variable tap_gap   0.30     ;# tap strip to device box
    variable gap_n     0.50     ;# nfet box to box: diffusion spacing
    variable gap_p     0.10     ;# pfet box to box: boxes are their n-wells
    variable gap_r     0.40     ;# resistor box to box: each has its ring
    variable strap_w   0.16     ;# M2 strap
    variable track_w   0.26     ;# M1 track
    variable pitch     0.50     ;# track pitch
    variable track0    0.55     ;# device box to nearest track
    variable track_gap 0.60     ;# end to end of two tracks at one height
    variable spine_w   0.34     ;# M3 spine
    variable spine_sep 0.75     ;# spine to spine, centres
    variable keep_out  0.50     ;# spine stack to strap, centres

    variable pins   {}          ;# {net x y row chan dir}
    variable devs   {}          ;# {name row}
    variable wells  {}          ;# {row x1 x2} own wells of pfets in down rows
    variable rings  {}          ;# {row x1 y1 x2 y2 ties} array rings, trial heights
    variable seg_pitch 0.83     ;# segment centres: the kit's own nx pitch
    variable ring_w    0.17     ;# ring strip
    variable ring_gap  0.48     ;# ring to poly: the kit's own guard gap
}

proc hb::snap {v} {
    variable grid
    return [format %.3f [expr {round($v / $grid) * $grid}]]
}

proc hb::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# an instance's box in um
proc hb::bbox {name} {
    select cell $name
    set b {}
    foreach v [box values] { lappend b [magic::i2u $v] }
    return $b
}

proc hb::place_at {name x y} {
    lassign [bbox $name] x1 y1
    if {abs($x1 - $x) > 0.001 || abs($y1 - $y) > 0.001} {
        move to [snap $x]um [snap $y]um
    }
    return [bbox $name]
}

# ---- vias ------------------------------------------------------------------

# M1 to M2; pads horizontal on gates, vertical on strips, heads and tracks
proc hb::via1 {x y {dir v}} {
    if {$dir eq "h"} { set hx 0.16; set hy 0.13 } else { set hx 0.13; set hy 0.16 }
    rect metal1 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect metal2 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# M1 to M3 where a spine meets a track or a tap strip
proc hb::stack {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal2 [expr {$x-0.185}] [expr {$y-0.16}] [expr {$x+0.185}] [expr {$y+0.16}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# ---- taps --------------------------------------------------------------------

# horizontal tap strip, y its bottom; returns the centre line
proc hb::tap {kind x1 x2 y} {
    variable tap_h
    if {$kind eq "n"} { set d nsubdiff; set c nsubdiffcont } else { set d psubdiff; set c psubdiffcont }
    rect $d      $x1                 $y                  $x2                 [expr {$y+$tap_h}]
    rect $c      [expr {$x1+0.12}]   [expr {$y+0.18}]    [expr {$x2-0.12}]   [expr {$y+0.35}]
    rect locali  [expr {$x1+0.04}]   [expr {$y+0.10}]    [expr {$x2-0.04}]   [expr {$y+0.43}]
    rect viali   [expr {$x1+0.30}]   [expr {$y+0.18}]    [expr {$x2-0.30}]   [expr {$y+0.35}]
    rect metal1  [expr {$x1+0.24}]   [expr {$y+0.115}]   [expr {$x2-0.24}]   [expr {$y+0.415}]
    return [expr {$y + 0.265}]
}

# vertical n-tap beside a pfet's right strip (VDD), joined to it on M1
proc hb::side_tap {x y1 y2 sx} {
    rect nsubdiff     $x                [expr {$y1}]       [expr {$x+0.53}]  $y2
    rect nsubdiffcont [expr {$x+0.18}]  [expr {$y1+0.12}]  [expr {$x+0.35}]  [expr {$y2-0.12}]
    rect locali       [expr {$x+0.10}]  [expr {$y1+0.04}]  [expr {$x+0.43}]  [expr {$y2-0.04}]
    rect viali        [expr {$x+0.18}]  [expr {$y1+0.30}]  [expr {$x+0.35}]  [expr {$y2-0.30}]
    rect metal1       [expr {$x+0.115}] [expr {$y1+0.24}]  [expr {$x+0.415}] [expr {$y2-0.24}]
    rect metal1       [expr {$sx-0.115}] [expr {$y1+0.24}] [expr {$x+0.2}]   [expr {$y1+0.54}]
}

# ---- devices -------------------------------------------------------------------

# one MOS, box's lower left at x y; records its pins
proc hb::mos {dev x y orient row chan} {
    variable pins
    variable devs
    lassign $dev name model w l left gate right
    if {$orient eq "up"} { set c {topc 1 botc 0} } else { set c {topc 0 botc 1} }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${model}_01v8 $name w $w l $l nf 1 guard 0 {*}$c
    lassign [place_at $name $x $y] x1 y1 x2 y2
    lappend devs [list $name $row]

    # channel centre and gate contact: the generator's fixed offsets
    set hw [expr {$w / 2.0}]
    if {$model eq "nfet"} { set cc 0.44; set gc 0.165 } else { set cc 0.50; set gc 0.18 }
    if {$orient eq "up"} {
        set cy [expr {$y2 - $hw - $cc}]
        set gy [expr {$y2 - $gc}]
        set dir up
    } else {
        set cy [expr {$y1 + $hw + $cc}]
        set gy [expr {$y1 + $gc}]
        set dir down
    }
    set cx [expr {($x1 + $x2) / 2.0}]
    set sx [expr {$l / 2.0 + 0.145}]
    lappend pins [list $left  [expr {$cx-$sx}] $cy $row $chan $dir v]
    lappend pins [list $gate  $cx              $gy $row $chan $dir h]
    lappend pins [list $right [expr {$cx+$sx}] $cy $row $chan $dir v]
    return [list $x2 $y2]
}

# one snake res_xhigh_po_0p35 with both heads at the bottom, box at x y
proc hb::res {dev x y row chan} {
    variable pins
    variable devs
    lassign $dev name - l nx left right
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 $name l $l nx $nx snake 1 guard 1
    lassign [place_at $name $x $y] x1 y1 x2 y2
    lappend devs [list $name $row]
    # heads: 0.74 in from the ring's fixed box, which is 0.265 inside the drawn box
    set hy [expr {$y1 + 0.265 + 1.645}]
    lappend pins [list $left  [expr {$x1 + 1.005}] $hy $row $chan down head]
    lappend pins [list $right [expr {$x2 - 1.005}] $hy $row $chan down head]
    return [list $x2 $y2]
}

# straight segments in one ring, ring's lower left at x y; records both heads
proc hb::resarray {dev x y row} {
    variable pins
    variable devs
    variable rings
    variable seg_pitch; variable ring_w; variable ring_gap
    lassign $dev name - l segs
    set in [expr {$ring_w + $ring_gap}]
    set sx [expr {$x + $in}]
    set top $y
    set ties {}
    foreach seg $segs {
        lassign $seg sname bot tp
        box ${sx}um [snap [expr {$y + $in}]]um ${sx}um [snap [expr {$y + $in}]]um
        magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 $sname l $l nx 1 guard 0
        lassign [place_at $sname $sx [expr {$y + $in}]] x1 y1 x2 y2
        lappend devs [list $sname $row]
        set cx [expr {($x1 + $x2) / 2.0}]
        # head centres 1.08 in from the poly ends; VSS heads tie to the ring
        if {$bot eq "VSS"} {
            lappend ties [list $cx bottom]
        } else {
            lappend pins [list $bot $cx [expr {$y1 + 1.08}] $row [expr {$row - 1}] down v]
        }
        if {$tp eq "VSS"} {
            lappend ties [list $cx top]
        } else {
            lappend pins [list $tp  $cx [expr {$y2 - 1.08}] $row $row up v]
        }
        set sx [snap [expr {$sx + $seg_pitch}]]
        set top $y2
    }
    set x2 [expr {$sx - $seg_pitch + 0.35 + $in}]
    set y2 [expr {$top + $in}]
    lappend rings [list $row $x $y $x2 $y2 $ties]
    return [list $x2 $y2]
}

# substrate ring on li, its bridge down to the row's tap strip at ty, and
# li ties from VSS heads (x, top or bottom) across the gap to the ring
proc hb::ring {x1 y1 x2 y2 ty ties} {
    variable ring_w
    variable ring_gap
    set w $ring_w
    foreach t $ties {
        lassign $t cx side
        if {$side eq "bottom"} {
            rect locali [expr {$cx-0.085}] $y1 [expr {$cx+0.085}] [expr {$y1+$w+$ring_gap+1.0}]
        } else {
            rect locali [expr {$cx-0.085}] [expr {$y2-$w-$ring_gap-1.0}] [expr {$cx+0.085}] $y2
        }
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+$w}]  $x1 [expr {$y2-$w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+$w}] $y2  [expr {$x2-$w}] $y1 $x2 $y2] {
        rect psubdiff $a $b $c $d
        rect locali   $a $b $c $d
    }
    rect psubdiffcont [expr {$x1+0.3}] $y1 [expr {$x2-0.3}] [expr {$y1+$w}]
    rect psubdiffcont [expr {$x1+0.3}] [expr {$y2-$w}] [expr {$x2-0.3}] $y2
    rect psubdiffcont $x1 [expr {$y1+0.3}] [expr {$x1+$w}] [expr {$y2-0.3}]
    rect psubdiffcont [expr {$x2-$w}] [expr {$y1+0.3}] $x2 [expr {$y2-0.3}]
    rect psubdiff $x1 [expr {$ty+0.40}] $x2 [expr {$y1+$w}]
    rect locali   $x1 [expr {$ty+0.40}] $x2 [expr {$y1+$w}]
}

# sides and top of a row's substrate ring, from x = 0 to x2; its tap strip
# (0 to xmax, bottom at ty) closes it, the top strip's bottom at yt. Sides
# and bridges keep clear of the strip's contacts.
proc hb::fence {x2 xmax ty yt} {
    variable ring_w
    variable tap_gap
    set w   $ring_w
    set xl  [expr {-$tap_gap - $w}]
    set xr  [expr {$x2 + $tap_gap}]
    set top [expr {$yt + $w}]
    foreach {a b} [list $xl [expr {$xl+$w}] $xr [expr {$xr+$w}]] {
        rect psubdiff     $a [expr {$ty+0.40}] $b $top
        rect locali       $a [expr {$ty+0.40}] $b $top
        rect psubdiffcont $a [expr {$ty+0.9}]  $b [expr {$top-0.3}]
    }
    rect psubdiff     $xl $yt [expr {$xr+$w}] $top
    rect locali       $xl $yt [expr {$xr+$w}] $top
    rect psubdiffcont [expr {$xl+0.3}] $yt [expr {$xr+$w-0.3}] $top
    rect psubdiff $xl [expr {$ty+0.28}] 0.1 [expr {$ty+0.53}]
    rect locali   $xl [expr {$ty+0.10}] 0.1 [expr {$ty+0.43}]
    if {$xr + $w > $xmax - 0.12} {
        rect psubdiff [expr {$xmax-0.1}] [expr {$ty+0.28}] [expr {$xr+$w}] [expr {$ty+0.53}]
        rect locali   [expr {$xmax-0.1}] [expr {$ty+0.10}] [expr {$xr+$w}] [expr {$ty+0.43}]
    }
}

# ---- block -------------------------------------------------------------------

proc hb::build {cell rows ports {labels {}}} {
    variable pins
    variable devs
    variable wells
    variable rings
    variable tap_h; variable tap_gap; variable gap_n; variable gap_p; variable gap_r
    variable strap_w; variable track_w; variable pitch; variable track0; variable track_gap
    variable spine_w; variable spine_sep; variable keep_out

    set nrow [llength $rows]

    # place each row at a trial height (rows 100 um apart); x is final
    set xmax 0.0
    set rowtop {}
    set rowbot {}
    set rowx2 {}
    for {set i 0} {$i < $nrow} {incr i} {
        lassign [lindex $rows $i] orient kind list
        set base [expr {100.0 * $i}]
        set right 0.0
        set chan [expr {$orient eq "up" ? $i : $i - 1}]
        set x 0.0
        set top $base
        foreach d $list {
            set model [lindex $d 1]
            if {$model eq "gap"} {
                # free space, room for spines
                set x [expr {$x + [lindex $d 2]}]
                continue
            }
            if {$model eq "res"} {
                lassign [res $d $x $base $i $chan] x2 y2
                set x [expr {$x2 + $gap_r}]
            } elseif {$model eq "array"} {
                if {$orient ne "up" || $i == 0 || [lindex $rows $i-1 0] ne "up"} {
                    error "[lindex $d 0]: an array needs an up row above another up row"
                }
                lassign [resarray $d $x $base $i] x2 y2
                set x [expr {$x2 + $gap_n}]
            } else {
                lassign [mos $d $x $base $orient $i $chan] x2 y2
                set x [expr {$x2 + ($model eq "nfet" ? $gap_n : $gap_p)}]
                if {$model eq "pfet" && $orient eq "down"} {
                    # own well and side tap; its right strip must be VDD
                    if {[lindex $d 6] ne "VDD"} { error "$d: a down-row pfet needs VDD on its right" }
                    lappend wells [list $i [lindex [bbox [lindex $d 0]] 0] $x2 [expr {$x2 - 0.325}]]
                    set x2 [expr {$x2 + 0.75}]
                    set x [expr {$x2 + 0.6}]
                }
            }
            if {$y2 > $top} { set top $y2 }
            if {$x2 > $xmax} { set xmax $x2 }
            if {$x2 > $right} { set right $x2 }
        }
        lappend rowx2 $right
        lappend rowtop [expr {$top - $base}]
        lappend rowbot $base
    }
    set xmax [snap $xmax]

    # ---- spines: nets on two or more channels, tapped nets and ports -------------
    set nchan $nrow
    set chan_nets {}
    for {set c 0} {$c < $nchan} {incr c} { lappend chan_nets {} }
    foreach p $pins {
        lassign $p net px py row chan
        set l [lindex $chan_nets $chan]
        if {$net ni $l} { lset chan_nets $chan [concat $l [list $net]] }
    }
    # tapped rows: every up row's strip below it, the down row's above it
    set tapnet {}
    for {set i 0} {$i < $nrow} {incr i} {
        lassign [lindex $rows $i] orient kind
        lappend tapnet [expr {$kind eq "pfet" && $orient eq "up" ? "VDD" : "VSS"}]
    }

    set need {}
    set span {}
    for {set c 0} {$c < $nchan} {incr c} {
        foreach net [lindex $chan_nets $c] { dict lappend span $net $c }
    }
    dict for {net cl} $span {
        if {[llength $cl] > 1 || $net in $ports || $net in $tapnet} { lappend need $net }
    }
    foreach net $tapnet { if {$net ni $need} { lappend need $net } }

    set spines {}
    foreach net $need {
        set cs [expr {[dict exists $span $net] ? [dict get $span $net] : {}}]
        # rows whose taps it reaches, as channel-like indices for overlap
        set rs $cs
        for {set i 0} {$i < $nrow} {incr i} {
            if {[lindex $tapnet $i] eq $net} { lappend rs $i }
        }
        set lo [tcl::mathfunc::min {*}$rs]
        set hi [tcl::mathfunc::max {*}$rs]
        set sum 0.0
        set cnt 0
        foreach p $pins {
            if {[lindex $p 0] eq $net} { set sum [expr {$sum + [lindex $p 1]}]; incr cnt }
        }
        set want [expr {$cnt ? $sum / $cnt : $xmax / 2.0}]
        set best {}
        for {set xs 0.6} {$xs <= $xmax - 0.6} {set xs [expr {$xs + 0.05}]} {
            set ok 1
            foreach p $pins {
                lassign $p pn px py row chan
                if {$chan in $cs && abs($px - $xs) < $keep_out} { set ok 0; break }
            }
            if {!$ok} continue
            foreach s $spines {
                lassign $s sn sx slo shi
                if {abs($sx - $xs) < $spine_sep && $slo <= $hi + 1 && $shi >= $lo - 1} { set ok 0; break }
            }
            if {!$ok} continue
            if {$best eq "" || abs($xs - $want) < abs($best - $want)} { set best $xs }
        }
        if {$best eq ""} { error "no place for the spine of $net" }
        lappend spines [list $net [snap $best] $lo $hi]
    }
    set spinex {}
    foreach s $spines { dict set spinex [lindex $s 0] [lindex $s 1] }

    # ---- tracks: extents, then packed heights (nets reached from above on top) --
    set chan_tracks {}
    set chan_h {}
    for {set c 0} {$c < $nchan} {incr c} {
        set ext {}
        foreach net [lindex $chan_nets $c] {
            set xs {}
            set above 0
            set below 0
            foreach p $pins {
                lassign $p pn px py row chan dir
                if {$chan != $c || $pn ne $net} continue
                lappend xs $px
                if {$dir eq "down"} { set above 1 } else { set below 1 }
            }
            if {[dict exists $spinex $net]} { lappend xs [dict get $spinex $net] }
            # zone: 0 reached from below, 1 from both sides, 2 from above
            set zone [expr {$above ? ($below ? 1 : 2) : 0}]
            lappend ext [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $zone]
        }
        # left-edge packing zone by zone, so that no strap passes a pad it could touch
        set slots {}
        set k0 0
        foreach zone {0 1 2} {
            set ends {}
            foreach e [lsort -real -index 1 $ext] {
                lassign $e net x1 x2 fa
                if {$fa != $zone} continue
                set k 0
                while {$k < [llength $ends] && [lindex $ends $k] + $track_gap > $x1} { incr k }
                if {$k == [llength $ends]} { lappend ends $x2 } else { lset ends $k $x2 }
                lappend slots [list $net [expr {$k0 + $k}] $x1 $x2]
            }
            incr k0 [llength $ends]
        }
        lappend chan_tracks $slots
        lappend chan_h $k0
    }

    # ---- final heights: move the rows -------------------------------------------
    set y 0.0
    set rowy {}
    set chany {}
    set tapy {}
    for {set i 0} {$i < $nrow} {incr i} {
        lassign [lindex $rows $i] orient kind
        set n [lindex $chan_h $i]
        if {$orient eq "up"} {
            lappend tapy $y
            set base [expr {$y + $tap_h + $tap_gap}]
            set top [expr {$base + [lindex $rowtop $i]}]
            lappend chany [expr {$top + $track0}]
            set y [expr {$top + $track0 + ($n > 0 ? ($n - 1) * $pitch : 0) + $track0 + 0.05}]
        } else {
            set base $y
            set top [expr {$base + [lindex $rowtop $i]}]
            lappend tapy [expr {$top + $tap_gap}]
            lappend chany {}
            set y [expr {$top + $tap_gap + $tap_h}]
        }
        lappend rowy [expr {$base - [lindex $rowbot $i]}]
    }
    set ytop $y
    foreach d $devs {
        lassign $d name row
        set dy [lindex $rowy $row]
        lassign [bbox $name] x1 y1
        move to [snap $x1]um [snap [expr {$y1 + $dy}]]um
    }
    set np {}
    foreach p $pins {
        lassign $p net px py row chan dir kind
        lappend np [list $net $px [expr {$py + [lindex $rowy $row]}] $row $chan $dir $kind]
    }
    set pins $np

    # ---- paint ------------------------------------------------------------------
    # pins
    foreach p $pins {
        lassign $p net px py row chan dir kind
        if {$kind eq "head"} {
            rect viali [expr {$px-0.085}] [expr {$py-0.085}] [expr {$px+0.085}] [expr {$py+0.085}]
            via1 $px $py v
        } else {
            via1 $px $py $kind
        }
    }

    # taps and wells
    set stacks {}
    set prev {}
    for {set i 0} {$i < $nrow} {incr i} {
        lassign [lindex $rows $i] orient kind
        set ty [lindex $tapy $i]
        set net [lindex $tapnet $i]
        if {$net eq "VDD"} {
            dict lappend stacks VDD [tap n 0 $xmax $ty]
            set wb [expr {$ty - 0.35}]
            if {$prev eq "pfet"} { set wb $prevtop }
            set prevtop [expr {[lindex $rowy $i] + [lindex $rowbot $i] + [lindex $rowtop $i] + 0.2}]
            rect nwell -0.35 $wb [expr {$xmax + 0.35}] $prevtop
        } else {
            dict lappend stacks VSS [tap p 0 $xmax $ty]
        }
        set prev [expr {$orient eq "up" ? $kind : "down"}]
    }
    foreach w $wells {
        lassign $w row x1 x2 sx
        set y1 [expr {[lindex $rowy $row] + [lindex $rowbot $row]}]
        set y2 [expr {$y1 + [lindex $rowtop $row]}]
        set tx [expr {$x2 + 0.1}]
        side_tap $tx [expr {$y1 + 0.4}] [expr {$y2 - 0.4}] $sx
        rect nwell $x1 $y1 [expr {$tx + 0.71}] $y2
    }
    foreach r $rings {
        lassign $r row x1 y1 x2 y2 ties
        set dy [lindex $rowy $row]
        ring $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}] [lindex $tapy $row] $ties
    }
    for {set i 0} {$i < $nrow} {incr i} {
        lassign [lindex $rows $i] orient kind list opt
        if {$opt ne "ring"} continue
        if {$orient ne "up" || $kind ne "nfet"} { error "row $i: only an up nfet row takes a ring" }
        set top [expr {[lindex $rowy $i] + [lindex $rowbot $i] + [lindex $rowtop $i]}]
        fence [lindex $rowx2 $i] $xmax [lindex $tapy $i] [expr {$top + $tap_gap}]
    }

    # straps and tracks
    set c 0
    foreach slots $chan_tracks y0 $chany {
        foreach s $slots {
            lassign $s net k x1 x2
            set ty [expr {$y0 + $k * $pitch}]
            foreach p $pins {
                lassign $p pn px py row chan
                if {$chan != $c || $pn ne $net} continue
                set a [expr {min($py, $ty)}]
                set b [expr {max($py, $ty)}]
                rect metal2 [expr {$px-$strap_w/2}] $a [expr {$px+$strap_w/2}] $b
                via1 $px $ty v
            }
            rect metal1 [expr {$x1-0.16}] [expr {$ty-$track_w/2}] [expr {$x2+0.16}] [expr {$ty+$track_w/2}]
            if {[dict exists $spinex $net]} { dict lappend stacks $net $ty }
        }
        incr c
    }

    # spines
    foreach s $spines {
        lassign $s net xs
        set ys {}
        foreach y [dict get $stacks $net] {
            stack $xs $y
            lappend ys $y
        }
        set ylo [tcl::mathfunc::min {*}$ys]
        set yhi [tcl::mathfunc::max {*}$ys]
        if {$yhi - $ylo < 1.0} { set yhi [expr {$ylo + 1.0}] }
        rect metal3 [expr {$xs-$spine_w/2}] [expr {$ylo-0.17}] [expr {$xs+$spine_w/2}] [expr {$yhi+0.17}]
        dict set spinex $net [list $xs $ylo $yhi]
    }

    # port labels on the spines, in the subcircuit's order
    set n 1
    foreach net $ports {
        if {![dict exists $spinex $net]} { error "port $net has no spine" }
        lassign [dict get $spinex $net] xs ylo yhi
        set ym [expr {($ylo + $yhi) / 2.0}]
        box [snap [expr {$xs-0.1}]]um [snap [expr {$ym-0.1}]]um [snap [expr {$xs+0.1}]]um [snap [expr {$ym+0.1}]]um
        label $net c metal3
        port make $n
        incr n
    }

    # inner nets that benches probe: a label on a strap's pad
    foreach net $labels {
        set p [lsearch -inline -index 0 $pins $net]
        if {$p eq ""} { error "label $net has no pin" }
        lassign $p - px py
        box [snap [expr {$px-0.05}]]um [snap [expr {$py-0.05}]]um [snap [expr {$px+0.05}]]um [snap [expr {$py+0.05}]]um
        label $net c metal2
    }
    puts "block: $cell [format %.2f $xmax] x [format %.2f $ytop] um"
}

# Magic's own DRC count of the top cell, for the log
proc hb::drc_report {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        puts "drc: $why ([llength $boxes])"
        incr n [llength $boxes]
    }
    puts "drc: $cell $n Magic errors"
}
