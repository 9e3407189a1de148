# npath_core: the five leaves from the kit's device generators, stacked with straps between them

set layout_dir [file dirname [file normalize [info script]]]

# Routing wires and via cuts (um)
set wire_width 0.2
set cut_size 0.2

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Wires run 0.15 past their end points, which gives a via there its end
# enclosure of 0.05.
proc hwire {layer y x1 x2} {
    set half [expr {$::wire_width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    set half [expr {$::wire_width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc cut {layer x y} {
    pad $layer $x $y [expr {$::cut_size / 2.0}]
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# A port labelled on metal that is already drawn
proc pin {name layer x1 y1 x2 y2 index {side c}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name $side $layer
    select area label
    port make $index
    select clear
}

# Kit devices, each drawn into a cell of its own, with its parameters kept
# for placing it. Every leaf names its cells after itself, so that two leaves
# never share a generated cell.
set generated [dict create]

proc device {cell gencell args} {
    set parameters [magic::gencell_defaults $gencell sg13g2 [dict create {*}$args]]
    cellname create $cell
    pushstack $cell
    sg13g2::${gencell}_draw $parameters
    property library sg13g2
    property gencell $gencell
    property parameters $parameters
    popstack
    dict set ::generated $cell $parameters
    return $cell
}

# MOS as the leaves draw them: no guard ring, the gates joined and no via
# stacks, because the generator's separate gate contacts and its via stacks
# leave Metal1 and Metal2 islands under the minimum area (M1.d, M2.d). The
# gate row is drawn on the top, the bottom or both sides.
proc mos {cell type w l nf {gate_row both}} {
    set rows {top {topc 1 botc 0} bottom {topc 0 botc 1} both {topc 1 botc 1}}
    return [device $cell sg13_lv_$type w $w l $l nf $nf guard 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 {*}[dict get $rows $gate_row]]
}

# Place a cell with its own origin at (x, y)
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# One-sided MOS placed by the diffusion edge next to their gate row: the top
# edge of an NMOS with its gates above, the bottom edge of a PMOS with its
# gates below. The generator centres such a device on its poly, which puts
# the origin 0.095 um off the middle of the diffusion, away from the gate
# row.
proc place_nmos {cell name x top} {
    set w [dict get $::generated $cell w]
    place $cell $name $x [expr {$top - $w / 2.0 + 0.095}]
}

proc place_pmos {cell name x bottom} {
    set w [dict get $::generated $cell w]
    place $cell $name $x [expr {$bottom + $w / 2.0 - 0.095}]
}

# Strip i of an nf-finger MOS of length l centred at x. Even strips are
# sources and odd strips drains, so an even finger count puts sources at
# both ends.
proc strip_x {x l nf i} {
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# Drains: a Via1 on every odd strip and a Metal2 strap from the first of
# them to x_end
proc drain_strap {x l nf y x_end} {
    for {set i 1} {$i <= $nf} {incr i 2} {
        cut via1 [strip_x $x $l $nf $i] $y
    }
    rect metal2 [expr {[strip_x $x $l $nf 1] - 0.15}] [expr {$y - 0.15}] \
        $x_end [expr {$y + 0.15}]
}

# Each leaf comes from its own script. The leaves use the same global names
# for their own sizes (pitch, rail, width), so whatever a leaf sets is
# dropped before the next one is drawn.
proc draw_leaf {cell} {
    set kept [info globals]
    load $cell
    catch {cellname delete "(UNNAMED)"}
    uplevel #0 [list source [file join $::layout_dir $cell.tcl]]
    select top cell
    writeall force {*}[cellname list children $cell] $cell
    gds write $cell.gds
    foreach name [info globals] {
        if {$name ni $kept} {
            uplevel #0 [list unset $name]
        }
    }
}

# Magic would read back the files of an earlier run from the build folder
# and draw over them, so every cell starts from nothing.
file delete -force {*}[glob -nocomplain npath_*.mag]
drc off
snap internal
units microns

set leaves {npath_ring npath_powerdown npath_pulses npath_drivers npath_bank npath_prescaler}
foreach leaf $leaves {
    draw_leaf $leaf
}

# Leaves for the level above the core, drawn and written but not placed here
foreach leaf {npath_tunedac} {
    draw_leaf $leaf
}

# Magic leaves the pSD implant of an rppd out of the GDS once the cell in
# memory has gone into a GDS file before, so the core takes every leaf and
# device as read back from its .mag. A leaf goes before its devices, which
# keeps it from being marked modified.
foreach leaf $leaves {
    foreach cell [list $leaf {*}[cellname list children $leaf]] {
        flush $cell
    }
}

# Floorplan (um). The bank, drivers and pulse generator share one x origin,
# with phase k at x = 30 k. The ring sits under the pulse generator's tap
# inputs, the power-down block at the far left and the prescaler between
# them.
set pitch 30.0
set pd_x 2.0
set spine_x 10.0
set spine_w 2.0
set channel 9.0
set strap_gap 2.0
set track_pitch 0.8
set prescaler_gap 0.6
set over_prescaler 1.2

# Each leaf's bounding box and the boxes of some of its labels, in its own
# coordinates, read from the leaf as drawn
proc leaf_boxes {cell labels} {
    load $cell
    select top cell
    set boxes [dict create bbox [box values]]
    foreach name $labels {
        findlabel $name
        dict set boxes $name [box values]
    }
    return $boxes
}

proc centre_x {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
}

proc centre_y {box} {
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}

proc top {box} {
    return [lindex $box 3]
}

set ring [leaf_boxes npath_ring {t1 t2 t3 t4 t5 en_ring tune vdd vss}]
set pd [leaf_boxes npath_powerdown {en en_ring sleep vdd vss}]
set pulses [leaf_boxes npath_pulses {t1 t2 t3 t4 t5 sleep ck_en ck vdd vss}]
set drivers [leaf_boxes npath_drivers {vdd vss}]
set bank [leaf_boxes npath_bank {in out vss}]
set prescaler [leaf_boxes npath_prescaler {ck ckdiv vdd vss}]

set ring_h [top [dict get $ring bbox]]
set ring_taps {}
set pulses_taps {}
foreach tap {t1 t2 t3 t4 t5} {
    lappend ring_taps [centre_x [dict get $ring $tap]]
    lappend pulses_taps [centre_x [dict get $pulses $tap]]
}
set pd_w [lindex [dict get $pd bbox] 2]
set pulses_h [top [dict get $pulses bbox]]
set drivers_h [top [dict get $drivers bbox]]
set ring_x [expr {[lindex $pulses_taps 2] - [lindex $ring_taps 2]}]

load npath_core

# Stack, bottom to top
set pulses_y [expr {$ring_h + $channel}]
set drivers_y [expr {$pulses_y + $pulses_h + $strap_gap}]
set bank_y [expr {$drivers_y + $drivers_h + $strap_gap}]
place npath_ring xnpath_ring $ring_x 0
place npath_powerdown xnpath_powerdown $pd_x 0
place npath_pulses xnpath_pulses 0 $pulses_y
place npath_drivers xnpath_drivers 0 $drivers_y
place npath_bank xnpath_bank 0 $bank_y

# The prescaler ends left of the ring, its n-well 1.8 um from the ring's
# (NW.b1), and must clear the sleep wire's via beside the vss spine
set prescaler_w [lindex [dict get $prescaler bbox] 2]
set prescaler_h [top [dict get $prescaler bbox]]
set prescaler_x [expr {$ring_x - $prescaler_gap - $prescaler_w}]
if {$prescaler_x < $spine_x + $spine_w + 1.3} {
    error "npath_core: the prescaler does not fit between the spine and the ring"
}
place npath_prescaler xnpath_prescaler $prescaler_x 0

# Ring taps to the pulse generator. Every tap runs the same horizontal
# length, the largest offset of the fan-out, with a detour where its own
# offset is shorter, so the five taps load the ring alike. Horizontal runs
# are Metal3 on tracks of their own, vertical runs Metal2.
set reach 0.0
foreach from $ring_taps to $pulses_taps {
    set reach [expr {max($reach, abs($to - ($ring_x + $from)))}]
}
set track [expr {$ring_h + 0.6}]
foreach from $ring_taps to $pulses_taps {
    set x0 [expr {$ring_x + $from}]
    set offset [expr {$to - $x0}]
    set side [expr {$offset < 0 ? -1 : 1}]
    set turn [expr {$x0 + $side * ($reach + abs($offset)) / 2.0}]
    set low $track
    set high [expr {$track + $track_pitch}]
    if {abs($offset) >= $reach - 1e-6} {
        set turn $to
        set high $low
    }
    vwire metal2 $x0 [expr {$ring_h - 0.2}] $low
    cut via2 $x0 $low
    hwire metal3 $low $x0 $turn
    cut via2 $turn $low
    if {$high != $low} {
        vwire metal2 $turn $low $high
        cut via2 $turn $high
        hwire metal3 $high $turn $to
        cut via2 $to $high
    }
    vwire metal2 $to $high [expr {$pulses_y + 0.2}]
    set track [expr {$high + $track_pitch}]
}

# Power-down to the ring's enable and the pulse generator's sleep. en_ring
# rises beside the power-down block on Metal3, crosses over the prescaler
# on Metal2 and drops onto the ring's pin at its left edge.
set pd_right [expr {$pd_x + $pd_w}]
set pd_en_ring_y [centre_y [dict get $pd en_ring]]
set ring_en_y [centre_y [dict get $ring en_ring]]
set en_ring_up [expr {($pd_right + $spine_x) / 2.0}]
set en_ring_y [expr {$prescaler_h + $over_prescaler}]
set en_ring_x [expr {$ring_x + 0.1}]
hwire metal2 $pd_en_ring_y [expr {$pd_right - 0.2}] $en_ring_up
cut via2 $en_ring_up $pd_en_ring_y
vwire metal3 $en_ring_up $pd_en_ring_y $en_ring_y
cut via2 $en_ring_up $en_ring_y
hwire metal2 $en_ring_y $en_ring_up $en_ring_x
vwire metal2 $en_ring_x $ring_en_y $en_ring_y

set pd_sleep_y [centre_y [dict get $pd sleep]]
set pulses_left [lindex [dict get $pulses bbox] 0]
set sleep_x [expr {$spine_x + $spine_w + 0.8}]
set sleep_top [expr {$pulses_y + [centre_y [dict get $pulses sleep]]}]
hwire metal2 $pd_sleep_y [expr {$pd_right - 0.2}] $sleep_x
cut via2 $sleep_x $pd_sleep_y
vwire metal3 $sleep_x $pd_sleep_y $sleep_top
cut via2 $sleep_x $sleep_top
hwire metal2 $sleep_top $sleep_x [expr {$pulses_left + 0.2}]

# Clock tap: ck_en straight down on Metal3 to the bottom edge, over the
# prescaler, and ck down on Metal3 to a run over the prescaler to its
# input at the prescaler's right-hand edge
set ck_en_x [centre_x [dict get $pulses ck_en]]
rect metal3 [expr {$ck_en_x - 0.1}] 0 [expr {$ck_en_x + 0.1}] [expr {$pulses_y + 0.2}]
set ck_x [centre_x [dict get $pulses ck]]
set ck_turn [expr {$pulses_y - 0.5}]
set ck_run [expr {$en_ring_y + $over_prescaler}]
set ck_in [dict get $prescaler ck]
set ck_drop [expr {$prescaler_x + [centre_x $ck_in]}]
set ck_in_y [centre_y $ck_in]
vwire metal2 $ck_x $ck_turn [expr {$pulses_y + 0.05}]
cut via2 $ck_x $ck_turn
vwire metal3 $ck_x $ck_run $ck_turn
hwire metal3 $ck_run $ck_x $ck_drop
vwire metal3 $ck_drop $ck_in_y $ck_run
cut via2 $ck_drop $ck_in_y
rect metal2 [expr {$ck_drop - 0.15}] [expr {$ck_in_y - 0.1}] [expr {$ck_drop + 0.15}] [expr {$ck_in_y + 0.1}]

# ckdiv from the prescaler's output at its left-hand edge straight down on
# Metal3 to the bottom edge
set ckdiv_out [dict get $prescaler ckdiv]
set ckdiv_x [expr {$prescaler_x + [centre_x $ckdiv_out]}]
set ckdiv_y [centre_y $ckdiv_out]
cut via2 $ckdiv_x $ckdiv_y
rect metal2 [expr {$ckdiv_x - 0.15}] [expr {$ckdiv_y - 0.1}] [expr {$ckdiv_x + 0.15}] [expr {$ckdiv_y + 0.1}]
rect metal3 [expr {$ckdiv_x - 0.1}] 0 [expr {$ckdiv_x + 0.1}] [expr {$ckdiv_y + 0.15}]

# Straps from each pulse gate to its driver, and from each driver to its
# path. All five of each are alike, so the phases see equal wiring.
for {set k 1} {$k <= 5} {incr k} {
    set x [expr {$pitch * $k}]
    rect metal2 [expr {$x - 0.1}] [expr {$pulses_y + $pulses_h - 0.2}] \
        [expr {$x + 0.1}] [expr {$drivers_y + 0.2}]
    rect metal2 [expr {$x - 0.15}] [expr {$drivers_y + $drivers_h - 0.2}] \
        [expr {$x + 0.15}] [expr {$bank_y + 0.3}]
}

# vss: a Metal1 spine on the left that every leaf's vss rail reaches
set spine_right [expr {$spine_x + $spine_w}]
set bank_vss [dict get $bank vss]
rect metal1 $spine_x 0 $spine_right [expr {$bank_y + [top $bank_vss]}]
rect metal1 $pd_x 0 $ring_x [top [dict get $ring vss]]
foreach {cell y} [list $pulses $pulses_y $drivers $drivers_y] {
    set rail [dict get $cell vss]
    rect metal1 $spine_right [expr {$y + [lindex $rail 1]}] \
        [expr {[lindex $rail 0] + 0.2}] [expr {$y + [lindex $rail 3]}]
}

# Ports, each on a piece of the core's own metal over the leaf's pin or rail
proc leaf_pin {name layer cell label x y index} {
    lassign [dict get $cell $label] x1 y1 x2 y2
    set x1 [expr {$x + $x1}]
    set y1 [expr {$y + $y1}]
    set x2 [expr {$x + $x2}]
    set y2 [expr {$y + $y2}]
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2 $index
}

leaf_pin in metal3 $bank in 0 $bank_y 1
leaf_pin out metal3 $bank out 0 $bank_y 2
leaf_pin en metal2 $pd en $pd_x 0 3
leaf_pin tune metal2 $ring tune $ring_x 0 4
pin ck_en metal3 [expr {$ck_en_x - 0.1}] 0 [expr {$ck_en_x + 0.1}] 0.2 5
pin ckdiv metal3 [expr {$ckdiv_x - 0.1}] 0 [expr {$ckdiv_x + 0.1}] 0.2 6
leaf_pin vdd_pd metal1 $pd vdd $pd_x 0 7
leaf_pin vdd_ring metal1 $ring vdd $ring_x 0 8
leaf_pin vdd_pulses metal1 $pulses vdd 0 $pulses_y 9
leaf_pin vdd_drivers metal1 $drivers vdd 0 $drivers_y 10
leaf_pin vdd_prescaler metal1 $prescaler vdd $prescaler_x 0 11
rect metal1 $spine_x 1.0 $spine_right 2.0
pin vss metal1 $spine_x 1.0 $spine_right 2.0 12

select top cell
writeall force npath_core
gds write npath_core.gds

# The top cells, from the core, the DAC and the logic's routed GDS
set logic_dir [file normalize ../logic]
source [file join $layout_dir npath_locked.tcl]
quit -noprompt
