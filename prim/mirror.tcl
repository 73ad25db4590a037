# Ratioed current mirror

# Each entry of order is the drain net of one unit of two fingers round its drain column,
# in placement order, so the ratio is the count of each net. Units share their source
# columns, rows hold per_row units between two dummies, and the rows stack upwards.
proc eu::mirror {cell kind w l per_row order gate source bulk {spine 1}} {
    need_number mirror "finger width" $w
    need_number mirror "gate length" $l
    if {$l < 0.25} {error "mirror: gate length $l um is below 0.25 um, where neighbouring gate contacts clash"}
    if {![string is integer -strict $per_row] || $per_row < 1} {error "mirror: units per row '$per_row' is no positive count"}
    if {![llength $order]} {error "mirror: no unit is given"}
    foreach net $order {
        if {$net eq $source} {error "mirror: a unit drains into its own source $source"}
    }

    set rowlist {}
    set k 0
    for {set first 0} {$first < [llength $order]} {incr first $per_row} {
        set fingers [list [list $bulk $bulk $bulk]]
        foreach net [lrange $order $first [expr {$first + $per_row - 1}]] {
            lappend fingers [list $gate $source $net] [list $gate $net $source]
        }
        lappend fingers [list $bulk $bulk $bulk]
        lappend rowlist [list r${k}_ $w $l $fingers]
        incr k
    }
    return [rows $cell $kind $rowlist $bulk $spine]
}
