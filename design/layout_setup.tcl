# Layout script setup
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root design sizes.tcl]

# Source the drawing helpers ahead of the generators that use them
source [file join $root prim draw.tcl]
foreach part [lsort [glob -directory [file join $root prim] *.tcl]] {
    if {[file tail $part] ne "draw.tcl"} {source $part}
}

set out [file join $root build]
file mkdir [file join $out gds] [file join $out spice]
set eu::spice_dir [file join $out spice]
