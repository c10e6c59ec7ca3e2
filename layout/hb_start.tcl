# ----------------------------------------------------------------------------
# hb_start.tcl  start-up injector layout
# ----------------------------------------------------------------------------
# Run in build/layout: magic -dnull -noconsole -rcfile $MAGICRC hb_start.tcl
# (make layout). Picture: $PYTHON_EXE tools/layout_png.py hb_start
#
# The fallback diode stack and the four fallback mirror pfets, all L = 20 um,
# fill rows of their own; the two sense copies on VBNP (MNS, MNS2) stand side
# by side next to the inverters. No pair here needs matching.
source [file join [file dirname [info script]] place.tcl]

set cell  hb_start
set ports {VDD VSS PDB VBPP VBNP}

# rows, bottom up: {name model W L left gate right}
set rows {
    {up nfet {
        {MNR1   nfet 0.5  20  FB   FB   R1}
        {MNR2   nfet 0.5  20  R1   R1   R2}
    }}
    {up nfet {
        {MNR3   nfet 0.5  20  R2   R2   R3}
        {MNR4   nfet 0.42 1   R3   PDB  VSS}
        {MNIP   nfet 0.42 1   VSS  PDB  NI}
        {MNI    nfet 0.42 2   NI   INJ  VBPP}
        {MIN    nfet 0.42 1   INJ  SB   VSS}
        {MI1N   nfet 0.42 1   VSS  S    SB}
        {MNH    nfet 0.42 1   S    SB   H1}
        {MNS2   nfet 4    4   H1   VBNP VSS}
        {MNS    nfet 4    4   VSS  VBNP S}
    }}
    {up pfet {
        {MPR    pfet 0.5  20  FB   FB   VDD}
        {MPF_1  pfet 0.5  20  VDD  FB   S}
    }}
    {up pfet {
        {MPF_2  pfet 0.5  20  S    FB   VDD}
        {MPF_3  pfet 0.5  20  VDD  FB   S}
    }}
    {up pfet {
        {MPF_4  pfet 0.5  20  S    FB   VDD}
        {MPA    pfet 2    8   VDD  VBPP S}
        {MCU    pfet 5    5   VDD  S    VDD}
        {MPPD   pfet 0.42 1   VDD  PDB  S}
        {MI1P   pfet 0.42 1   VDD  S    SB}
        {MIP    pfet 0.42 1   VDD  SB   INJ}
    }}
}

load $cell
hb::build $cell $rows $ports
hb::drc_report $cell
gds write $cell
quit -noprompt
