# =============================================================================
# monitor_core.tcl  drawn core of the duty-cycle monitor
# =============================================================================

# Every leaf cell is one row of single-finger devices: PMOS in one n-well on
# the left, NMOS on the right. Sources and drains drop on metal1 to metal2
# tracks below the row, gates rise to tracks above it. Supply, bias and reset
# tracks run the full cell width at fixed heights, so cells joined in a row
# share them. The top cell interleaves the chains (H L H L) mirrored about the
# shared starver, with the arbiter on the axis.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out


# -----------------------------------------------------------------------------
# Devices of each leaf cell, as in its schematic: name type W L gate source drain
# -----------------------------------------------------------------------------

# Units of a chain, PMOS first. XIN of a first unit is the chain's reset.
set CELL_DEVICES [dict create]
dict set CELL_DEVICES detector_unit {
    {M1 pmoslvt 4    1    VBP   VDD VBP_S}
    {M2 pmos    1    0.35 XIN   VBP_S ARM}
    {M3 pmoslvt 0.42 0.35 PHASE ARM NODE}
    {M6 pmos    0.5  0.15 RST_N VDD OUT}
    {M7 pmos    0.42 0.15 OUT   VDD OUT_N}
    {M9 pmos    0.42 4    OUT_N VDD OUT}
    {M4 nmos    0.5  0.15 RST   VSS NODE}
    {M5 nmos    0.7  0.7  NODE  VSS OUT}
    {M8 nmos    0.42 0.15 OUT   VSS OUT_N}
}
dict set CELL_DEVICES detector_first {
    {M1  pmoslvt 10   8    VBP     VDD VBP_S}
    {M2  pmoslvt 1    0.35 RST     VBP_S ARM}
    {M3  pmoslvt 1    0.35 PHASE   ARM NODE}
    {M4  pmoslvt 1    0.35 PHASE_N ARM VSS}
    {M5  pmos    0.42 0.15 PHASE   VDD PHASE_N}
    {M10 pmos    1.65 1.65 NODE    VDD VDD}
    {M9  pmos    0.5  0.15 RST_N   VDD OUT}
    {M11 pmos    0.42 0.15 OUT     VDD OUT_N}
    {M13 pmos    0.42 4    OUT_N   VDD OUT}
    {M6  nmos    0.42 0.15 PHASE   VSS PHASE_N}
    {M7  nmos    1    0.15 RST     VSS NODE}
    {M8  nmos    2    2    NODE    VSS OUT}
    {M12 nmos    0.42 0.15 OUT     VSS OUT_N}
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

# Pins reached from the top cell: net and x (negative from the right edge)
set CELL_PINS [dict create]
dict set CELL_PINS detector_unit  {PHASE 0.9 XIN 1.6 OUT -0.9}
dict set CELL_PINS detector_first {PHASE 0.9 OUT -0.9}
dict set CELL_PINS arbiter        {REQ_H 0.6 REQ_L -0.6 WIN_H 2.0 WIN_L -2.0 RST 3.4 VDD 4.1 VSS 4.8}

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
array set COMMON_HIGH [list VBP [expr {$ROW_TOP + 0.9}] RST [expr {$ROW_TOP + 1.5}] RST_N [expr {$ROW_TOP + 2.1}]]
set LOW_FIRST  -2.2
set HIGH_FIRST [expr {$ROW_TOP + 2.7}]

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

# -----------------------------------------------------------------------------
# Leaf cell: devices {name type w l gate source drain}, pins {net x}
# -----------------------------------------------------------------------------

# Returns a dict of the cell's width and its pins' positions.
proc leaf_cell {name devices pins} {
    global SD GAP WELLGAP PITCH TRACK EDGE COMMON_LOW COMMON_HIGH LOW_FIRST HIGH_FIRST ROW_TOP COLUMN
    load $name -silent
    select top cell
    erase *

    # track heights: source and drain nets below, gate nets above
    array set low  [array get COMMON_LOW]
    array set high [array get COMMON_HIGH]
    set next_low $LOW_FIRST
    set next_high $HIGH_FIRST
    foreach device $devices {
        lassign $device - - - - gate source drain
        foreach net [list $source $drain] {
            if {![info exists low($net)]} { set low($net) $next_low; set next_low [expr {$next_low - $PITCH}] }
        }
        if {![info exists high($gate)]} { set high($gate) $next_high; set next_high [expr {$next_high + $PITCH}] }
    }
    foreach {net -} $pins {
        if {![info exists high($net)] && ![info exists low($net)]} { error "$name: pin $net has no device" }
    }

    # devices, PMOS group first
    set x 0.3
    set well_start 0.0
    set well_top 0.6
    tap n $x $low(VDD)
    set x [expr {$x + 0.41 + $GAP}]
    set pmos_done 0
    foreach device $devices {
        lassign $device device_name type w l gate source drain
        if {![string match p* $type] && !$pmos_done} {
            tap n $x $low(VDD)
            set x [expr {$x + 0.41}]
            rect nwell $well_start -0.3 [expr {$x + 0.18}] [expr {$well_top + 0.18}]
            set x [expr {$x + $WELLGAP}]
            tap p $x $low(VSS)
            set x [expr {$x + 0.41 + $GAP}]
            set pmos_done 1
        }
        if {[string match p* $type]} { set well_top [expr {max($well_top, $w)}] }
        transistor $type $w $l $x $high($gate) $low($source) $low($drain)
        set x [expr {$x + 2*$SD + $l + $GAP}]
    }
    tap p $x $low(VSS)
    set x [expr {$x + 0.41 + 0.5}]

    # nets in both channels meet through a metal1 column at the right end
    foreach net [lsort [array names low]] {
        if {[info exists high($net)]} {
            rect m1 [expr {$x-0.115}] $low($net) [expr {$x+0.115}] $high($net)
            via1 $x $low($net)
            via1 $x $high($net)
            set x [expr {$x + $COLUMN}]
        }
    }
    set width [expr {$x + 0.3}]
    foreach {pin pin_x} $pins {
        if {$pin_x < 0} { set pins [lreplace $pins [lsearch $pins $pin] [expr {[lsearch $pins $pin]+1}] $pin [expr {$width + $pin_x}]] }
    }

    # metal2 tracks: shared ones span the cell, local ones stop short of its edges
    foreach net [array names low] {
        set shared [info exists COMMON_LOW($net)]
        set x0 [expr {$shared ? 0 : $EDGE}]
        set x1 [expr {$shared ? $width : $width - $EDGE}]
        rect m2 $x0 [expr {$low($net) - $TRACK/2}] $x1 [expr {$low($net) + $TRACK/2}]
    }
    foreach net [array names high] {
        if {[info exists low($net)] && [info exists COMMON_LOW($net)]} { continue }
        set shared [info exists COMMON_HIGH($net)]
        set x0 [expr {$shared ? 0 : $EDGE}]
        set x1 [expr {$shared ? $width : $width - $EDGE}]
        rect m2 $x0 [expr {$high($net) - $TRACK/2}] $x1 [expr {$high($net) + $TRACK/2}]
    }
    foreach name_list [list [array names COMMON_HIGH]] {
        foreach net $name_list {
            if {![info exists high($net)]} {
                rect m2 0 [expr {$COMMON_HIGH($net) - $TRACK/2}] $width [expr {$COMMON_HIGH($net) + $TRACK/2}]
            }
        }
    }

    # pins: a via stack up to metal3 on the net's track
    set positions {}
    foreach {pin pin_x} $pins {
        set y [expr {[info exists high($pin)] ? $high($pin) : $low($pin)}]
        via2 $pin_x $y
        rect m3 [expr {$pin_x - 0.17}] [expr {$y - 0.4}] [expr {$pin_x + 0.17}] [expr {$y + 0.4}]
        dict set positions $pin [list $pin_x $y]
    }
    save $name
    return [dict create width $width pins $positions]
}


# -----------------------------------------------------------------------------
# Leaf cells
# -----------------------------------------------------------------------------

set cells [dict create]
foreach name [dict keys $CELL_DEVICES] {
    dict set cells $name [leaf_cell $name [dict get $CELL_DEVICES $name] [dict get $CELL_PINS $name]]
}

# -----------------------------------------------------------------------------
# Top cell: H4 L3 H2 L1 | H1 L2 H3 L4, the right half mirrored
# -----------------------------------------------------------------------------

load monitor_core -silent
select top cell
erase *

set row {{h4 detector_unit 0} {l3 detector_unit 0} {h2 detector_unit 0} {l1 detector_first 0}
         {h1 detector_first 1} {l2 detector_unit 1} {h3 detector_unit 1} {l4 detector_unit 1}}

# Net of each unit pin in the top cell
array set NET {
    h1.PHASE PHASE_H h1.OUT H1 h2.PHASE PHASE_H h2.XIN H1 h2.OUT H2
    h3.PHASE PHASE_H h3.XIN H2 h3.OUT H3 h4.PHASE PHASE_H h4.XIN H3 h4.OUT REQ_H
    l1.PHASE PHASE_L l1.OUT L1 l2.PHASE PHASE_L l2.XIN L1 l2.OUT L2
    l3.PHASE PHASE_L l3.XIN L2 l3.OUT L3 l4.PHASE PHASE_L l4.XIN L3 l4.OUT REQ_L
}

# Place the row and note where each pin lands
set x 0.0
set columns {}
foreach unit $row {
    lassign $unit instance cell mirrored
    set width [dict get $cells $cell width]
    box values ${x}um 0um ${x}um 0um
    getcell $cell child 0 0
    if {$mirrored} { sideways }
    identify $instance
    dict for {pin place} [dict get $cells $cell pins] {
        lassign $place pin_x pin_y
        set column_x [expr {$mirrored ? $x + $width - $pin_x : $x + $pin_x}]
        lappend columns [list $NET($instance.$pin) $column_x $pin_y]
    }
    set x [expr {$x + $width}]
}
set row_width $x
set axis [expr {$row_width / 2.0}]

# Shared tracks run on past the row's left end, where the top cell reaches them
foreach {net y} [concat [array get COMMON_LOW] [array get COMMON_HIGH]] {
    rect m2 -3.0 [expr {$y - $TRACK/2}] 0 [expr {$y + $TRACK/2}]
}

# -----------------------------------------------------------------------------
# Rails above the row, metal3 columns down to the pins
# -----------------------------------------------------------------------------

set rail_nets {PHASE_H PHASE_L H1 L1 H2 L2 H3 L3 VDD VSS RST REQ}
set y [expr {$HIGH_FIRST + 8 * $PITCH + 1.0}]
foreach net $rail_nets {
    set RAIL($net) $y
    set y [expr {$y + $COLUMN}]
}
set RAIL(REQ_H) $RAIL(REQ)
set RAIL(REQ_L) $RAIL(REQ)

# Shared nets of the arbiter come up from the row's left end
set left_x -2.6
foreach net {VDD VSS RST} {
    set track_y [expr {[info exists COMMON_LOW($net)] ? $COMMON_LOW($net) : $COMMON_HIGH($net)}]
    via2 $left_x $track_y
    lappend columns [list $net $left_x $track_y]
    set left_x [expr {$left_x + $COLUMN}]
}

# Arbiter on the axis, its bottom track clear of the top rail
set arbiter_width [dict get $cells arbiter width]
set arbiter_x [expr {$axis - $arbiter_width / 2.0}]
set arbiter_y [expr {$y + 1.0 - $LOW_FIRST + 6 * $PITCH}]
box values ${arbiter_x}um ${arbiter_y}um ${arbiter_x}um ${arbiter_y}um
getcell arbiter child 0 0
identify arbiter
set outputs {}
dict for {pin place} [dict get $cells arbiter pins] {
    lassign $place pin_x pin_y
    set column_x [expr {$arbiter_x + $pin_x}]
    set column_y [expr {$arbiter_y + $pin_y}]
    if {[string match WIN_* $pin]} {
        dict set outputs $pin [list $column_x $column_y]
    } else {
        lappend columns [list $pin $column_x $column_y]
    }
}

# One column a pin, one rail a net
set used {}
foreach column $columns {
    lassign $column net column_x column_y
    foreach other $used {
        if {abs($other - $column_x) < $COLUMN - 0.01} { error "metal3 columns of $net meet at $column_x" }
    }
    lappend used $column_x
    set rail_y $RAIL($net)
    rect m3 [expr {$column_x - 0.17}] [expr {min($column_y, $rail_y)}] [expr {$column_x + 0.17}] [expr {max($column_y, $rail_y)}]
    via3 $column_x $rail_y
    lappend reach($net) $column_x
}
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    set rail_y $RAIL($net)
    rect m4 [expr {[lindex $xs 0] - 0.17}] [expr {$rail_y - 0.17}] [expr {[lindex $xs end] + 0.17}] [expr {$rail_y + 0.17}]
}

# -----------------------------------------------------------------------------
# Ports, labelled on metal in the top cell
# -----------------------------------------------------------------------------

set index 1
proc port_label {net layer x y} {
    global index
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
    port make $index
    incr index
}
port_label VDD   m2 -2.9 $COMMON_LOW(VDD)
port_label VSS   m2 -2.9 $COMMON_LOW(VSS)
port_label VBP   m2 -2.9 $COMMON_HIGH(VBP)
port_label PHASE_H m4 [expr {$axis}] $RAIL(PHASE_H)
port_label PHASE_L m4 [expr {$axis}] $RAIL(PHASE_L)
port_label RST   m2 -2.9 $COMMON_HIGH(RST)
port_label RST_N m2 -2.9 $COMMON_HIGH(RST_N)
dict for {pin place} $outputs {
    lassign $place px py
    port_label $pin m3 $px $py
}

save monitor_core
gds write monitor_core
puts "monitor_core: [format %.1f $row_width] um wide"
quit -noprompt
