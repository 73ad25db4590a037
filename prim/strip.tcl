# Transistor strips and their routing channels

# Place one single-finger kit transistor with its gate contact on top, diffusion lower-left at (x, y).
# Returns the diffusion box, the centres of its two metal1 columns and its metal1 gate pad.
proc eu::finger {kind name w l x y {left_footed 0} {right_footed 0}} {
    # The generator's box starts at the n-well for a pMOS and at the diffusion for an nMOS
    if {$kind eq "pfet"} {
        set bx [expr {$x - 0.18}]
        set by [expr {$y - 0.31}]
        set pad_gap 0.205
    } else {
        set bx $x
        set by [expr {$y - 0.13}]
        set pad_gap 0.16
    }
    kit_fet $kind $name $w $l $bx $by $left_footed $right_footed
    select clear

    set x1 [expr {$x + $l + 0.58}]
    set y1 [expr {$y + $w}]
    set xc [expr {($x + $x1) / 2.0}]
    set half [expr {max(0.29, $l - 0.04) / 2.0}]
    set pad [list [expr {$xc - $half}] [expr {$y1 + $pad_gap}] [expr {$xc + $half}] [expr {$y1 + $pad_gap + 0.23}]]
    return [dict create diff [list $x $y $x1 $y1] cols [list [expr {$x + 0.145}] [expr {$x1 - 0.145}]] pad $pad]
}

# Tell whether the columns of a net carry metal1 only at their foot: those of a light net,
# unless it is also named strapped
proc eu::footed {net} {
    variable light
    variable strapped
    return [expr {$net in $light && $net ni $strapped}]
}

# Tell whether a finger shares its left column with the right column of the finger before it.
# Below L = 0.25 um the gate contacts of neighbours would lie closer than the poly spacing,
# so there only fingers on one bridged gate net share, and their gate pads are joined.
proc eu::shares {l before finger} {
    variable bridged
    if {![llength $before]} {return 0}
    lassign $before gate_before - right_before
    lassign $finger gate left
    if {$left ne $right_before} {return 0}
    return [expr {$l >= 0.25 || ($gate eq $gate_before && $gate in $bridged)}]
}

# Width of the diffusion that eu::strip draws for these fingers
proc eu::strip_width {l fingers} {
    set width [expr {$l + 0.58}]
    set before {}
    foreach finger $fingers {
        if {[llength $before]} {
            set width [expr {$width + ([shares $l $before $finger] ? $l + 0.29 : $l + 0.58 + 0.27)}]
        }
        set before $finger
    }
    return $width
}

# Draw a row of fingers, each {gate left right}, from (x, y). Neighbours whose facing
# columns carry one net share that diffusion column, unless their gate contacts would
# then lie closer than the poly spacing (L under 0.25 um).
# Returns the columns as {x net}, the gate pads as {x0 y0 x1 y1 net}, the diffusion's
# bottom and top, and the left and right ends of the row.
proc eu::strip {kind prefix w l x y fingers} {
    need_number strip "finger width" $w
    need_number strip "gate length" $l
    if {$kind ni {nfet pfet}} {error "strip: device kind $kind is neither nfet nor pfet"}
    if {$w < 0.42} {error "strip: finger width $w um is below the kit's 0.42 um"}
    if {$w > 100} {error "strip: finger width $w um is above 100 um"}
    if {$l < 0.15} {error "strip: gate length $l um is below the kit's 0.15 um"}
    if {$l > 100} {error "strip: gate length $l um is above 100 um"}
    if {![llength $fingers]} {error "strip: no finger is given"}
    set cols {}
    set pads {}
    set before {}
    set xf $x
    set k 0
    foreach finger $fingers {
        if {[llength $finger] != 3} {error "strip: finger '$finger' needs a gate, a left and a right net"}
        lassign $finger gate left right
        set shared [shares $l $before $finger]
        if {$k > 0} {
            if {$shared} {
                set xf [expr {$xf + $l + 0.29}]
            } else {
                set xf [expr {$xf + $l + 0.58 + 0.27}]
            }
        }
        set dev [finger $kind ${prefix}$k $w $l $xf $y [footed $left] [footed $right]]
        lassign [dict get $dev cols] c0 c1
        if {![llength $cols] || abs([lindex $cols end 0] - $c0) > 0.001} {
            lappend cols [list $c0 $left]
        }
        lappend cols [list $c1 $right]
        if {$shared && $l < 0.25} {bridge [lindex $pads end] [dict get $dev pad]}
        lappend pads [concat [dict get $dev pad] [list $gate]]
        set before $finger
        incr k
    }
    set x1 [expr {$xf + $l + 0.58}]
    return [dict create cols $cols pads $pads y0 $y y1 [expr {$y + $w}] x0 $x x1 $x1]
}

# Join the gate pads of two neighbouring short fingers in poly, local interconnect and metal1,
# each layer at the height of the kit's own pad, so that their contacts merge into one
proc eu::bridge {one other} {
    lassign $one x0 y0
    lassign $other - - x1 y1
    set xa [expr {($x0 + [lindex $one 2]) / 2.0}]
    set xb [expr {($x1 + [lindex $other 0]) / 2.0}]
    rect poly $xa [expr {$y0 - 0.05}] $xb [expr {$y1 + 0.05}]
    rect li $xa [expr {$y0 + 0.03}] $xb [expr {$y1 - 0.03}]
    rect m1 $x0 $y0 $x1 $y1
}

# Route a strip: columns down to metal2 bars below it and gate pads up to metal2 bars
# above it, one bar a net in the order given, each bar running from xa to xb. A track
# below may hold several light nets side by side. A light net's bar and drops are drawn at
# the least width, its bar covers only its own columns, and the trunk above lengthens it.
# Returns the bars as a dict of net to {y xa xb} lists, a light net's with its columns' x
# as a fourth item, and the lowest and highest bar edge.
proc eu::channels {strip below above xa xb} {
    variable bar_pitch
    variable light
    set bars [dict create]
    set pitch $bar_pitch
    set y_low [expr {[dict get $strip y0] - 0.45}]

    # Find each column net's track and the span of its columns
    set track_of [dict create]
    set span [dict create]
    set drops [dict create]
    set k 0
    foreach track $below {
        foreach net $track {
            dict set track_of $net $k
            if {[llength $track] > 1 && $net ni $light} {error "channels: net $net shares a track but is not light"}
        }
        incr k
    }
    foreach col [dict get $strip cols] {
        lassign $col x net
        if {![dict exists $track_of $net]} {error "channels: column net $net has no bar below the strip"}
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] x0 x1
            dict set span $net [list [expr {min($x0, $x - 0.16)}] [expr {max($x1, $x + 0.16)}]]
        } else {
            dict set span $net [list [expr {$x - 0.16}] [expr {$x + 0.16}]]
        }
        dict lappend drops $net $x
        set yb [expr {$y_low - [dict get $track_of $net] * $pitch}]
        set top [dict get $strip y0]

        # Reach up into a footed column to meet its metal1 over the lowest contact
        set half 0.115
        if {$net in $light} {set half 0.07}
        if {[footed $net]} {set top [expr {$top + 0.4}]}
        rect m1 [expr {$x - $half}] $yb [expr {$x + $half}] $top
        via1 $x $yb
    }
    set y_high 0
    set last_drop {}
    foreach pad [dict get $strip pads] {
        lassign $pad p0 p1 p2 p3 net
        set k [lsearch -exact $above $net]
        if {$k < 0} {error "channels: gate net $net has no bar above the strip"}
        set x [expr {($p0 + $p2) / 2.0}]

        # Skip a pad bridged to the one before it when their via pads would lie too close
        if {[llength $last_drop] && [lindex $last_drop 0] eq $net && $x - [lindex $last_drop 1] < 0.46} continue
        set last_drop [list $net $x]
        set yb [expr {$p3 + 0.35 + $k * $pitch}]
        rect m1 [expr {$x - 0.115}] $p1 [expr {$x + 0.115}] $yb
        rect m1 $p0 $p1 $p2 $p3
        via1 $x $yb
        set y_high [expr {max($y_high, $p3 + 0.35 + ([llength $above] - 1) * $pitch)}]
    }
    set k 0
    foreach track $below {
        set yb [expr {$y_low - $k * $pitch}]
        foreach net $track {
            set ends [list $xa $xb]
            set half 0.16
            if {$net in $light} {
                set ends [dict get $span $net]
                set half 0.07
            }
            lassign $ends x0 x1
            rect m2 $x0 [expr {$yb - $half}] $x1 [expr {$yb + $half}]
            if {$net in $light} {
                dict lappend bars $net [list $yb $x0 $x1 [dict get $drops $net]]
            } else {
                dict lappend bars $net [list $yb $x0 $x1]
            }
        }
        incr k
    }

    # Keep the bars that share a track a metal2 spacing apart
    foreach track $below {
        set pieces [lsort -real -index 1 [lmap net $track {concat [lrange [lindex [dict get $bars $net] end] 0 2] [list $net]}]]
        foreach one [lrange $pieces 0 end-1] other [lrange $pieces 1 end] {
            if {[lindex $other 1] - [lindex $one 2] < 0.14} {error "channels: bars of [lindex $one 3] and [lindex $other 3] overlap on one track"}
        }
    }
    set k 0
    foreach net $above {
        set yb [expr {$y_high - ([llength $above] - 1 - $k) * $pitch}]
        rect m2 $xa [expr {$yb - 0.16}] $xb [expr {$yb + 0.16}]
        dict lappend bars $net [list $yb $xa $xb]
        incr k
    }
    set bottom [expr {$y_low - ([llength $below] - 1) * $pitch - 0.16}]
    return [dict create bars $bars bottom $bottom top [expr {$y_high + 0.16}]]
}

# SPICE lines of a strip's fingers
proc eu::strip_spice {kind prefix w l fingers bulk} {
    set k 0
    foreach finger $fingers {
        lassign $finger gate left right
        spice "X${prefix}$k $left $gate $right $bulk sky130_fd_pr__${kind}_01v8 w=$w l=$l"
        incr k
    }
}

# Join a bar of the ring's net to the ring's two metal1 sides
proc eu::tie_bar {bars net ring} {
    if {![dict exists $bars $net]} return
    lassign $ring X0 Y0 X1 Y1
    foreach bar [dict get $bars $net] {
        lassign $bar y
        via1 [expr {$X0 + 0.17}] $y
        via1 [expr {$X1 - 0.17}] $y
    }
}

# Draw a strip of fingers with its two channels inside a ring whose inner corner is (x, y).
# Bars cross the ring's sides, so that the level above can join them anywhere.
# Returns the strip, its bars and the inner right and top edges for the ring.
proc eu::row {kind prefix w l fingers bulk x y {indent 0} {span 0} {order {}}} {
    variable bar_pitch
    set margin 0.6
    set below {}
    set above {}
    foreach finger $fingers {
        lassign $finger gate left right
        foreach net [list $left $right] {if {$net ni $below} {lappend below $net}}
        if {$gate ni $above} {lappend above $gate}
    }

    # Take the bar order given, nearest the strip first, if it names the same nets
    if {[llength $order]} {
        if {[lsort [concat {*}$order]] ne [lsort $below]} {error "row: bar order '$order' does not name the column nets '$below'"}
        set below $order
    }
    set y_diff [expr {$y + $margin + 0.16 + ([llength $below] - 1) * $bar_pitch + 0.45}]
    set strip [strip $kind $prefix $w $l [expr {$x + $margin + $indent}] $y_diff $fingers]
    strip_spice $kind $prefix $w $l $fingers $bulk
    set x_end [expr {max([dict get $strip x1] + $margin, $x + $span)}]
    set route [channels $strip $below $above [expr {$x - 0.34}] [expr {$x_end + 0.34}]]
    return [dict create strip $strip bars [dict get $route bars] x_end $x_end y_end [expr {[dict get $route top] + $margin}]]
}

# Close a tap ring round rows that start at the inner corner (0.34, 0.34), tie the bulk
# bars to it and label it. Returns the cell's width, height, bars and ring.
proc eu::close_ring {kind rows bulk} {
    set x_end 0
    set y_end 0
    set bars [dict create]
    foreach row $rows {
        set x_end [expr {max($x_end, [dict get $row x_end])}]
        set y_end [expr {max($y_end, [dict get $row y_end])}]
        dict for {net list} [dict get $row bars] {
            foreach bar $list {dict lappend bars $net $bar}
        }
    }
    set ring [tapring [expr {$kind eq "nfet" ? "ptap" : "ntap"}] 0.34 0.34 $x_end $y_end]
    tie_bar $bars $bulk $ring
    ring_bar bars $bulk $ring
    pin $bulk m1 0 0 0.34 0.34
    label_bars $bars [list $bulk]
    lassign $ring X0 Y0 X1 Y1
    return [dict create width $X1 height $Y1 bars $bars ring $ring]
}

# Label each net on the left end of its first bar, for a cell checked on its own
proc eu::label_bars {bars {skip {}}} {
    dict for {net list} $bars {
        if {$net in $skip} continue
        lassign [lindex $list 0] y xa
        pin $net m2 $xa [expr {$y - 0.16}] [expr {$xa + 0.32}] [expr {$y + 0.16}]
    }
}

# Join the bars of each net that has bars in more than one row with a metal3 spine,
# the spines side by side at the given pitch about x = centre. Returns net to spine x.
proc eu::spines {bars skip centre {pitch 0.8}} {
    set joined {}
    dict for {net list} $bars {
        set ys [lsort -unique -real [lmap bar $list {lindex $bar 0}]]
        if {$net ni $skip && [llength $ys] > 1} {lappend joined $net $ys}
    }
    set x [expr {$centre - ([llength $joined] / 2 - 1) * $pitch / 2.0}]
    set placed [dict create]
    foreach {net ys} $joined {
        rect m3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
        foreach y $ys {via2 $x $y}
        dict set placed $net $x
        set x [expr {$x + $pitch}]
    }
    return $placed
}

# Refuse a size that is no plain number
proc eu::need_number {who what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || abs($value) >= 1e6} {
        error "$who: $what '$value' is no number"
    }
}

# Lay a metal2 bar on the bottom side of a ring, so that a trunk can reach the ring's net
proc eu::ring_bar {bars_name net ring} {
    upvar $bars_name bars
    lassign $ring X0 Y0 X1 Y1
    set y [expr {$Y0 + 0.17}]
    rect m2 $X0 [expr {$y - 0.16}] $X1 [expr {$y + 0.16}]
    set n [expr {max(1, int(($X1 - $X0 - 0.6) / 4.0))}]
    for {set k 0} {$k <= $n} {incr k} {
        via1 [expr {$X0 + 0.3 + $k * ($X1 - $X0 - 0.6) / $n}] $y
    }
    dict lappend bars $net [list $y $X0 $X1]
}

# Stack rows of one kind inside one ring, each row {prefix w l fingers ?order?} and centred
# on the widest, then join bars of one net in different rows on spines about the centre.
# The order, when given, lists the bars under the row from the strip down.
proc eu::rows {cell kind rowlist bulk {spine 1}} {
    if {![llength $rowlist]} {error "rows: no row is given"}
    if {$bulk eq ""} {error "rows: the bulk net has no name"}
    load $cell -silent
    spice_reset
    set widest 0
    foreach spec $rowlist {
        lassign $spec prefix w l fingers
        need_number rows "finger width" $w
        need_number rows "gate length" $l
        set widest [expr {max($widest, [strip_width $l $fingers])}]
    }
    set rows {}
    set y 0.34
    foreach spec $rowlist {
        lassign $spec prefix w l fingers order
        set indent [expr {round(($widest - [strip_width $l $fingers]) / 2.0 * 200) / 200.0}]
        if {[llength $rows]} {
            tapstrip $kind 0.34 $y [expr {$widest + 1.2 + 0.34}]
            set y [expr {$y + 0.34}]
        }
        set row [row $kind $prefix $w $l $fingers $bulk 0.34 $y $indent [expr {$widest + 1.2}] $order]
        lappend rows $row
        set y [dict get $row y_end]
    }
    set result [close_ring $kind $rows $bulk]
    if {$spine} {
        dict set result spines [spines [dict get $result bars] [list $bulk] [expr {[dict get $result width] / 2.0}]]
    }
    write_cell $cell [dict get $result bars] $bulk
    return $result
}

# Write a generated cell's SPICE subcircuit, its ports being the nets of its bars, into
# the folder named by eu::spice_dir
proc eu::write_cell {cell bars bulk} {
    variable spice_dir
    set ports [lsort -unique [concat [dict keys $bars] [list $bulk]]]
    spice_write [file join $spice_dir $cell.spice] $cell $ports
}

# Run a tap strip between two rows, from the ring's left side to its right side, so
# that no device lies far from a tap
proc eu::tapstrip {kind x0 y x1} {
    set diff [expr {$kind eq "nfet" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "nfet" ? "psc" : "nsc"}]
    set y1 [expr {$y + 0.34}]
    rect $diff $x0 $y $x1 $y1
    rect li $x0 $y $x1 $y1
    rect m1 $x0 $y $x1 $y1
    rect $cont [expr {$x0 + 0.2}] [expr {$y + 0.085}] [expr {$x1 - 0.2}] [expr {$y1 - 0.085}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y + 0.085}] [expr {$x1 - 0.2}] [expr {$y1 - 0.085}]
}
