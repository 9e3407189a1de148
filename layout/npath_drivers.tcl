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
    set cell npath_drivers_[string index $type 8]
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
# odd strips drains, so an even finger count puts sources at both ends.
proc strip_x {x nf i} {
    return [expr {$x + ($i - $nf / 2.0) * ($::length + 0.38)}]
}

# Drains: a Via1 on every odd strip and a Metal2 strap across them
proc drain_strap {x nf y} {
    set first [strip_x $x $nf 1]
    set last $first
    for {set i 1} {$i <= $nf} {incr i 2} {
        set last [strip_x $x $nf $i]
        via1 $last $y
    }
    rect metal2 [expr {$first - 0.15}] [expr {$y - 0.15}] [expr {$last + 0.15}] [expr {$y + 0.15}]
}

drc off
snap internal

# A npath_drivers.mag left by an earlier run would be read back and drawn over
file delete -force {*}[glob -nocomplain npath_drivers*.mag]
load npath_drivers

set wfp [expr {double($wp) / $nfp}]
set wfn [expr {double($wn) / $nfn}]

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
    set xq [expr {[strip_x $x $nfn 0] - 0.7}]

    device mn$k sg13_lv_nmos $wfn $nfn $x $yn top
    device mp$k sg13_lv_pmos $wfp $nfp $x $yp bottom

    # Sources to the rails
    for {set i 0} {$i <= $nfn} {incr i 2} {
        set xs [strip_x $x $nfn $i]
        rect metal1 [expr {$xs - 0.13}] $rail [expr {$xs + 0.13}] $strip_n_bottom
    }
    for {set i 0} {$i <= $nfp} {incr i 2} {
        set xs [strip_x $x $nfp $i]
        rect metal1 [expr {$xs - 0.13}] $strip_p_top [expr {$xs + 0.13}] $rail_top_bottom
    }

    # Drains to p, straight up to the top edge
    drain_strap $x $nfn [expr {$strip_n_top - 0.15}]
    drain_strap $x $nfp [expr {$strip_p_bottom + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$strip_n_top - 0.3}] [expr {$x + 0.15}] $height

    # Gate bars joined through a pad that reaches out to the input via
    rect metal1 [expr {$xq - 0.15}] [expr {$gate_n_top - 0.16}] [strip_x $x $nfn $nfn] [expr {$gate_p_bottom + 0.16}]
    via1 $xq $ymid

    # q from the bottom edge, along the rail and up beside the n-channel
    # device, so that it never runs over the drain
    rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$rail / 2.0 + 0.1}]
    rect metal2 [expr {$xq - 0.1}] [expr {$rail / 2.0 - 0.1}] [expr {$x + 0.1}] [expr {$rail / 2.0 + 0.1}]
    rect metal2 [expr {$xq - 0.1}] [expr {$rail / 2.0 - 0.1}] [expr {$xq + 0.1}] [expr {$ymid + 0.15}]

    port_label q$k metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.2 s
    port_label p$k metal2 [expr {$x - 0.15}] [expr {$height - 0.2}] [expr {$x + 0.15}] $height n
    puts [format "port q$k metal2 x %.3f y 0" $x]
    puts [format "port p$k metal2 x %.3f y %.3f" $x $height]
}

port_label vdd metal1 $left $rail_top_bottom $right $height n
port_label vss metal1 $left 0 $right $rail s
puts [format "npath_drivers: x %.3f to %.3f, y 0 to %.3f um" $left $right $height]

select top cell
writeall force
gds write npath_drivers
quit -noprompt
