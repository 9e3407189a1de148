# npath_core: the five leaves stacked, with the straps between them

# Floorplan (um). The bank, drivers and pulse generator share one x origin,
# with phase k at x = 30 k. The ring sits under the pulse generator's tap
# inputs and the power-down block at the far left.
set pitch 30.0
set pd_x 2.0
set spine_x 10.0
set spine_w 2.0
set channel 9.0
set strap_gap 2.0
set track_pitch 0.8
set wire 0.2
set via 0.2

proc um {value} {
    return [format "%.3fum" $value]
}

# Each leaf's bounding box and the boxes of some of its labels, in its own
# coordinates, read from the leaf as drawn
proc measure {cell labels} {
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

set ring [measure npath_ring {t1 t2 t3 t4 t5 en_ring tune vdd vss}]
set pd [measure npath_powerdown {en en_ring sleep vdd vss}]
set pulses [measure npath_pulses {t1 t2 t3 t4 t5 sleep vdd vss}]
set drivers [measure npath_drivers {vdd vss}]
set bank [measure npath_bank {in out vss}]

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

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Wires run 0.15 past their end points, which gives a via there its end
# enclosure.
proc hwire {layer y x1 x2} {
    set half [expr {$::wire / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    set half [expr {$::wire / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc cut {layer x y} {
    set half [expr {$::via / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A port is labelled on a piece of metal of the core's own, drawn over the
# leaf's pin or rail.
proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify x$cell
    select clear
}

file delete -force npath_core.mag
load npath_core
catch {cellname delete "(UNNAMED)"}
drc off
snap internal

# Stack, bottom to top
set pulses_y [expr {$ring_h + $channel}]
set drivers_y [expr {$pulses_y + $pulses_h + $strap_gap}]
set bank_y [expr {$drivers_y + $drivers_h + $strap_gap}]
place npath_ring $ring_x 0
place npath_powerdown $pd_x 0
place npath_pulses 0 $pulses_y
place npath_drivers 0 $drivers_y
place npath_bank 0 $bank_y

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

# Power-down to the ring's enable and the pulse generator's sleep
set pd_right [expr {$pd_x + $pd_w}]
set pd_en_ring_y [centre_y [dict get $pd en_ring]]
set ring_en_y [centre_y [dict get $ring en_ring]]
set en_ring_x [expr {$ring_x - 1.0}]
hwire metal2 $pd_en_ring_y [expr {$pd_right - 0.2}] $en_ring_x
vwire metal2 $en_ring_x $pd_en_ring_y $ring_en_y
hwire metal2 $ring_en_y $en_ring_x [expr {$ring_x + 0.2}]

set pd_sleep_y [centre_y [dict get $pd sleep]]
set pulses_left [lindex [dict get $pulses bbox] 0]
set sleep_x [expr {$spine_x + $spine_w + 0.8}]
set sleep_top [expr {$pulses_y + [centre_y [dict get $pulses sleep]]}]
hwire metal2 $pd_sleep_y [expr {$pd_right - 0.2}] $sleep_x
cut via2 $sleep_x $pd_sleep_y
vwire metal3 $sleep_x $pd_sleep_y $sleep_top
cut via2 $sleep_x $sleep_top
hwire metal2 $sleep_top $sleep_x [expr {$pulses_left + 0.2}]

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

# Ports, each on the leaf's own pin or rail
proc leaf_pin {name layer cell label x y index} {
    lassign [dict get $cell $label] x1 y1 x2 y2
    pin $name $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}] $index
}

leaf_pin in metal3 $bank in 0 $bank_y 1
leaf_pin out metal3 $bank out 0 $bank_y 2
leaf_pin en metal2 $pd en $pd_x 0 3
leaf_pin tune metal2 $ring tune $ring_x 0 4
leaf_pin vdd_pd metal1 $pd vdd $pd_x 0 5
leaf_pin vdd_ring metal1 $ring vdd $ring_x 0 6
leaf_pin vdd_pulses metal1 $pulses vdd 0 $pulses_y 7
leaf_pin vdd_drivers metal1 $drivers vdd 0 $drivers_y 8
pin vss metal1 $spine_x 1.0 $spine_right 2.0 9

select top cell
writeall force npath_core
gds write npath_core.gds
quit -noprompt
