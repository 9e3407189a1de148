# npath_bank: five equal RC paths at a 30 um pitch, with a dummy switch pair at each end

# Device sizes (total switch width, as in the schematic)
set sw_in_w 12
set sw_in_nf 6
set sw_out_w 4
set sw_out_nf 2
set sw_l 0.13
set r1_w 12
set r1_l 0.5
set r2_w 2
set r2_l 1.55
set c1_w 16
set c1_l 16
set c2_w 26
set c2_l 26

# Floorplan
set pitch 30
set paths 5
set gate_y 2.0
set pair_gap 1.5
set in_bus_h 3.0
set out_bus_h 1.5
set bus_gap 3.0

# Via between metal n and n+1 (n = 1..4), or TopVia1 for n = 5, with pads
proc via {n x1 y1 x2 y2} {
    if {$n == 5} {set grow 0.32} else {set grow 0.05}
    rect metal$n [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal[expr {$n + 1}] [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
        [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect via$n $x1 $y1 $x2 $y2
}

proc via_stack {from to x y half} {
    for {set n $from} {$n < $to} {incr n} {
        set h [expr {$n == 5 ? max($half, 0.31) : $half}]
        via $n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Substrate tap: diffusion with a row of contacts and metal1 over it
proc tap {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psd $x1 [expr {$ym - 0.2}] $x2 [expr {$ym + 0.2}]
        rect psc [expr {$x1 + 0.1}] [expr {$ym - 0.08}] [expr {$x2 - 0.1}] [expr {$ym + 0.08}]
    } else {
        rect psd [expr {$xm - 0.2}] $y1 [expr {$xm + 0.2}] $y2
        rect psc [expr {$xm - 0.08}] [expr {$y1 + 0.1}] [expr {$xm + 0.08}] [expr {$y2 - 0.1}]
    }
}

# Kit devices
set msi_cell [mos npath_bank_msi nmos [expr {double($sw_in_w) / $sw_in_nf}] $sw_l $sw_in_nf]
set mso_cell [mos npath_bank_mso nmos [expr {double($sw_out_w) / $sw_out_nf}] $sw_l $sw_out_nf]
set r1_cell [device npath_bank_r1 rppd w $r1_w l $r1_l bar 0 guard 0]
set r2_cell [device npath_bank_r2 rppd w $r2_w l $r2_l bar 0 guard 0]
set c1_cell [device npath_bank_c1 cap_cmim w $c1_w l $c1_l]
set c2_cell [device npath_bank_c2 cap_cmim w $c2_w l $c2_l]

# Switch geometry, from the generator's rules: strips of source and drain
# contacts at a pitch of l + 0.38 um, gate bars 0.22 um outside the channel
set finger_pitch [expr {$sw_l + 0.38}]
set si_wf [expr {double($sw_in_w) / $sw_in_nf}]
set so_wf [expr {double($sw_out_w) / $sw_out_nf}]
set si_half [expr {$sw_in_nf * $finger_pitch / 2.0}]
set so_half [expr {$sw_out_nf * $finger_pitch / 2.0}]
set si_dx [expr {-($pair_gap / 2.0 + 0.13 + $si_half)}]
set so_dx [expr {$pair_gap / 2.0 + 0.13 + $so_half}]
set si_y [expr {$gate_y + $si_wf / 2.0 + 0.22}]
set so_y [expr {$gate_y + $so_wf / 2.0 + 0.22}]
set switch_top [expr {max($si_y + $si_wf / 2.0, $so_y + $so_wf / 2.0) + 0.37}]

# Rows above the switches
set tap_y [expr {$switch_top + 0.6}]
set in_y1 [expr {$tap_y + 1.0}]
set in_y2 [expr {$in_y1 + $in_bus_h}]
set out_y1 [expr {$in_y2 + $bus_gap}]
set out_y2 [expr {$out_y1 + $out_bus_h}]
set pad_y [expr {$out_y2 + 1.3}]
set r1_y [expr {$pad_y + $r1_l / 2.0 + 0.24}]
set r2_y [expr {$pad_y + $r2_l / 2.0 + 0.24}]
set b_y [expr {max($r1_y + $r1_l / 2.0, $r2_y + $r2_l / 2.0) + 0.8}]
set c1_y [expr {$b_y + 0.4 + 2.2 + $c1_l / 2.0 + 0.6}]
set c2_y [expr {$c1_y + $c1_l / 2.0 + 0.6 + 1.0 + $c2_l / 2.0 + 0.6}]
set top_y [expr {$c2_y + $c2_l / 2.0 + 0.6 + 0.6}]

# Source and drain straps on metal2: one band over the upper half of the
# strips, one over the lower half. Strips of the given parity get a via in
# the upper band, the others in the lower band ("all" ties every strip to both).
proc straps {x y wf nf upper} {
    global finger_pitch
    set half [expr {$nf * $finger_pitch / 2.0}]
    set top [expr {$y + $wf / 2.0 - 0.07}]
    set bottom [expr {$y - $wf / 2.0 + 0.07}]
    set xl [expr {$x - $half - 0.13}]
    set xr [expr {$x + $half + 0.13}]
    rect m2 $xl [expr {$y + 0.15}] $xr $top
    rect m2 $xl $bottom $xr [expr {$y - 0.15}]
    set vu [expr {($y + 0.15 + $top) / 2.0}]
    set vl [expr {($y - 0.15 + $bottom) / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x - $half + $i * $finger_pitch}]
        if {$upper eq "all" || $i % 2 == $upper} {
            rect via1 [expr {$xs - 0.1}] [expr {$vu - 0.145}] [expr {$xs + 0.1}] [expr {$vu + 0.145}]
        }
        if {$upper eq "all" || $i % 2 != $upper} {
            rect via1 [expr {$xs - 0.1}] [expr {$vl - 0.145}] [expr {$xs + 0.1}] [expr {$vl + 0.145}]
        }
    }
    return [list $xl $xr $bottom $top]
}

# Switch pair: both gates on one bar with a via at the column centre
proc switch_pair {x0 tag upper} {
    global msi_cell mso_cell si_dx so_dx si_y so_y si_wf so_wf sw_in_nf sw_out_nf
    global si_half so_half gate_y
    place $msi_cell msi_$tag [expr {$x0 + $si_dx}] $si_y
    place $mso_cell mso_$tag [expr {$x0 + $so_dx}] $so_y
    set si [straps [expr {$x0 + $si_dx}] $si_y $si_wf $sw_in_nf $upper]
    set so [straps [expr {$x0 + $so_dx}] $so_y $so_wf $sw_out_nf $upper]
    rect m1 [expr {$x0 + $si_dx + $si_half}] [expr {$gate_y - 0.08}] \
        [expr {$x0 + $so_dx - $so_half}] [expr {$gate_y + 0.08}]
    rect m1 [expr {$x0 - 0.25}] [expr {$gate_y - 0.6}] [expr {$x0 + 0.25}] [expr {$gate_y + 0.08}]
    rect via1 [expr {$x0 - 0.145}] [expr {$gate_y - 0.55}] [expr {$x0 + 0.145}] [expr {$gate_y - 0.26}]
    return [list $si $so]
}

proc rc_path {k} {
    global pitch si_dx so_dx si_y so_y r1_cell r2_cell c1_cell c2_cell
    global r1_w r1_l r2_w r2_l c1_w c1_l c2_w c2_l gate_y
    global in_y1 in_y2 out_y1 out_y2 pad_y r1_y r2_y b_y c1_y c2_y
    set x0 [expr {$k * $pitch}]
    lassign [switch_pair $x0 $k 1] si so

    # Phase strap from the bottom edge
    rect m2 [expr {$x0 - 0.25}] 0 [expr {$x0 + 0.25}] [expr {$gate_y - 0.2}]

    # in: upper band of the input switch up to the in bus
    set xs [expr {$x0 + $si_dx}]
    rect m2 [expr {$xs - 0.5}] [expr {$si_y + 0.15}] [expr {$xs + 0.5}] [expr {$in_y2 - 0.2}]
    rect via2 [expr {$xs - 0.4}] [expr {$in_y1 + 0.3}] [expr {$xs + 0.4}] [expr {$in_y2 - 0.3}]

    # out: upper band of the output switch up to the out bus, narrow where
    # it passes under the in bus
    set xo [expr {$x0 + $so_dx}]
    rect m2 [expr {$xo - 0.15}] [expr {$so_y + 0.15}] [expr {$xo + 0.15}] $out_y1
    rect m2 [expr {$xo - 0.3}] $out_y1 [expr {$xo + 0.3}] [expr {$out_y2 - 0.1}]
    rect via2 [expr {$xo - 0.2}] [expr {$out_y1 + 0.15}] [expr {$xo + 0.2}] [expr {$out_y2 - 0.15}]

    # a: lower band of the input switch, left of it, up to the foot of R1
    set al [expr {[lindex $si 0] - 1.6}]
    rect m2 $al [lindex $si 2] [lindex $si 0] [expr {$si_y - 0.15}]
    rect m2 $al [lindex $si 2] [expr {$al + 0.6}] $pad_y
    set xr1 [expr {$x0 - 1.5 - $r1_w / 2.0}]
    place $r1_cell r1_$k $xr1 $r1_y
    set r1_pad [expr {$r1_w / 2.0 - 0.07}]
    rect m2 [expr {min($al, $xr1 - $r1_pad)}] [expr {$pad_y - 0.7}] [expr {$xr1 + $r1_pad}] [expr {$pad_y + 0.185}]

    # c: lower band of the output switch, right of it, up to the foot of R2
    # and across to the stack that climbs to C2
    set cl [expr {[lindex $so 1] + 1.0}]
    rect m2 [lindex $so 1] [lindex $so 2] [expr {$cl + 0.6}] [expr {$so_y - 0.15}]
    rect m2 $cl [lindex $so 2] [expr {$cl + 0.6}] $pad_y
    set xr2 [expr {$cl + 0.3}]
    place $r2_cell r2_$k $xr2 $r2_y
    set r2_pad [expr {$r2_w / 2.0 - 0.07}]
    set xc1 [expr {$x0 + min(0.0, ($c2_w - $c1_w) / 2.0 - 3.49)}]
    set xc [expr {$xc1 + $c1_w / 2.0 - 0.2 + 1.64 + 0.95}]
    rect m2 [expr {$xr2 - $r2_pad}] [expr {$pad_y - 0.7}] [expr {$xc + 0.5}] [expr {$pad_y + 0.185}]
    set yc [expr {$pad_y - 0.26}]
    via_stack 2 6 $xc $yc 0.3

    # b: heads of R1 and R2 on one bar, stack up to C1
    set r1_head [expr {$r1_y + $r1_l / 2.0 + 0.24}]
    set r2_head [expr {$r2_y + $r2_l / 2.0 + 0.24}]
    rect m2 [expr {$xr1 - $r1_pad}] [expr {$r1_head - 0.185}] [expr {$xr1 + $r1_pad}] [expr {$b_y + 0.4}]
    rect m2 [expr {$xr2 - $r2_pad}] [expr {$r2_head - 0.185}] [expr {$xr2 + $r2_pad}] [expr {$b_y + 0.4}]
    rect m2 [expr {$xr1 - $r1_pad}] [expr {$b_y - 0.4}] [expr {$xr2 + $r2_pad}] [expr {$b_y + 0.4}]
    set xb [expr {($xr1 + $r1_pad + $xr2 - $r2_pad) / 2.0}]
    via_stack 2 6 $xb $b_y 0.3

    # Capacitors, top plates fed on TopMetal1 from below
    place $c1_cell c1_$k $xc1 $c1_y
    place $c2_cell c2_$k $x0 $c2_y
    set c1_plate [expr {$c1_y - $c1_l / 2.0 + 0.2}]
    set c2_plate [expr {$c2_y - $c2_l / 2.0 + 0.2}]
    rect m6 [expr {$xb - 0.9}] [expr {$b_y - 0.9}] [expr {$xb + 0.9}] $c1_plate
    rect m6 [expr {$xc - 0.9}] [expr {$yc - 0.9}] [expr {$xc + 0.9}] $c2_plate

    # Bottom plates to the vss strip on the left
    set xv [expr {$x0 - $pitch / 2.0}]
    foreach y [list $c1_y $c2_y] w [list $c1_w $c2_w] {
        rect m5 [expr {$xv - 0.45}] [expr {$y - 1.0}] [expr {$x0 - $w / 2.0}] [expr {$y + 1.0}]
        via_stack 1 5 $xv $y 0.3
    }
}

# Dummy pair: every terminal on vss through the bottom rail
proc dummy {k} {
    global pitch gate_y
    set x0 [expr {$k * $pitch}]
    lassign [switch_pair $x0 d$k all] si so
    rect m2 [lindex $si 0] [lindex $si 2] [lindex $so 1] [lindex $si 3]
    rect m2 [expr {$x0 - 0.25}] 0.3 [expr {$x0 + 0.25}] [lindex $si 2]
    rect via1 [expr {$x0 - 0.145}] 0.555 [expr {$x0 + 0.145}] 0.845
}

for {set k 1} {$k <= $paths} {incr k} {
    rc_path $k
}
dummy 0
dummy [expr {$paths + 1}]

# vss: bottom rail and top rail on metal1, strips between the columns, with
# substrate taps in a ring round every switch pair
set left -9.0
set right [expr {($paths + 1) * $pitch + 9.0}]
tap [expr {$left - 0.4}] 0.3 [expr {$right + 0.4}] 1.1
tap [expr {$left - 0.4}] $tap_y [expr {$right + 0.4}] [expr {$tap_y + 0.6}]
rect m1 [expr {$left - 0.4}] $top_y [expr {$right + 0.4}] [expr {$top_y + 0.8}]
set strips [list $left $right]
for {set k 0} {$k <= $paths} {incr k} {
    lappend strips [expr {$k * $pitch + $pitch / 2.0}]
}
foreach x $strips {
    tap [expr {$x - 0.4}] 0.3 [expr {$x + 0.4}] [expr {$tap_y + 0.6}]
    rect m1 [expr {$x - 0.4}] 0.3 [expr {$x + 0.4}] [expr {$top_y + 0.8}]
}

# in and out buses over the five path columns, in from the left edge and out
# to the right edge, with a vss shield between them; in is doubled on metal4
set bus_l [expr {$left - 0.4}]
set bus_r [expr {$right + 0.4}]
set in_end [expr {$paths * $pitch + $pitch / 2.0}]
set out_start [expr {$pitch / 2.0}]
rect m3 $bus_l $in_y1 $in_end $in_y2
rect m4 $bus_l $in_y1 $in_end $in_y2
rect m3 $out_start $out_y1 $bus_r $out_y2
for {set k 1} {$k <= $paths} {incr k} {
    set x [expr {$k * $pitch - 11.0}]
    rect via3 [expr {$x - 0.6}] [expr {$in_y1 + 0.3}] [expr {$x + 0.6}] [expr {$in_y2 - 0.3}]
}
set shield_y [expr {($in_y2 + $out_y1) / 2.0}]
rect m3 $bus_l [expr {$shield_y - 0.3}] $bus_r [expr {$shield_y + 0.3}]
foreach x $strips {
    via_stack 1 3 $x $shield_y 0.2
}

# Ports
for {set k 1} {$k <= $paths} {incr k} {
    set x [expr {$k * $pitch}]
    pin p$k metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.3 $k
}
pin in metal3 $bus_l $in_y1 [expr {$bus_l + 1.0}] $in_y2 [expr {$paths + 1}]
pin out metal3 [expr {$bus_r - 1.0}] $out_y1 $bus_r $out_y2 [expr {$paths + 2}]
pin vss metal1 $bus_l 0.3 [expr {$bus_l + 1.0}] 1.1 [expr {$paths + 3}]
