# ----------------------------------------------------------------------------
# hb_pd.tcl  power-down switches and wake kick layout
# ----------------------------------------------------------------------------
# Run in build/layout: magic -dnull -noconsole -rcfile $MAGICRC hb_pd.tcl
# (make layout). Picture: $PYTHON_EXE tools/layout_png.py hb_pd
#
# The top row holds the timer's RC (R1 to R3, MC1, MC2) and the rail PD's
# delay (RDL, MCX), resistors with their heads facing the channel below and
# each capacitor beside a resistor's ring, which keeps its diffusion within
# reach of a substrate tap; MXD (W = 18 um) ends it with its own well and tap.
# The row's leading gap moves its straps off those that climb from the row
# below at the same x: two nets reached from both sides there would short.
# Each VCN stack (MWSi, MWUi_0..3) is a row of its own; the extra master
# units, their cascodes and the Schmitt's starving MTSN share one; the rail
# PD's NAND and inverter sit by the PD buffers, the kick copies beside their
# switches in the pfet row. No pair here needs matching.
source [file join [file dirname [info script]] place.tcl]

set cell  hb_pd
set ports {VDD VSS PD PDB PDD VBPP VBPC VBNP VCD VBN VCN}

# timer and delay resistors: 16-finger snakes, 13.24 um a finger, extract as l = 215
set rl 13.24
set rn 16

# rows, bottom up: {name model W L left gate right}, {name res L NX left right}
set rows [subst {
    {up nfet {
        {MWS1   nfet 0.42 0.5 VCN    KICK  VT1_0}
        {MWU1_0 nfet 0.5  20  VT1_0  VCN   VT1_1}
        {MWU1_1 nfet 0.5  20  VT1_1  VCN   VT1_2}
        {MWU1_2 nfet 0.5  20  VT1_2  VCN   VT1_3}
        {MWU1_3 nfet 0.5  20  VT1_3  VCN   VSS}
    }}
    {up nfet {
        {MWS2   nfet 0.42 0.5 VCN    KICK  VT2_0}
        {MWU2_0 nfet 0.5  20  VT2_0  VCN   VT2_1}
        {MWU2_1 nfet 0.5  20  VT2_1  VCN   VT2_2}
        {MWU2_2 nfet 0.5  20  VT2_2  VCN   VT2_3}
        {MWU2_3 nfet 0.5  20  VT2_3  VCN   VSS}
    }}
    {up nfet {
        {MWS3   nfet 0.42 0.5 VCN    KICK  VT3_0}
        {MWU3_0 nfet 0.5  20  VT3_0  VCN   VT3_1}
        {MWU3_1 nfet 0.5  20  VT3_1  VCN   VT3_2}
        {MWU3_2 nfet 0.5  20  VT3_2  VCN   VT3_3}
        {MWU3_3 nfet 0.5  20  VT3_3  VCN   VSS}
    }}
    {up nfet {
        {MUS1   nfet 0.42 0.5 VBN    KICK  UT1}
        {MUC1   nfet 1    2   UT1    VCN   UM1}
        {MUM1   nfet 1    20  UM1    VBN   VSS}
        {MUS2   nfet 0.42 0.5 VBN    KICK  UT2}
        {MUC2   nfet 1    2   UT2    VCN   UM2}
        {MUM2   nfet 1    20  UM2    VBN   VSS}
        {MUS3   nfet 0.42 0.5 VBN    KICK  UT3}
        {MUC3   nfet 1    2   UT3    VCN   UM3}
        {MUM3   nfet 1    20  UM3    VBN   VSS}
        {MTSN   nfet 0.5  20  TSN    VDD   VSS}
    }}
    {up pfet {
        {MP1    pfet 2    1   VDD    PD    PDB}
        {MP2    pfet 2    1   PDF    PDB   VDD}
        {MRA1   pfet 1    1   VDD    PDF   PDRB}
        {MRA2   pfet 1    1   PDRB   PDX   VDD}
        {MRIP   pfet 2    1   VDD    PDRB  PDD}
        {MS1    pfet 1    1   VDD    PDRB  VBPP}
        {MS2    pfet 1    1   VBPC   PDRB  VDD}
        {MG4    pfet 1    1   VDD    PDB   KICKB}
        {MG3    pfet 1    1   KICKB  ST    VDD}
        {MG5    pfet 1    1   VDD    KICKB KICK}
        {MT4    pfet 0.42 4   VDD    T     TP}
        {MT5    pfet 0.42 4   TP     T     ST}
        {MT6    pfet 0.42 4   TP     ST    VSS}
        {MKC1   pfet 2.7  1   VDD    VBPC  KN1}
        {MKS1   pfet 0.42 0.5 KN1    KICKB VBN}
        {MKP1   pfet 0.68 1   KN1    VBPP  VDD}
        {MKC2   pfet 2.7  1   VDD    VBPC  KN2}
        {MKS2   pfet 0.42 0.5 KN2    KICKB VBN}
        {MKP2   pfet 0.68 1   KN2    VBPP  VDD}
        {MKC3   pfet 2.7  1   VDD    VBPC  KN3}
        {MKS3   pfet 0.42 0.5 KN3    KICKB VBN}
        {MKP3   pfet 0.68 1   KN3    VBPP  VDD}
        {MVC1   pfet 1.5  1   VDD    VBPC  KV1}
        {MVS1   pfet 0.42 0.5 KV1    KICKB VCN}
        {MVP1   pfet 1.4  2   KV1    VBPP  VDD}
        {MVC2   pfet 1.5  1   VDD    VBPC  KV2}
        {MVS2   pfet 0.42 0.5 KV2    KICKB VCN}
        {MVP2   pfet 1.4  2   KV2    VBPP  VDD}
        {MVC3   pfet 1.5  1   VDD    VBPC  KV3}
        {MVS3   pfet 0.42 0.5 KV3    KICKB VCN}
        {MVP3   pfet 1.4  2   KV3    VBPP  VDD}
        {MDP    pfet 4.8  1   VDD    VBPP  KD}
        {MDS    pfet 0.42 0.5 KD     KICKB VCD}
        {MBP    pfet 3.25 1   VDD    VBPP  KB1}
        {MBS    pfet 0.42 0.5 KB1    KICKB NB}
        {MXS    pfet 0.42 0.5 XD     KICKB VBPC}
    }}
    {up nfet {
        {MN1    nfet 1    1   VSS    PD    PDB}
        {MN2    nfet 1    1   VSS    PDB   PDF}
        {MRN1   nfet 1    1   PDRB   PDF   RN}
        {MRN2   nfet 1    1   RN     PDX   VSS}
        {MRIN   nfet 1    1   VSS    PDRB  PDD}
        {MS3    nfet 1    1   VBNP   PDD   VSS}
        {MS4    nfet 1    1   VSS    PDD   VCD}
        {MS5    nfet 1    1   VBN    PDD   VSS}
        {MS6    nfet 1    1   VSS    PDD   VCN}
        {MR     nfet 2    0.5 T      PDF   VSS}
        {MT1    nfet 0.42 4   TSN    T     TN}
        {MT2    nfet 0.42 4   TN     T     ST}
        {MT3    nfet 0.42 4   TN     ST    VDD}
        {MG2    nfet 1    1   VSS    PDB   GN}
        {MG1    nfet 1    1   GN     ST    KICKB}
        {MG6    nfet 1    1   KICK   KICKB VSS}
        {MBD    nfet 1    4   NB     NB    VSS}
        {MBM1   nfet 1    4   VSS    NB    NBX1}
        {MBX1   nfet 0.42 0.5 NBX1   KICK  VBPC}
        {MBX2   nfet 0.42 0.5 VBPC   KICK  NBX2}
        {MBM2   nfet 1    4   NBX2   NB    VSS}
        {MBM3   nfet 1    4   VSS    NB    NBX3}
        {MBX3   nfet 0.42 0.5 NBX3   KICK  VBPC}
        {MBX4   nfet 0.42 0.5 VBPC   KICK  NBX4}
        {MBM4   nfet 1    4   NBX4   NB    VSS}
        {MBM5   nfet 1    4   VSS    NB    NBX5}
        {MBX5   nfet 0.42 0.5 NBX5   KICK  VBPC}
        {MBX6   nfet 0.42 0.5 VBPC   KICK  NBX6}
        {MBM6   nfet 1    4   NBX6   NB    VSS}
    }}
    {down res {
        {-      gap  1.8}
        {R1     res  $rl  $rn PDB    TR1}
        {R2     res  $rl  $rn TR1    TR2}
        {MC1    nfet 10   10  VSS    T     VSS}
        {R3     res  $rl  $rn TR2    T}
        {MC2    nfet 10   10  VSS    T     VSS}
        {RDL    res  $rl  $rn PDF    PDX}
        {MCX    nfet 4    4   VSS    PDX   VSS}
        {MXD    pfet 18   1   XD     VBPC  VDD}
    }}
}]

load $cell
hb::build $cell $rows $ports
hb::drc_report $cell
gds write $cell
quit -noprompt
