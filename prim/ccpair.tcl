# Common-centroid pair

# Each letter of the pattern is one unit of two fingers round its drain column, A for the
# first device and B for the second. Neighbouring units on one source share a column, and
# a dummy finger on the bulk stands apart at each end. Nets are given as a dict with
# sa sb da db ga gb bulk. The cell's lower-left corner is the ring's.
proc eu::ccpair {cell kind w l pattern nets {spine 1} {order {}}} {
    need_number ccpair "finger width" $w
    need_number ccpair "gate length" $l
    foreach key {sa sb da db ga gb bulk} {
        if {![dict exists $nets $key]} {error "ccpair: net $key is not given"}
    }
    if {$l < 0.25} {error "ccpair: gate length $l um is below 0.25 um, where neighbouring gate contacts clash"}
    foreach side {a b} {
        if {[dict get $nets s$side] eq [dict get $nets d$side]} {error "ccpair: device [string toupper $side] drains into its own source [dict get $nets s$side]"}
    }
    if {![regexp {^[AB]+$} $pattern]} {error "ccpair: pattern '$pattern' holds letters other than A and B"}
    set sum_a 0
    set sum_b 0
    set count_a 0
    set count_b 0
    for {set k 0} {$k < [string length $pattern]} {incr k} {
        if {[string index $pattern $k] eq "A"} {
            incr sum_a $k
            incr count_a
        } else {
            incr sum_b $k
            incr count_b
        }
    }
    if {$count_a != $count_b} {error "ccpair: pattern '$pattern' holds $count_a units of A and $count_b of B"}
    if {$sum_a != $sum_b} {error "ccpair: pattern '$pattern' is not common-centroid"}

    dict with nets {}

    set fingers [concat [list [list $bulk $bulk $bulk]] [cc_fingers $pattern $nets] [list [list $bulk $bulk $bulk]]]
    return [rows $cell $kind [list [list cc $w $l $fingers $order]] $bulk $spine]
}

# Fingers of a common-centroid pattern, without dummies
proc eu::cc_fingers {pattern nets} {
    dict with nets {}
    set fingers {}
    foreach unit [split $pattern ""] {
        if {$unit eq "A"} {
            lappend fingers [list $ga $sa $da] [list $ga $da $sa]
        } else {
            lappend fingers [list $gb $sb $db] [list $gb $db $sb]
        }
    }
    return $fingers
}
