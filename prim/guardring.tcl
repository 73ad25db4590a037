# Guard ring

# A p-tap ring (ptap) or an n-tap ring in its own n-well (ntap) round an empty inner box
# of w by h, labelled with its net on metal1
proc eu::guardring {cell kind w h net {width 0.34}} {
    if {$kind ni {ptap ntap}} {error "guardring: ring kind $kind is neither ptap nor ntap"}
    need_number guardring "ring width" $width
    if {$width < 0.34} {error "guardring: ring width $width um is below 0.34 um, which one contact row needs"}
    foreach {name value} [list width $w height $h] {
        need_number guardring "inner $name" $value
        if {$value < 0.84} {error "guardring: inner $name $value um is below 0.84 um"}
    }
    if {$net eq ""} {error "guardring: the ring's net has no name"}
    load $cell -silent
    spice_reset
    set ring [tapring $kind $width $width [expr {$width + $w}] [expr {$width + $h}] $width]
    pin $net m1 0 0 $width $width
    return [dict create width [lindex $ring 2] height [lindex $ring 3] ring $ring]
}
