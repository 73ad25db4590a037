# Detector slice layout
source [file join [file dirname [info script]] layout_setup.tcl]

# Read the cells and the metal that each one offers the slice
foreach cell {ed_core ed_bias trim_dac ed_drive} {
    gds read [file join $out gds $cell.gds]
    set offer($cell) [eu::read_wires [file join $out gds $cell.wires]]
    load $cell -silent
    select top cell
    set bbox($cell) [lmap value [box values] {expr {$value / 200.0}}]
}
load wurx_detector -silent

# Place a cell with its box's lower-left corner at (x, y), upside down if flip is set
proc put {cell x y flip} {
    global place
    box values [eu::iu $x] [eu::iu $y] [eu::iu $x] [eu::iu $y]
    if {$flip} {getcell $cell v} else {getcell $cell}
    set place($cell) [list $x $y $flip]
}

# Map a rectangle from a placed cell into the slice
proc to_top {cell x0 y0 x1 y1} {
    global place bbox
    lassign $place($cell) x y flip
    lassign $bbox($cell) bx0 by0 bx1 by1
    set tx0 [expr {$x + $x0 - $bx0}]
    set tx1 [expr {$x + $x1 - $bx0}]
    if {$flip} {
        set ty0 [expr {$y + $by1 - $y1}]
        set ty1 [expr {$y + $by1 - $y0}]
    } else {
        set ty0 [expr {$y + $y0 - $by0}]
        set ty1 [expr {$y + $y1 - $by0}]
    }
    return [list $tx0 $ty0 $tx1 $ty1]
}

# Find the one piece of a cell's net, in the slice's coordinates
proc piece {cell net} {
    global offer
    if {![dict exists $offer($cell) $net]} {error "wurx_detector: $cell offers no metal for net $net"}
    set pieces [lsearch -all -inline -not -index 0 [dict get $offer($cell) $net] via2]
    if {[llength $pieces] != 1} {error "wurx_detector: $cell offers [llength $pieces] pieces for net $net, not one"}
    lassign [lindex $pieces 0] layer x0 y0 x1 y1
    return [list $layer {*}[to_top $cell $x0 $y0 $x1 $y1]]
}

# Find the heights of the via2 pads on a cell's trunk, in the slice's coordinates
proc pads {cell net} {
    global offer
    set heights {}
    foreach item [lsearch -all -inline -index 0 [dict get $offer($cell) $net] via2] {
        lassign $item layer x0 y0 x1 y1
        lassign [to_top $cell $x0 $y0 $x1 $y1] tx0 ty0 tx1 ty1
        lappend heights [expr {($ty0 + $ty1) / 2.0}]
    }
    return $heights
}

# Place a via3 with metal pads centred on (x, y)
proc via3 {x y} {
    eu::rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    eu::rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    eu::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Keep metal4 runs apart: find the lowest free height from y0 to y1 for a run from xa to xb,
# or with reach set, the nearest free height up to reach beyond either end. A landing also
# keeps clear of the trunk's via2 pads, since two pads close together leave a metal3 notch.
set runs {}
proc is_free {left right y half} {
    global runs
    foreach run $runs {
        lassign $run ra rb rlow rhigh
        if {$rb + 0.3 <= $left || $right + 0.3 <= $ra} continue
        if {$rhigh + 0.3 <= $y - $half || $y + $half + 0.3 <= $rlow} continue
        return 0
    }
    return 1
}
proc free_height {xa xb y0 y1 {reach 0} {avoid {}}} {
    global runs
    set half 0.2
    set left [expr {min($xa, $xb) - 0.2}]
    set right [expr {max($xa, $xb) + 0.2}]
    set tries {}
    for {set y $y0} {$y <= $y1 + 1e-9} {set y [expr {$y + 0.05}]} {lappend tries $y}
    for {set step 0.05} {$step <= $reach + 1e-9} {set step [expr {$step + 0.05}]} {
        lappend tries [expr {$y0 - $step}] [expr {$y1 + $step}]
    }
    foreach y $tries {
        set y [expr {round($y * 200) / 200.0}]
        set near 0
        foreach pad $avoid {
            if {abs($pad - $y) < 0.72} {set near 1}
        }
        if {!$near && [is_free $left $right $y $half]} {
            lappend runs [list $left $right [expr {$y - $half}] [expr {$y + $half}]]
            return $y
        }
    }
    error "wurx_detector: no free metal4 height from $y0 to $y1 for a run from $xa to $xb"
}

# Lengthen a trunk from y0 to y1 at x in metal3 to reach height y, which is safe because
# the cells hold no other metal3 on a trunk's line
proc lengthen {x y0 y1 y} {
    if {$y < $y0 + 0.3} {eu::rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y0 + 0.3}]}
    if {$y > $y1 - 0.3} {eu::rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.3}] [expr {$x + 0.15}] $y}
}

# Run metal4 from a landing at (xa, y) to (xb, y)
proc run4 {xa xb y} {
    via3 $xa $y
    eu::rect m4 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
}

# Find a cell's axis, midway between its quad gate trunks, from its box's left edge
proc own_axis {cell} {
    global offer bbox
    set xs {}
    foreach net {gqp gqn} {
        set trunk {}
        if {[dict exists $offer($cell) $net]} {set trunk [lsearch -inline -index 0 [dict get $offer($cell) $net] m3]}
        if {$trunk eq ""} {error "wurx_detector: $cell offers no trunk for net $net"}
        lassign $trunk - x0 - x1
        lappend xs [expr {($x0 + $x1) / 2.0}]
    }
    return [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0 - [lindex $bbox($cell) 0]}]
}

# Floorplan: the core on the left with the drive on top of it, both on one axis so that
# the quad gate nets run alike on both sides, the channel, then the bias below and the DAC
# on top, upside down so that its trim inputs face the top edge
lassign $bbox(ed_core) cx0 cy0 cx1 cy1
lassign $bbox(ed_drive) rx0 ry0 rx1 ry1
lassign $bbox(trim_dac) dx0 dy0 dx1 dy1
set axis [expr {1.0 + max([own_axis ed_core], [own_axis ed_drive])}]
set core_x [expr {$axis - [own_axis ed_core]}]
set core_y 1.0
set drive_x [expr {$axis - [own_axis ed_drive]}]
set drive_y [expr {$core_y + $cy1 - $cy0 + 1.5}]
set channel_x [expr {max($core_x + $cx1 - $cx0, $drive_x + $rx1 - $rx0) + 1.2}]
set nets {vss vdd ibias en enb pbias plg vb1 vb2 vref vcn vcp iref_dac bulk_n bulk_p}
set track_width [dict create vss 0.8 vdd 0.8]
set x $channel_x
foreach net $nets {
    set width [expr {[dict exists $track_width $net] ? [dict get $track_width $net] : 0.3}]
    set x [expr {$x + max($width, 0.4) / 2.0}]
    dict set track $net $x
    set x [expr {$x + max($width, 0.4) / 2.0 + 0.5}]
}
set column_x [expr {$x + 2.5}]
set top_y [expr {$drive_y + $ry1 - $ry0 + 1.0}]
put ed_core $core_x $core_y 0
put ed_drive $drive_x $drive_y 0
put ed_bias $column_x 1.0 0
put trim_dac $column_x [expr {$top_y - ($dy1 - $dy0)}] 1

# Join the core's quad gate and RF trunks to the drive's across the gap between the two,
# each pair of trunks with a jog halfway up the gap. The quad gates rise over the core's
# input couplers in metal4, which couples less to the couplers' gates than metal3 would.
set jog [expr {$core_y + $cy1 - $cy0 + 0.75}]
foreach net {gqp gqn rf_p rf_n} {
    lassign [piece ed_core $net] - a0 ay0 a1 ay1
    lassign [piece ed_drive $net] - b0 by0 b1 by1
    set xa [expr {($a0 + $a1) / 2.0}]
    set xb [expr {($b0 + $b1) / 2.0}]
    lengthen $xb $by0 $by1 $jog
    if {$net in {gqp gqn}} {
        via3 $xa $ay1
        via3 $xb $jog
        eu::rect m4 [expr {$xa - 0.15}] $ay1 [expr {$xa + 0.15}] $jog
        eu::rect m4 [expr {min($xa, $xb) - 0.15}] [expr {$jog - 0.15}] [expr {max($xa, $xb) + 0.15}] [expr {$jog + 0.15}]

        # Keep the later metal4 runs off the rise
        lappend runs [list [expr {min($xa, $xb) - 0.2}] [expr {max($xa, $xb) + 0.2}] [expr {$ay1 - 0.2}] [expr {$jog + 0.2}]]
    } else {
        lengthen $xa $ay0 $ay1 $jog
        eu::rect m3 [expr {min($xa, $xb) - 0.15}] [expr {$jog - 0.15}] [expr {max($xa, $xb) + 0.15}] [expr {$jog + 0.15}]
    }
}

# Nets that join cells, with each cell's own name for them
set links {
    vss {ed_core vss ed_bias vss trim_dac vss ed_drive vss}
    vdd {ed_core vdd ed_bias vdd trim_dac vdd ed_drive vdd}
    ibias {ed_core nbias ed_bias ibias}
    en {ed_core en ed_bias en trim_dac en}
    enb {ed_core enb ed_bias enb ed_drive enb}
    pbias {ed_core pbias ed_bias pbias ed_drive pbias}
    plg {ed_core plg ed_bias plg}
    vb1 {ed_core vb1 ed_bias vb1}
    vb2 {ed_core vb2 ed_bias vb2}
    vref {ed_core vref ed_bias vref}
    vcn {ed_core vcn ed_bias vcn}
    vcp {ed_core vcp ed_bias vcp}
    iref_dac {ed_bias iref_dac trim_dac iref}
    bulk_n {ed_core bulk_n trim_dac bulk_n}
    bulk_p {ed_core bulk_p trim_dac bulk_p}
}

# Land the pieces of fixed height first: the DAC's buses and its supply rings
set flexible {}
foreach {net ends} $links {
    set tx [dict get $track $net]
    foreach {cell name} $ends {
        lassign [piece $cell $name] layer x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0}]
        switch $layer {
            m1 {
                set xa [expr {$x0 - 1.2}]
                eu::rect m1 $xa [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
                eu::via13 $xa $y
                eu::rect m3 [expr {$xa - 0.25}] [expr {$y - 0.25}] [expr {$xa + 0.25}] [expr {$y + 0.25}]
                set y [free_height $xa $tx $y $y]
                run4 $xa $tx $y
                dict lappend heights $net $y
            }
            m3 {
                if {$x1 - $x0 > $y1 - $y0} {
                    set xa [expr {$x0 + 0.6}]
                    set y [free_height $xa $tx $y $y]
                    run4 $xa $tx $y
                    dict lappend heights $net $y
                } else {
                    lappend flexible [list $net [expr {($x0 + $x1) / 2.0}] $y0 $y1 [pads $cell $name]]
                }
            }
            default {error "wurx_detector: $cell offers $layer for $name, which the slice cannot land on"}
        }
    }
}

# Then the trunks, each at the lowest free height on its own length
foreach item $flexible {
    lassign $item net xa y0 y1 avoid
    set tx [dict get $track $net]
    set y [free_height $xa $tx [expr {$y0 + 0.3}] [expr {$y1 - 0.3}] 20 $avoid]
    lengthen $xa $y0 $y1 $y
    run4 $xa $tx $y
    dict lappend heights $net $y
}

# Channel tracks, the supplies, ibias and en down to pins on the bottom edge
foreach net $nets {
    set tx [dict get $track $net]
    set ys [lsort -real [dict get $heights $net]]
    set half [expr {[dict exists $track_width $net] ? [dict get $track_width $net] / 2.0 : 0.15}]
    set y0 [lindex $ys 0]
    if {$net in {vss vdd ibias en}} {
        set y0 0
        eu::pin $net m3 [expr {$tx - $half}] 0 [expr {$tx + $half}] 0.5
    }
    eu::rect m3 [expr {$tx - $half}] $y0 [expr {$tx + $half}] [expr {max([lindex $ys end], $y0 + 1.0)}]
    foreach y $ys {via3 $tx $y}
}

# Label the load wells on their tracks
foreach net {bulk_p bulk_n} {
    set tx [dict get $track $net]
    set y [lindex [lsort -real [dict get $heights $net]] 0]
    box values [eu::iu [expr {$tx - 0.15}]] [eu::iu $y] [eu::iu [expr {$tx + 0.15}]] [eu::iu [expr {$y + 0.3}]]
    label $net c m3
}

# Label the sense node on the core's trunk
lassign [piece ed_core cm] layer x0 y0 x1 y1
eu::rect m3 $x0 $y0 $x1 [expr {$y0 + 0.3}]
box values [eu::iu $x0] [eu::iu $y0] [eu::iu $x1] [eu::iu [expr {$y0 + 0.3}]]
label cm c m3

# Outputs to pins on the left edge
foreach net {out_n out_p} {
    lassign [piece ed_core $net] layer x0 y0 x1 y1
    set xa [expr {($x0 + $x1) / 2.0}]
    set y [free_height $xa 0 [expr {$y0 + 0.3}] [expr {$y1 - 0.3}] 20 [pads ed_core $net]]
    lengthen $xa $y0 $y1 $y
    run4 $xa 0 $y
    eu::pin $net m4 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
}

# Label the quad gates on their jogs
foreach net {gqp gqn} {
    lassign [piece ed_drive $net] - x0 y0 x1 y1
    box values [eu::iu $x0] [eu::iu [expr {$jog - 0.15}]] [eu::iu $x1] [eu::iu [expr {$jog + 0.15}]]
    label $net c m3
}

# RF inputs up the drive's trunks to pins on the top edge
foreach net {rf_p rf_n} {
    lassign [piece ed_drive $net] layer x0 y0 x1 y1
    eu::rect m3 $x0 [expr {$y1 - 0.3}] $x1 $top_y
    eu::pin $net m3 $x0 [expr {$top_y - 0.5}] $x1 $top_y
}

# Trim inputs on the DAC's own pins at the top edge
foreach bit {0 1 2 3 4 5} {
    lassign [piece trim_dac trim$bit] layer x0 y0 x1 y1
    eu::rect m2 $x0 $y0 $x1 $y1
    eu::pin trim$bit m2 $x0 $y0 $x1 $y1
}

# Write the layout
select top cell
puts "wurx_detector: [box values]"
gds write [file join $out gds wurx_detector.gds]
quit -noprompt
