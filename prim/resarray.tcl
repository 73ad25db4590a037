# Matched resistor array

# Two loads from one top net, interleaved A B B A between two dummy strips on vss
proc eu::resarray {cell l nseg top out_a out_b} {
    if {$nseg != 2} {error "resarray: only two segments per load are drawn, not $nseg"}
    if {$l < 0.5} {error "resarray: segment length $l um is below the kit's 0.5 um"}

    load $cell -silent
    eu::spice_reset

    # Draw the strips: dummy, A, B, B, A, dummy
    set ring 1.0
    set pitch 1.89
    set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set params l $l
    dict set params nx 6
    dict set params guard 0
    box values [eu::iu $ring] [eu::iu $ring] [eu::iu $ring] [eu::iu $ring]
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 loads {*}$params
    set length [expr {$l + 4.16}]
    set width [expr {2 * $ring + 5 * $pitch + 1.41}]
    set height [expr {2 * $ring + $length + 3.0}]

    # Terminal pads of strip k, bottom and top, in metal1
    set bot_y0 [expr {$ring + 0.03}]
    set bot_y1 [expr {$ring + 2.135}]
    set top_y0 [expr {$ring + $length - 2.135}]
    set top_y1 [expr {$ring + $length - 0.03}]
    set cx {}
    for {set k 0} {$k < 6} {incr k} {lappend cx [expr {$ring + $k * $pitch + 0.705}]}

    # Tie the dummies at both ends to vss with metal1 down to the ring
    foreach k {0 5} {
        set x [lindex $cx $k]
        eu::rect m1 [expr {$x - 0.655}] 0.34 [expr {$x + 0.655}] $bot_y1
        eu::rect m1 [expr {$x - 0.25}] $bot_y1 [expr {$x + 0.25}] $top_y0
        eu::rect m1 [expr {$x - 0.655}] $top_y0 [expr {$x + 0.655}] $top_y1
        eu::spice "Xdummy$k vss vss vss sky130_fd_pr__res_high_po_1p41 l=$l"
    }

    # Join the bottoms of A (met2) and B (met1)
    set ya [expr {$ring + 0.6}]
    set yb [expr {$ring + 1.5}]
    eu::via1 [lindex $cx 1] $ya
    eu::via1 [lindex $cx 4] $ya
    eu::rect m2 [lindex $cx 1] [expr {$ya - 0.16}] [lindex $cx 4] [expr {$ya + 0.16}]
    eu::rect m1 [lindex $cx 2] [expr {$yb - 0.16}] [lindex $cx 3] [expr {$yb + 0.16}]

    # Feed the outer tops from the top net and bring the inner tops out on metal2
    set yt [expr {$ring + $length + 1.0}]
    foreach k {1 2} {
        set x [lindex $cx $k]
        eu::rect m1 [expr {$x - 0.25}] $top_y1 [expr {$x + 0.25}] [expr {$yt + 0.25}]
    }
    eu::rect m1 [expr {[lindex $cx 1] - 0.25}] [expr {$yt - 0.25}] [expr {[lindex $cx 2] + 0.25}] [expr {$yt + 0.25}]
    foreach {k net} [list 4 $out_a 3 $out_b] {
        set x [lindex $cx $k]
        set yv [expr {$top_y1 - 0.3}]
        eu::via1 $x $yv
        eu::rect m2 [expr {$x - 0.16}] $yv [expr {$x + 0.16}] [expr {$height - 0.34}]
    }
    eu::spice "Xa1 $top a_mid vss sky130_fd_pr__res_high_po_1p41 l=$l"
    eu::spice "Xa2 a_mid $out_a vss sky130_fd_pr__res_high_po_1p41 l=$l"
    eu::spice "Xb1 $top b_mid vss sky130_fd_pr__res_high_po_1p41 l=$l"
    eu::spice "Xb2 b_mid $out_b vss sky130_fd_pr__res_high_po_1p41 l=$l"

    # Surround the array with its p-tap ring
    eu::tapring ptap 0.34 0.34 [expr {$width - 0.34}] [expr {$height - 0.34}]

    # Label the ports
    eu::pin $top m1 [expr {[lindex $cx 1] - 0.25}] [expr {$yt - 0.25}] [expr {[lindex $cx 2] + 0.25}] [expr {$yt + 0.25}]
    eu::pin $out_a m2 [expr {[lindex $cx 4] - 0.16}] [expr {$height - 0.66}] [expr {[lindex $cx 4] + 0.16}] [expr {$height - 0.34}]
    eu::pin $out_b m2 [expr {[lindex $cx 3] - 0.16}] [expr {$height - 0.66}] [expr {[lindex $cx 3] + 0.16}] [expr {$height - 0.34}]
    eu::pin vss m1 0 0 0.34 0.34
    return [dict create width $width height $height top_y $yt cx $cx]
}
