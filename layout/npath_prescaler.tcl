# npath_prescaler: one row of CMOS columns, each an NMOS under a PMOS, with
# one Metal2 track for each net

# Devices: type, width of a finger, length, fingers, drain, gate, source
set devices [dict create]
foreach {name type w l nf drain gate source} {
    Mpi   pmos 0.9  0.13 2 ckb   ck   vdd
    Mni   nmos 0.6  0.13 2 ckb   ck   vss
    Mp1a  pmos 0.6  0.13 2 n1    qn   vdd
    Mp1b  pmos 0.6  0.13 2 a     ckb  n1
    Mn1   nmos 0.3  0.13 2 a     qn   vss
    Mp2   pmos 0.75 0.13 1 b     ckb  vdd
    Mn2a  nmos 1.2  0.13 1 b     a    n2
    Mn2b  nmos 1.2  0.13 1 n2    ckb  vss
    Mp3   pmos 0.9  0.13 2 qn    b    vdd
    Mn3a  nmos 0.45 0.13 2 qn    ckb  n3
    Mn3b  nmos 0.45 0.13 2 n3    b    vss
    Mpk   pmos 0.15 0.5  1 qn    o1   vdd
    Mnk   nmos 0.15 0.5  1 qn    o1   vss
    Mpo1  pmos 0.75 0.13 2 o1    qn   vdd
    Mno1  nmos 0.45 0.13 2 o1    qn   vss
    Mpo1b pmos 0.8  0.13 2 o1b   o1   vdd
    Mno1b nmos 0.5  0.13 2 o1b   o1   vss
    Mpoa  pmos 0.6  0.13 1 ob    y4s  vdd
    Mnoa  nmos 0.4  0.13 1 ob    y4s  vss
    Mpout pmos 0.6  0.13 4 ckdiv ob   vdd
    Mnout nmos 0.4  0.13 4 ckdiv ob   vss
} {
    dict set devices $name [list $type $w $l $nf $drain $gate $source]
}

# Stages 2 to 4 are alike but for their widths: a master and a slave
# latch, each a pass gate, a hold gate and two inverters, clocked by the
# previous stage's outputs (cn on the master's NMOS, cp on its PMOS)
foreach {k cn cp scale} {2 o1b o1 2.0 3 f2s y2s 1.5 4 f3s y3s 1.0} {
    foreach {name type w drain gate source} [list \
            Mn${k}m  nmos 0.3 x${k}m $cn f${k}s \
            Mp${k}m  pmos 0.3 x${k}m $cp f${k}s \
            Mp${k}mi pmos 0.4 y${k}m x${k}m vdd \
            Mn${k}mi nmos 0.3 y${k}m x${k}m vss \
            Mp${k}mf pmos 0.2 f${k}m y${k}m vdd \
            Mn${k}mf nmos 0.2 f${k}m y${k}m vss \
            Mn${k}mh nmos 0.2 x${k}m $cp f${k}m \
            Mp${k}mh pmos 0.2 x${k}m $cn f${k}m \
            Mn${k}s  nmos 0.3 x${k}s $cp y${k}m \
            Mp${k}s  pmos 0.3 x${k}s $cn y${k}m \
            Mp${k}si pmos 0.4 y${k}s x${k}s vdd \
            Mn${k}si nmos 0.3 y${k}s x${k}s vss \
            Mp${k}sf pmos 0.4 f${k}s y${k}s vdd \
            Mn${k}sf nmos 0.3 f${k}s y${k}s vss \
            Mn${k}sh nmos 0.2 x${k}s $cn f${k}s \
            Mp${k}sh pmos 0.2 x${k}s $cp f${k}s] {
        dict set devices $name [list $type [expr {$w * $scale}] 0.13 1 $drain $gate $source]
    }
}

# Columns, left to right: the ckdiv driver, the stages from 4 to 2, then
# stage 1 with the ck input at the right-hand end. Each stage's outputs
# leave on its left and its clocks arrive on its right.
set columns {{Mnout Mpout} {Mnoa Mpoa}}
foreach k {4 3 2} {
    foreach part {sf si s sh m mh mf mi} {
        lappend columns [list Mn$k$part Mp$k$part]
    }
}
lappend columns {Mno1b Mpo1b} {Mnk Mpk} {Mno1 Mpo1} {Mn3a Mp3} {Mn3b Mp1a} \
    {Mn1 Mp1b} {Mn2a Mp2} {Mn2b -} {Mni Mpi}

# Floorplan (um). The NMOS diffusions share their top edge and the PMOS
# their bottom edge, across a gap that holds the gate contacts. Pins are
# Metal1 verticals, tracks Metal2 horizontals on a grid.
set rail 0.6
set low_space 1.8
set gap 1.3
set high_space 1.8
set pin_width 0.26
set pin_space 0.22
set track_pitch 0.45
set neighbour_cost 0.5
set margin 0.4

# A device's cell, shared by devices of the same kind, drawn without gate
# contacts: the columns join and contact the gates themselves. Its
# diffusion and strips are read back from the drawn cell, because the
# generator widens narrow devices at their contacts.
proc device_cell {type w l nf} {
    set cell [format "npath_prescaler_%s%d_%d_%d" [string index $type 0] \
        [expr {round($w * 1000)}] [expr {round($l * 1000)}] $nf]
    if {[info exists ::shape($cell)]} {
        return $cell
    }
    device $cell sg13_lv_$type w $w l $l nf $nf guard 0 conn_gates 0 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0
    pushstack $cell
    set diffusion [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "nmos" ? "ndc" : "pdc"}]
    set transistor [expr {$type eq "nmos" ? "nfet" : "pfet"}]
    set low 1e9
    set high -1e9
    foreach layer [list $diffusion $contact $transistor] {
        box values -5um -5um 5um 5um
        select area $layer
        lassign [select bbox] x1 y1 x2 y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
        select clear
    }
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {($i - $nf / 2.0) * ($l + 0.38)}]
        box values [um [expr {$x - 0.2}]] -5um [um [expr {$x + 0.2}]] 5um
        select area $contact
        lassign [select bbox] x1 y1 x2 y2
        lappend strips [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        select clear
    }
    popstack
    set ::shape($cell) [list $low $high $strips]
    return $cell
}

# Gates of a device: the middle of each finger
proc finger_x {l nf i} {
    return [expr {($i + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

# Horizontal extent of a device's strips' Metal1, from its centre
proc strip_reach {type w l nf} {
    set strips [lindex $::shape([device_cell $type $w $l $nf]) 2]
    return [expr {abs([lindex $strips 0 0]) + 0.13}]
}

# Column widths and positions. A gate pin stands clear of its device's
# strips, on the left for the NMOS or a shared gate, on the right for a
# PMOS gate of its own.
set x_left $margin
set placed {}
foreach column $columns {
    lassign $column nname pname
    set reach 0.0
    foreach name [list $nname $pname] {
        if {$name ne "-"} {
            lassign [dict get $devices $name] type w l nf
            set reach [expr {max($reach, [strip_reach $type $w $l $nf])}]
        }
    }
    set pin_dx [expr {$reach + $pin_space + $pin_width / 2.0}]
    lassign [dict get $devices $nname] ntype nw nl nnf nd ng ns
    set shared [expr {$pname ne "-" && [lindex [dict get $devices $pname] 5] eq $ng}]
    set right [expr {$pname eq "-" || $shared ? $reach : $pin_dx + $pin_width / 2.0}]
    set x [expr {$x_left + $pin_dx + $pin_width / 2.0}]
    lappend placed [list $nname $pname $x $pin_dx $shared]
    set x_left [expr {$x + $right + $pin_space}]
}
set width [expr {$x_left - $pin_space + $margin}]

# Vertical plan
set n_top 0.0
set p_bottom 0.0
set n_depth 0.0
set p_depth 0.0
foreach entry $placed {
    lassign $entry nname pname
    foreach name [list $nname $pname] {
        if {$name eq "-"} {
            continue
        }
        lassign [dict get $devices $name] type w l nf
        lassign $shape([device_cell $type $w $l $nf]) low high
        if {$type eq "nmos"} {
            set n_depth [expr {max($n_depth, $high - $low)}]
        } else {
            set p_depth [expr {max($p_depth, $high - $low)}]
        }
    }
}
set n_top [expr {$rail + $low_space + $n_depth}]
set p_bottom [expr {$n_top + $gap}]
set vdd_y [expr {$p_bottom + $p_depth + $high_space}]
set height [expr {$vdd_y + $rail}]
set middle [expr {($n_top + $p_bottom) / 2.0}]
set n_contact_y [expr {$n_top + 0.38}]
set p_contact_y [expr {$p_bottom - 0.38}]

# Pins: each a Metal1 vertical at x from an anchor (lo, hi) that the track
# must be reached from, and the range of y where the track may lie
set pins [dict create]
proc add_pin {net x lo hi range_lo range_hi} {
    dict lappend ::pins $net [list $x $lo $hi $range_lo $range_hi]
}
set y_min [expr {$rail + 0.35}]
set y_max [expr {$vdd_y - 0.35}]

# Devices and their strips. NMOS strips run down to vss and PMOS strips up
# to vdd. A strip shared by an NMOS and a PMOS on one net is one strap
# across the gap; otherwise the NMOS strip's track lies under the middle of
# the gap and the PMOS strip's over it.
foreach entry $placed {
    lassign $entry nname pname x pin_dx shared
    set strip_nets [dict create]
    foreach name [list $nname $pname] {
        if {$name eq "-"} {
            continue
        }
        lassign [dict get $devices $name] type w l nf drain gate source
        set cell [device_cell $type $w $l $nf]
        lassign $shape($cell) low high strips
        if {$type eq "nmos"} {
            set dy [expr {$n_top - $high}]
        } else {
            set dy [expr {$p_bottom - $low}]
        }
        place $cell $name $x $dy
        for {set i 0} {$i <= $nf} {incr i} {
            lassign [lindex $strips $i] xs y1 y2
            set net [expr {$i % 2 ? $drain : $source}]
            dict set strip_nets $type [expr {round(($x + $xs) * 1000)}] \
                [list [expr {$x + $xs}] [expr {$y1 + $dy}] [expr {$y2 + $dy}] $net]
        }
    }
    dict set column_strips $x $strip_nets
}

# A PMOS whose strips carry the NMOS's nets the other way round is turned,
# so that each net meets itself across the gap
foreach entry $placed {
    lassign $entry nname pname x
    if {$pname eq "-"} {
        continue
    }
    set strips [dict get $column_strips $x]
    set n [dict get $strips nmos]
    set p [dict get $strips pmos]
    set matched 0
    set swapped 0
    dict for {key strip} $n {
        lassign $strip xs - - net
        if {$net ne "vss"} {
            if {[dict exists $p $key] && [lindex [dict get $p $key] 3] eq $net} {
                incr matched
            }
            set mirror [expr {round((2 * $x - $xs) * 1000)}]
            if {[dict exists $p $mirror] && [lindex [dict get $p $mirror] 3] eq $net} {
                incr swapped
            }
        }
    }
    if {$swapped > $matched} {
        set keys [lsort -integer [dict keys $p]]
        set nets [lmap key $keys {lindex [dict get $p $key] 3}]
        set turned [dict create]
        foreach key $keys net [lreverse $nets] {
            dict set turned $key [lreplace [dict get $p $key] 3 3 $net]
        }
        dict set strips pmos $turned
        dict set column_strips $x $strips
    }
}

foreach entry $placed {
    lassign $entry nname pname x
    set strips [dict get $column_strips $x]
    set p [expr {[dict exists $strips pmos] ? [dict get $strips pmos] : {}}]
    dict for {key strip} [dict get $strips nmos] {
        lassign $strip xs y1 y2 net
        set across [expr {[dict exists $p $key] ? [lindex [dict get $p $key] 3] : ""}]
        if {$net eq "vss"} {
            rect metal1 [expr {$xs - 0.13}] [expr {$rail - 0.1}] [expr {$xs + 0.13}] $y2
        } elseif {$net eq $across} {
            lassign [dict get $p $key] - p1 p2
            rect metal1 [expr {$xs - 0.13}] $y2 [expr {$xs + 0.13}] $p1
            add_pin $net $xs $y1 $p2 $y_min $y_max
        } else {
            add_pin $net $xs $y1 $y2 $y_min [expr {$middle - 0.25}]
        }
    }
    dict for {key strip} $p {
        lassign $strip xs y1 y2 net
        set n [dict get $strips nmos]
        set across [expr {[dict exists $n $key] ? [lindex [dict get $n $key] 3] : ""}]
        if {$net eq "vdd"} {
            rect metal1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] [expr {$vdd_y + 0.1}]
        } elseif {$net ne $across} {
            add_pin $net $xs $y1 $y2 [expr {$middle + 0.25}] $y_max
        }
    }
}

# Gates: the poly of each finger carried into the gap and joined there to
# a poly contact at the gate pin. A column of one gate net joins its NMOS
# and PMOS poly across the gap.
proc gate_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

foreach entry $placed {
    lassign $entry nname pname x pin_dx shared
    foreach name [list $nname $pname] {
        if {$name eq "-"} {
            continue
        }
        lassign [dict get $devices $name] type w l nf drain gate source
        if {$type eq "pmos" && $shared} {
            continue
        }
        set half_l [expr {$l / 2.0}]
        if {$type eq "nmos"} {
            set edge $n_top
            set y $n_contact_y
            set far [expr {$shared ? $p_bottom : $y + 0.065}]
            set pin_x [expr {$x - $pin_dx}]
        } else {
            set edge $p_bottom
            set y $p_contact_y
            set far [expr {$y - 0.065}]
            set pin_x [expr {$x + $pin_dx}]
        }
        for {set i 0} {$i < $nf} {incr i} {
            set xf [expr {$x + [finger_x $l $nf $i]}]
            rect poly [expr {$xf - $half_l}] $edge [expr {$xf + $half_l}] $far
        }
        set first [expr {$x + [finger_x $l $nf 0]}]
        set last [expr {$x + [finger_x $l $nf [expr {$nf - 1}]]}]
        rect poly [expr {min($pin_x, $first)}] [expr {$y - 0.065}] \
            [expr {max($pin_x, $last)}] [expr {$y + 0.065}]
        gate_contact $pin_x $y
        add_pin $gate $pin_x [expr {$y - 0.13}] [expr {$y + 0.13}] $y_min $y_max
    }
}

# Tracks. Each net takes one track, in the range that all of its pins
# allow, as near the middle of its pins as a free place on the grid
# allows. Nets with the least choice go first.
set grid {}
for {set y $y_min} {$y <= $y_max + 1e-6} {set y [expr {$y + $track_pitch}]} {
    lappend grid $y
}
set order {}
dict for {net list} $pins {
    set lo $y_min
    set hi $y_max
    set xs {}
    set centre 0.0
    foreach pin $list {
        lassign $pin x a b range_lo range_hi
        set lo [expr {max($lo, $range_lo)}]
        set hi [expr {min($hi, $range_hi)}]
        lappend xs $x
        set centre [expr {$centre + ($a + $b) / 2.0}]
    }
    if {$net eq "ck"} {
        lappend xs [expr {$width - 0.15}]
    } elseif {$net eq "ckdiv"} {
        lappend xs 0.15
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    lappend order [list $net $lo $hi $x1 $x2 [expr {$centre / [llength $list]}]]
}
set used [dict create]
foreach entry [lsort -real -index 0 [lmap item $order {
        list [expr {[lindex $item 2] - [lindex $item 1] - 0.01 * ([lindex $item 4] - [lindex $item 3])}] $item}]] {
    lassign [lindex $entry 1] net lo hi x1 x2 centre
    set best ""
    foreach y $grid {
        if {$y < $lo - 1e-6 || $y > $hi + 1e-6} {
            continue
        }
        set free 1
        foreach span [expr {[dict exists $used $y] ? [dict get $used $y] : {}}] {
            lassign $span a b
            if {$x1 < $b + 0.8 && $x2 > $a - 0.8} {
                set free 0
                break
            }
        }
        if {!$free} {
            continue
        }
        set cost [expr {abs($y - $centre)}]
        foreach side [list [expr {$y - $track_pitch}] [expr {$y + $track_pitch}]] {
            foreach other $grid {
                if {abs($other - $side) > 1e-6 || ![dict exists $used $other]} {
                    continue
                }
                foreach span [dict get $used $other] {
                    lassign $span a b
                    set overlap [expr {min($x2, $b) - max($x1, $a)}]
                    if {$overlap > 0} {
                        set cost [expr {$cost + $neighbour_cost * $overlap}]
                    }
                }
            }
        }
        if {$best eq "" || $cost < $best_cost} {
            set best $y
            set best_cost $cost
        }
    }
    if {$best eq ""} {
        error "npath_prescaler: no track for $net"
    }
    dict lappend used $best [list $x1 $x2]
    dict set track $net [list $best $x1 $x2]
}

# Draw each track, and each pin from its anchor to its track with a Via1
# there. A pin is at least 0.4 long, for its area (M1.d).
dict for {net list} $pins {
    lassign [dict get $track $net] y x1 x2
    hwire metal2 $y $x1 $x2
    foreach pin $list {
        lassign $pin x a b
        set lo [expr {min($a, $y - 0.15)}]
        set hi [expr {max($b, $y + 0.15)}]
        if {$hi - $lo < 0.4} {
            set hi [expr {$lo + 0.4}]
        }
        rect metal1 [expr {$x - $pin_width / 2.0}] $lo [expr {$x + $pin_width / 2.0}] $hi
        cut via1 $x $y
    }
}

# Rails over tap rows, and one n-well over the PMOS and the vdd rail
rect metal1 0 0 $width $rail
rect psubdiff 0.1 0.1 [expr {$width - 0.1}] [expr {$rail - 0.1}]
rect psubdiffcont 0.17 0.17 [expr {$width - 0.17}] [expr {$rail - 0.17}]
rect metal1 0 $vdd_y $width $height
rect nsubdiff 0.4 [expr {$vdd_y + 0.15}] [expr {$width - 0.4}] [expr {$height - 0.15}]
rect nsubdiffcont 0.47 [expr {$vdd_y + 0.22}] [expr {$width - 0.47}] [expr {$height - 0.22}]
rect nwell 0.1 $middle [expr {$width - 0.1}] [expr {$height + 0.15}]

# Ports: ck and ckdiv leave their tracks at the side edges
lassign [dict get $track ck] ck_y
lassign [dict get $track ckdiv] ckdiv_y
pin ck metal2 [expr {$width - 0.2}] [expr {$ck_y - 0.1}] $width [expr {$ck_y + 0.1}] 1
pin ckdiv metal2 0 [expr {$ckdiv_y - 0.1}] 0.2 [expr {$ckdiv_y + 0.1}] 2
pin vdd metal1 0 $vdd_y $width $height 3
pin vss metal1 0 0 $width $rail 4
