# Trim DAC layout
source [file join [file dirname [info script]] layout_setup.tcl]

if {$dac_n_ref != 4} {error "trim_dac: the row plan holds four reference units, not $dac_n_ref"}
if {$dac_r_nseg != 2} {error "trim_dac: the load array holds two segments per load, not $dac_r_nseg"}
foreach name {dac_sw_w dac_inv_wp dac_enb_wp} {
    if {[set $name] > 1.0} {error "trim_dac: the tail rows fit devices up to 1.0 um wide, not $name [set $name]"}
}

# An inverter nfet's gate via reaches its ring's metal1 above 0.85 um
foreach name {dac_inv_wn dac_enb_wn} {
    if {[set $name] > 0.85} {error "trim_dac: the inverter nfet row fits devices up to 0.85 um wide, not $name [set $name]"}
}

# Rows of the unit array, bottom to top, mirrored about the centre
proc bitrow {net w} {return [list $net $w $net $w]}
set outward {}
foreach bit {5 4 5 3 5 4 5 2 5 4 5 3 5 4 5} {
    lappend outward [bitrow t$bit [set dac_w_bit$bit]]
}
set upper [concat [list [bitrow t1 $dac_w_bit1] [bitrow iref $dac_w_ref]] $outward]
set lower [concat [list [list t0 $dac_w_bit0 tz $dac_w_zero] [bitrow iref $dac_w_ref]] $outward]
set rows [concat [lreverse $lower] $upper]
set trunks {t5 t4 t3 t2 t1 t0 tz iref}

# Draw an inverter in a tail column, input on lane 2 and output on lane 3.
# Returns the heights of its output vias, nfet first, and of its nfet's gate via.
proc inverter {name wn wp x lane2 lane3} {
    global dac_inv_l y_min y_mip
    set min [eu::mos nfet min_$name $wn $dac_inv_l $x $y_min 0]
    set mip [eu::mos pfet mip_$name $wp $dac_inv_l $x $y_mip 0]
    lassign [dict get $min s] a b c d
    eu::rect m1 $a 1.0 $c $d
    lassign [dict get $mip s] a b c d
    eu::rect m1 $a 4.6 $c $d
    set y_out {}
    foreach dev [list $min $mip] {
        lassign [dict get $dev d] a b c d
        eu::rect m1 $a [expr {$b + 0.02}] [expr {$lane3 + 0.16}] [expr {$b + 0.34}]
        eu::via1 $lane3 [expr {$b + 0.18}]
        lappend y_out [expr {$b + 0.18}]
        lassign [dict get $dev g] a b c d
        eu::rect m1 [expr {($a + $c) / 2.0 - 0.16}] $b [expr {$lane2 + 0.16}] [expr {$b + 0.32}]
        eu::via1 $lane2 [expr {$b + 0.16}]
    }
    return [list $y_out [expr {[lindex [dict get $min g] 1] + 0.16}]]
}

# Build the unit array and the load array
set array [eu::unitarray trim_dac_units $dac_l $rows $trunks iref]
eu::spice_write [file join $out spice trim_dac_units.spice] trim_dac_units "$trunks vss"
set loads [eu::resarray trim_dac_loads $dac_r_l $dac_r_nseg vdd bulk_p bulk_n]
eu::spice_write [file join $out spice trim_dac_loads.spice] trim_dac_loads "vdd bulk_p bulk_n vss"

load trim_dac -silent

# Row heights of the tail and inverter groups
set y_min 1.5
set y_mip 5.0
set y_mp 9.0
set y_mn 11.0
set y_me 13.0
set y_track0 16.5
set track_pitch 0.8
set y_enb 23.0
set y_array 23.5

# Place the unit array above the tails
box values 0um [eu::iu $y_array] 0um [eu::iu $y_array]
getcell trim_dac_units
set trunk_x [dict get $array trunk_x]
set band_end [expr {[lindex $trunk_x end] + 0.16}]

# Tail columns, left and right of the trunk band
set tails {t0 t1 t2 t3 t4 t5 tz}
set tail_x {}
foreach j {0 1 2 3} {lappend tail_x [expr {1.0 + 4.0 * $j}]}
foreach j {0 1 2} {lappend tail_x [expr {$band_end + 1.5 + 4.0 * $j}]}
set x_end [expr {[lindex $tail_x end] + 3.5}]
if {[lindex $tail_x 3] + 3.5 > [lindex $trunk_x 0] - 0.5} {
    error "trim_dac: the left tails reach the trunk band, so the unit length $dac_l um is too short for this floorplan"
}

# Draw each tail: enable switch, steering pair, inverter
foreach net $tails x $tail_x {
    set bit [string range $net 1 end]
    set lane1 [expr {$x + 1.6}]
    set lane2 [expr {$x + 2.2}]
    set lane3 [expr {$x + 2.8}]
    set sx0 [expr {$x - 0.55}]
    set sx1 [expr {$x - 0.25}]

    # Enable switch, mirrored so that its drain faces the tail node line
    set me [eu::mos nfet me_$net $dac_sw_w $dac_sw_l $x $y_me 1]
    lassign [dict get $me s] a b c d
    eu::rect m1 $a [expr {$b + 0.02}] [expr {$lane1 + 0.16}] [expr {$b + 0.34}]
    eu::via1 $lane1 [expr {$b + 0.18}]
    set y_source [expr {$b + 0.18}]
    lassign [dict get $me d] a b c d
    eu::rect m1 $sx0 $b $c $d
    set y_tail_top $d
    lassign [dict get $me g] a b c d
    set gx [expr {($a + $c) / 2.0}]
    eu::rect m1 [expr {$gx - 0.16}] $b [expr {$gx + 0.16}] [expr {$b + 0.32}]
    eu::via13 $gx [expr {$b + 0.16}]
    set y_en [expr {$b + 0.16}]

    if {$net eq "tz"} {
        # The zero-code unit flows straight into the bulk_p load
        set y_bp [expr {$y_mp + 0.31}]
        eu::rect m1 $sx0 [expr {$y_bp - 0.16}] $sx1 $y_tail_top
        eu::rect m1 $sx0 [expr {$y_bp - 0.16}] [expr {$lane1 + 0.16}] [expr {$y_bp + 0.16}]
        eu::via13 $lane1 $y_bp
        eu::rect m2 [expr {$lane1 - 0.16}] $y_source [expr {$lane1 + 0.16}] [expr {$y_track0 + 6 * $track_pitch}]

        # Enable inverter: en from its bus down lane 2, enb up lane 3 to its track below the array
        lassign [inverter en $dac_enb_wn $dac_enb_wp $x $lane2 $lane3] y_out y_gate
        eu::rect m2 [expr {$lane2 - 0.16}] [expr {$y_gate - 0.16}] [expr {$lane2 + 0.16}] [expr {$y_en + 0.16}]
        eu::via2 $lane2 $y_en
        eu::rect m2 [expr {$lane3 - 0.16}] [expr {[lindex $y_out 0] - 0.16}] [expr {$lane3 + 0.16}] $y_enb
        eu::via2 $lane3 $y_enb
        set x_enb $lane3
        continue
    }

    # Steering pair, sources on the tail node line
    set mn [eu::mos nfet mn_$net $dac_sw_w $dac_sw_l $x $y_mn 0]
    set mp [eu::mos nfet mp_$net $dac_sw_w $dac_sw_l $x $y_mp 0]
    foreach dev [list $mn $mp] {
        lassign [dict get $dev s] a b c d
        eu::rect m1 $sx0 $b $c $d
    }
    lassign [dict get $mp s] a b c d
    eu::rect m1 $sx0 $b $sx1 $y_tail_top

    # Drains onto the bulk buses through lane 1
    foreach dev [list $mn $mp] {
        lassign [dict get $dev d] a b c d
        eu::rect m1 $a [expr {$b + 0.02}] [expr {$lane1 + 0.16}] [expr {$b + 0.34}]
        eu::via13 $lane1 [expr {$b + 0.18}]
    }
    set y_bn [expr {[lindex [dict get $mn d] 1] + 0.18}]
    set y_bp [expr {[lindex [dict get $mp d] 1] + 0.18}]

    # Gates: trim on lane 2, its complement on lane 3
    foreach {dev lane} [list $mn $lane2 $mp $lane3] {
        lassign [dict get $dev g] a b c d
        eu::rect m1 [expr {($a + $c) / 2.0 - 0.16}] $b [expr {$lane + 0.16}] [expr {$b + 0.32}]
        eu::via1 $lane [expr {$b + 0.16}]
    }
    set y_gate_mn [expr {[lindex [dict get $mn g] 1] + 0.16}]
    set y_gate_mp [expr {[lindex [dict get $mp g] 1] + 0.16}]

    # Inverter, trim in and complement out
    lassign [inverter $net $dac_inv_wn $dac_inv_wp $x $lane2 $lane3] y_out

    # Lanes: tail node up to its track, trim from the pin, complement up to the pair
    eu::rect m2 [expr {$lane1 - 0.16}] $y_source [expr {$lane1 + 0.16}] [expr {$y_track0 + $bit * $track_pitch}]
    eu::rect m2 [expr {$lane2 - 0.16}] 0 [expr {$lane2 + 0.16}] [expr {$y_gate_mn + 0.16}]
    eu::rect m2 [expr {$lane3 - 0.16}] [expr {[lindex $y_out 0] - 0.16}] [expr {$lane3 + 0.16}] [expr {$y_gate_mp + 0.16}]
    eu::pin trim$bit m2 [expr {$lane2 - 0.16}] 0 [expr {$lane2 + 0.16}] 0.32
}

# Buses across the tails
set x_bus0 0.0
set x_loads [expr {$x_end + 0.5 + 0.34 + 0.66}]
set x_bus1 [expr {$x_loads + [lindex [dict get $loads cx] 4] + 0.4}]
foreach y [list $y_en $y_bn $y_bp] {
    eu::rect m3 $x_bus0 [expr {$y - 0.15}] $x_bus1 [expr {$y + 0.15}]
}

# Tracks from the array trunks to the tails
set k 0
foreach net {t0 t1 t2 t3 t4 t5 tz iref} {
    set y [expr {$y_track0 + $k * $track_pitch}]
    set tx [lindex $trunk_x [lsearch -exact $trunks $net]]
    eu::rect m2 [expr {$tx - 0.16}] [expr {$y - 0.16}] [expr {$tx + 0.16}] [expr {$y_array + 0.32}]
    eu::via2 $tx $y
    if {$net eq "iref"} {
        eu::rect m3 0 [expr {$y - 0.15}] $tx [expr {$y + 0.15}]
        eu::pin iref m3 0 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}]
        eu::wire iref m3 0 [expr {$y - 0.15}] $tx [expr {$y + 0.15}]
    } else {
        set lx [expr {[lindex $tail_x [lsearch -exact $tails $net]] + 1.6}]
        eu::rect m3 [expr {min($tx, $lx)}] [expr {$y - 0.15}] [expr {max($tx, $lx)}] [expr {$y + 0.15}]
        eu::via2 $lx $y
    }
    incr k
}

# Charge-cancelling device right of the array, in a ring of its own strapped to the array's.
# Its source and drain both sit on enb, so at enable its channel takes up the charge that
# the unit drains push onto the gate line as they rise out of the triode region. The two
# rings keep apart because contacts from both cells would overlap on a shared side.
set array_right [dict get $array width]
set ring_left [expr {$array_right + 0.74}]
set mc [eu::mos nfet mc $dac_cancel_w $dac_l [expr {$ring_left + 0.7}] [expr {$y_array + 1.4}] 0]
lassign [dict get $mc box] cx0 cy0 cx1 cy1
set x_gate_riser [expr {$cx1 + 0.45}]
eu::tapring ptap $ring_left [expr {$y_array + 0.34}] [expr {$x_gate_riser + 0.5}] [expr {$cy1 + 0.8}]
eu::rect m1 [expr {$array_right - 0.34}] $y_array $ring_left [expr {$cy1 + 1.14}]

# Join source and drain below the device and take enb up to them
set y_bar [expr {$y_array + 0.75}]
foreach side {s d} {
    lassign [dict get $mc $side] a b c d
    eu::rect m1 $a [expr {$y_bar - 0.15}] $c $b
}
eu::rect m1 [lindex [dict get $mc s] 0] [expr {$y_bar - 0.15}] [lindex [dict get $mc d] 2] [expr {$y_bar + 0.15}]
set x_enb_riser [expr {$cx0 + 1.0}]
eu::rect m3 [expr {$x_enb - 0.2}] [expr {$y_enb - 0.15}] [expr {$x_enb_riser + 0.2}] [expr {$y_enb + 0.15}]
eu::via2 $x_enb_riser $y_enb
eu::rect m2 [expr {$x_enb_riser - 0.16}] $y_enb [expr {$x_enb_riser + 0.16}] $y_bar
eu::via1 $x_enb_riser $y_bar

# Take the iref track on to a riser beside the device and over to its gate contact
set y_iref [expr {$y_track0 + 7 * $track_pitch}]
set x_iref_trunk [lindex $trunk_x [lsearch -exact $trunks iref]]
eu::rect m3 $x_iref_trunk [expr {$y_iref - 0.15}] [expr {$x_gate_riser + 0.2}] [expr {$y_iref + 0.15}]
eu::via2 $x_gate_riser $y_iref
lassign [dict get $mc g] a b c d
set gx [expr {($a + $c) / 2.0}]
set gy [expr {($b + $d) / 2.0}]
eu::rect m2 [expr {$x_gate_riser - 0.16}] $y_iref [expr {$x_gate_riser + 0.16}] [expr {$gy + 0.16}]
eu::rect m2 $gx [expr {$gy - 0.16}] $x_gate_riser [expr {$gy + 0.16}]
eu::via1 $gx $gy

# Guard rings: switches, inverter nfets, inverter pfets in their n-well
set ring_x0 [expr {[lindex $tail_x 0] - 1.0}]
set ring_x1 [expr {$x_end + 0.5}]
eu::tapring ptap $ring_x0 8.5 $ring_x1 15.2
eu::tapring ptap $ring_x0 1.0 $ring_x1 3.1
eu::tapring ntap $ring_x0 4.6 $ring_x1 7.2

# Join the p-tap rings and the array ring in metal
set strap [expr {$ring_x0 - 0.17}]
eu::via1 $strap 0.85
eu::via1 $strap 8.33
eu::rect m2 [expr {$strap - 0.16}] 0.85 [expr {$strap + 0.16}] 8.33
eu::rect m1 [expr {$strap - 0.17}] 8.16 [expr {$strap + 0.17}] [expr {$y_array + 0.34}]

# Place the load array right of the tails and tie it in
set y_loads 0.5
box values [eu::iu $x_loads] [eu::iu $y_loads] [eu::iu $x_loads] [eu::iu $y_loads]
getcell trim_dac_loads
set cx [dict get $loads cx]
eu::via2 [expr {$x_loads + [lindex $cx 4]}] $y_bp
eu::via2 [expr {$x_loads + [lindex $cx 3]}] $y_bn
eu::rect m1 [expr {$ring_x1 + 0.34}] 1.0 [expr {$x_loads + 0.34}] 2.0

# Feed the loads from the n-tap ring
set vx [expr {$x_loads + ([lindex $cx 0] + [lindex $cx 1]) / 2.0}]
set vy [expr {$y_loads + [dict get $loads top_y]}]
eu::via1 $vx $vy
eu::rect m1 [expr {$x_loads + [lindex $cx 1] - 0.25}] [expr {$vy - 0.25}] [expr {$vx + 0.16}] [expr {$vy + 0.25}]
eu::rect m2 [expr {$vx - 0.16}] 5.9 [expr {$vx + 0.16}] $vy
eu::via2 $vx 6.05
eu::rect m3 [expr {$ring_x1 + 0.1}] 5.9 $vx 6.2
eu::via13 [expr {$ring_x1 + 0.17}] 6.05

# Label the remaining ports
eu::pin en m3 $x_bus0 [expr {$y_en - 0.15}] [expr {$x_bus0 + 0.4}] [expr {$y_en + 0.15}]
eu::pin bulk_n m3 [expr {$x_bus1 - 0.4}] [expr {$y_bn - 0.15}] $x_bus1 [expr {$y_bn + 0.15}]
eu::pin bulk_p m3 [expr {$x_bus1 - 0.4}] [expr {$y_bp - 0.15}] $x_bus1 [expr {$y_bp + 0.15}]
eu::pin vdd m1 $ring_x0 [expr {7.2}] [expr {$ring_x0 + 0.5}] 7.54
eu::pin vss m1 $ring_x0 [expr {3.1}] [expr {$ring_x0 + 0.5}] 3.44

# Record the buses and ring edges that the slice lands on
foreach {net y} [list en $y_en bulk_n $y_bn bulk_p $y_bp] {
    eu::wire $net m3 $x_bus0 [expr {$y - 0.15}] $x_bus1 [expr {$y + 0.15}]
}
eu::wire vdd m1 $ring_x0 7.2 [expr {$ring_x0 + 0.5}] 7.54
eu::wire vss m1 $ring_x0 3.1 [expr {$ring_x0 + 0.5}] 3.44
foreach bit {0 1 2 3 4 5} {
    set lane [expr {[lindex $tail_x [lsearch -exact $tails t$bit]] + 2.2}]
    eu::wire trim$bit m2 [expr {$lane - 0.16}] 0 [expr {$lane + 0.16}] 0.32
}
eu::write_wires [file join $out gds trim_dac.wires]

# Write the layout
select top cell
puts "trim_dac: [box values]"
gds write [file join $out gds trim_dac.gds]
quit -noprompt
