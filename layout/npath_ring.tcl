# npath_ring: enable NAND and four inverters in one row, PMOS in one n-well on tune

# Device sizes, per finger. Every device has two fingers with the drain in
# the middle.
set length 0.13
set pmos_w 5.1
set nmos_w 3.4
set nand_nmos_w 5.95
set ct_size 10.0

# Floorplan (um). Stage 1 is the NAND: its enable half sits one pitch left
# of the t1 column.
set pitch 1.8
set x_enable 2.6
set rail_h 0.6
set nmos_bottom 1.2
set band 1.7
set gate_tap 0.55

# Kit generator geometry: the strips of a two-finger device sit at 0 and
# +-strip_dx, and its gate row lies gate_dy beyond the diffusion.
set strip_dx 0.51
set gate_dy 0.22

# Each device in a cell of its own. PMOS with the gate row below, NMOS with
# the gate row above.
proc pull_up {name x} {
    global pmos_w length pmos_bottom
    place_pmos [mos npath_ring_$name pmos $pmos_w $length 2 bottom] $name $x $pmos_bottom
}

proc pull_down {name x w} {
    global length nmos_top
    place_nmos [mos npath_ring_$name nmos $w $length 2 top] $name $x $nmos_top
}

# Rows: the NMOS share a top edge, the PMOS a bottom edge, and the gate
# rows face each other across the band that holds the guard ring and the
# Metal3 links.
set nmos_top [expr {$nmos_bottom + max($nmos_w, $nand_nmos_w)}]
set pmos_bottom [expr {$nmos_top + $band}]
set pmos_top [expr {$pmos_bottom + $pmos_w}]
set y_ngate [expr {$nmos_top + $gate_dy}]
set y_pgate [expr {$pmos_bottom - $gate_dy}]
set y_link [expr {$nmos_top + 0.52}]
set y_enable [expr {$nmos_top + 0.7}]
set y_loop [expr {$nmos_top + 1.2}]
set y_jog [expr {$pmos_bottom + $pmos_w / 2.0}]
set y_m1bar [expr {$nmos_bottom + 0.3}]
set y_nvia [expr {$nmos_top - 0.3}]
set y_pvia [expr {$pmos_top - 0.3}]

# Columns: the enable half of the NAND, then one column per tap
set x_stage [list]
for {set k 1} {$k <= 5} {incr k} {
    lappend x_stage [expr {$x_enable + $k * $pitch}]
}
set x_t1 [lindex $x_stage 0]
set x_t5 [lindex $x_stage 4]

# Well, guard ring and rails. The guard ring stands 0.8 below the well, far
# enough from the PMOS that the implant between the columns stays open
# (pSD.l).
set well_bottom [expr {$pmos_bottom - 0.35}]
set ntap_y [expr {$pmos_top + 0.55}]
set well_top [expr {$ntap_y + 0.45}]
set well_left [expr {$x_enable - 1.5}]
set well_right [expr {$x_t5 + 1.5}]
set ring_bottom [expr {$well_bottom - 0.8}]
set ring_top [expr {$well_top + 0.6}]
set ring_left [expr {$well_left - 0.6}]
set ring_right [expr {$well_right + 0.6}]
set vdd_y [expr {$ring_top + 0.55}]
set cell_top [expr {$vdd_y + $rail_h / 2.0}]
set cap_plate [expr {$ct_size + 1.2}]
set cap_x [expr {$ring_right + 1.5 + $cap_plate / 2.0}]
set cap_y [expr {$nmos_bottom + $cap_plate / 2.0}]
set cell_right [expr {$cap_x + $cap_plate / 2.0 + 0.6}]

# Devices
pull_up Mp1a $x_enable
pull_down Mn1b $x_enable $nand_nmos_w
pull_up Mp1b $x_t1
pull_down Mn1a $x_t1 $nand_nmos_w
for {set k 2} {$k <= 5} {incr k} {
    pull_up Mp$k [lindex $x_stage [expr {$k - 1}]]
    pull_down Mn$k [lindex $x_stage [expr {$k - 1}]] $nmos_w
}
place [device npath_ring_Ct cap_cmim w $ct_size l $ct_size] Ct $cap_x $cap_y

# Rails: vss along the bottom over a substrate tap, vdd along the top
rect m1 0 0 $cell_right $rail_h
rect psd 0.1 0.1 [expr {$cell_right - 0.1}] [expr {$rail_h - 0.1}]
rect psc 0.17 0.17 [expr {$cell_right - 0.17}] [expr {$rail_h - 0.17}]
rect m1 0 [expr {$vdd_y - $rail_h / 2.0}] $cell_right $cell_top

# One n-well for every ring PMOS, tied to tune along its top
rect nwell $well_left $well_bottom $well_right $well_top
rect nsd [expr {$well_left + 0.3}] [expr {$ntap_y - 0.15}] \
    [expr {$well_right - 0.3}] [expr {$ntap_y + 0.15}]
rect nsc [expr {$well_left + 0.37}] [expr {$ntap_y - 0.08}] \
    [expr {$well_right - 0.37}] [expr {$ntap_y + 0.08}]
rect m1 [expr {$well_left + 0.3}] [expr {$ntap_y - 0.15}] \
    [expr {$well_right - 0.3}] [expr {$ntap_y + 0.15}]

# Substrate guard ring round the well, tied to vss. Its sides run down to
# the vss rail and tap the NMOS row too.
proc ptap_bar {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}
ptap_bar $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.3}]
ptap_bar $ring_left [expr {$ring_top - 0.3}] $ring_right $ring_top
ptap_bar $ring_left 0.1 [expr {$ring_left + 0.3}] $ring_top
ptap_bar [expr {$ring_right - 0.3}] 0.1 $ring_right $ring_top

# Sources: PMOS outer strips up to vdd on Metal2, NMOS outer strips down
# to the vss rail on Metal1
proc pmos_sources {x} {
    global strip_dx y_pvia vdd_y
    foreach xs [list [expr {$x - $strip_dx}] [expr {$x + $strip_dx}]] {
        cut via1 $xs $y_pvia
        vwire m2 $xs $y_pvia $vdd_y
        cut via1 $xs $vdd_y
    }
}

proc nmos_sources {x w} {
    global strip_dx nmos_top rail_h
    foreach xs [list [expr {$x - $strip_dx}] [expr {$x + $strip_dx}]] {
        rect m1 [expr {$xs - 0.13}] $rail_h [expr {$xs + 0.13}] \
            [expr {$nmos_top - $w + 0.1}]
    }
}

# An input line joins a PMOS and an NMOS gate row of one column on Metal2
proc input_line {x column} {
    global y_pgate y_ngate
    foreach y [list $y_pgate $y_ngate] {
        rect m1 [expr {min($x, $column) - 0.15}] [expr {$y - 0.08}] \
            [expr {max($x, $column) + 0.15}] [expr {$y + 0.08}]
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        cut via1 $x $y
    }
    vwire m2 $x $y_ngate $y_pgate
}

# Inverters 2 to 5, each fed on its left
for {set k 1} {$k < 5} {incr k} {
    set x [lindex $x_stage $k]
    pmos_sources $x
    nmos_sources $x $nmos_w
    input_line [expr {$x - $gate_tap}] $x
}

# Tap lines: from the NMOS drain through the PMOS drain to the top edge,
# the same length and layers in every column
foreach x $x_stage {
    cut via1 $x $y_nvia
    cut via1 $x $y_jog
    vwire m2 $x $y_nvia [expr {$cell_top - 0.15}]
}

# NAND: the enable pull-up and lower series NMOS on the left, the t5
# pull-up and upper series NMOS in the t1 column, fed on its right. The
# inner node m1 joins on Metal2 under the NMOS, and the enable pull-up's
# drain joins t1 across the PMOS.
pmos_sources $x_enable
nmos_sources $x_enable $nand_nmos_w
pmos_sources $x_t1
input_line [expr {$x_enable - $gate_tap}] $x_enable
set x_t5_in [expr {$x_t1 + $gate_tap}]
input_line $x_t5_in $x_t1
foreach x [list $x_enable [expr {$x_t1 - $strip_dx}] [expr {$x_t1 + $strip_dx}]] {
    cut via1 $x $y_m1bar
}
hwire m2 $y_m1bar $x_enable [expr {$x_t1 + $strip_dx}]
cut via1 $x_enable $y_jog
hwire m2 $y_jog $x_enable $x_t1
hwire m2 $y_enable 0.15 [expr {$x_enable - $gate_tap}]

# Links on Metal3: each tap to the next stage's input line, and the loop
# back from t5 on a track of its own
for {set k 0} {$k < 4} {incr k} {
    set x_from [lindex $x_stage $k]
    set x_to [expr {[lindex $x_stage [expr {$k + 1}]] - $gate_tap}]
    cut via2 $x_from $y_link
    cut via2 $x_to $y_link
    hwire m3 $y_link $x_from $x_to
}
cut via2 $x_t5 $y_loop
cut via2 $x_t5_in $y_loop
hwire m3 $y_loop $x_t5_in $x_t5

# tune: out to the left edge, and right over the guard ring to Ct
set x_ntap_left [expr {$well_left + 0.45}]
set x_ntap_right [expr {$well_right - 0.45}]
cut via1 $x_ntap_left $ntap_y
hwire m2 $ntap_y 0.15 $x_ntap_left
cut via1 $x_ntap_right $ntap_y
hwire m2 $ntap_y $x_ntap_right $cap_x

# Ct top plate: a TopMetal1 strap up to a stack down to that Metal2 wire
rect m6 [expr {$cap_x - 1.0}] [expr {$cap_y + $ct_size / 2.0 - 1.0}] \
    [expr {$cap_x + 1.0}] [expr {$ntap_y + 1.0}]
pad m5 $cap_x $ntap_y 0.5
pad via5 $cap_x $ntap_y 0.31
foreach layer {m4 m3 m2} {
    pad $layer $cap_x $ntap_y 0.25
}
foreach layer {via4 via3 via2} {
    cut $layer $cap_x $ntap_y
}

# Ct bottom plate: a Metal5 tab down to the vss rail
set tab_x [expr {$cap_x - $cap_plate / 2.0 + 1.0}]
set tab_y [expr {$rail_h / 2.0}]
rect m5 [expr {$tab_x - 0.5}] 0 [expr {$tab_x + 0.5}] [expr {$nmos_bottom + 1.0}]
foreach layer {m4 m3 m2} {
    pad $layer $tab_x $tab_y 0.25
}
foreach layer {via4 via3 via2 via1} {
    cut $layer $tab_x $tab_y
}

# Ports
pin en_ring m2 0 [expr {$y_enable - 0.1}] 0.2 [expr {$y_enable + 0.1}] 1
pin tune m2 0 [expr {$ntap_y - 0.1}] 0.2 [expr {$ntap_y + 0.1}] 2
for {set k 1} {$k <= 5} {incr k} {
    set x [lindex $x_stage [expr {$k - 1}]]
    pin t$k m2 [expr {$x - 0.1}] [expr {$cell_top - 0.2}] [expr {$x + 0.1}] $cell_top [expr {$k + 2}]
}
pin vdd m1 0 [expr {$vdd_y - $rail_h / 2.0}] $cell_right $cell_top 8
pin vss m1 0 0 $cell_right $rail_h 9
