# Layout drawing helpers
namespace eval eu {
    variable grid 200
    variable spice_lines {}
    # Keep a generator called by hand from writing beside the sources. The path is relative to
    # the folder Magic runs in, and design/layout_setup.tcl points it at the project's build/spice.
    variable spice_dir [file join build spice]
    variable bar_pitch 0.6
    variable light {}
    variable strapped {}
    # Gate nets whose neighbouring fingers may share diffusion below L = 0.25 um, with their
    # gate pads joined into one
    variable bridged {}
}

# Give a length in microns, snapped to the 5 nm grid
proc eu::iu {x} {
    variable grid
    return [format %.3fum [expr {round($x * $grid) / double($grid)}]]
}

proc eu::rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} {lassign [list $x0 $x1] x1 x0}
    if {$y1 < $y0} {lassign [list $y0 $y1] y1 y0}
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    paint $layer
}

# Place a via1 with metal pads centred on (x, y)
proc eu::via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Place a via2 with metal pads centred on (x, y)
proc eu::via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Label a port on metal, in the cell being edited
proc eu::pin {name layer x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    label $name c $layer
    port make
}

# Call the kit's generator for one single-finger device with its gate contact on top,
# the generator's box lower-left at (x, y). A footed column carries metal1 only over its
# lowest contact, and its local interconnect runs the rest of the finger.
proc eu::kit_fet {kind name w l x y {left_footed 0} {right_footed 0}} {
    set params [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf 1
    dict set params guard 0
    dict set params topc 1
    dict set params botc 0

    # Keep the via coverage a string, because the kit reads the leading + as "from the bottom"
    if {$left_footed} {dict set params viadrn "+1"}
    if {$right_footed} {dict set params viasrc "+1"}
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name {*}$params
}

# Draw one nf=1 MOS device with the kit's generator, lower-left corner at (x, y).
# Returns its box and the metal1 rectangles of source, drain and gate.
proc eu::mos {kind name w l x y {mirror 0}} {
    kit_fet $kind $name $w $l $x $y
    select cell $name
    if {$mirror} {sideways}
    lassign [box values] bx0 by0 bx1 by1
    set x0 [expr {$bx0 / 200.0}]
    set y0 [expr {$by0 / 200.0}]
    set x1 [expr {$bx1 / 200.0}]
    set y1 [expr {$by1 / 200.0}]
    select clear

    # Offsets of the generator's metal1 from the device box
    if {$kind eq "nfet"} {
        set edge0 0.03
        set edge1 0.26
        set ybot [expr {$y0 + 0.13}]
        set gtop 0.05
    } else {
        set edge0 0.21
        set edge1 0.44
        set ybot [expr {$y0 + 0.31}]
        set gtop 0.065
    }
    set ytop [expr {$ybot + $w}]
    set left [list [expr {$x0 + $edge0}] $ybot [expr {$x0 + $edge1}] $ytop]
    set right [list [expr {$x1 - $edge1}] $ybot [expr {$x1 - $edge0}] $ytop]
    if {$mirror} {
        set source $right
        set drain $left
    } else {
        set source $left
        set drain $right
    }
    set xc [expr {($x0 + $x1) / 2.0}]
    set gate [list [expr {$xc - 0.145}] [expr {$y1 - $gtop - 0.23}] [expr {$xc + 0.145}] [expr {$y1 - $gtop}]]
    return [dict create box [list $x0 $y0 $x1 $y1] s $source d $drain g $gate]
}

# Draw a p-tap ring (kind ptap) or an n-tap ring in its own n-well (kind ntap) around a box, in metal1 too.
# The ring's inner edge lies on the box.
proc eu::tapring {kind x0 y0 x1 y1 {width 0.34}} {
    if {$kind eq "ptap"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    set X0 [expr {$x0 - $width}]
    set Y0 [expr {$y0 - $width}]
    set X1 [expr {$x1 + $width}]
    set Y1 [expr {$y1 + $width}]
    set inset [expr {($width - 0.17) / 2.0}]

    # Paint the tap, local interconnect and metal1 sides
    foreach side [list \
        [list $X0 $Y0 $X1 $y0] [list $X0 $y1 $X1 $Y1] \
        [list $X0 $y0 $x0 $y1] [list $x1 $y0 $X1 $y1]] {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect li $a $b $c $d
        rect m1 $a $b $c $d
    }

    # Cut contacts along each side, clear of the corners
    set c0 [expr {$x0 + 0.2}]
    set c1 [expr {$x1 - 0.2}]
    set r0 [expr {$y0 + 0.2}]
    set r1 [expr {$y1 - 0.2}]
    rect $cont $c0 [expr {$Y0 + $inset}] $c1 [expr {$y0 - $inset}]
    rect $cont $c0 [expr {$y1 + $inset}] $c1 [expr {$Y1 - $inset}]
    rect $cont [expr {$X0 + $inset}] $r0 [expr {$x0 - $inset}] $r1
    rect $cont [expr {$x1 + $inset}] $r0 [expr {$X1 - $inset}] $r1
    rect mcon $c0 [expr {$Y0 + $inset}] $c1 [expr {$y0 - $inset}]
    rect mcon $c0 [expr {$y1 + $inset}] $c1 [expr {$Y1 - $inset}]
    rect mcon [expr {$X0 + $inset}] $r0 [expr {$x0 - $inset}] $r1
    rect mcon [expr {$x1 + $inset}] $r0 [expr {$X1 - $inset}] $r1

    # Give an n-tap ring its n-well, which must also cover what it guards
    if {$kind eq "ntap"} {
        rect nwell [expr {$X0 - 0.18}] [expr {$Y0 - 0.18}] [expr {$X1 + 0.18}] [expr {$Y1 + 0.18}]
    }
    return [list $X0 $Y0 $X1 $Y1]
}

# Collect SPICE lines for the generator's own netlist
proc eu::spice_reset {} {
    variable spice_lines
    set spice_lines {}
}

proc eu::spice {line} {
    variable spice_lines
    lappend spice_lines $line
}

proc eu::spice_write {path name ports} {
    variable spice_lines
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out "* $name, written by its Magic generator"
    puts $out ".subckt $name $ports"
    foreach line $spice_lines {puts $out $line}
    puts $out ".ends $name"
    close $out
}

# Stack via1 and via2 centred on (x, y), from metal1 to metal3
proc eu::via13 {x y} {
    via1 $x $y
    via2 $x $y
}
