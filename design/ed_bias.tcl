# Core bias layout
source [file join [file dirname [info script]] layout_setup.tcl]

# Check the plan against the sizes
foreach name [concat [info globals core_*] [info globals bias_*]] {
    eu::need_number ed_bias $name [set $name]
}
proc half {w} {return [expr {$w / 2.0}]}
if {$bias_pref_m != 2} {error "ed_bias: the mirrors hold two reference units, not bias_pref_m $bias_pref_m"}
foreach name {bias_rt_l bias_vref_top_l bias_vref_bot_l} {
    if {[set $name] % 12} {error "ed_bias: $name [set $name] um is no multiple of the 12 um strips"}
}
set groups {}

# nMOS mirror from the reference diode
lappend groups mirror [eu::mirror ed_bias_mirror nfet [half $core_unit_n_w] $core_unit_n_l 4 {vcp ibias plg vcp} ibias vss vss 0]

# Replica diodes, reference divider switch and enable inverter nMOS
lappend groups nrows [eu::rows ed_bias_nrows nfet [list \
    [list rq [half $bias_quad_rep_w] $core_quad_l {{vb2 ar vb2} {vb2 vb2 ar}}] \
    [list r1 $bias_m1_rep_w $core_m1_l {{vb1 tr vb1}}] \
    [list sw $bias_vref_sw_w $core_cmfb_sw_l {{en vrb vss}}] \
    [list in $bias_inv_wn $bias_inv_l {{en enb vss}}]] vss 0]

# Place built groups side by side in a cell of their own, a gap apart. Their rings meet vss
# through their ring bars, so the other vss bars are left to the rings.
proc beside {cell parts gap} {
    load $cell -silent
    set x 0
    set height 0
    set bars [dict create]
    foreach {name info} $parts {
        box values [eu::iu $x] 0 [eu::iu $x] 0
        getcell $name child 0 0
        dict for {net list} [dict get $info bars] {
            foreach bar $list {
                lassign $bar y xa xb
                if {$net eq "vss" && $y > 0.5} continue
                dict lappend bars $net [list $y [expr {$x + $xa}] [expr {$x + $xb}]]
            }
        }
        set x [expr {$x + [dict get $info width] + $gap}]
        set height [expr {max($height, [dict get $info height])}]
    }
    return [dict create width [expr {$x - $gap}] height $height bars $bars]
}

# Cascode bias resistors and the replica resistor side by side, each in strips of at most 12 um
set parts {}
foreach {name from to} {rkp pbias vcp rd ar tr rkn vcn vb1} {
    set length [set bias_${name}_l]
    set count [expr {int(ceil($length / 12.0))}]
    lappend parts ed_bias_$name [eu::reschain ed_bias_$name [expr {$length / double($count)}] [concat dummy [lrepeat $count $name] dummy] \
        [list $name [list $from $to]] vss]
}
lappend groups res [beside ed_bias_res $parts 1.0]

# Reference divider
set strips [concat dummy [lrepeat [expr {$bias_rt_l / 12}] rt] [lrepeat [expr {$bias_vref_top_l / 12}] rr1] \
    [lrepeat [expr {$bias_vref_bot_l / 12}] rr2] dummy]
lappend groups rr [eu::reschain ed_bias_rr 12 $strips {rt {tr vss} rr1 {vdd vref} rr2 {vref vrb}} vss]

# pMOS mirror, its switch, the DAC reference and the enable inverter in one n-well on vdd.
# The pMOS units are single fingers at the schematic's width, because MPD copies pbias at
# another size, and two 1 um fingers need about 30 mV less gate drive than one 2 um finger.
lappend groups prows [eu::rows ed_bias_prows pfet [list \
    [list ps $bias_rep_sw_w $core_bleed_sw_l {{vss vdd pbs}}] \
    [list pm $core_unit_p_w $core_unit_p_l {{pbias vcn pbs} {pbias pbs pbias} {pbias pbias pbs} {pbias pbs vb2}}] \
    [list pd $bias_iref_w $bias_iref_l {{pbias pbs iref_dac}}] \
    [list pl $bias_load_rep_w $core_load_l {{plg vdd plg}}] \
    [list ip $bias_inv_wp $bias_inv_l {{en vdd enb}}]] vdd 0]

# Kick cancelling capacitor, in its own well on ibias
lappend groups ck [eu::rows ed_bias_ck pfet [list [list ck $bias_kick_w $bias_kick_l {{enb ibias ibias}}]] ibias 0]

# Stack the groups and run the trunks, each resistor's over its own strips
set axis [eu::stack ed_bias $groups {prows ck}]
eu::trunks $axis {} {pbias vcp - - vdd ibias en enb ar tr plg vss vb2 vref iref_dac pbs vrb - - vcn vb1} \
    {vdd vss ibias en enb pbias plg vb1 vb2 vref iref_dac vcn vcp}

# Write the layout
eu::write_wires [file join $out gds ed_bias.wires]
select top cell
puts "ed_bias: [box values]"
gds write [file join $out gds ed_bias.gds]
quit -noprompt
