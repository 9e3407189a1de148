# npath_pulses: five tap inverters with their clock NANDs, an equal-length
# crossbar on u, and five columns of x inverter, pulse gate and NOR

# Device sizes (um, total width of two fingers)
set length 0.13
set fingers 2
set tap_pu_w 6.0
set tap_nu_w 4.0
set tap_px_w 7.5
set tap_nx_w 5.0
set tap_pa_w 8.0
set tap_pb_w 8.0
set tap_na_w 3.0
set tap_nb_w 3.0
set gate_pa_w 7.0
set gate_pb_w 7.0
set gate_na_w 12.0
set gate_nb_w 12.0

# Clock tap NAND, one finger each (um)
set tap_pc_w 1.0
set tap_pe_w 1.0
set tap_nc_w 1.5
set tap_ne_w 1.5

# Floorplan (um). Column k is centred on its gate at x = pitch * k. Tap
# inverter j sits halfway between the two columns that its u feeds, at
# tap_x0 + tap_pitch * j.
set pitch 30.0
set tap_x0 45.0
set tap_pitch 15.0
set rail 1.0
set band 1.2
set gate_half 1.1
set input_tap 1.05
set jog 1.0
set nor_column 2.2
set t_tap 0.9
set u_tap 0.85
set track_pitch 1.4

# Clock tap NAND j, left of tap inverter j: the u landing nand_offset left
# of the inverter, the u column u_landing further left and the ck_en column
# nand_pitch beyond that. ck_en runs along the row at ck_en_y.
set nand_offset 2.5
set u_landing 0.8
set nand_pitch 1.2
set ck_en_y 1.6

# Taps feeding each gate: q_k = NAND(x_a, y_b)
set gate_x {1 3 5 2 4}
set gate_y {2 4 1 3 5}

# Crossbar rows, bottom to top. Each u track runs between two neighbours
# that span its whole length: u1 to u3 share one x range, u4 and u5 another,
# and sleep and the vss rows run the full width.
set rows {vss u1 u2 u3 sleep u4 u5 vss}
set groups {u1 a u2 a u3 a u4 b u5 b}

# Kit generator geometry for two fingers: strips at 0 and +-strip_dx
set strip_dx [expr {$length + 0.38}]

# A vertical on Metal3 landing on a Metal1 gate pad through Metal2
proc landing {x y} {
    pad metal2 $x $y 0.2
    cut via1 $x $y
    cut via2 $x $y
}

# Gate bars of the NMOS (top) and PMOS (bottom) of one column, joined by a
# Metal1 pad from x1 to x2
proc gate_pad {x1 x2 ntop pbottom} {
    rect metal1 $x1 [expr {$ntop + 0.14}] $x2 [expr {$pbottom - 0.14}]
}

# Outer strips of a device to a rail on Metal1
proc strips_down {x bottom rail_top} {
    foreach xs [list [expr {$x - $::strip_dx}] [expr {$x + $::strip_dx}]] {
        rect metal1 [expr {$xs - 0.13}] $rail_top [expr {$xs + 0.13}] [expr {$bottom + 0.1}]
    }
}

proc strips_up {x top rail_bottom} {
    foreach xs [list [expr {$x - $::strip_dx}] [expr {$x + $::strip_dx}]] {
        rect metal1 [expr {$xs - 0.13}] [expr {$top - 0.1}] [expr {$xs + 0.13}] $rail_bottom
    }
}

# Rail over a tap row
proc rail {y1 y2 x1 x2 kind} {
    rect metal1 $x1 $y1 $x2 $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$kind eq "p"} {
        rect psubdiff [expr {$x1 + 0.4}] [expr {$ym - 0.15}] [expr {$x2 - 0.4}] [expr {$ym + 0.15}]
        rect psubdiffcont [expr {$x1 + 0.47}] [expr {$ym - 0.08}] [expr {$x2 - 0.47}] [expr {$ym + 0.08}]
    } else {
        rect nsubdiff [expr {$x1 + 0.7}] [expr {$ym - 0.15}] [expr {$x2 - 0.7}] [expr {$ym + 0.15}]
        rect nsubdiffcont [expr {$x1 + 0.77}] [expr {$ym - 0.08}] [expr {$x2 - 0.77}] [expr {$ym + 0.08}]
    }
}

# Metal2 strap between rails, with a Via1 array on each
proc strap {x y1 y2 ends} {
    rect metal2 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    foreach {r1 r2} $ends {
        rect via1 [expr {$x - 0.4}] [expr {$r1 + 0.15}] [expr {$x + 0.4}] [expr {$r2 - 0.15}]
    }
}

# Kit devices, NMOS with the gate row on top and PMOS with it below
foreach {name type w} [list \
        pu pmos $tap_pu_w nu nmos $tap_nu_w px pmos $tap_px_w nx nmos $tap_nx_w \
        pa pmos $tap_pa_w pb pmos $tap_pb_w na nmos $tap_na_w nb nmos $tap_nb_w \
        gpa pmos $gate_pa_w gpb pmos $gate_pb_w gna nmos $gate_na_w gnb nmos $gate_nb_w] {
    set width($name) [expr {double($w) / $fingers}]
    set gate_row [expr {$type eq "nmos" ? "top" : "bottom"}]
    set cell($name) [mos npath_pulses_$name $type $width($name) $length $fingers $gate_row]
}
foreach {name type w} [list pc pmos $tap_pc_w pe pmos $tap_pe_w nc nmos $tap_nc_w ne nmos $tap_ne_w] {
    set width($name) $w
    set gate_row [expr {$type eq "nmos" ? "top" : "bottom"}]
    set cell($name) [mos npath_pulses_$name $type $w $length 1 $gate_row]
}

# Vertical plan, bottom to top: vss rail, tap inverters, vdd rail,
# crossbar, vss rail, column NMOS, column PMOS, vdd rail
set left [expr {$pitch / 2.0}]
set right [expr {$pitch * 5.5}]
set tap_ntop [expr {$rail + 0.4 + $width(nu)}]
set tap_pbottom [expr {$tap_ntop + $band}]
set tap_vdd [expr {$tap_pbottom + $width(pu) + 0.45}]
set tap_mid [expr {$tap_ntop + $band / 2.0}]

set cross_bottom [expr {$tap_vdd + $rail}]
set row_y [dict create]
for {set i 0} {$i < [llength $rows]} {incr i} {
    dict set row_y $i [expr {$cross_bottom + 0.7 + $i * $track_pitch}]
}
set cross_top [expr {[dict get $row_y [expr {[llength $rows] - 1}]] + 0.7}]

set col_vss $cross_top
set col_ntop [expr {$col_vss + $rail + 0.4 \
    + max($width(nx), $width(gna), $width(gnb), $width(na), $width(nb))}]
set col_pbottom [expr {$col_ntop + $band}]
set col_vdd [expr {$col_pbottom + 0.45 \
    + max($width(px), $width(gpa), $width(gpb), $width(pa), $width(pb))}]
set height [expr {$col_vdd + $rail}]
set col_mid [expr {$col_ntop + $band / 2.0}]
set nvia [expr {$col_ntop - 0.22}]
set pvia [expr {$col_pbottom + 0.22}]
set mvia [expr {$col_pbottom + 0.82}]

# Rails, wells and the straps that join the two of each supply at both ends
rail 0 $rail $left $right p
rail $tap_vdd $cross_bottom $left $right n
rail $col_vss [expr {$col_vss + $rail}] $left $right p
rail $col_vdd $height $left $right n
rect nwell [expr {$left + 0.4}] [expr {$tap_pbottom - 0.4}] [expr {$right - 0.4}] \
    [expr {$tap_vdd + $rail / 2.0 + 0.45}]
rect nwell [expr {$left + 0.4}] [expr {$col_pbottom - 0.4}] [expr {$right - 0.4}] \
    [expr {$col_vdd + $rail / 2.0 + 0.45}]
set vss_strap [list [expr {$left + 1.5}] [expr {$right - 1.5}]]
set vdd_strap [list [expr {$left + 3.0}] [expr {$right - 3.0}]]
foreach x $vss_strap {
    strap $x 0 [expr {$col_vss + $rail}] [list 0 $rail $col_vss [expr {$col_vss + $rail}]]
}
foreach x $vdd_strap {
    strap $x $tap_vdd $height [list $tap_vdd $cross_bottom $col_vdd $height]
}

# Tap inverters, t in on the left from the bottom edge, u up on Metal2
# and then Metal3 through the whole crossbar
set u_riser [dict create]
for {set j 1} {$j <= 5} {incr j} {
    set x [expr {$tap_x0 + $tap_pitch * $j}]
    place_nmos $cell(nu) b${j}_mnu $x $tap_ntop
    place_pmos $cell(pu) b${j}_mpu $x $tap_pbottom
    strips_down $x [expr {$tap_ntop - $width(nu)}] $rail
    strips_up $x [expr {$tap_pbottom + $width(pu)}] $tap_vdd

    set xt [expr {$x - $t_tap}]
    gate_pad [expr {$xt - 0.15}] [expr {$x + $strip_dx}] $tap_ntop $tap_pbottom
    vwire metal2 $xt 0.15 $tap_mid
    cut via1 $xt $tap_mid

    cut via1 $x [expr {$tap_ntop - 0.22}]
    cut via1 $x [expr {$tap_pbottom + 0.22}]
    vwire metal2 $x [expr {$tap_ntop - 0.22}] [expr {$cross_bottom + 0.2}]
    cut via2 $x [expr {$cross_bottom + 0.2}]
    vwire metal3 $x [expr {$cross_bottom + 0.2}] $cross_top

    dict set u_riser $j $x
    pin t$j metal2 [expr {$xt - 0.1}] 0 [expr {$xt + 0.1}] 0.2 $j
}

# Clock tap NANDs, all five drawn alike. Column a (Mpc, Mnc) takes u and
# column b (Mpe, Mne) takes ck_en. u leaves the riser over the PMOS, clear
# of the inverter's gate pad, and ck crosses the band between the columns,
# clear of the u pad. Each output runs down to the bottom edge, so the four
# dummies carry the same stub as ck. Tap 1's output lies left of the t1
# input, so that ck crosses no tap track below the generator.
set nand_dx [expr {$strip_dx / 2.0}]
set tap_nvia [expr {$tap_ntop - 0.22}]
set tap_pvia [expr {$tap_pbottom + 0.22}]
set n_bottom [expr {$tap_ntop - $width(nc) + 0.07}]
for {set j 1} {$j <= 5} {incr j} {
    set x [expr {$tap_x0 + $tap_pitch * $j}]
    set xu [expr {$x - $nand_offset}]
    set xa [expr {$xu - $u_landing}]
    set xb [expr {$xa - $nand_pitch}]
    set xm [expr {($xa + $xb) / 2.0}]
    place_nmos $cell(nc) b${j}_mnc $xa $tap_ntop
    place_pmos $cell(pc) b${j}_mpc $xa $tap_pbottom
    place_nmos $cell(ne) b${j}_mne $xb $tap_ntop
    place_pmos $cell(pe) b${j}_mpe $xb $tap_pbottom

    # Supplies on the outer strips
    foreach xs [list [expr {$xa + $nand_dx}] [expr {$xb - $nand_dx}]] {
        rect metal1 [expr {$xs - 0.13}] [expr {$tap_pbottom + $width(pc) - 0.1}] \
            [expr {$xs + 0.13}] $tap_vdd
    }
    set xs [expr {$xb - $nand_dx}]
    rect metal1 [expr {$xs - 0.13}] $rail [expr {$xs + 0.13}] \
        [expr {$tap_ntop - $width(ne) + 0.1}]

    # Gates
    gate_pad [expr {$xa - $nand_dx}] [expr {$xu + 0.15}] $tap_ntop $tap_pbottom
    gate_pad [expr {$xb - $nand_dx}] [expr {$xb + $nand_dx}] $tap_ntop $tap_pbottom
    hwire metal2 $tap_pvia $xu $x
    vwire metal2 $xu $tap_mid $tap_pvia
    cut via1 $xu $tap_mid
    landing $xb $tap_mid
    vwire metal3 $xb $ck_en_y $tap_mid

    # Stack node on Metal1 under the output
    rect metal1 [expr {$xb + 0.125}] $n_bottom [expr {$xa - 0.125}] [expr {$n_bottom + 0.3}]

    # Output
    set xck [expr {$xa + $nand_dx}]
    cut via1 $xck $tap_nvia
    cut via1 [expr {$xa - $nand_dx}] $tap_pvia
    cut via1 [expr {$xb + $nand_dx}] $tap_pvia
    vwire metal2 $xck 0.15 $tap_nvia
    hwire metal2 $tap_nvia $xm $xck
    vwire metal2 $xm $tap_nvia $tap_pvia
    hwire metal2 $tap_pvia [expr {$xb + $nand_dx}] [expr {$xa - $nand_dx}]
    if {$j == 1} {
        pin ck metal2 [expr {$xck - 0.1}] 0 [expr {$xck + 0.1}] 0.2 13
        set ck_en_x [expr {$xb - 2.0}]
    }
}

# ck_en row, on past tap 5 as far as a sixth NAND would sit, so that every
# tap inverter lies under the same stretch of it
set ck_en_end [expr {$tap_x0 + $tap_pitch * 6 - $nand_offset - $u_landing - $nand_pitch}]
hwire metal3 $ck_en_y $ck_en_x $ck_en_end
vwire metal3 $ck_en_x 0.15 $ck_en_y
pin ck_en metal3 [expr {$ck_en_x - 0.1}] 0 [expr {$ck_en_x + 0.1}] 0.2 7

# Columns. From the left: the x inverter, the gate's x half (Mna, Mpa), its
# y half (Mnb, Mpb), the NOR's u half (Mna, Mpb) and its sleep half (Mnb,
# Mpa). x and y leave their drains on mirrored Metal2 jogs of one length,
# so both gate inputs see the same wire. In the NOR the series node m is
# the middle strip of both PMOS, and y the middle strip of both NMOS and
# the outer strips of Mpb.
set u_drops [dict create]
set sleep_drops [list]
for {set k 1} {$k <= 5} {incr k} {
    set xc [expr {$pitch * $k}]
    set cx [expr {$xc - $gate_half}]
    set cy [expr {$xc + $gate_half}]
    set xin [expr {$cx - $input_tap}]
    set yin [expr {$cy + $input_tap}]
    set cinv [expr {$xin - $jog}]
    set cnor [expr {$yin + $jog + $strip_dx}]
    set csleep [expr {$cnor + $nor_column}]

    place_nmos $cell(nx) c${k}_inv_mnx $cinv $col_ntop
    place_pmos $cell(px) c${k}_inv_mpx $cinv $col_pbottom
    place_nmos $cell(gna) c${k}_gate_mna $cx $col_ntop
    place_pmos $cell(gpa) c${k}_gate_mpa $cx $col_pbottom
    place_nmos $cell(gnb) c${k}_gate_mnb $cy $col_ntop
    place_pmos $cell(gpb) c${k}_gate_mpb $cy $col_pbottom
    place_nmos $cell(na) c${k}_nor_mna $cnor $col_ntop
    place_pmos $cell(pb) c${k}_nor_mpb $cnor $col_pbottom
    place_nmos $cell(nb) c${k}_nor_mnb $csleep $col_ntop
    place_pmos $cell(pa) c${k}_nor_mpa $csleep $col_pbottom

    # Sources to the rails
    set rail_top [expr {$col_vss + $rail}]
    foreach {x kind} [list $cinv nx $cy gnb $cnor na $csleep nb] {
        strips_down $x [expr {$col_ntop - $width($kind)}] $rail_top
    }
    foreach {x kind} [list $cinv px $cx gpa $cy gpb $csleep pa] {
        strips_up $x [expr {$col_pbottom + $width($kind)}] $col_vdd
    }

    # Gate pads, with the u and sleep landings from the crossbar
    set uinv [expr {$cinv - $u_tap}]
    set unor [expr {$cnor + 0.2}]
    gate_pad [expr {$uinv - 0.25}] [expr {$cinv + $strip_dx}] $col_ntop $col_pbottom
    gate_pad [expr {$xin - 0.15}] [expr {$cx + $strip_dx}] $col_ntop $col_pbottom
    gate_pad [expr {$cy - $strip_dx}] [expr {$yin + 0.15}] $col_ntop $col_pbottom
    gate_pad [expr {$cnor - $strip_dx}] [expr {$cnor + $strip_dx}] $col_ntop $col_pbottom
    gate_pad [expr {$csleep - $strip_dx}] [expr {$csleep + $strip_dx}] $col_ntop $col_pbottom
    foreach x [list $uinv $unor $csleep] {
        landing $x $col_mid
        vwire metal3 $x $cross_bottom $col_mid
    }

    # x: inverter drains, then right to the gate
    cut via1 $cinv $nvia
    cut via1 $cinv $pvia
    vwire metal2 $cinv $nvia $pvia
    hwire metal2 $col_mid $cinv $xin
    cut via1 $xin $col_mid

    # y: NOR drains, then left to the gate
    set xy [expr {$cnor - $strip_dx}]
    cut via1 $cnor $nvia
    cut via1 $csleep $nvia
    hwire metal2 $nvia $xy $csleep
    cut via1 $xy $pvia
    cut via1 [expr {$cnor + $strip_dx}] $pvia
    hwire metal2 $pvia $xy [expr {$cnor + $strip_dx}]
    vwire metal2 $xy $nvia $pvia
    hwire metal2 $col_mid $xy $yin
    cut via1 $yin $col_mid

    # m of the NOR: the PMOS middle strips
    cut via1 $cnor $mvia
    cut via1 $csleep $mvia
    hwire metal2 $mvia $cnor $csleep

    # m of the gate: outer strips of Mna to the middle of Mnb, low on the NMOS
    set ym [expr {$col_ntop - $width(gna) + 0.22}]
    foreach x [list [expr {$cx - $strip_dx}] [expr {$cx + $strip_dx}] $cy] {
        cut via1 $x $ym
    }
    hwire metal2 $ym [expr {$cx - $strip_dx}] $cy

    # q: Mna drain up to the PMOS drains, then up to the top edge
    cut via1 $cx $nvia
    cut via1 $cx $pvia
    cut via1 $cy $pvia
    vwire metal2 $cx $nvia $pvia
    hwire metal2 $pvia $cx $cy
    rect metal2 [expr {$xc - 0.15}] [expr {$pvia - 0.1}] [expr {$xc + 0.15}] $height

    set a [lindex $gate_x [expr {$k - 1}]]
    set b [lindex $gate_y [expr {$k - 1}]]
    dict lappend u_drops $a $uinv
    dict lappend u_drops $b $unor
    lappend sleep_drops $csleep
    pin q$k metal2 [expr {$xc - 0.15}] [expr {$height - 0.2}] [expr {$xc + 0.15}] $height [expr {7 + $k}]
}

# Crossbar on Metal4. Every u has the same three Metal3 verticals through
# the whole crossbar (one up from its tap inverter, one down to each of its
# two columns) and a track of one length, so every tap carries the same
# load. The spare length of a track is a stub at its ends.
set extent [dict create]
foreach {name group} $groups {
    set j [string range $name 1 end]
    set xs [concat [dict get $u_drops $j] [dict get $u_riser $j]]
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {[dict exists $extent $group]} {
        lassign [dict get $extent $group] glo ghi
        set lo [expr {min($lo, $glo)}]
        set hi [expr {max($hi, $ghi)}]
    }
    dict set extent $group [list $lo $hi]
}
set run 0
dict for {group range} $extent {
    lassign $range lo hi
    set run [expr {max($run, $hi - $lo)}]
}
set sleep_via [expr {$left + 0.35}]
set shield_left [lindex $vss_strap 0]
set shield_right [lindex $vss_strap 1]
for {set i 0} {$i < [llength $rows]} {incr i} {
    set name [lindex $rows $i]
    set y [dict get $row_y $i]
    if {$name eq "vss"} {
        hwire metal4 $y $shield_left $shield_right
        foreach x $vss_strap {
            pad metal3 $x $y 0.2
            cut via2 $x $y
            cut via3 $x $y
        }
    } elseif {$name eq "sleep"} {
        hwire metal4 $y $sleep_via [tcl::mathfunc::max {*}$sleep_drops]
        foreach x $sleep_drops {
            cut via3 $x $y
        }
        rect metal2 $left [expr {$y - 0.15}] [expr {$sleep_via + 0.35}] [expr {$y + 0.15}]
        pad metal3 $sleep_via $y 0.2
        cut via2 $sleep_via $y
        cut via3 $sleep_via $y
        pin sleep metal2 $left [expr {$y - 0.15}] [expr {$left + 0.2}] [expr {$y + 0.15}] 6
    } else {
        set j [string range $name 1 end]
        lassign [dict get $extent [dict get $groups $name]] lo hi
        set lo [expr {min($lo, $hi - $run)}]
        hwire metal4 $y $lo [expr {$lo + $run}]
        foreach x [concat [dict get $u_drops $j] [dict get $u_riser $j]] {
            cut via3 $x $y
        }
    }
}

pin vdd metal1 $left $col_vdd $right $height 14
pin vss metal1 $left 0 $right $rail 15
