# npath_powerdown: two inverters, en -> sleep -> en_ring

# Device sizes (um, total width) and finger counts, first and second inverter
set wp {4.0 12.0}
set nfp {2 4}
set wn {6.0 4.0}
set nfn {2 2}
set length 0.13

# Floorplan (um)
set rail 0.6
set gap 0.5
set margin 0.75
set spacing 0.9

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# A 0.2 um square Via1, which Magic draws with its Metal1 and Metal2 cover
proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_label {name layer x1 y1 x2 y2 side} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name $side $layer
    port make
}

# Gate contacts on one side only, so the far ends of the strips stay open
# for wiring. No guard ring: the tap rows under the rails tie the well and
# the substrate.
# Each device cell is named after this leaf, so that the core, which reads
# every leaf into one run, never mixes up two generated cells of one name.
proc device {name type w nf x y side} {
    if {$side eq "top"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    set cell npath_powerdown_$name
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set parameters [magic::gencell_defaults $type sg13g2 [dict create w $w l $::length \
            nf $nf guard 0 {*}$contacts conn_gates 1 viasrc 0 viadrn 0 viagate 0]]
        cellname create $cell
        pushstack $cell
        sg13g2::${type}_draw $parameters
        property library sg13g2
        property gencell $type
        property parameters $parameters
        popstack
    }
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# Strip i of an nf-finger device centred at x. Even strips are sources and
# odd strips drains.
proc strip_x {x nf i} {
    return [expr {$x + ($i - $nf / 2.0) * ($::length + 0.38)}]
}

# Drains: a Via1 on every odd strip and a Metal2 strap from the first of
# them to x_out
proc drain_strap {x nf y x_out} {
    set first [strip_x $x $nf 1]
    for {set i 1} {$i <= $nf} {incr i 2} {
        via1 [strip_x $x $nf $i] $y
    }
    rect metal2 [expr {$first - 0.15}] [expr {$y - 0.15}] [expr {$x_out + 0.13}] [expr {$y + 0.15}]
}

drc off
snap internal

# A npath_powerdown.mag left by an earlier run would be read back and drawn over
file delete -force {*}[glob -nocomplain npath_powerdown*.mag]
load npath_powerdown

# Per finger widths and half widths of the two inverters
set pitch [expr {$length + 0.38}]
foreach i {0 1} {
    lappend wfp [expr {double([lindex $wp $i]) / [lindex $nfp $i]}]
    lappend wfn [expr {double([lindex $wn $i]) / [lindex $nfn $i]}]
    set fingers [expr {max([lindex $nfp $i], [lindex $nfn $i])}]
    lappend half [expr {$fingers * $pitch / 2.0 + 0.13}]
}
set xs [list [expr {$margin + [lindex $half 0]}]]
lappend xs [expr {[lindex $xs 0] + [lindex $half 0] + $spacing + [lindex $half 1]}]
set width [expr {[lindex $xs 1] + [lindex $half 1] + $margin}]

# Vertical positions. Both inverters share their gate bar heights. The
# generator offsets a one-sided gate contact from the device centre, so the
# strip edges follow from w.
set wfn_max [expr {max([lindex $wfn 0], [lindex $wfn 1])}]
set wfp_max [expr {max([lindex $wfp 0], [lindex $wfp 1])}]
set gate_n_top [expr {$rail + 0.35 + $wfn_max + 0.23}]
set strip_n_top [expr {$gate_n_top - 0.37}]
set gate_p_bottom [expr {$gate_n_top + $gap}]
set strip_p_bottom [expr {$gate_p_bottom + 0.37}]
set rail_top_bottom [expr {$gate_p_bottom + $wfp_max + 0.3 + 0.45}]
set height [expr {$rail_top_bottom + $rail}]
set ymid [expr {($gate_n_top + $gate_p_bottom) / 2.0}]
set ysleep [expr {$gate_n_top - 1.05}]

# Rails, taps and the n-well
rect metal1 0 0 $width $rail
rect psubdiff 0.4 0.15 [expr {$width - 0.4}] 0.45
rect psubdiffcont 0.47 0.22 [expr {$width - 0.47}] 0.38
rect metal1 0 $rail_top_bottom $width $height
rect nwell 0.4 [expr {$gate_p_bottom - 0.01}] [expr {$width - 0.4}] $height
rect nsubdiff 0.7 [expr {$rail_top_bottom + 0.06}] [expr {$width - 0.7}] [expr {$rail_top_bottom + 0.36}]
rect nsubdiffcont 0.77 [expr {$rail_top_bottom + 0.13}] [expr {$width - 0.77}] [expr {$rail_top_bottom + 0.29}]

# Each inverter: sources to the rails, drains to an output on Metal2 at its
# right-hand side, both gate bars joined through a pad that takes the input
# via at its left-hand side
foreach i {0 1} {
    set x [lindex $xs $i]
    set n [lindex $nfn $i]
    set p [lindex $nfp $i]
    set yn [expr {$gate_n_top - [lindex $wfn $i] / 2.0 - 0.205}]
    set yp [expr {$gate_p_bottom + [lindex $wfp $i] / 2.0 + 0.205}]
    set x_out [strip_x $x [expr {max($n, $p)}] [expr {max($n, $p)}]]
    lappend x_outs $x_out

    device mn[expr {$i + 1}] sg13_lv_nmos [lindex $wfn $i] $n $x $yn top
    device mp[expr {$i + 1}] sg13_lv_pmos [lindex $wfp $i] $p $x $yp bottom

    for {set s 0} {$s <= $n} {incr s 2} {
        set xs_strip [strip_x $x $n $s]
        rect metal1 [expr {$xs_strip - 0.13}] $rail [expr {$xs_strip + 0.13}] [expr {$gate_n_top - [lindex $wfn $i] - 0.23}]
    }
    for {set s 0} {$s <= $p} {incr s 2} {
        set xs_strip [strip_x $x $p $s]
        rect metal1 [expr {$xs_strip - 0.13}] [expr {$gate_p_bottom + [lindex $wfp $i] + 0.23}] [expr {$xs_strip + 0.13}] $rail_top_bottom
    }

    drain_strap $x $n [expr {$strip_n_top - 0.15}] $x_out
    drain_strap $x $p [expr {$strip_p_bottom + 0.15}] $x_out
    rect metal2 [expr {$x_out - 0.13}] [expr {$strip_n_top - 0.3}] [expr {$x_out + 0.13}] [expr {$strip_p_bottom + 0.3}]

    rect metal1 [expr {$x - 0.45}] [expr {$gate_n_top - 0.16}] [expr {$x + 0.1}] [expr {$gate_p_bottom + 0.16}]
    via1 [expr {$x - 0.3}] $ymid
}
set x1 [lindex $xs 0]
set x2 [lindex $xs 1]
set out1 [lindex $x_outs 0]
set out2 [lindex $x_outs 1]

# en in, sleep to the second inverter
rect metal2 0 [expr {$ymid - 0.13}] [expr {$x1 - 0.15}] [expr {$ymid + 0.13}]
rect metal2 [expr {$out1 - 0.13}] [expr {$ymid - 0.13}] [expr {$x2 - 0.15}] [expr {$ymid + 0.13}]

# sleep out under the second inverter's drains, en_ring out
rect metal2 [expr {$out1 - 0.13}] [expr {$ysleep - 0.13}] [expr {$out1 + 0.13}] [expr {$strip_n_top - 0.3}]
rect metal2 [expr {$out1 - 0.13}] [expr {$ysleep - 0.13}] $width [expr {$ysleep + 0.13}]
rect metal2 [expr {$out2 - 0.13}] [expr {$ymid - 0.13}] $width [expr {$ymid + 0.13}]

# Ports
port_label en metal2 0 [expr {$ymid - 0.13}] 0.2 [expr {$ymid + 0.13}] w
port_label en_ring metal2 [expr {$width - 0.2}] [expr {$ymid - 0.13}] $width [expr {$ymid + 0.13}] e
port_label sleep metal2 [expr {$width - 0.2}] [expr {$ysleep - 0.13}] $width [expr {$ysleep + 0.13}] e
port_label vdd metal1 0 $rail_top_bottom $width $height n
port_label vss metal1 0 0 $width $rail s

puts [format "npath_powerdown: %.3f x %.3f um" $width $height]
puts [format "port en metal2 x 0 y %.3f" $ymid]
puts [format "port en_ring metal2 x %.3f y %.3f" $width $ymid]
puts [format "port sleep metal2 x %.3f y %.3f" $width $ysleep]

select top cell
writeall force
gds write npath_powerdown
quit -noprompt
