# Tight pMOS capacitor

# Width of the n-well that eu::tight_capacitor draws for a gate length l, from its tap side
proc eu::tight_capacitor_width {l} {
    return [expr {0.79 + $l + 0.58 + 0.18}]
}

# Paint one pMOS accumulation capacitor, gate on gate and source, drain and well on node,
# in an n-well that holds only the device and one tap in its upper corner, because that well
# loads the node. The device is painted here, since the kit's generator also draws the well
# round the poly ends. x runs from origin in the direction of sign (1 or -1), the diffusion
# spans y1 - w to y1, the node's bar runs at y1 - 0.2 and the gate's contact at y1 - w - 0.325.
# Returns the x of the tap, of the two diffusion columns and of the gate contact.
proc eu::tight_capacitor {name node gate origin sign w l y1} {
    set at [list {origin sign x} {expr {$origin + $sign * $x}}]
    set diff_left 0.79
    set diff_right [expr {$diff_left + $l + 0.58}]
    set y0 [expr {$y1 - $w}]
    set node_y [expr {$y1 - 0.2}]
    set gate_y [expr {$y0 - 0.325}]
    foreach {key x} [list dl [expr {$diff_left - 0.18}] wr [expr {$diff_right + 0.18}] pl [expr {$diff_left + 0.29}] \
                         pr [expr {$diff_right - 0.29}]] {
        set pos($key) [apply $at $origin $sign $x]
    }

    # Paint the well with a step round the corner tap, then the tap and the device
    rect nwell $pos(dl) [expr {$y0 - 0.18}] $pos(wr) [expr {$y1 + 0.18}]
    rect nwell [apply $at $origin $sign 0] [expr {max($y1 - 0.66, $y0 - 0.18)}] $pos(dl) [expr {$y1 + 0.18}]
    rect nsd [apply $at $origin $sign 0.18] [expr {$y1 - 0.41}] [apply $at $origin $sign 0.52] $y1
    rect nsc [apply $at $origin $sign 0.265] [expr {$y1 - 0.29}] [apply $at $origin $sign 0.435] [expr {$y1 - 0.12}]
    rect li [apply $at $origin $sign 0.265] [expr {$y1 - 0.41}] [apply $at $origin $sign 0.435] $y1
    rect mcon [apply $at $origin $sign 0.265] [expr {$y1 - 0.29}] [apply $at $origin $sign 0.435] [expr {$y1 - 0.12}]
    rect m1 [apply $at $origin $sign 0.235] [expr {$y1 - 0.41}] [apply $at $origin $sign 0.465] $y1
    set tap [apply $at $origin $sign 0.35]
    via1 $tap $node_y
    rect pdiff [apply $at $origin $sign $diff_left] $y0 [apply $at $origin $sign $diff_right] $y1
    rect pfet $pos(pl) $y0 $pos(pr) $y1
    rect poly $pos(pl) [expr {$y0 - 0.13}] $pos(pr) $y0
    rect poly $pos(pl) $y1 $pos(pr) [expr {$y1 + 0.13}]

    # Join the tap and both diffusion columns on the node's bar
    set columns {}
    foreach x [list [expr {$diff_left + 0.145}] [expr {$diff_right - 0.145}]] {
        set xc [apply $at $origin $sign $x]
        rect pdc [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 - 0.06}]
        rect li [expr {$xc - 0.085}] [expr {$y0 - 0.02}] [expr {$xc + 0.085}] [expr {$y1 + 0.02}]
        rect mcon [expr {$xc - 0.085}] [expr {$y0 + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]
        rect m1 [expr {$xc - 0.115}] $y0 [expr {$xc + 0.115}] $y1
        via1 $xc $node_y
        lappend columns $xc
    }
    rect m2 [expr {min($tap, [lindex $columns end])}] [expr {$node_y - 0.07}] \
        [expr {max($tap, [lindex $columns end])}] [expr {$node_y + 0.07}]

    # Contact the gate below its outer end
    set xg [apply $at $origin $sign [expr {$diff_left + 0.69}]]
    rect poly [expr {$xg - 0.185}] [expr {$y0 - 0.49}] [expr {$xg + 0.185}] $y0
    rect pc [expr {$xg - 0.085}] [expr {$y0 - 0.41}] [expr {$xg + 0.085}] [expr {$y0 - 0.24}]
    rect li [expr {$xg - 0.085}] [expr {$y0 - 0.49}] [expr {$xg + 0.085}] [expr {$y0 - 0.16}]
    rect mcon [expr {$xg - 0.085}] [expr {$y0 - 0.41}] [expr {$xg + 0.085}] [expr {$y0 - 0.24}]
    via1 $xg $gate_y
    spice "X$name $node $gate $node $node sky130_fd_pr__pfet_01v8 w=$w l=$l"
    return [dict create tap $tap columns $columns gate $xg]
}
