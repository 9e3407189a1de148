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
    set x_out [strip_x $x $length [expr {max($n, $p)}] [expr {max($n, $p)}]]
    lappend x_outs $x_out

    # Gate contacts on one side only, so the far ends of the strips stay
    # open for wiring. No guard ring: the tap rows under the rails tie the
    # well and the substrate.
    set name mn[expr {$i + 1}]
    place [mos npath_powerdown_$name nmos [lindex $wfn $i] $length $n top] $name $x $yn
    set name mp[expr {$i + 1}]
    place [mos npath_powerdown_$name pmos [lindex $wfp $i] $length $p bottom] $name $x $yp

    for {set s 0} {$s <= $n} {incr s 2} {
        set xs_strip [strip_x $x $length $n $s]
        rect metal1 [expr {$xs_strip - 0.13}] $rail [expr {$xs_strip + 0.13}] [expr {$gate_n_top - [lindex $wfn $i] - 0.23}]
    }
    for {set s 0} {$s <= $p} {incr s 2} {
        set xs_strip [strip_x $x $length $p $s]
        rect metal1 [expr {$xs_strip - 0.13}] [expr {$gate_p_bottom + [lindex $wfp $i] + 0.23}] [expr {$xs_strip + 0.13}] $rail_top_bottom
    }

    drain_strap $x $length $n [expr {$strip_n_top - 0.15}] [expr {$x_out + 0.13}]
    drain_strap $x $length $p [expr {$strip_p_bottom + 0.15}] [expr {$x_out + 0.13}]
    rect metal2 [expr {$x_out - 0.13}] [expr {$strip_n_top - 0.3}] [expr {$x_out + 0.13}] [expr {$strip_p_bottom + 0.3}]

    rect metal1 [expr {$x - 0.45}] [expr {$gate_n_top - 0.16}] [expr {$x + 0.1}] [expr {$gate_p_bottom + 0.16}]
    cut via1 [expr {$x - 0.3}] $ymid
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
pin en metal2 0 [expr {$ymid - 0.13}] 0.2 [expr {$ymid + 0.13}] 1 w
pin en_ring metal2 [expr {$width - 0.2}] [expr {$ymid - 0.13}] $width [expr {$ymid + 0.13}] 2 e
pin sleep metal2 [expr {$width - 0.2}] [expr {$ysleep - 0.13}] $width [expr {$ysleep + 0.13}] 3 e
pin vdd metal1 0 $rail_top_bottom $width $height 4 n
pin vss metal1 0 0 $width $rail 5 s
