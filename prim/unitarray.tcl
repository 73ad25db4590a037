# Unit-current array

# Each row is {left_net left_w right_net right_w}, bottom to top, and a row whose drain
# net is the gate net is diode-connected. Trunks are listed left to right.
proc eu::unitarray {cell l rows trunks gate {dummy_w 1.0} {dummy_l 1.0}} {
    if {$l < 0.5 || $l > 20} {error "unitarray: unit length $l um is outside 0.5 um to 20 um"}
    foreach row $rows {
        if {[llength $row] != 4} {error "unitarray: row '$row' needs four fields"}
        foreach w [list [lindex $row 1] [lindex $row 3]] {
            if {$w < 0.42 || $w > 1.0} {error "unitarray: unit width $w um is outside 0.42 um to 1.0 um"}
        }
        foreach net [list [lindex $row 0] [lindex $row 2]] {
            if {[lsearch -exact $trunks $net] < 0} {error "unitarray: net $net has no trunk"}
        }
    }
    if {[lsearch -exact $trunks $gate] < 0} {error "unitarray: gate net $gate has no trunk"}

    load $cell -silent
    eu::spice_reset

    # Column and row geometry
    set pitch 2.0
    set trunk_pitch 0.5
    set unit_x [expr {$l + 0.58}]
    set dummy_x [expr {$dummy_l + 0.58}]
    set bar_gap 1.3
    set gap [expr {1.5 + ([llength $trunks] - 1) * $trunk_pitch}]
    set ring 1.0
    set xd0 $ring
    set xb0 [expr {$xd0 + $dummy_x + 0.4}]
    set x0 [expr {$xd0 + $dummy_x + $bar_gap}]
    set xa [expr {$x0 + $unit_x}]
    set x1 [expr {$xa + $gap}]
    set xb1 [expr {$x1 + $unit_x + 0.9}]
    set xd1 [expr {$x1 + $unit_x + $bar_gap}]
    set width [expr {$xd1 + $dummy_x + $ring}]
    set nrows [expr {[llength $rows] + 2}]
    set y_base $ring
    set height [expr {$y_base + $nrows * $pitch - ($pitch - 1.57) + $ring}]
    set trunk_x {}
    for {set k 0} {$k < [llength $trunks]} {incr k} {
        lappend trunk_x [expr {$xa + 0.75 + $k * $trunk_pitch}]
    }

    # Draw the vss bars beside the two active columns
    set ytop [expr {$height - $ring}]
    eu::rect m1 $xb0 $y_base [expr {$xb0 + 0.5}] $ytop
    eu::rect m1 [expr {$xb1 - 0.5}] $y_base $xb1 $ytop

    set index 0
    for {set r 0} {$r < $nrows} {incr r} {
        set y [expr {$y_base + $r * $pitch}]

        # Draw the end dummies of this row, tied to vss
        foreach {xd side} [list $xd0 0 $xd1 1] {
            set dev [eu::mos nfet dummy_e${r}_$side $dummy_w $dummy_l $xd $y]
            lassign [dict get $dev box] a b c d
            if {$side == 0} {
                eu::rect m1 $a [expr {$b + 0.13}] [expr {$xb0 + 0.5}] [expr {$d - 0.05}]
            } else {
                eu::rect m1 [expr {$xb1 - 0.5}] [expr {$b + 0.13}] $c [expr {$d - 0.05}]
            }
            eu::spice "Xdummy_e${r}_$side vss vss vss vss sky130_fd_pr__nfet_01v8 w=$dummy_w l=$dummy_l"
        }

        # Draw the top and bottom dummy rows, tied to vss
        if {$r == 0 || $r == $nrows - 1} {
            foreach {xc side} [list $x0 0 $x1 1] {
                set dev [eu::mos nfet dummy_r${r}_$side $dummy_w $l $xc $y $side]
                lassign [dict get $dev box] a b c d
                if {$side == 0} {
                    eu::rect m1 $xb0 [expr {$b + 0.13}] $c [expr {$d - 0.05}]
                } else {
                    eu::rect m1 $a [expr {$b + 0.13}] $xb1 [expr {$d - 0.05}]
                }
                eu::spice "Xdummy_r${r}_$side vss vss vss vss sky130_fd_pr__nfet_01v8 w=$dummy_w l=$l"
            }
            continue
        }

        # Draw the two units of an active row
        lassign [lindex $rows [expr {$r - 1}]] net0 w0 net1 w1
        set left [eu::mos nfet unit${r}_0 $w0 $l $x0 $y 0]
        set right [eu::mos nfet unit${r}_1 $w1 $l $x1 $y 1]
        eu::spice "Xunit${r}_0 $net0 $gate vss vss sky130_fd_pr__nfet_01v8 w=$w0 l=$l"
        eu::spice "Xunit${r}_1 $net1 $gate vss vss sky130_fd_pr__nfet_01v8 w=$w1 l=$l"

        # Tie the sources to the vss bars
        lassign [dict get $left s] a b c d
        eu::rect m1 $xb0 $b $c $d
        lassign [dict get $right s] a b c d
        eu::rect m1 $a $b $xb1 $d

        # Join the drains to their trunks below the gate
        set k0 [lsearch -exact $trunks $net0]
        set k1 [lsearch -exact $trunks $net1]
        set tx0 [lindex $trunk_x $k0]
        set tx1 [lindex $trunk_x $k1]
        set yd0 [expr {$y + 0.15}]
        set yd1 [expr {$y + 0.47}]
        set dl [lindex [dict get $left d] 0]
        set dr [lindex [dict get $right d] 2]
        if {$net0 eq $net1} {
            eu::rect m1 $dl $yd0 $dr $yd1
        } else {
            if {$tx0 >= $tx1} {error "unitarray: trunk of $net0 must lie left of trunk of $net1"}
            eu::rect m1 $dl $yd0 [expr {$tx0 + 0.16}] $yd1
            eu::rect m1 [expr {$tx1 - 0.16}] $yd0 $dr $yd1
        }
        eu::via1 $tx0 [expr {($yd0 + $yd1) / 2.0}]
        eu::via1 $tx1 [expr {($yd0 + $yd1) / 2.0}]

        # Join the gates across the trunk gap and drop onto the gate trunk
        set g0 [dict get $left g]
        set g1 [dict get $right g]
        set wrow [expr {min($w0, $w1)}]
        set yg0 [expr {max([lindex $g0 1], [lindex $g1 1])}]
        set yg1 [expr {min([lindex $g0 3], [lindex $g1 3])}]
        if {$yg1 - $yg0 < 0.2} {error "unitarray: units of unequal width $w0 and $w1 share a row"}
        eu::rect m1 [expr {$xa - 0.31}] $yg0 [expr {$x1 + 0.31}] $yg1
        eu::via1 [lindex $trunk_x [lsearch -exact $trunks $gate]] [expr {($yg0 + $yg1) / 2.0}]
        incr index
    }

    # Run the trunks from the bottom edge up to the last active row
    set yt1 [expr {$y_base + ($nrows - 1) * $pitch}]
    foreach tx $trunk_x {
        eu::rect m2 [expr {$tx - 0.16}] 0 [expr {$tx + 0.16}] $yt1
    }

    # Tap the substrate down the trunk gap, so that no unit lies far from a tap
    set xt [expr {$xa + $gap / 2.0}]
    eu::rect psd [expr {$xt - 0.17}] 0.34 [expr {$xt + 0.17}] [expr {$height - 0.34}]
    eu::rect li [expr {$xt - 0.17}] 0.34 [expr {$xt + 0.17}] [expr {$height - 0.34}]
    eu::rect psc [expr {$xt - 0.085}] $y_base [expr {$xt + 0.085}] [expr {$height - $ring}]

    # Surround the array with its p-tap ring
    eu::tapring ptap 0.34 0.34 [expr {$width - 0.34}] [expr {$height - 0.34}]
    eu::rect m1 $xb0 0.34 [expr {$xb0 + 0.5}] $y_base
    eu::rect m1 [expr {$xb1 - 0.5}] 0.34 $xb1 $y_base

    # Label the trunks at the bottom edge and the ring as vss
    foreach net $trunks tx $trunk_x {
        eu::pin $net m2 [expr {$tx - 0.16}] 0 [expr {$tx + 0.16}] 0.32
    }
    eu::pin vss m1 0 0 0.34 0.34
    return [dict create width $width height $height trunk_x $trunk_x]
}
