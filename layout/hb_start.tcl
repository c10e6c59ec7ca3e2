# ----------------------------------------------------------------------------
# hb_start.tcl  start-up injector layout
# ----------------------------------------------------------------------------
# Run in build/layout: magic -dnull -noconsole -rcfile $MAGICRC hb_start.tcl
# (make layout). Picture: $PYTHON_EXE tools/layout_png.py hb_start
#
# All nfets share the bottom row, the fallback mirror pfets (L = 20 um) the
# row above, the other pfets the next. The top row holds the VBPP detector:
# the eight RD reference segments side by side in one string, their heads
# facing the channel below, and the four MPD units side by side, each in its
# own well and tap, gaps of 0.75 um keeping the wells 1.29 um apart (the
# kit's n-well spacing is 1.27 um). No pair here needs matching.
source [file join [file dirname [info script]] place.tcl]

set cell  hb_start
set ports {VDD VSS PDB VBPP VBNP}

# reference segments: 10-finger snakes, 21.26 um a finger, extract as l = 215
set rl 21.26
set rn 10

# rows, bottom up: {name model W L left gate right}, {name res L NX left right}
set rows [subst {
    {up nfet {
        {MNR1   nfet 0.5  20  FB   FB   R1}
        {MNR2   nfet 0.5  20  R1   R1   R2}
        {MNR3   nfet 0.5  20  R2   R2   R3}
        {MNR4   nfet 0.42 1   R3   PDB  VSS}
        {MNIP   nfet 0.42 1   VSS  PDB  NI}
        {MNI    nfet 0.42 2   NI   INJ  NG}
        {MNG    nfet 0.42 8   NG   G    VBPP}
        {MNGR   nfet 0.42 1   VSS  SB   NG}
        {MGN    nfet 0.42 4   G    D    VSS}
        {MNRP   nfet 0.42 1   VSS  PDB  NR}
        {MNRS   nfet 0.42 1   NR   INJ  DR8}
        {MIN    nfet 0.42 1   INJ  SB   VSS}
        {MI1N   nfet 0.42 1   VSS  S    SB}
        {MNH    nfet 0.42 1   S    SB   H1}
        {MNS2   nfet 4    4   H1   VBNP VSS}
        {MNS    nfet 4    4   VSS  VBNP S}
    }}
    {up pfet {
        {MPR    pfet 0.5  20  FB   FB   VDD}
        {MPF_1  pfet 0.5  20  VDD  FB   S}
        {MPF_2  pfet 0.5  20  S    FB   VDD}
        {MPF_3  pfet 0.5  20  VDD  FB   S}
        {MPF_4  pfet 0.5  20  S    FB   VDD}
    }}
    {up pfet {
        {MPA    pfet 2    8   VDD  VBPP S}
        {MCU    pfet 5    5   VDD  S    VDD}
        {MPPD   pfet 0.42 1   VDD  PDB  S}
        {MI1P   pfet 0.42 1   VDD  S    SB}
        {MIP    pfet 0.42 1   VDD  SB   INJ}
        {MGP    pfet 0.42 4   VDD  D    G}
        {MPRS   pfet 0.42 1   VDD  INJ  DR8}
        {MPRP   pfet 0.42 1   DR8  PDB  VDD}
        {MPDP   pfet 0.42 1   VDD  PDB  D}
    }}
    {down res {
        {RD1    res  $rl  $rn D    DR1}
        {RD2    res  $rl  $rn DR1  DR2}
        {RD3    res  $rl  $rn DR2  DR3}
        {RD4    res  $rl  $rn DR3  DR4}
        {RD5    res  $rl  $rn DR4  DR5}
        {RD6    res  $rl  $rn DR5  DR6}
        {RD7    res  $rl  $rn DR6  DR7}
        {RD8    res  $rl  $rn DR7  DR8}
        {MPD1   pfet 20   2   D    VBPP VDD}
        {-      gap  0.75}
        {MPD2   pfet 20   2   D    VBPP VDD}
        {-      gap  0.75}
        {MPD3   pfet 20   2   D    VBPP VDD}
        {-      gap  0.75}
        {MPD4   pfet 20   2   D    VBPP VDD}
    }}
}]

load $cell
hb::build $cell $rows $ports
hb::drc_report $cell
gds write $cell
quit -noprompt
