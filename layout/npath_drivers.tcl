# npath_drivers: five equal inverters, q_k in at the bottom, p_k out at the top

# Device sizes (um, total width)
set wp 16.0
set nfp 8
set wn 6.0
set nfn 2
set length 0.13

# Floorplan (um): driver k at x = pitch * k
set pitch 30.0
set drivers 5
set rail 1.0
set gap 0.35

set wfp [expr {double($wp) / $nfp}]
set wfn [expr {double($wn) / $nfn}]

# Gate contacts on one side only, so the far ends of the strips stay open
# for wiring. No guard ring: the tap rows under the rails tie the well and
# the substrate.
set nmos_cell [mos npath_drivers_n nmos $wfn $length $nfn top]
set pmos_cell [mos npath_drivers_p pmos $wfp $length $nfp bottom]

# Vertical positions. The generator offsets a one-sided gate contact from the
# device centre, so the strip and gate bar edges below follow from w.
set strip_n_bottom [expr {$rail + 0.35}]
set yn [expr {$strip_n_bottom + $wfn / 2.0 + 0.025}]
set strip_n_top [expr {$yn + $wfn / 2.0 - 0.165}]
set gate_n_top [expr {$yn + $wfn / 2.0 + 0.205}]
set gate_p_bottom [expr {$gate_n_top + $gap}]
set yp [expr {$gate_p_bottom + $wfp / 2.0 + 0.205}]
set strip_p_bottom [expr {$yp - $wfp / 2.0 + 0.165}]
set strip_p_top [expr {$yp + $wfp / 2.0 + 0.025}]
set diff_p_top [expr {$yp + $wfp / 2.0 + 0.095}]
set rail_top_bottom [expr {$diff_p_top + 0.45}]
set height [expr {$rail_top_bottom + $rail}]
set ymid [expr {($gate_n_top + $gate_p_bottom) / 2.0}]
set left [expr {$pitch / 2.0}]
set right [expr {$pitch * ($drivers + 0.5)}]

# Rails, taps and the shared n-well
rect metal1 $left 0 $right $rail
rect psubdiff [expr {$left + 0.4}] [expr {$rail / 2.0 - 0.15}] [expr {$right - 0.4}] [expr {$rail / 2.0 + 0.15}]
rect psubdiffcont [expr {$left + 0.47}] [expr {$rail / 2.0 - 0.08}] [expr {$right - 0.47}] [expr {$rail / 2.0 + 0.08}]
rect metal1 $left $rail_top_bottom $right $height
rect nwell [expr {$left + 0.4}] [expr {$gate_p_bottom - 0.01}] [expr {$right - 0.4}] [expr {$rail_top_bottom + 0.7}]
rect nsubdiff [expr {$left + 0.7}] [expr {$rail_top_bottom + 0.1}] [expr {$right - 0.7}] [expr {$rail_top_bottom + 0.4}]
rect nsubdiffcont [expr {$left + 0.77}] [expr {$rail_top_bottom + 0.17}] [expr {$right - 0.77}] [expr {$rail_top_bottom + 0.33}]

for {set k 1} {$k <= $drivers} {incr k} {
    set x [expr {$pitch * $k}]
    set xq [expr {[strip_x $x $length $nfn 0] - 0.7}]

    place $nmos_cell mn$k $x $yn
    place $pmos_cell mp$k $x $yp

    # Sources to the rails
    for {set i 0} {$i <= $nfn} {incr i 2} {
        set xs [strip_x $x $length $nfn $i]
        rect metal1 [expr {$xs - 0.13}] $rail [expr {$xs + 0.13}] $strip_n_bottom
    }
    for {set i 0} {$i <= $nfp} {incr i 2} {
        set xs [strip_x $x $length $nfp $i]
        rect metal1 [expr {$xs - 0.13}] $strip_p_top [expr {$xs + 0.13}] $rail_top_bottom
    }

    # Drains to p, straight up to the top edge
    set last_n [strip_x $x $length $nfn [expr {$nfn - 1}]]
    set last_p [strip_x $x $length $nfp [expr {$nfp - 1}]]
    drain_strap $x $length $nfn [expr {$strip_n_top - 0.15}] [expr {$last_n + 0.15}]
    drain_strap $x $length $nfp [expr {$strip_p_bottom + 0.15}] [expr {$last_p + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$strip_n_top - 0.3}] [expr {$x + 0.15}] $height

    # Gate bars joined through a pad that reaches out to the input via
    rect metal1 [expr {$xq - 0.15}] [expr {$gate_n_top - 0.16}] [strip_x $x $length $nfn $nfn] [expr {$gate_p_bottom + 0.16}]
    cut via1 $xq $ymid

    # q from the bottom edge, along the rail and up beside the n-channel
    # device, so that it never runs over the drain
    rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$rail / 2.0 + 0.1}]
    rect metal2 [expr {$xq - 0.1}] [expr {$rail / 2.0 - 0.1}] [expr {$x + 0.1}] [expr {$rail / 2.0 + 0.1}]
    rect metal2 [expr {$xq - 0.1}] [expr {$rail / 2.0 - 0.1}] [expr {$xq + 0.1}] [expr {$ymid + 0.15}]

    pin q$k metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.2 [expr {2 * $k - 1}] s
    pin p$k metal2 [expr {$x - 0.15}] [expr {$height - 0.2}] [expr {$x + 0.15}] $height [expr {2 * $k}] n
}

pin vdd metal1 $left $rail_top_bottom $right $height [expr {2 * $drivers + 1}] n
pin vss metal1 $left 0 $right $rail [expr {2 * $drivers + 2}] s
