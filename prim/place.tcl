# Cell assembly on bars and trunks

namespace eval eu {
    variable placed {}
    variable wires {}
}

# Place a built cell with its origin at (x, y) and record its bars in the cell being edited,
# each with the columns that drop onto it when it is narrow
proc eu::place {cell info x y} {
    variable placed
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $cell child 0 0
    dict for {net list} [dict get $info bars] {
        foreach bar $list {
            lassign $bar by xa xb columns
            lappend placed [list $net [expr {$y + $by}] [expr {$x + $xa}] [expr {$x + $xb}] [lmap column $columns {expr {$x + $column}}]]
        }
    }
}

# Run a metal3 trunk for a net at x over all its placed bars, lengthening a bar that
# stops short in metal2. Returns the trunk's lowest and highest point.
proc eu::trunk {net x} {
    variable placed
    set ys {}
    foreach bar $placed {
        lassign $bar name y xa xb
        if {$name ne $net} continue
        set reach [list [expr {min($xa, $x - 0.2)}] [expr {max($xb, $x + 0.2)}]]
        if {[set other [blocker $net $y {*}$reach]] ne ""} {error "trunk: the bar of $net at y $y would run into a bar of $other"}
        if {$x - 0.2 < $xa} {rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] $xa [expr {$y + 0.16}]}
        if {$x + 0.2 > $xb} {rect m2 $xb [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]}

        # Join the via's pad to the pad of a nearby column on a narrow bar, so that no notch is left between them
        foreach column [lindex $bar 4] {
            if {abs($column - $x) < 0.7} {rect m2 [expr {min($column, $x)}] [expr {$y - 0.16}] [expr {max($column, $x)}] [expr {$y + 0.16}]}
        }
        via2 $x $y
        wire $net via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        lappend ys $y
    }
    if {![llength $ys]} {error "trunk: net $net has no bar"}
    set ys [lsort -real $ys]
    set bottom [expr {min([lindex $ys 0], [lindex $ys end] - 1.0)}]
    rect m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [lindex $ys end]
    wire $net m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [lindex $ys end]
    return [list [lindex $ys 0] [lindex $ys end]]
}

# Name a placed bar of another net on the track at y that comes within a metal2 spacing
# of xa to xb, or return nothing
proc eu::blocker {net y xa xb} {
    variable placed
    foreach bar $placed {
        lassign $bar name by ba bb
        if {$name eq $net || abs($by - $y) > 0.001} continue
        if {$ba < $xb + 0.14 && $bb > $xa - 0.14} {return $name}
    }
    return ""
}

# Stack built groups {name info ...} bottom to top in a new cell, each centred on one
# vertical axis, with more room round the groups named in wells. Returns the axis.
proc eu::stack {top groups wells} {
    variable placed
    variable wires
    set placed {}
    set wires {}
    load $top -silent
    set widest 0
    foreach {name info} $groups {set widest [expr {max($widest, [dict get $info width])}]}
    set axis [expr {round($widest / 2.0 * 200) / 200.0 + 1.0}]
    set y 1.0
    set previous ""
    foreach {name info} $groups {
        set well [expr {$name in $wells}]
        if {$previous ne "" && ($well || $previous)} {set y [expr {$y + 1.5}]}
        set x [expr {round(($axis - [dict get $info width] / 2.0) * 200) / 200.0}]
        place ${top}_$name $info $x $y
        puts [format "%s: %-6s at x %6.2f y %6.2f, %5.1f by %5.1f um" $top $name $x $y [dict get $info width] [dict get $info height]]
        set y [expr {$y + [dict get $info height] + 1.0}]
        set previous $well
    }
    return $axis
}

# Run a trunk for every net, the pairs mirrored about the axis outside the single nets,
# and label the ports at the foot of their trunks. A net named - leaves its track empty.
proc eu::trunks {axis pairs singles ports {pitch 0.8}} {
    set x0 [expr {$axis - ([llength $singles] - 1) * $pitch / 2.0}]
    set k 0
    foreach net $singles {
        dict set at $net [expr {$x0 + $k * $pitch}]
        incr k
    }
    set k 0
    foreach pair $pairs {
        set offset [expr {([llength $singles] - 1) * $pitch / 2.0 + ($k + 1) * $pitch}]
        dict set at [lindex $pair 0] [expr {$axis - $offset}]
        dict set at [lindex $pair 1] [expr {$axis + $offset}]
        incr k
    }
    variable placed
    foreach net $ports {
        if {![dict exists $at $net]} {error "trunks: port $net has no trunk"}
    }
    foreach bar $placed {
        set net [lindex $bar 0]
        if {![dict exists $at $net]} {error "trunks: net $net has bars but no trunk"}
    }
    dict unset at -
    dict for {net x} $at {
        lassign [trunk $net $x] y0 y1
        if {$net in $ports} {
            pin $net m3 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y0 + 0.15}]
        }
    }
}

# Record a piece of metal on which the level above may land a via
proc eu::wire {net layer x0 y0 x1 y1} {
    variable wires
    lappend wires [list $net $layer $x0 $y0 $x1 $y1]
}

# Write the recorded pieces, one "net layer x0 y0 x1 y1" line each, for the level above
proc eu::write_wires {path} {
    variable wires
    set file [open $path w]
    foreach piece $wires {
        lassign $piece net layer x0 y0 x1 y1
        puts $file [format "%s %s %.3f %.3f %.3f %.3f" $net $layer $x0 $y0 $x1 $y1]
    }
    close $file
}

# Read a file that eu::write_wires wrote, as {net {layer x0 y0 x1 y1} ...}
proc eu::read_wires {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set pieces {}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 6} {error "read_wires: $path: garbled line '$line'"}
        lassign $line net layer x0 y0 x1 y1
        foreach value [list $x0 $y0 $x1 $y1] {need_number read_wires "$path $net" $value}
        dict lappend pieces $net [list $layer $x0 $y0 $x1 $y1]
    }
    return $pieces
}
