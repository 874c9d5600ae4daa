# =============================================================================
# monitor.tcl  drawn duty-cycle monitor and bias
# =============================================================================

# Every leaf cell is one row of single-finger devices, each run of PMOS in its
# own n-well. Sources and drains drop on metal1 to metal2 tracks below the row,
# gates rise to tracks above it. Supply and reset tracks run the full cell
# width at fixed heights, so cells joined in a row share them.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag] { file delete $old }


# -----------------------------------------------------------------------------
# Devices of each leaf cell, as in its schematic: name type W L gate source drain
# -----------------------------------------------------------------------------

# Placed in this order. The window gate is grouped stage by stage, the splitter
# is mirrored about its input stages, and the starver's dump gate sits beside MD.
set CELL_DEVICES [dict create]
dict set CELL_DEVICES window_starver {
    {MEN1 nmos    0.5   0.72  VDD      EN       END_N}
    {MEN2 nmos    0.5   0.72  DONE     VSS      EN}
    {MFN  nmos    0.5   0.15  DONE     VSS      FINISH_N}
    {MEL  nmos    1     0.15  END_N    NODE_L   MID_L}
    {MPL  pmoslvt 1     0.35  PHASE_L  MID_L    ARM}
    {MW   pmoslvt 4     1     VBP      VDD      ARM}
    {MPH  pmoslvt 1     0.35  PHASE_H  ARM      MID_H}
    {MEH  nmos    1     0.15  END_N    MID_H    NODE_H}
    {MDN2 nmos    1     0.15  PHASE_L  VSS      DN}
    {MDN1 nmos    1     0.15  PHASE_H  DN       DUMP_N}
    {MD   pmoslvt 1     0.35  DUMP_N   ARM      VSS}
    {MDP1 pmos    0.42  0.15  PHASE_H  VDD      DUMP_N}
    {MDP2 pmos    0.42  0.15  PHASE_L  VDD      DUMP_N}
    {MEP1 pmos    1     0.15  DONE     VDD      END_N}
    {MEP2 pmos    1     0.15  VDD      VDD      END_N}
    {MFP  pmos    1     0.15  DONE     VDD      FINISH_N}
}
dict set CELL_DEVICES detector_first {
    {MON  nmos    0.5   0.15  FB       VSS      OUT}
    {MGR  nmos    1     0.15  RST_N    VSS      REGEN}
    {MG   nmos    1     0.15  FB       REGEN    SENSE}
    {MFR  nmos    2     0.15  RST      VSS      FB}
    {MIN  nmos    0.42  0.5   SENSE    VSS      FB}
    {MOP  pmos    1     0.15  FB       VDD      OUT}
    {MIP  pmos    2     0.15  SENSE    VDD      FB}
    {MK   pmos    0.42  4     FB       VDD      SENSE}
    {MP   pmos    1     0.15  RST_N    VDD      SENSE}
    {MX   pmos    6     0.15  FB       VDD      FINISH}
    {MF   pmos    10    2     FINISH_N FINISH   NODE}
    {MR   nmos    2     0.15  RST      VSS      NODE}
    {MS   nmos    10    2     NODE     VSS      SENSE}
}
dict set CELL_DEVICES detector_unit {
    {MX   pmos    1.5   0.15  XIN      VDD      NODE}
    {MP   pmos    0.5   0.15  RST_N    VDD      OUT}
    {MK   pmos    0.42  4     OUT_N    VDD      OUT}
    {MIP  pmos    0.42  0.15  OUT      VDD      OUT_N}
    {MR   nmos    1     0.15  RST      VSS      NODE}
    {MH   nmos    0.42  1     OUT      VSS      NODE}
    {MS   nmos    2     0.15  NODE     VSS      OUT}
    {MIN  nmos    0.42  0.15  OUT      VSS      OUT_N}
}
dict set CELL_DEVICES splitter {
    {MN6H nmos    0.42  0.4   DONE     VSS      PHASE_H}
    {MN5H nmos    0.5   0.15  OPEN     VSS      M_H}
    {MN4H nmos    0.5   0.15  Y        M_H      PHASE_H}
    {MN3  nmos    2     0.15  Y        VSS      VSS}
    {MNQ  nmos    0.42  0.15  HOLD     VSS      Y}
    {MP8H pmos    1     0.15  OPEN     K_H      PHASE_H}
    {MP6H pmos    1     0.15  DONE     VDD      K_H}
    {MP7H pmos    1     0.15  Y        K_H      PHASE_H}
    {MP5  pmos    4     0.15  Y        VDD      VDD}
    {MP3  pmos    1     0.15  HOLD     VDD      T2}
    {MP4  pmos    1     0.15  X        T2       Y}
    {MN2  nmos    0.5   0.15  X        VSS      Y}
    {MN1  nmos    0.5   0.15  IN       VSS      X}
    {MP1  pmos    1     0.15  VSS      VDD      T1}
    {MP2  pmos    1     0.15  IN       T1       X}
    {MP7L pmos    1     0.15  X        K_L      PHASE_L}
    {MP6L pmos    1     0.15  DONE     VDD      K_L}
    {MP8L pmos    1     0.15  OPEN     K_L      PHASE_L}
    {MN4L nmos    0.5   0.15  X        M_L      PHASE_L}
    {MN5L nmos    0.5   0.15  OPEN     VSS      M_L}
    {MN6L nmos    0.42  0.4   DONE     VSS      PHASE_L}
}
dict set CELL_DEVICES window_gate {
    {MPD1 pmos    0.42  0.15  CK       VDD      D_P}
    {MPD2 pmos    0.42  0.15  U3       D_P      D_X}
    {MPD3 pmos    0.42  0.15  CK       VDD      D_Y}
    {MPD4 pmos    0.84  0.15  D_Y      VDD      U4}
    {MND1 nmos    0.42  0.15  U3       VSS      D_X}
    {MND2 nmos    0.42  0.15  D_X      D_M      D_Y}
    {MND3 nmos    0.42  0.15  CK       VSS      D_M}
    {MND4 nmos    0.84  0.15  CK       D_K      U4}
    {MND5 nmos    0.84  0.15  D_Y      VSS      D_K}
    {MND6 nmos    0.42  0.15  HOLD     VSS      U4}
    {MPC1 pmos    0.42  0.15  CK       VDD      C_P}
    {MPC2 pmos    0.42  0.15  U2       C_P      C_X}
    {MPC3 pmos    0.42  0.15  CK       VDD      C_Y}
    {MPC4 pmos    0.84  0.15  C_Y      VDD      U3}
    {MPC6 pmos    0.42  0.15  HOLD_N   VDD      U3}
    {MNC1 nmos    0.42  0.15  U2       VSS      C_X}
    {MNC2 nmos    0.42  0.15  C_X      C_M      C_Y}
    {MNC3 nmos    0.42  0.15  CK       VSS      C_M}
    {MNC4 nmos    0.84  0.15  CK       C_K      U3}
    {MNC5 nmos    0.84  0.15  C_Y      VSS      C_K}
    {MPB1 pmos    0.42  0.15  CK       VDD      B_P}
    {MPB2 pmos    0.42  0.15  U1       B_P      B_X}
    {MPB3 pmos    0.42  0.15  CK       VDD      B_Y}
    {MPB4 pmos    1.5   0.15  B_Y      VDD      U2}
    {MNB1 nmos    0.42  0.15  U1       VSS      B_X}
    {MNB2 nmos    0.42  0.15  B_X      B_M      B_Y}
    {MNB3 nmos    0.42  0.15  CK       VSS      B_M}
    {MNB4 nmos    1.2   0.15  CK       B_K      U2}
    {MNB5 nmos    1.2   0.15  B_Y      VSS      B_K}
    {MNB6 nmos    0.42  0.15  HOLD     VSS      U2}
    {MPA1 pmos    0.42  0.15  CK       VDD      A_P}
    {MPA2 pmos    0.42  0.15  D1       A_P      A_X}
    {MPA3 pmos    0.42  0.15  CK       VDD      A_Y}
    {MPA4 pmos    1.5   0.15  A_Y      VDD      U1}
    {MPA6 pmos    0.42  0.15  HOLD_N   VDD      U1}
    {MQP  pmos    0.42  0.15  HOLD     VDD      HOLD_N}
    {MNA1 nmos    0.42  0.15  D1       VSS      A_X}
    {MNA2 nmos    0.42  0.15  A_X      A_M      A_Y}
    {MNA3 nmos    0.42  0.15  CK       VSS      A_M}
    {MNA4 nmos    1.2   0.15  CK       A_K      U1}
    {MNA5 nmos    1.2   0.15  A_Y      VSS      A_K}
    {MQN  nmos    0.42  0.15  HOLD     VSS      HOLD_N}
    {MP10 pmos    0.84  0.15  U4       VDD      G2}
    {MP11 pmos    0.42  0.15  U1       G2       D1}
    {MP12 pmos    0.84  0.15  V1       G2       G3}
    {MP13 pmos    0.84  0.15  V2       G3       D1}
    {MN10 nmos    0.42  0.15  U4       VSS      D1}
    {MN11 nmos    0.42  0.15  U1       G1       D1}
    {MN12 nmos    0.42  0.15  V1       VSS      G1}
    {MN13 nmos    0.42  0.15  V2       VSS      G1}
    {MPT1 pmos    0.42  0.15  CK       VDD      T_P}
    {MPT2 pmos    0.42  0.15  V1       T_P      T_X}
    {MPT3 pmos    0.42  0.15  CK       VDD      T_Y}
    {MPT4 pmos    0.84  0.15  T_Y      VDD      V2}
    {MNT1 nmos    0.42  0.15  V1       VSS      T_X}
    {MNT2 nmos    0.42  0.15  T_X      T_M      T_Y}
    {MNT3 nmos    0.42  0.15  CK       VSS      T_M}
    {MNT4 nmos    0.84  0.15  CK       T_K      V2}
    {MNT5 nmos    0.84  0.15  T_Y      VSS      T_K}
    {MNT6 nmos    0.42  0.15  HOLD     VSS      V2}
    {MPS1 pmos    0.42  0.15  CK       VDD      S_P}
    {MPS2 pmos    0.42  0.15  SLOW     S_P      S_X}
    {MPS3 pmos    0.42  0.15  CK       VDD      S_Y}
    {MPS4 pmos    1.26  0.15  S_Y      VDD      V1}
    {MPS6 pmos    0.42  0.15  HOLD_N   VDD      V1}
    {MNS1 nmos    0.42  0.15  SLOW     VSS      S_X}
    {MNS2 nmos    0.42  0.15  S_X      S_M      S_Y}
    {MNS3 nmos    0.42  0.15  CK       VSS      S_M}
    {MNS4 nmos    1.26  0.15  CK       S_K      V1}
    {MNS5 nmos    1.26  0.15  S_Y      VSS      S_K}
    {MP25 pmos    0.84  0.15  U1       VDD      J1}
    {MP26 pmos    0.84  0.15  U2       VDD      J2_N}
    {MP22 pmos    0.84  0.15  U3       VDD      J3}
    {MP20 pmos    0.84  0.15  J1       VDD      G4}
    {MP21 pmos    0.84  0.15  J3       G4       OPEN_N}
    {MP23 pmos    0.84  0.15  U1       VDD      DONE_N}
    {MP24 pmos    0.84  0.15  J2_N     VDD      DONE_N}
    {MP27 pmos    1.26  0.15  V1       VDD      G7}
    {MP28 pmos    1.26  0.15  V2       G7       DONE_N}
    {MN25 nmos    0.63  0.15  U1       VSS      J1}
    {MN26 nmos    0.63  0.15  U2       VSS      J2_N}
    {MN22 nmos    0.63  0.15  U3       VSS      J3}
    {MN20 nmos    0.84  0.15  J1       VSS      OPEN_N}
    {MN21 nmos    0.84  0.15  J3       VSS      OPEN_N}
    {MN23 nmos    0.84  0.15  U1       G5       DONE_N}
    {MN24 nmos    0.84  0.15  J2_N     G8       G5}
    {MN27 nmos    0.84  0.15  V1       VSS      G8}
    {MN28 nmos    0.84  0.15  V2       VSS      G8}
    {MPR1 pmos    3     0.15  HOLD     VDD      CK_Q}
    {MPR2 pmos    3     0.15  HOLD     VDD      CK_Q}
    {MP2  pmos    3     0.15  CK_N     CK_Q     CK}
    {MP1  pmos    1.26  0.15  FAST     VDD      CK_N}
    {MN1  nmos    0.63  0.15  FAST     VSS      CK_N}
    {MN2  nmos    1.5   0.15  CK_N     VSS      CK}
    {MNR  nmos    0.42  0.15  HOLD     VSS      CK}
    {MPF1 pmos    0.84  0.15  CK_N     VDD      F_P}
    {MPF2 pmos    0.84  0.15  OPEN_N   F_P      F_X}
    {MPF3 pmos    0.42  0.15  CK_N     VDD      F_Y}
    {MPF4 pmos    0.42  0.15  F_Y      VDD      OPEN_Q}
    {MNF1 nmos    0.42  0.15  OPEN_N   VSS      F_X}
    {MNF2 nmos    0.42  0.15  F_X      F_M      F_Y}
    {MNF3 nmos    0.42  0.15  CK_N     VSS      F_M}
    {MNF4 nmos    0.42  0.15  CK_N     F_K      OPEN_Q}
    {MNF5 nmos    0.42  0.15  F_Y      VSS      F_K}
    {MPG1 pmos    0.84  0.15  CK_N     VDD      G_P}
    {MPG2 pmos    0.84  0.15  DONE_N   G_P      G_X}
    {MPG3 pmos    0.42  0.15  CK_N     VDD      G_Y}
    {MPG4 pmos    0.42  0.15  G_Y      VDD      DONE_Q}
    {MNG1 nmos    0.42  0.15  DONE_N   VSS      G_X}
    {MNG2 nmos    0.42  0.15  G_X      G_M      G_Y}
    {MNG3 nmos    0.42  0.15  CK_N     VSS      G_M}
    {MNG4 nmos    0.42  0.15  CK_N     G_K      DONE_Q}
    {MNG5 nmos    0.42  0.15  G_Y      VSS      G_K}
    {MP30 pmos    1.26  0.15  U1       VDD      G6}
    {MP31 pmos    1.26  0.15  U2       G6       G9}
    {MP34 pmos    1.26  0.15  OPEN_Q   G9       RST0}
    {MP32 pmos    2     0.15  RST0     VDD      RST_N}
    {MP33 pmos    3     0.15  RST_N    VDD      RST}
    {MN30 nmos    0.42  0.15  U1       VSS      RST0}
    {MN31 nmos    0.42  0.15  U2       VSS      RST0}
    {MN34 nmos    0.42  0.15  OPEN_Q   VSS      RST0}
    {MN32 nmos    1     0.15  RST0     VSS      RST_N}
    {MN33 nmos    1.5   0.15  RST_N    VSS      RST}
    {MP51 pmos    0.42  0.5   OPEN_Q   VDD      O_D1}
    {MP52 pmos    0.42  0.5   O_D1     VDD      O_D2}
    {MP53 pmos    0.42  0.5   O_D2     VDD      OPEN_B}
    {MP54 pmos    1     0.15  OPEN_B   VDD      OPEN}
    {MN51 nmos    0.42  0.5   OPEN_Q   VSS      O_D1}
    {MN52 nmos    0.42  0.5   O_D1     VSS      O_D2}
    {MN53 nmos    0.42  0.15  O_D2     VSS      OPEN_B}
    {MN54 nmos    0.42  0.15  OPEN_B   VSS      OPEN}
    {MN55 nmos    0.42  0.15  OPEN_B   VSS      VSS}
    {MP61 pmos    0.42  0.5   DONE_Q   VDD      D_D1}
    {MP62 pmos    0.42  0.5   D_D1     VDD      D_D2}
    {MP63 pmos    0.42  0.15  D_D2     VDD      DONE_B}
    {MP64 pmos    1     0.15  DONE_B   VDD      DONE}
    {MN61 nmos    0.42  0.5   DONE_Q   VSS      D_D1}
    {MN62 nmos    0.42  0.5   D_D1     VSS      D_D2}
    {MN63 nmos    0.42  0.15  D_D2     VSS      DONE_B}
    {MN64 nmos    0.84  0.15  DONE_B   VSS      DONE}
}
dict set CELL_DEVICES bias {
    {M11  pmoslvt 2     0.35  EN_N     VBN      IBIAS}
    {M6   pmoslvt 4     1     VBP      VDD      VBP}
    {M7   pmos    0.5   0.15  EN       VDD      VBP}
    {M8   pmos    10    10    VBP      VDD      VDD}
    {M9   pmos    1     0.15  EN       VDD      EN_N}
    {M1   nmoslvt 2     0.15  EN       VBN      IBIAS}
    {M2   nmos    2     1     IBIAS    VSS      IBIAS}
    {M3   nmos    0.5   0.15  EN_N     VSS      VBN}
    {M4   nmos    10    10    VBN      VSS      VSS}
    {M5   nmos    2     1     VBN      VSS      VBP}
    {M10  nmos    0.5   0.15  EN       VSS      EN_N}
}
dict set CELL_DEVICES arbiter {
    {P1H pmos 1    0.15 REQ_H VDD NR_H}
    {P2H pmos 1    0.15 RST   NR_H X_H}
    {P3H pmos 1    0.15 X_H   VDD Q_H_N}
    {P4H pmos 1    0.15 Q_L_N VDD Q_H_N}
    {P5H pmos 0.42 0.15 Q_H_N VDD WIN_H}
    {P5L pmos 0.42 0.15 Q_L_N VDD WIN_L}
    {P4L pmos 1    0.15 Q_H_N VDD Q_L_N}
    {P3L pmos 1    0.15 X_L   VDD Q_L_N}
    {P2L pmos 1    0.15 RST   NR_L X_L}
    {P1L pmos 1    0.15 REQ_L VDD NR_L}
    {N1H nmos 0.5  0.15 REQ_H VSS X_H}
    {N2H nmos 0.5  0.15 RST   VSS X_H}
    {N4H nmos 1    0.15 X_H   VSS ST_H}
    {N3H nmos 1    0.15 Q_L_N ST_H Q_H_N}
    {N5H nmos 1    0.15 Q_H_N VSS WIN_H}
    {N5L nmos 1    0.15 Q_L_N VSS WIN_L}
    {N3L nmos 1    0.15 Q_H_N ST_L Q_L_N}
    {N4L nmos 1    0.15 X_L   VSS ST_L}
    {N2L nmos 0.5  0.15 RST   VSS X_L}
    {N1L nmos 0.5  0.15 REQ_L VSS X_L}
}

# MIM capacitor arrays below a cell's tracks: top plate net, bottom plate net,
# columns and rows of 1 um units, the fast ring's own unit
set CELL_CAPS [dict create]
dict set CELL_CAPS detector_first {NODE VSS 10 8}

# Pins reached from the top cell: net and x (negative from the right edge), or
# a device's source, gate or drain
set CELL_PINS [dict create]
dict set CELL_PINS window_starver {NODE_L MEL.s NODE_H MEH.d PHASE_L MPL.g PHASE_H MPH.g FINISH_N 0.9 DONE 1.6 VBP -0.9}
dict set CELL_PINS detector_first {NODE -0.9 FINISH_N -1.6 OUT 0.9}
dict set CELL_PINS detector_unit  {XIN 0.9 OUT -0.9}
dict set CELL_PINS arbiter        {REQ_H 0.6 REQ_L -0.6 WIN_H 2.0 WIN_L -2.0}
dict set CELL_PINS splitter       {IN MN1.g HOLD MP3.g OPEN 1.6 DONE 2.3 PHASE_H MP7H.d PHASE_L MP7L.d}
dict set CELL_PINS window_gate    {FAST MP1.g HOLD MPR1.g SLOW MPS2.g OPEN -3.0 DONE -2.3 RST -7.3 RST_N -6.6}
dict set CELL_PINS bias           {IBIAS 0.9 EN 1.6 VBN 2.3 VBP 3.0 VDD 3.7 VSS 4.4}

set WIDEST 0
dict for {name devices} $CELL_DEVICES {
    foreach device $devices { set WIDEST [expr {max($WIDEST, [lindex $device 2])}] }
}

drc off
snap internal

# -----------------------------------------------------------------------------
# Rules and pitches (um)
# -----------------------------------------------------------------------------

set SD     0.29      ;# source or drain strip, contact and its spacing to gate
set GAP    0.34      ;# diffusion to diffusion
set WELLGAP 0.80     ;# last PMOS to first NMOS, across the n-well edge
set PITCH  0.60      ;# metal2 tracks
set TRACK  0.30
set COLUMN 0.70      ;# metal3 columns and metal4 rails
set EDGE   0.25      ;# local tracks stop this far from the cell edge

# Fixed track heights shared by every cell of the row, above the widest device
set ROW_TOP [expr {$WIDEST + 0.7}]
array set COMMON_LOW  {VDD -1.0 VSS -1.6}
array set COMMON_HIGH [list RST [expr {$ROW_TOP + 0.9}] RST_N [expr {$ROW_TOP + 1.5}]]
set LOW_FIRST  -2.2

# Only the chains and the arbiter join the reset tracks. The window gate keeps its
# reset nets local to its drivers, which saves about 300 um of track on each.
set RESET_CELLS {detector_first detector_unit arbiter}
set HIGH_FIRST [expr {$ROW_TOP + 2.1}]

# -----------------------------------------------------------------------------
# Painting
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1   [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2   [expr {$x-0.19}] [expr {$y-0.15}] [expr {$x+0.19}] [expr {$y+0.15}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m3   [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}

proc via3 {x y} {
    rect m3   [expr {$x-0.17}] [expr {$y-0.2}] [expr {$x+0.17}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m4   [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}

# Contact column of a source, drain or tap, metal1 running down to y_to
proc contact_column {contact x y0 y1 y_to} {
    rect $contact [expr {$x-0.085}] [expr {$y0+0.06}] [expr {$x+0.085}] [expr {$y1-0.06}]
    rect li       [expr {$x-0.085}] [expr {$y0-0.02}] [expr {$x+0.085}] [expr {$y1+0.02}]
    rect mcon     [expr {$x-0.085}] [expr {$y0+0.06}] [expr {$x+0.085}] [expr {$y1-0.06}]
    rect m1       [expr {$x-0.115}] $y_to [expr {$x+0.115}] $y1
    via1 $x $y_to
}

# One transistor with its left diffusion edge at x; returns the x of source, gate, drain
proc transistor {type w l x y_gate y_source y_drain} {
    global SD
    set diff [expr {[string match p* $type] ? "pdiff" : "ndiff"}]
    set contact [expr {[string match p* $type] ? "pdc" : "ndc"}]
    set xg0 [expr {$x + $SD}]
    set xg1 [expr {$xg0 + $l}]
    set gx  [expr {($xg0 + $xg1)/2.0}]
    rect $diff $x 0 [expr {$xg1 + $SD}] $w
    rect $type $xg0 0 $xg1 $w
    rect poly $xg0 -0.13 $xg1 [expr {$w + 0.2}]
    rect poly [expr {$gx-0.135}] [expr {$w+0.2}] [expr {$gx+0.135}] [expr {$w+0.56}]
    rect pc   [expr {$gx-0.085}] [expr {$w+0.31}] [expr {$gx+0.085}] [expr {$w+0.48}]
    rect li   [expr {$gx-0.085}] [expr {$w+0.23}] [expr {$gx+0.085}] [expr {$w+0.56}]
    rect mcon [expr {$gx-0.085}] [expr {$w+0.31}] [expr {$gx+0.085}] [expr {$w+0.48}]
    rect m1   [expr {$gx-0.115}] [expr {$w+0.25}] [expr {$gx+0.115}] $y_gate
    via1 $gx $y_gate
    contact_column $contact [expr {$x + 0.145}] 0 $w $y_source
    contact_column $contact [expr {$xg1 + 0.145}] 0 $w $y_drain
    return [list [expr {$x + 0.145}] $gx [expr {$xg1 + 0.145}]]
}

# Well tap of 0.41 by 0.5 um at x, tied down to the track at y_to
proc tap {kind x y_to} {
    set implant [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $implant $x 0 [expr {$x + 0.41}] 0.6
    contact_column $contact [expr {$x + 0.205}] 0 0.6 $y_to
}

# Array of 1 um MIM units below a cell, at its right end: bottom plate one metal3 sheet
# rising to the bottom net's track, top plates joined by a metal4 sheet that
# rises to the top net's track. Unrelated metal3 stays 1.34 um from the units.
proc capacitor_array {width lowest top_y top_span bottom_y columns rows pin_xs} {
    set unit 1.0
    set pitch 1.84
    set array_width [expr {$columns * $pitch - 0.84}]
    set x0 [expr {$width - 0.7 - $array_width}]
    set y1 [expr {$lowest - 1.9}]
    set y0 [expr {$y1 - $rows * $pitch + 0.84}]
    rect m3 [expr {$x0 - 0.14}] [expr {$y0 - 0.14}] [expr {$x0 + $array_width + 0.14}] [expr {$y1 + 0.14}]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set ux [expr {$x0 + $column * $pitch}]
            set uy [expr {$y0 + $row * $pitch}]
            rect mimcap $ux $uy [expr {$ux + $unit}] [expr {$uy + $unit}]
            rect mimcc [expr {$ux + 0.2}] [expr {$uy + 0.2}] [expr {$ux + 0.8}] [expr {$uy + 0.8}]
        }
    }
    rect m4 $x0 $y0 [expr {$x0 + $array_width}] $y1

    # the top riser at the middle of its net's track, the bottom one 2 um aside,
    # both clear of the pins' columns
    lassign $top_span span0 span1
    set top_x [expr {($span0 + $span1) / 2.0}]
    set bottom_x [expr {$top_x < $width / 2.0 ? $top_x + 2.0 : $top_x - 2.0}]
    foreach x [list $top_x $bottom_x] {
        if {$x < $x0 + 0.3 || $x > $x0 + $array_width - 0.3} { error "capacitor riser outside its array" }
        foreach pin_x $pin_xs {
            if {abs($pin_x - $x) < 1.0} { error "capacitor riser beside a pin" }
        }
    }
    via2 $top_x $top_y
    via3 $top_x $top_y
    rect m3 [expr {$top_x - 0.17}] [expr {$top_y - 0.4}] [expr {$top_x + 0.17}] [expr {$top_y + 0.4}]
    rect m4 [expr {$top_x - 0.2}] $y1 [expr {$top_x + 0.2}] $top_y
    via2 $bottom_x $bottom_y
    rect m3 [expr {$bottom_x - 0.2}] $y1 [expr {$bottom_x + 0.2}] $bottom_y
}

# -----------------------------------------------------------------------------
# Leaf cell: devices {name type w l gate source drain}, pins {net x}
# -----------------------------------------------------------------------------

# Devices are placed left to right in the table's order; each run of PMOS gets
# its own n-well with taps, each run of NMOS a substrate tap. A net that has
# both source or drain and gate terminals crosses the row on a metal1 column
# placed beside its first device. Local tracks span only their own terminals
# and share a height where their spans leave room. Returns the cell's width,
# its pins' positions and its lowest and highest tracks.
proc leaf_cell {name devices pins} {
    global SD GAP WELLGAP PITCH TRACK EDGE COMMON_LOW COMMON_HIGH LOW_FIRST HIGH_FIRST COLUMN RESET_CELLS
    set joined [expr {$name in $RESET_CELLS}]

    # A cell off the reset tracks puts its gate tracks just above its own widest
    # device. The gate risers of the shared height cost about 1 fF each.
    set high_first $HIGH_FIRST
    if {!$joined} {
        set widest 0
        foreach device $devices { set widest [expr {max($widest, [lindex $device 2])}] }
        set high_first [expr {$widest + 1.6}]
    }
    load $name -silent
    select top cell
    erase *

    # nets on each side of the row
    foreach device $devices {
        lassign $device - - - - gate source drain
        set on_low($source) 1
        set on_low($drain) 1
        set on_high($gate) 1
    }
    set on_low(VDD) 1
    set on_low(VSS) 1
    foreach {net -} $pins {
        if {![info exists on_high($net)] && ![info exists on_low($net)]} { error "$name: pin $net has no device" }
    }

    # placement: a list of {kind x ...} items, and each net's terminal x
    set items {}
    set x 0.3
    set polarity ""
    set run_start 0.0
    set last_tap 0.0
    set well_top 0.6
    foreach device $devices {
        lassign $device device_name type w l gate source drain
        set p [string match p* $type]
        if {$p ne $polarity} {
            if {$polarity eq "1"} {
                lappend items [list tap n $x]
                lappend items [list well $run_start [expr {$x + 0.41}] $well_top]
                set x [expr {$x + 0.41 + $WELLGAP}]
            } elseif {$polarity eq "0"} {
                set x [expr {$x - $GAP + $WELLGAP}]
            }
            set run_start [expr {$x - 0.3}]
            set well_top 0.6
            lappend items [list tap [expr {$p ? "n" : "p"}] $x]
            set x [expr {$x + 0.41 + $GAP}]
            set last_tap $x
            set polarity $p
        }

        # a tap every 12 um keeps every diffusion within the latch-up distance
        if {$x - $last_tap > 12.0} {
            lappend items [list tap [expr {$p ? "n" : "p"}] $x]
            set x [expr {$x + 0.41 + $GAP}]
            set last_tap $x
        }
        if {$p} { set well_top [expr {max($well_top, $w)}] }
        lappend items [list device $x $type $w $l $gate $source $drain]
        set terminal($device_name.s) [expr {$x + 0.145}]
        set terminal($device_name.g) [expr {$x + $SD + $l/2.0}]
        set terminal($device_name.d) [expr {$x + 2*$SD + $l - 0.145}]
        lappend reach($source) [expr {$x + 0.145}]
        lappend reach($drain) [expr {$x + 2*$SD + $l - 0.145}]
        lappend reach($gate) [expr {$x + $SD + $l/2.0}]
        set x [expr {$x + 2*$SD + $l + $GAP}]
        foreach net [list $source $drain] {
            if {[info exists on_high($net)] && ![info exists crossing($net)]} {
                set x [expr {$x - $GAP + 0.5}]
                set crossing($net) $x
                lappend reach($net) $x
                set x [expr {$x + 0.5}]
            }
        }
    }
    if {$polarity eq "1"} {
        lappend items [list tap n $x]
        lappend items [list well $run_start [expr {$x + 0.41}] $well_top]
    } else {
        lappend items [list tap p $x]
    }
    set width [expr {$x + 0.41 + 0.5}]

    # pins at their own x, a negative x counted from the right edge
    set positions {}
    foreach {pin pin_x} $pins {
        if {[info exists terminal($pin_x)]} {
            set pin_x $terminal($pin_x)
        } elseif {$pin_x < 0} {
            set pin_x [expr {$width + $pin_x}]
        }
        lappend reach($pin) $pin_x
        lappend pin_places $pin $pin_x
    }

    # track heights: shared nets fixed, the others by left edge
    foreach side {low high} first [list $LOW_FIRST $high_first] step [list [expr {-$PITCH}] $PITCH] {
        set spans {}
        foreach net [array names on_$side] {
            set xs [lsort -real $reach($net)]
            set x0 [expr {[lindex $xs 0] - 0.35}]
            set x1 [expr {[lindex $xs end] + 0.35}]
            if {[info exists COMMON_[string toupper $side]($net)] && ($side eq "low" || $joined)} {
                set ${side}($net) [set COMMON_[string toupper $side]($net)]
                set extent($side.$net) [list 0 $width]
            } else {
                lappend spans [list $net $x0 $x1]
            }
        }
        set ends {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net x0 x1
            set track 0
            while {$track < [llength $ends] && [lindex $ends $track] > $x0 - 0.3} { incr track }
            if {$track == [llength $ends]} { lappend ends $x1 } else { lset ends $track $x1 }
            set ${side}($net) [expr {$first + $track * $step}]
            set extent($side.$net) [list $x0 $x1]
        }
    }

    # drawing
    foreach item $items {
        switch [lindex $item 0] {
            tap {
                lassign $item - kind tap_x
                tap $kind $tap_x [expr {$kind eq "n" ? $low(VDD) : $low(VSS)}]
            }
            well {
                lassign $item - x0 x1 top
                rect nwell $x0 -0.3 [expr {$x1 + 0.18}] [expr {$top + 0.18}]
            }
            device {
                lassign $item - device_x type w l gate source drain
                transistor $type $w $l $device_x $high($gate) $low($source) $low($drain)
            }
        }
    }
    foreach net [array names crossing] {
        set cx $crossing($net)
        rect m1 [expr {$cx-0.115}] $low($net) [expr {$cx+0.115}] $high($net)
        via1 $cx $low($net)
        via1 $cx $high($net)
    }
    foreach key [array names extent] {
        lassign [split $key .] side net
        lassign $extent($key) x0 x1
        set y [set ${side}($net)]
        rect m2 $x0 [expr {$y - $TRACK/2}] $x1 [expr {$y + $TRACK/2}]
    }
    foreach net [array names COMMON_HIGH] {
        if {$joined && ![info exists high($net)]} {
            rect m2 0 [expr {$COMMON_HIGH($net) - $TRACK/2}] $width [expr {$COMMON_HIGH($net) + $TRACK/2}]
        }
    }

    # capacitor array, below every track and pin
    global CELL_CAPS
    if {[dict exists $CELL_CAPS $name]} {
        lassign [dict get $CELL_CAPS $name] top bottom columns rows
        capacitor_array $width [tcl::mathfunc::min {*}[lmap {net y} [array get low] {set y}]] \
            $low($top) $extent(low.$top) $low($bottom) $columns $rows [lmap {pin x} $pin_places {set x}]
    }

    # pins: a via stack up to metal3 on the net's track
    foreach {pin pin_x} $pin_places {
        set y [expr {[info exists high($pin)] ? $high($pin) : $low($pin)}]
        via2 $pin_x $y
        rect m3 [expr {$pin_x - 0.17}] [expr {$y - 0.4}] [expr {$pin_x + 0.17}] [expr {$y + 0.4}]
        dict set positions $pin [list $pin_x $y]
    }
    save $name
    set lowest [tcl::mathfunc::min {*}[lmap {net y} [array get low] {set y}]]
    set highest [tcl::mathfunc::max {*}[lmap {net y} [array get high] {set y}]]
    return [dict create width $width pins $positions low $lowest high $highest]
}

# -----------------------------------------------------------------------------
# Leaf cells
# -----------------------------------------------------------------------------

set cells [dict create]
foreach name [dict keys $CELL_DEVICES] {
    dict set cells $name [leaf_cell $name [dict get $CELL_DEVICES $name] [dict get $CELL_PINS $name]]
}

# -----------------------------------------------------------------------------
# Monitor: the chains interleaved H1 L1 H2 L2 H3 L3 H4 L4, rails above, then
# the window gate, the splitter, the starver over the first units and the
# arbiter over the last ones. Chain L is chain H moved by one unit, so every link
# of one chain has a twin of equal length in the other.
# -----------------------------------------------------------------------------

load monitor -silent
select top cell
erase *

set row {{h1 detector_first 0} {l1 detector_first 0} {h2 detector_unit 0} {l2 detector_unit 0}
         {h3 detector_unit 0} {l3 detector_unit 0} {h4 detector_unit 0} {l4 detector_unit 0}}

# Net of each cell pin in the monitor; pins not named are the cell's own
array set NET {
    steer.NODE_H NODE_H steer.NODE_L NODE_L
    h1.NODE NODE_H h1.OUT H1 h2.XIN H1 h2.OUT H2 h3.XIN H2 h3.OUT H3 h4.XIN H3 h4.OUT REQ_H
    l1.NODE NODE_L l1.OUT L1 l2.XIN L1 l2.OUT L2 l3.XIN L2 l3.OUT L3 l4.XIN L3 l4.OUT REQ_L
    split.IN FAST
}

# Places a cell and notes where each of its pins lands
proc place {instance cell x y mirrored} {
    global cells NET columns
    set width [dict get $cells $cell width]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    if {$mirrored} { sideways }
    identify $instance
    set pins {}
    dict for {pin place} [dict get $cells $cell pins] {
        lassign $place pin_x pin_y
        set column_x [expr {$mirrored ? $x + $width - $pin_x : $x + $pin_x}]
        set net [expr {[info exists NET($instance.$pin)] ? $NET($instance.$pin) : $pin}]
        lappend columns [list $net $column_x [expr {$y + $pin_y}]]
        dict set pins $pin [list $column_x [expr {$y + $pin_y}]]
    }
    return $pins
}

set x 0.0
foreach unit $row {
    lassign $unit instance cell mirrored
    set PIN($instance) [place $instance $cell $x 0 $mirrored]
    set x [expr {$x + [dict get $cells $cell width]}]
}
set row_width $x

# Shared tracks run on past the row's left end, where columns reach them
set left_x -2.6
foreach {net y} [concat [array get COMMON_LOW] [array get COMMON_HIGH]] {
    rect m2 -3.0 [expr {$y - $TRACK/2}] 0 [expr {$y + $TRACK/2}]
    via2 $left_x $y
    lappend columns [list $net $left_x $y]
    set left_x [expr {$left_x + $COLUMN}]
}

# Rails: mirror pairs whose rails never overlap share one height
set rail_nets {{NODE_H NODE_L} FINISH_N H1 L1 H2 L2 H3 L3 PHASE_H VSS PHASE_L SLOW HOLD VBP
               VDD DONE RST RST_N OPEN FAST {REQ_H REQ_L}}
set y [expr {$HIGH_FIRST + 8 * $PITCH + 1.0}]
foreach nets $rail_nets {
    foreach net $nets { set RAIL($net) $y }
    set y [expr {$y + $COLUMN}]
}

# Second row: the starver, mirrored, centred between the first nodes, and the
# arbiter centred between the requests
set depth 0
foreach cell {splitter window_starver arbiter window_gate} { set depth [expr {max($depth, -[dict get $cells $cell low])}] }
set row2_y [expr {$y + 1.0 + $depth}]
proc between {a b} { expr {([lindex $a 0] + [lindex $b 0]) / 2.0} }
set node_axis [between [dict get $PIN(h1) NODE] [dict get $PIN(l1) NODE]]
set width [dict get $cells window_starver width]
set pins [dict get $cells window_starver pins]
set steer_x [expr {$node_axis - $width + [between [dict get $pins NODE_H] [dict get $pins NODE_L]]}]
set request_axis [between [dict get $PIN(h4) OUT] [dict get $PIN(l4) OUT]]
set pins [dict get $cells arbiter pins]
set arbiter_x [expr {$request_axis - [between [dict get $pins REQ_H] [dict get $pins REQ_L]]}]
if {$steer_x + $width > $arbiter_x} { error "starver and arbiter overlap" }
set split_x [expr {$steer_x - [dict get $cells splitter width]}]
set gate_x [expr {$split_x - [dict get $cells window_gate width]}]
place split splitter $split_x $row2_y 0
place steer window_starver $steer_x $row2_y 1
set outputs [place arbiter arbiter $arbiter_x $row2_y 0]
place gate window_gate $gate_x $row2_y 0

# The second row's shared tracks take a column wherever one fits
set floating {}
foreach {x0 x1 nets} [list $gate_x [expr {$steer_x + $width}] {VDD VSS} \
                             $arbiter_x [expr {$arbiter_x + [dict get $cells arbiter width]}] {VDD VSS RST}] {
    foreach net $nets {
        set track_y [expr {$row2_y + ([info exists COMMON_LOW($net)] ? $COMMON_LOW($net) : $COMMON_HIGH($net))}]
        lappend floating [list $net $x0 $x1 $track_y]
    }
}
set columns [lsearch -all -inline -not -regexp $columns {^WIN_}]

# One metal3 column a pin, one metal4 rail a net
proc clear {net column_x low high} {
    global used COLUMN
    foreach other $used {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $net && abs($other_x - $column_x) < $COLUMN - 0.01 && $low < $other_high && $other_low < $high} {
            return 0
        }
    }
    return 1
}
set used {}
dict for {pin place} $outputs {
    lassign $place px py
    lappend used [list $pin $px [expr {$py - 0.9}] [expr {$py + 0.9}]]
}
foreach column $columns {
    lassign $column net column_x column_y
    set rail_y $RAIL($net)
    if {![clear $net $column_x [expr {min($column_y, $rail_y) - 0.5}] [expr {max($column_y, $rail_y) + 0.5}]]} {
        error "metal3 columns of $net meet at $column_x"
    }
    lappend used [list $net $column_x [expr {min($column_y, $rail_y) - 0.5}] [expr {max($column_y, $rail_y) + 0.5}]]
}
foreach item $floating {
    lassign $item net x0 x1 track_y
    set rail_y $RAIL($net)
    set column_x [expr {$x0 + 1.0}]
    while {![clear $net $column_x [expr {$rail_y - 0.5}] [expr {$track_y + 0.5}]]} {
        set column_x [expr {$column_x + $COLUMN}]
        if {$column_x > $x1 - 1.0} { error "no column for $net between $x0 and $x1" }
    }
    via2 $column_x $track_y
    lappend columns [list $net $column_x $track_y]
    lappend used [list $net $column_x [expr {$rail_y - 0.5}] [expr {$track_y + 0.5}]]
}
foreach column $columns {
    lassign $column net column_x column_y
    set rail_y $RAIL($net)
    rect m3 [expr {$column_x - 0.17}] [expr {min($column_y, $rail_y)}] [expr {$column_x + 0.17}] [expr {max($column_y, $rail_y)}]
    via3 $column_x $rail_y
    lappend reach($net) $column_x
}
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    set rail_y $RAIL($net)
    set x0 [expr {min([lindex $xs 0] - 0.17, [lindex $xs end] - 0.6)}]
    set x1 [expr {max([lindex $xs end] + 0.17, [lindex $xs 0] + 0.6)}]
    rect m4 $x0 [expr {$rail_y - 0.17}] $x1 [expr {$rail_y + 0.17}]
    set RAIL_MID($net) [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
}

# -----------------------------------------------------------------------------
# Ports, labelled on metal in the top cell
# -----------------------------------------------------------------------------

proc port_label {net layer x y index} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
    port make $index
}
set index 0
foreach net {VDD VSS VBP FAST SLOW HOLD} {
    port_label $net m4 $RAIL_MID($net) $RAIL($net) [incr index]
}
foreach net {WIN_H WIN_L} {
    lassign [dict get $outputs $net] px py
    port_label $net m3 $px $py [incr index]
}
save monitor
gds write monitor
puts "monitor: [format %.1f $row_width] um wide"

# Bias alone, its pins labelled
load bias
set index 0
foreach net {VDD VSS IBIAS EN VBN VBP} {
    lassign [dict get $cells bias pins $net] px py
    port_label $net m3 $px $py [incr index]
}
save bias
gds write bias
quit -noprompt
