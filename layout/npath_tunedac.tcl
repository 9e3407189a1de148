# npath_tunedac: eight columns of unit rppd, each with its eight tap switches
# beside it, the bottom leg in two columns, the column decoders on the left
# and a row of code inverters and row decoders along the top

# Device sizes (um, per finger)
set length 0.13
set unit_w 5.0
set unit_l 0.55
set leg_l 15.3
set tap_w 2.0
set row_w 4.0
set foot_w 3.125
set gate_w 1.0
set inv_pw 2.0

# Floorplan (um). Units sit at a pitch of pitch in each column, with a
# dummy at each end, and tap switch j of column i sits beside the bottom
# head of unit j. A column and its switches make a strip.
set pitch 4.0
set strip_pitch 9.6
set y0 5.6
set switch_dx 6.9
set row_line_dx 1.3
set leg_b_x 13.9
set leg_a_x 19.9
set strip_x0 26.0
set stack_x 6.2
set inv_x0 1.2
set en_x 0.6
set cell_right 103.5

# Kit generator geometry: unit heads at +-head_dy from the unit's centre,
# leg heads at +-leg_head_dy, and a leg segment is leg_h tall
set head_dy 0.515
set unit_h 1.41
set leg_head_dy 7.89
set leg_h 16.16

# Logic cells share one frame: vdd rail at the bottom, PMOS, the gate band,
# NMOS, vss rail at the top
set cell_h 6.25
set rail_h 0.6
set p_top 3.05
set n_bottom 4.25
set band_y 3.65
set p_mid 2.55
set n_mid 4.75
set strip_dx 0.255

# Kit devices
set unit_cell [device npath_tunedac_unit rppd w $unit_w l $unit_l bar 0 guard 0]
set leg_cell [device npath_tunedac_leg rppd w $unit_w l $leg_l bar 0 guard 0]
set tap_cell [mos npath_tunedac_tap pmos $tap_w $length 2]
set row_cell [mos npath_tunedac_row pmos $row_w $length 2]
set foot_cell [mos npath_tunedac_foot nmos $foot_w $length 4 top]
set gn_cell [mos npath_tunedac_gn nmos $gate_w $length 1 bottom]
set gp_cell [mos npath_tunedac_gp pmos $gate_w $length 1 top]
set ip_cell [mos npath_tunedac_ip pmos $inv_pw $length 1 top]

# A via stack from metal n to metal m with landing pads between
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        cut via$n $x $y
        if {$n > $from} {
            pad metal$n $x $y 0.2
        }
    }
}

# Substrate and well taps under a Metal1 rail
proc rail {x1 y1 x2 y2 kind} {
    rect metal1 $x1 $y1 $x2 $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    rect ${kind}subdiff [expr {$x1 + 0.3}] [expr {$ym - 0.15}] [expr {$x2 - 0.3}] [expr {$ym + 0.15}]
    rect ${kind}subdiffcont [expr {$x1 + 0.37}] [expr {$ym - 0.08}] \
        [expr {$x2 - 0.37}] [expr {$ym + 0.08}]
}

# Logic cell frame: rails, well, and the PMOS and NMOS of one column with
# their gates joined through a pad in the band, whose Metal2 landing sits
# half a micron left of the gate
proc frame {width} {
    global cell_h rail_h band_y
    rail 0 0 $width $rail_h n
    rail 0 [expr {$cell_h - $rail_h}] $width $cell_h p
    rect nwell 0 -0.15 $width $band_y
}

proc column {x pcell ncell} {
    global p_top n_bottom band_y gate_w inv_pw
    if {$pcell ne ""} {
        set w [dict get $::generated $pcell w]
        place $pcell p_$pcell[incr ::column_count] $x [expr {$p_top - $w / 2.0 + 0.095}]
    }
    if {$ncell ne ""} {
        place $ncell n_$ncell[incr ::column_count] $x [expr {$n_bottom + 0.405}]
    }
    rect metal1 [expr {$x - 0.7}] [expr {$p_top + 0.14}] [expr {$x + 0.2}] [expr {$n_bottom - 0.14}]
    set xp [expr {$x - 0.5}]
    cut via1 $xp $band_y
    pad metal2 $xp $band_y 0.2
    cut via2 $xp $band_y
}

# Strip k of a column to a rail: down to vdd or up to vss
proc to_vdd {x bottom} {
    rect metal1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] [expr {$bottom + 0.2}]
}

proc to_vss {x top} {
    rect metal1 [expr {$x - 0.13}] [expr {$top - 0.2}] [expr {$x + 0.13}] [expr {$::cell_h - 0.3}]
}

# Metal1 bridge between facing strips of two neighbouring columns
proc bridge {x1 x2 y} {
    rect metal1 [expr {$x1 + 0.13}] [expr {$y - 0.13}] [expr {$x2 - 0.13}] [expr {$y + 0.13}]
}

# NAND3 with inputs at the landings u = 0.3, 1.5 and 2.7: the last one is
# the input next to the output in the NMOS stack. The output is a Metal2
# line at u = 3.455 from the PMOS drains to the NMOS drain.
set column_count 0
cellname create npath_tunedac_nand3
pushstack npath_tunedac_nand3
frame 4.0
foreach x {0.8 2.0 3.2} {
    column $x $gp_cell $gn_cell
}
set p_low [expr {$p_top - $gate_w}]
to_vdd 0.545 $p_low
rect metal1 2.385 0.3 2.815 [expr {$p_top - 0.07}]
bridge 1.055 1.745 $p_mid
cut via1 1.4 $p_mid
cut via1 3.455 $p_mid
rect metal2 1.25 [expr {$p_mid - 0.15}] 3.555 [expr {$p_mid + 0.15}]
to_vss 0.545 [expr {$n_bottom + $gate_w}]
bridge 1.055 1.745 $n_mid
bridge 2.255 2.945 $n_mid
cut via1 3.455 $n_mid
rect metal2 3.355 [expr {$p_mid - 0.15}] 3.555 [expr {$n_mid + 0.15}]
popstack

# Inverter: input landing at u = 0.3, output line at u = 1.055
cellname create npath_tunedac_inv
pushstack npath_tunedac_inv
frame 1.6
column 0.8 $ip_cell $gn_cell
set ip_mid [expr {$p_top - $inv_pw / 2.0}]
to_vdd 0.545 [expr {$p_top - $inv_pw}]
to_vss 0.545 [expr {$n_bottom + $gate_w}]
cut via1 1.055 $ip_mid
cut via1 1.055 $n_mid
rect metal2 0.955 [expr {$ip_mid - 0.15}] 1.155 [expr {$n_mid + 0.15}]
popstack

# Holding PMOS: gate landing at u = 0.3, drain line at u = 1.055 down out
# of the cell
cellname create npath_tunedac_hold
pushstack npath_tunedac_hold
frame 1.6
column 0.8 $gp_cell ""
to_vdd 0.545 [expr {$p_top - $gate_w}]
cut via1 1.055 $p_mid
popstack

# Vertical plan: the columns, the row switches with the tune line over
# them, then the top row of logic
set y_top_unit [expr {$y0 + 9 * $pitch}]
set y_switch [expr {$y0 + 8 * $pitch - $head_dy - 0.48}]
set y_row_switch [expr {$y0 + 35.0}]
set y_tune [expr {$y_row_switch + 1.0}]
set y_logic [expr {$y_row_switch + 3.0}]
set cell_top [expr {$y_logic + $cell_h}]

proc unit_y {m} {
    return [expr {$::y0 + $m * $::pitch}]
}

proc column_n_y {j} {
    return [expr {$::y0 + ($j + 1) * $::pitch - 2.315}]
}

# A gate bar is too narrow to hold a Via1, so the landing sits on a Metal1
# pad that grows out of the bar on its outer side (side -1 below, 1 above)
proc gate_landing {x y side {to 3}} {
    set yv [expr {$y + $side * 0.1}]
    rect metal1 [expr {$x - 0.3}] [expr {min($y - $side * 0.08, $yv + $side * 0.2)}] \
        [expr {$x + 0.3}] [expr {max($y - $side * 0.08, $yv + $side * 0.2)}]
    cut via1 $x $yv
    if {$to > 2} {
        pad metal2 $x $yv 0.2
        cut via2 $x $yv
    }
}

# Link between the top head of one resistor and the bottom head of the
# next one up, and a Metal2 bar over a dummy that shorts its heads
proc link {x y1 y2} {
    rect metal1 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
}

proc short {x y half} {
    rect metal2 [expr {$x - 2.43}] [expr {$y - $half - 0.185}] [expr {$x - 2.0}] \
        [expr {$y + $half + 0.185}]
}

# Strips: a column of ten units (dummies at m = 0 and 9) and its tap
# switches. Unit m of strip i is Ru[8i + m - 1], from t[8i + m - 1] at its
# bottom head to t[8i + m] at its top head. In strip 7 unit 8 is a dummy on
# vdd, which is t[63].
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$strip_x0 + $i * $strip_pitch}]
    set xr [expr {$x + $unit_w / 2.0}]
    set xs [expr {$x + $switch_dx}]
    set xl [expr {$xs + $row_line_dx}]
    for {set m 0} {$m <= 9} {incr m} {
        place $unit_cell ru_${i}_$m $xr [unit_y $m]
        if {$m > 0} {
            link $xr [expr {[unit_y [expr {$m - 1}]] + $head_dy}] [expr {[unit_y $m] - $head_dy}]
        }
    }
    short $xr [unit_y 0] $head_dy
    short $xr [unit_y 9] $head_dy
    if {$i == 7} {
        short $xr [unit_y 8] $head_dy
    }

    # Tap switches: sources to the head on the upper band, drain to the row
    # line on the lower band, gate to the column line under the switch
    for {set j 0} {$j < 8} {incr j} {
        set yc [expr {[unit_y [expr {$j + 1}]] - $head_dy - 0.48}]
        place $tap_cell mtap_${i}_$j $xs $yc
        set yu [expr {$yc + 0.48}]
        set yd [expr {$yc - 0.48}]
        cut via1 [expr {$xs - 0.51}] $yu
        cut via1 [expr {$xs + 0.51}] $yu
        rect metal2 [expr {$x + 4.8}] [expr {$yu - 0.185}] [expr {$xs + 0.64}] [expr {$yu + 0.185}]
        cut via1 $xs $yd
        rect metal2 [expr {$xs - 0.2}] [expr {$yd - 0.185}] [expr {$xl + 0.2}] [expr {$yd + 0.185}]
        gate_landing $xs [expr {$yc - 1.22}] -1
    }
    if {$i == 7} {
        # t[63] is vdd: the last switch's right source to the vdd strap
        set yu [expr {$y_switch + 0.48}]
        rect metal1 [expr {$xs + 0.38}] [expr {$yu - 0.15}] $cell_right [expr {$yu + 0.15}]
    }

    # Row switch: sources to the row line, drain to tune, gate up to its
    # decoder
    place $row_cell mrow_$i $xs $y_row_switch
    set yd [expr {$y_row_switch - 1.0}]
    cut via1 [expr {$xs - 0.51}] $yd
    cut via1 [expr {$xs + 0.51}] $yd
    rect metal2 [expr {$xs - 0.64}] [expr {$yd - 0.2}] [expr {$xl + 0.2}] [expr {$yd + 0.2}]
    rect metal2 [expr {$xl - 0.2}] [expr {[column_n_y 0] + 1.22 - 0.48 - 0.185}] \
        [expr {$xl + 0.2}] [expr {$yd + 0.2}]
    stack $xs $y_tune 1 3
    gate_landing $xs [expr {$y_row_switch + 2.22}] 1 2
    rect metal2 [expr {$xs - 0.1}] [expr {$y_row_switch + 2.02}] [expr {$xs + 0.1}] \
        [expr {$y_logic + $p_mid}]

    # Well, tied under the first switch to the vdd rail along the bottom,
    # and through the logic row's well on top, so that no switch is more
    # than 20 um from a tie (LU.a)
    set y_ntap [expr {$y0 + 0.8}]
    rect nwell [expr {$xs - 1.1}] [expr {$y_ntap - 0.6}] [expr {$xs + 1.8}] $y_logic
    rect nsubdiff [expr {$xs - 0.8}] [expr {$y_ntap - 0.15}] [expr {$xs + 1.5}] [expr {$y_ntap + 0.15}]
    rect nsubdiffcont [expr {$xs - 0.73}] [expr {$y_ntap - 0.08}] [expr {$xs + 1.43}] [expr {$y_ntap + 0.08}]
    rect metal1 [expr {$xs - 0.8}] [expr {$y_ntap - 0.2}] [expr {$xs + 1.5}] [expr {$y_ntap + 0.2}]
    rect metal1 [expr {$xs + 0.5}] 1.4 [expr {$xs + 1.0}] $y_ntap

    # Return to the next strip on Metal4, from the top head of unit 8 to the
    # bottom head of the next strip's unit 1
    if {$i < 7} {
        set x_from [expr {$xr + 1.5}]
        set x_to [expr {$xr + $strip_pitch - 1.5}]
        set y_from [expr {[unit_y 8] + $head_dy}]
        set y_to [expr {[unit_y 1] - $head_dy}]
        stack $x_from $y_from 2 4
        stack $x_to $y_to 2 4
        rect metal4 [expr {$x_from - 0.5}] [expr {$y_from - 0.5}] [expr {$x_to + 0.5}] \
            [expr {$y_from + 0.5}]
        rect metal4 [expr {$x_to - 0.5}] [expr {$y_to - 0.5}] [expr {$x_to + 0.5}] \
            [expr {$y_from + 0.5}]
    }
}

# Bottom leg: column A from t[0] up (Rb[3], Rb[2]), column B down (Rb[1],
# Rb[0]) to the foot, a dummy unit at each end of both, each dummy shorted
# onto its neighbour's head
set leg_gap [expr {(9 * $pitch - $unit_h - 2 * $leg_h) / 3.0}]
set leg_low [expr {$y0 + $unit_h / 2.0 + $leg_gap + $leg_h / 2.0}]
set leg_high [expr {$leg_low + $leg_h + $leg_gap}]
foreach {name x} [list a $leg_a_x b $leg_b_x] {
    set xr [expr {$x + $unit_w / 2.0}]
    place $unit_cell rleg_${name}_0 $xr [unit_y 0]
    place $unit_cell rleg_${name}_9 $xr [unit_y 9]
    place $leg_cell rb_${name}_low $xr $leg_low
    place $leg_cell rb_${name}_high $xr $leg_high
    link $xr [expr {[unit_y 0] + $head_dy}] [expr {$leg_low - $leg_head_dy}]
    link $xr [expr {$leg_low + $leg_head_dy}] [expr {$leg_high - $leg_head_dy}]
    link $xr [expr {$leg_high + $leg_head_dy}] [expr {[unit_y 9] - $head_dy}]
    short $xr [unit_y 0] $head_dy
    short $xr [unit_y 9] $head_dy
}
set y_b1 [expr {$leg_high + $leg_head_dy}]
rect metal2 [expr {$leg_b_x + 4.8}] [expr {$y_b1 - 0.185}] [expr {$leg_a_x + 0.2}] [expr {$y_b1 + 0.185}]

# t[0]: column A's bottom head to strip 0's first tap, through the gap
set y_t0 [expr {$leg_low - $leg_head_dy}]
set y_first [expr {[unit_y 1] - $head_dy}]
set x_gap [expr {($leg_a_x + $unit_w + $strip_x0) / 2.0}]
rect metal2 [expr {$leg_a_x + 4.8}] [expr {$y_t0 - 0.185}] [expr {$x_gap + 0.2}] [expr {$y_t0 + 0.185}]
rect metal2 [expr {$x_gap - 0.2}] [expr {$y_t0 - 0.185}] [expr {$x_gap + 0.2}] [expr {$y_first + 0.185}]
rect metal2 [expr {$x_gap - 0.2}] [expr {$y_first - 0.185}] [expr {$strip_x0 + 0.2}] [expr {$y_first + 0.185}]

# Foot switch under column B: sources to the vss rail, drains to the foot
# through the gap left of the column, gate on en
set x_foot [expr {$leg_b_x + $unit_w / 2.0}]
set y_foot_switch 2.66
place $foot_cell men $x_foot $y_foot_switch
foreach dx {-1.02 0 1.02} {
    set xs [expr {$x_foot + $dx}]
    rect metal1 [expr {$xs - 0.13}] 0.3 [expr {$xs + 0.13}] 1.4
}
set y_drain 3.6
set x_foot_gap [expr {$leg_b_x - 0.7}]
cut via1 [expr {$x_foot - 0.51}] $y_drain
cut via1 [expr {$x_foot + 0.51}] $y_drain
rect metal2 [expr {$x_foot_gap - 0.2}] [expr {$y_drain - 0.15}] [expr {$x_foot + 0.64}] [expr {$y_drain + 0.15}]
rect metal2 [expr {$x_foot_gap - 0.2}] [expr {$y_drain - 0.15}] [expr {$x_foot_gap + 0.2}] \
    [expr {$y_t0 + 0.185}]
rect metal2 [expr {$x_foot_gap - 0.2}] [expr {$y_t0 - 0.185}] [expr {$leg_b_x + 0.2}] [expr {$y_t0 + 0.185}]
set x_foot_gate [expr {$x_foot - 0.8}]
gate_landing $x_foot_gate [expr {$y_foot_switch + 1.69}] 1
set y_foot_gate [expr {$y_foot_switch + 1.79}]

# Column decoders, turned a quarter clockwise so that each sits on its
# column line: vdd rail on the left, output to the right on Metal3
set code_x {}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$inv_x0 + 1.6 * $k}]
    lappend code_x [list [expr {$x + 0.3}] [expr {$x + 1.055}]]
}
proc code_line {bit level} {
    return [lindex $::code_x $bit [expr {$level ? 0 : 1}]]
}
set x_stub_end [expr {$stack_x + $band_y}]
set x_line_end [expr {$strip_x0 + 7 * $strip_pitch + $switch_dx}]
for {set j 0} {$j < 8} {incr j} {
    set yl [column_n_y $j]
    set top [expr {$yl + 3.455}]
    box values 0 0 0 0
    getcell npath_tunedac_nand3 90 child 0 0 parent [um $stack_x] [um $top]
    identify xcol_$j
    select clear
    foreach u {0.3 1.5 2.7} bit {2 1 0} {
        set y [expr {$top - $u}]
        set xc [code_line $bit [expr {($j >> $bit) & 1}]]
        rect metal3 [expr {$xc - 0.2}] [expr {$y - 0.1}] [expr {$x_stub_end + 0.2}] [expr {$y + 0.1}]
        cut via3 $xc $y
    }
    stack [expr {$stack_x + 4.4}] $yl 2 3
    rect metal3 [expr {$stack_x + 4.2}] [expr {$yl - 0.15}] [expr {$x_line_end + 0.2}] [expr {$yl + 0.15}]
}
set stack_bottom [expr {[column_n_y 0] + 3.455 - 4.0}]
set stack_top [expr {[column_n_y 7] + 3.455}]
# Each decoder's rails run on through the gaps between them, since a rail
# piece reached only through its tap would hang on the substrate or well.
rect metal1 [expr {$stack_x + 5.65}] 0.3 [expr {$stack_x + 6.25}] $stack_top
rect metal1 $stack_x $stack_bottom [expr {$stack_x + $rail_h}] [expr {$y_logic + 0.3}]

# Top row: code inverters at the left, a row decoder over each strip, the
# holding PMOS at the right. Lines over the row carry code3 to code5, their
# complements and en.
rect metal1 0 $y_logic $cell_right [expr {$y_logic + $rail_h}]
rect metal1 0 [expr {$cell_top - $rail_h}] $cell_right $cell_top
rect nwell 0 [expr {$y_logic - 0.15}] $cell_right [expr {$y_logic + $band_y}]
proc line_y {k} {
    return [expr {$::y_logic + 0.4 + 0.8 * $k}]
}
set lines {code3 code3_n code4 code4_n code5 code5_n en}
proc row_line {bit level} {
    set name code$bit[expr {$level ? "" : "_n"}]
    return [line_y [lsearch $::lines $name]]
}
set x_hold [expr {$cell_right - 2.6}]
foreach k {0 1 2 3 4 5 6} {
    rect metal4 [expr {[lindex $code_x 3 0] - 0.3}] [expr {[line_y $k] - 0.15}] [expr {$x_hold + 0.5}] \
        [expr {[line_y $k] + 0.15}]
}

for {set k 0} {$k < 6} {incr k} {
    set x [expr {$inv_x0 + 1.6 * $k}]
    place npath_tunedac_inv xinv_$k $x $y_logic
    lassign [lindex $code_x $k] x_true x_comp
    set y_band [expr {$y_logic + $band_y}]
    stack $x_comp $y_band 2 3
    if {$k < 3} {
        # down to the column decoders' lines
        set y_turn [expr {$y_logic - 0.6}]
        rect metal3 [expr {$x_true - 0.1}] [expr {$y_turn - 0.2}] [expr {$x_true + 0.1}] $cell_top
        rect metal3 [expr {$x_comp - 0.1}] [expr {$y_turn - 0.2}] [expr {$x_comp + 0.1}] [expr {$y_band + 0.2}]
        foreach xc [list $x_true $x_comp] {
            cut via3 $xc $y_turn
            rect metal4 [expr {$xc - 0.15}] [expr {$stack_bottom + 0.5}] [expr {$xc + 0.15}] \
                [expr {$y_turn + 0.2}]
        }
    } else {
        set y_true [row_line $k 1]
        set y_comp [row_line $k 0]
        rect metal3 [expr {$x_true - 0.1}] [expr {min($y_true, $y_band) - 0.2}] \
            [expr {$x_true + 0.1}] $cell_top
        rect metal3 [expr {$x_comp - 0.1}] [expr {min($y_comp, $y_band) - 0.2}] \
            [expr {$x_comp + 0.1}] [expr {max($y_comp, $y_band) + 0.2}]
        cut via3 $x_true $y_true
        cut via3 $x_comp $y_comp
    }
}

for {set i 0} {$i < 8} {incr i} {
    set xs [expr {$strip_x0 + $i * $strip_pitch + $switch_dx}]
    set x [expr {$xs - 3.455}]
    place npath_tunedac_nand3 xrow_$i $x $y_logic
    foreach u {0.3 1.5 2.7} bit {5 4 3} {
        set xp [expr {$x + $u}]
        set y [row_line $bit [expr {($i >> ($bit - 3)) & 1}]]
        set y_band [expr {$y_logic + $band_y}]
        rect metal3 [expr {$xp - 0.1}] [expr {min($y, $y_band) - 0.4}] [expr {$xp + 0.1}] \
            [expr {max($y, $y_band) + 0.4}]
        cut via3 $xp $y
    }
}

# Holding PMOS: gate on en, drain down to tune
place npath_tunedac_hold xhold $x_hold $y_logic
set y_en [line_y 6]
set xp [expr {$x_hold + 0.3}]
rect metal3 [expr {$xp - 0.1}] [expr {$y_logic + $band_y - 0.2}] [expr {$xp + 0.1}] [expr {$y_en + 0.2}]
cut via3 $xp $y_en
set xd [expr {$x_hold + 1.055}]
rect metal2 [expr {$xd - 0.1}] [expr {$y_tune - 0.2}] [expr {$xd + 0.1}] [expr {$y_logic + $p_mid + 0.2}]
cut via2 $xd $y_tune
set x_tune_start [expr {$strip_x0 + $switch_dx - 0.3}]
rect metal3 $x_tune_start [expr {$y_tune - 0.25}] $cell_right [expr {$y_tune + 0.25}]

# en: from its pin down the left edge, over to the foot switch, and onto
# its line over the top row
rect metal3 [expr {$en_x - 0.1}] [expr {$y_foot_gate - 0.1}] [expr {$en_x + 0.1}] $cell_top
rect metal3 [expr {$en_x - 0.1}] [expr {$y_foot_gate - 0.1}] [expr {$x_foot_gate + 0.2}] \
    [expr {$y_foot_gate + 0.1}]
cut via3 $en_x $y_en
rect metal4 [expr {$en_x - 0.15}] [expr {$y_en - 0.15}] [lindex $code_x 3 0] [expr {$y_en + 0.15}]

# Supplies: vss along the bottom and up the left edge to the top row's vss
# rail, vdd along the bottom of the strips and up the right edge
rail 0 0 $cell_right $rail_h p
rect metal1 $strip_x0 1.4 $cell_right 2.0
rect metal1 [expr {$cell_right - 1.0}] 1.4 $cell_right [expr {$y_logic + $rail_h}]
rect metal2 0.2 0.1 1.0 [expr {$cell_top - 0.1}]
foreach y [list 0.3 [expr {$cell_top - 0.3}]] {
    rect via1 0.3 [expr {$y - 0.1}] 0.9 [expr {$y + 0.1}]
}

# Ports
for {set k 0} {$k < 6} {incr k} {
    set x [lindex $code_x $k 0]
    pin code$k metal3 [expr {$x - 0.1}] [expr {$cell_top - 0.2}] [expr {$x + 0.1}] $cell_top [expr {$k + 1}]
}
pin en metal3 [expr {$en_x - 0.1}] [expr {$cell_top - 0.2}] [expr {$en_x + 0.1}] $cell_top 7
pin tune metal3 [expr {$cell_right - 0.4}] [expr {$y_tune - 0.25}] $cell_right [expr {$y_tune + 0.25}] 8
pin vdd metal1 [expr {$cell_right - 1.0}] 2.0 $cell_right 3.0 9
pin vss metal1 0 0 1.0 $rail_h 10

# The logic cells' own devices go into files too
foreach gate {npath_tunedac_nand3 npath_tunedac_inv npath_tunedac_hold} {
    writeall force {*}[cellname list children $gate]
}
