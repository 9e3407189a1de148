# npath_tuned and npath_locked: the core with its tune DAC, then the loop logic's routed GDS beside them

# The core and the DAC go back to their .mag files first, because Magic drops
# an rppd's implant from a GDS once the cell in memory has been written
# before. A cell goes before its children, which keeps it from being marked
# modified.
proc flush_tree {cell} {
    set children [cellname list children $cell]
    flush $cell
    foreach child $children {
        flush_tree $child
    }
}
flush_tree npath_core
flush_tree npath_tunedac

# The logic's cells keep their own GDS, since the kit's standard cells do not
# survive a round trip through Magic's layers.
gds readonly true
gds read [file join $::logic_dir npath_fll.gds]
gds readonly false

set code_pins {}
set logic_code_pins {}
for {set k 0} {$k < 6} {incr k} {
    lappend code_pins code$k
    lappend logic_code_pins "code\[$k\]"
}
set target_pins {}
for {set k 0} {$k < 8} {incr k} {
    lappend target_pins "target\[$k\]"
}
set core [leaf_boxes npath_core {in out en tune ck_en ckdiv vdd_pd vdd_ring vdd_pulses vdd_drivers
    vdd_prescaler vss}]
set dac [leaf_boxes npath_tunedac [list {*}$code_pins en tune vdd vss]]
set logic [leaf_boxes npath_fll [list {*}$logic_code_pins {*}$target_pins en ck_en ckdiv ref_clk rst_n \
    lock_en locked slow fast]]

# Floorplan (um). The logic sits at the origin, the DAC to its right with
# its top edge level with the logic's, and the core above both across a
# channel of straps.
set logic_w [lindex [dict get $logic bbox] 2]
set logic_h [lindex [dict get $logic bbox] 3]
set channel 16.0
set core_x 10.0
set core_y [expr {$logic_h + $channel}]
set dac_x [expr {$logic_w + 6.0}]
set dac_y [expr {$logic_h - [top [dict get $dac bbox]]}]

# Each signal track of the channel is Metal3, each run between them Metal2.
set track_0 [expr {$logic_h + 0.6}]
set tune_track [expr {$logic_h + 8.0}]

# A label's box in the level above, and its centre
proc moved {cell label x y} {
    lassign [dict get $cell $label] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc centre {box} {
    return [list [centre_x $box] [centre_y $box]]
}

# A via stack from Metal1 up to TopMetal1 (6) or TopMetal2 (7) over a box
# drawn on every metal. TopVia1 and TopVia2 need wider enclosures than the
# lower cuts, and Magic cuts no TopVia2 into an area under 1.9 um, so a
# stack to TopMetal2 is at least 3.1 um wide.
proc stack {x1 y1 x2 y2 top} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    foreach metal [lrange $metals 0 [expr {$top - 1}]] {
        rect $metal $x1 $y1 $x2 $y2
    }
    foreach {via inset} {via1 0.15 via2 0.15 via3 0.15 via4 0.15 via5 0.5 via6 0.6} {
        if {$via eq "via6" && $top < 7} {
            break
        }
        rect $via [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# A Metal2 run between a Metal3 track and a point, with its via on the track
proc drop {x y_track y_end} {
    vwire metal2 $x $y_track $y_end
    cut via2 $x $y_track
}

load npath_tuned
place npath_core xcore $core_x $core_y
place npath_tunedac xdac $dac_x $dac_y

# en: a track along the channel from the core's enable, left of the
# power-down block, to the DAC's enable on its top edge
set core_en [moved $core en $core_x $core_y]
set en_x [expr {$core_x + 1.0}]
set en_y [centre_y $core_en]
lassign [centre [moved $dac en $dac_x $dac_y]] dac_en_x dac_en_top
hwire metal3 $track_0 $en_x $dac_en_x
drop $en_x $track_0 $en_y
hwire metal2 $en_y $en_x [centre_x $core_en]
vwire metal3 $dac_en_x [expr {$dac_en_top - 0.1}] $track_0

# code: each bit from a column just right of the logic along a track of its
# own to the DAC's top edge. A bit further right takes a higher track, so no
# track crosses another bit's drop.
set column_0 [expr {$logic_w + 1.0}]
for {set k 0} {$k < 6} {incr k} {
    set column [expr {$column_0 + 0.8 * $k}]
    set track [expr {$track_0 + 0.8 * ($k + 1)}]
    lassign [centre [moved $dac code$k $dac_x $dac_y]] x pin_y
    hwire metal3 $track $column $x
    vwire metal3 $x [expr {$pin_y - 0.1}] $track
    cut via2 $column $track
    pad metal2 $column $track 0.2
    pin code$k metal3 [expr {$column - 0.1}] [expr {$track - 0.1}] [expr {$column + 0.1}] \
        [expr {$track + 0.1}] [expr {10 + $k}]
}

# ck_en and ckdiv: the core's Metal3 pins carried below its edge, where a
# via meets nothing of the prescaler under them
foreach {name index} {ck_en 4 ckdiv 5} {
    set x [centre_x [moved $core $name $core_x $core_y]]
    rect metal3 [expr {$x - 0.1}] [expr {$core_y - 0.65}] [expr {$x + 0.1}] [expr {$core_y + 0.2}]
    cut via2 $x [expr {$core_y - 0.5}]
    pad metal3 $x [expr {$core_y - 0.5}] 0.15
    vwire metal2 $x [expr {$core_y - 2.0}] [expr {$core_y - 0.5}]
    pin $name metal2 [expr {$x - 0.1}] [expr {$core_y - 2.15}] [expr {$x + 0.1}] [expr {$core_y - 1.95}] $index
}

# tune: the ring's tune strap carried right past the ring, down out of the
# core and along the channel to the DAC's output on its right edge. Only the
# DAC's static output and the well's current use it.
set ring_tune_end [expr {$core_x + 101.7}]
set tune_x [expr {$core_x + 109.5}]
set tune_y [centre_y [moved $core tune $core_x $core_y]]
hwire metal2 $tune_y $ring_tune_end $tune_x
vwire metal2 $tune_x $tune_track $tune_y
cut via2 $tune_x $tune_track
lassign [centre [moved $dac tune $dac_x $dac_y]] dac_tune_x dac_tune_y
set tune_column [expr {$dac_tune_x + 0.8}]
hwire metal3 $dac_tune_y [expr {$dac_tune_x - 0.1}] $tune_column
vwire metal3 $tune_column $dac_tune_y $tune_track
hwire metal3 $tune_track $tune_x $tune_column

# vdd. The left blocks' rails join over the vss spine on Metal2; the right
# blocks' rails join on a Metal1 spine right of the drivers. A stack from
# each group and from the DAC's strap reaches a TopMetal1 bus along the
# channel.
set vdd_bus_y1 [expr {$logic_h + 6.0}]
set vdd_bus_y2 [expr {$vdd_bus_y1 + 2.0}]
lassign [moved $core vdd_pd $core_x $core_y] pd_x1 pd_y1 pd_x2 pd_y2
lassign [moved $core vdd_prescaler $core_x $core_y] pre_x1 pre_y1 pre_x2 pre_y2
set bridge_y [expr {($pd_y1 + $pd_y2) / 2.0}]
set bridge_end [expr {$pre_x1 + 0.6}]
cut via1 [expr {$pd_x2 - 0.35}] $bridge_y
cut via1 $bridge_end [expr {($pre_y1 + $pre_y2) / 2.0}]
rect metal2 [expr {$pd_x2 - 0.5}] [expr {$bridge_y - 0.15}] [expr {$bridge_end + 0.15}] [expr {$bridge_y + 0.15}]
rect metal2 [expr {$bridge_end - 0.15}] [expr {$pre_y1 + 0.15}] [expr {$bridge_end + 0.15}] [expr {$bridge_y + 0.15}]
set left_x2 [expr {$pd_x1 - 1.1}]
set left_x1 [expr {$left_x2 - 2.2}]
stack $left_x1 [expr {$pd_y1 - 0.8}] $left_x2 [expr {$pd_y1 + 1.4}] 6
rect metal1 $left_x2 $pd_y1 $pd_x1 $pd_y2
rect metal6 $left_x1 $vdd_bus_y1 $left_x2 [expr {$pd_y1 + 1.4}]

lassign [moved $core vdd_ring $core_x $core_y] ring_x1 ring_y1 ring_x2 ring_y2
lassign [moved $core vdd_pulses $core_x $core_y] pulses_x1 pulses_y1 pulses_x2 pulses_y2
lassign [moved $core vdd_drivers $core_x $core_y] drivers_x1 drivers_y1 drivers_x2 drivers_y2
set spine_x1 [expr {$core_x + 166.8}]
set spine_x2 [expr {$spine_x1 + 2.4}]
rect metal1 $ring_x2 $ring_y1 $spine_x2 $ring_y2
rect metal1 $drivers_x2 $drivers_y1 $spine_x2 $drivers_y2
rect metal1 $spine_x1 $ring_y1 $spine_x2 $drivers_y2
set pulses_y [expr {($pulses_y1 + $pulses_y2) / 2.0}]
set jump_from [expr {$pulses_x2 - 0.6}]
set jump_to [expr {$spine_x1 + 1.2}]
foreach x [list $jump_from $jump_to] {
    cut via1 $x $pulses_y
    cut via2 $x $pulses_y
    pad metal2 $x $pulses_y 0.2
}
hwire metal3 $pulses_y $jump_from $jump_to
set right_y1 [expr {$core_y + 40.0}]
stack $spine_x1 $right_y1 $spine_x2 [expr {$right_y1 + 2.4}] 6
rect metal6 $spine_x1 $vdd_bus_y1 $spine_x2 [expr {$right_y1 + 2.4}]

lassign [moved $dac vdd $dac_x $dac_y] dac_vdd_x1 dac_vdd_y1 dac_vdd_x2 dac_vdd_y2
set dac_stack_x1 [expr {$dac_vdd_x2 + 1.0}]
set dac_stack_x2 [expr {$dac_stack_x1 + 2.4}]
stack $dac_stack_x1 $dac_vdd_y1 $dac_stack_x2 [expr {$dac_vdd_y1 + 2.4}] 6
rect metal1 $dac_vdd_x2 $dac_vdd_y1 $dac_stack_x1 $dac_vdd_y2
rect metal6 $dac_stack_x1 $dac_vdd_y1 $dac_stack_x2 $vdd_bus_y2
rect metal6 $left_x1 $vdd_bus_y1 $dac_stack_x2 $vdd_bus_y2

# vss: a stack at the foot of the core's vss spine and one beside the DAC's
# bottom rail reach a TopMetal2 bus above the vdd bus
set vss_bus_y1 [expr {$vdd_bus_y2 + 2.0}]
set vss_bus_y2 [expr {$vss_bus_y1 + 2.4}]
# The core's stack sits just under its bottom vss rail, clear of the
# straps that enter the core.
set core_vss_x1 [expr {$core_x + 30.0}]
set core_vss_x2 [expr {$core_vss_x1 + 3.2}]
set core_vss_y2 [expr {$core_y - 0.5}]
stack $core_vss_x1 [expr {$core_vss_y2 - 3.2}] $core_vss_x2 $core_vss_y2 7
rect metal1 $core_vss_x1 $core_vss_y2 $core_vss_x2 [expr {$core_y + 0.3}]
rect metal7 $core_vss_x1 $vss_bus_y1 $core_vss_x2 $core_vss_y2

lassign [moved $dac vss $dac_x $dac_y] dac_vss_x1 dac_vss_y1 dac_vss_x2 dac_vss_y2
set dac_right [expr {$dac_x + [lindex [dict get $dac bbox] 2]}]
set vss_stack_x1 [expr {$dac_stack_x2 + 1.7}]
set vss_stack_x2 [expr {$vss_stack_x1 + 3.2}]
rect metal1 [expr {$dac_right - 0.3}] $dac_vss_y1 $vss_stack_x1 $dac_vss_y2
stack $vss_stack_x1 [expr {$dac_vss_y1 - 1.3}] $vss_stack_x2 [expr {$dac_vss_y1 + 1.9}] 7
rect metal7 $vss_stack_x1 [expr {$dac_vss_y1 - 1.3}] $vss_stack_x2 $vss_bus_y2
rect metal7 $core_vss_x1 $vss_bus_y1 $vss_stack_x2 $vss_bus_y2

# Ports
lassign [moved $core in $core_x $core_y] x1 y1 x2 y2
pin in metal3 $x1 $y1 $x2 $y2 1
lassign [moved $core out $core_x $core_y] x1 y1 x2 y2
pin out metal3 $x1 $y1 $x2 $y2 2
pin en metal3 [expr {$en_x - 0.1}] [expr {$track_0 - 0.1}] [expr {$en_x + 0.1}] [expr {$track_0 + 0.1}] 3
pin vdd metal6 $left_x1 $vdd_bus_y1 [expr {$left_x1 + 2.0}] $vdd_bus_y2 16
# Magic reads no label back from TopMetal2, so vss is labelled on the
# stack's TopMetal1.
pin vss metal6 $core_vss_x1 [expr {$core_vss_y2 - 3.2}] $core_vss_x2 $core_vss_y2 17

select top cell
writeall force npath_tuned
gds write npath_tuned.gds
flush_tree npath_tuned

# npath_locked: npath_tuned and the logic, with the straps between them and
# the logic's supply joined to its core ring
set tuned [leaf_boxes npath_tuned [list {*}$code_pins en ck_en ckdiv]]
load npath_locked
place npath_tuned xtuned 0 0
place npath_fll xfll 0 0

# en from the top's own pin on the left edge, and up from the logic's pin
lassign [centre [dict get $logic en]] x y
hwire metal3 $track_0 0.15 $en_x
drop $x $track_0 [expr {$y - 0.2}]

# ck_en and ckdiv: each from the logic's top edge along a track to the
# core's pin. ckdiv's track is the lower one, so its rise from the logic
# ends below ck_en's run up to the core.
foreach {name track} [list ckdiv [expr {$track_0 + 0.8}] ck_en [expr {$track_0 + 1.6}]] {
    lassign [centre [dict get $logic $name]] from_x from_y
    set to_x [centre_x [dict get $tuned $name]]
    set to_y [centre_y [dict get $tuned $name]]
    hwire metal3 $track $from_x $to_x
    drop $from_x $track [expr {$from_y - 0.2}]
    drop $to_x $track $to_y
}

# code: the logic's right-edge pins to the columns
for {set k 0} {$k < 6} {incr k} {
    lassign [centre [dict get $logic "code\[$k\]"]] from_x from_y
    set column [centre_x [dict get $tuned code$k]]
    set track [centre_y [dict get $tuned code$k]]
    hwire metal3 $from_y [expr {$from_x - 0.2}] $column
    drop $column $from_y $track
}

# Supplies: vdd down onto the logic's outer ring on TopMetal1; vss across
# the outer ring on TopMetal2, then down onto the inner ring on TopMetal1
set vdd_x1 3.66
set vdd_x2 8.66
set vss_x1 10.66
set vss_x2 15.66
set ring_top [expr {$logic_h - 5.0}]
rect metal6 $vdd_x1 [expr {$ring_top - 1.0}] $vdd_x2 $vdd_bus_y2
rect metal6 $vdd_x1 $vdd_bus_y1 $left_x2 $vdd_bus_y2
set via_y1 [expr {$logic_h - 1.2}]
rect metal7 $vss_x1 $via_y1 $vss_x2 $vss_bus_y2
rect metal7 $vss_x1 $vss_bus_y1 $core_vss_x2 $vss_bus_y2
rect metal6 $vss_x1 [expr {$ring_top - 8.0}] $vss_x2 [expr {$via_y1 + 3.2}]
rect via6 [expr {$vss_x1 + 0.6}] [expr {$via_y1 + 0.6}] [expr {$vss_x2 - 0.6}] [expr {$via_y1 + 2.6}]

# Ports: the top's own names on the logic's left-edge pins
set index 1
lassign [moved $core in $core_x $core_y] x1 y1 x2 y2
pin in metal3 $x1 $y1 $x2 $y2 $index
lassign [moved $core out $core_x $core_y] x1 y1 x2 y2
pin out metal3 $x1 $y1 $x2 $y2 [incr index]
pin en metal3 0.0 [expr {$track_0 - 0.1}] 0.3 [expr {$track_0 + 0.1}] [incr index]
foreach {name label} [list ref ref_clk rst_n rst_n lock_en lock_en \
        target0 "target\[0\]" target1 "target\[1\]" target2 "target\[2\]" target3 "target\[3\]" \
        target4 "target\[4\]" target5 "target\[5\]" target6 "target\[6\]" target7 "target\[7\]" \
        locked locked slow slow fast fast] {
    lassign [dict get $logic $label] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal3 0.0 [expr {$y - 0.1}] 0.5 [expr {$y + 0.1}]
    pin $name metal3 0.0 [expr {$y - 0.1}] 0.5 [expr {$y + 0.1}] [incr index]
}
pin vdd metal6 $vdd_x1 $vdd_bus_y1 $vdd_x2 $vdd_bus_y2 [incr index]
pin vss metal6 $vss_x1 [expr {$ring_top - 8.0}] $vss_x2 [expr {$ring_top - 6.0}] [incr index]

select top cell
writeall force npath_locked npath_tuned
gds write npath_locked.gds
