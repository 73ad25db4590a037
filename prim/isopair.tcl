# Well-isolated pMOS pair

# Two pMOS devices of nf fingers, A on the left and B mirrored on the right, each in its
# own n-well inside its own n-tap ring on its bulk net. Nets are given as a dict with
# sa da ga bulka sb db gb bulkb. Bars of a net that both devices share run across both.
proc eu::isopair {cell w l nf nets} {
    need_number isopair "finger width" $w
    need_number isopair "gate length" $l
    foreach key {sa da ga bulka sb db gb bulkb} {
        if {![dict exists $nets $key]} {error "isopair: net $key is not given"}
    }
    if {![string is integer -strict $nf] || $nf < 1} {error "isopair: finger count '$nf' is no positive count"}
    if {$l < 0.25 && $nf > 1} {error "isopair: gate length $l um is below 0.25 um, where neighbouring gate contacts clash"}
    dict with nets {}
    if {$bulka eq $bulkb} {error "isopair: both devices sit on bulk $bulka, so they need no isolation"}

    load $cell -silent
    spice_reset

    # Fingers, source on the outer columns, B the mirror image of A
    set left {}
    set right {}
    for {set k 0} {$k < $nf} {incr k} {
        if {$k % 2 == 0} {
            lappend left [list $ga $sa $da]
            set right [linsert $right 0 [list $gb $db $sb]]
        } else {
            lappend left [list $ga $da $sa]
            set right [linsert $right 0 [list $gb $sb $db]]
        }
    }

    # Device A in its ring
    set row_a [row pfet a $w $l $left $bulka 0.34 0.34]
    set ring_a [tapring ntap 0.34 0.34 [dict get $row_a x_end] [dict get $row_a y_end]]
    tie_bar [dict get $row_a bars] $bulka $ring_a
    pin $bulka m1 0 0 0.34 0.34

    # Device B in its ring, a well spacing to the right
    set x_b [expr {[lindex $ring_a 2] + 1.4 + 0.34 + 0.36}]
    set row_b [row pfet b $w $l $right $bulkb $x_b 0.34]
    set ring_b [tapring ntap $x_b 0.34 [dict get $row_b x_end] [dict get $row_b y_end]]
    tie_bar [dict get $row_b bars] $bulkb $ring_b
    set x0 [expr {$x_b - 0.34}]
    pin $bulkb m1 $x0 0 [expr {$x0 + 0.34}] 0.34

    # Bridge the bars of shared nets across the gap
    set bars [dict create]
    foreach row [list $row_a $row_b] {
        dict for {net list} [dict get $row bars] {
            foreach bar $list {dict lappend bars $net $bar}
        }
    }
    dict for {net list} [dict get $row_a bars] {
        if {![dict exists $row_b bars $net]} continue
        foreach bar $list {
            set y [lindex $bar 0]
            foreach other [dict get $row_b bars $net] {
                if {abs([lindex $other 0] - $y) < 0.001} {
                    rect m2 [lindex $bar 2] [expr {$y - 0.16}] [lindex $other 1] [expr {$y + 0.16}]
                }
            }
        }
    }
    ring_bar bars $bulka $ring_a
    ring_bar bars $bulkb $ring_b
    label_bars $bars [list $bulka $bulkb]
    write_cell $cell $bars $bulka
    return [dict create width [lindex $ring_b 2] height [expr {max([lindex $ring_a 3], [lindex $ring_b 3])}] \
        bars $bars ring_a $ring_a ring_b $ring_b]
}
