# Quad drive amplifier layout
source [file join [file dirname [info script]] layout_setup.tcl]

# Check the plan against the sizes
foreach name [concat [info globals drive_*] {core_cc_w core_cc_l core_unit_p_w core_unit_p_l}] {
    eu::need_number ed_drive $name [set $name]
}
if {![string is integer -strict $drive_pair_nf] || $drive_pair_nf < 4 || $drive_pair_nf % 4} {
    error "ed_drive: drive_pair_nf $drive_pair_nf does not fill whole ABBA groups of two-finger units"
}
foreach name {drive_tail_m drive_sw_nf} {
    if {![string is integer -strict [set $name]] || [set $name] < 1} {error "ed_drive: $name [set $name] is no positive count"}
}
if {$drive_cq_w > 100} {error "ed_drive: drive_cq_w $drive_cq_w um is above 100 um"}
if {$drive_cq_l < 1 || $drive_cq_l > 100} {error "ed_drive: drive_cq_l $drive_cq_l um is outside 1 um to 100 um, the least gate that holds its contact"}

# Draw the drive outputs light
set eu::light {aop aon}

# Draw two pMOS capacitors, A on the left and B mirrored on the right, gate on ga or gb and
# source, drain and well on na or nb
proc tight_couplers {cell w l nets} {
    dict with nets {}
    load $cell -silent
    eu::spice_reset
    set well_width [eu::tight_capacitor_width $l]
    set gap 1.27
    set y1 [expr {0.5 + $w}]
    set node_y [expr {$y1 - 0.2}]
    set gate_y [expr {0.5 - 0.325}]
    set bars [dict create]
    foreach side {a b} node [list $na $nb] gate [list $ga $gb] origin [list 0 [expr {2 * $well_width + $gap}]] sign {1 -1} {
        set cap [eu::tight_capacitor [string toupper $side] $node $gate $origin $sign $w $l $y1]
        set xa [dict get $cap tap]
        set xb [lindex [dict get $cap columns] end]
        dict lappend bars $node [list $node_y [expr {min($xa, $xb) - 0.16}] [expr {max($xa, $xb) + 0.16}]]
        set xg [dict get $cap gate]
        dict lappend bars $gate [list $gate_y [expr {$xg - 0.16}] [expr {$xg + 0.16}]]
    }
    eu::label_bars $bars
    eu::write_cell $cell $bars $na
    return [dict create width [expr {2 * $well_width + $gap}] height [expr {$y1 + 0.18}] bars $bars node_y $node_y]
}

# Quad couplers
set cq [tight_couplers ed_drive_cq $drive_cq_w $drive_cq_l {na aop ga gqp nb aon gb gqn}]

# Loads, one array a side
set rlp [eu::reschain ed_drive_rlp $drive_rl_l {dummy rlp dummy} {rlp {aop vss}} vss]
set rln [eu::reschain ed_drive_rln $drive_rl_l {dummy rln dummy} {rln {aon vss}} vss]

# Pair, ABBA in its own well, the source bar between the drain bars
set pattern [string repeat ABBA [expr {$drive_pair_nf / 4}]]
set pair [eu::ccpair ed_drive_pair pfet [expr {$drive_pair_w / double($drive_pair_nf)}] $drive_pair_l $pattern \
    {sa asrc sb asrc da aon db aop ga agp gb agn bulk asrc} 0 {aon asrc aop}]

# Enable switch with shared diffusion, and tail units as single fingers like every other pbias copy
set switch {}
for {set k 0} {$k < $drive_sw_nf} {incr k} {
    lappend switch [expr {$k % 2 ? {enb ahs vdd} : {enb vdd ahs}}]
}
set units {}
for {set k 0} {$k < $drive_tail_m} {incr k} {
    lappend units [expr {$k % 2 ? {pbias asrc ahs} : {pbias ahs asrc}}]
}
set eu::bridged {enb}
set tail [eu::rows ed_drive_tail pfet [list \
    [list sw [expr {$drive_sw_w / double($drive_sw_nf)}] $drive_sw_l $switch] \
    [list t $core_unit_p_w $core_unit_p_l $units]] vdd 0]
set eu::bridged {}

# Gate bias resistors
set ra [eu::reschain ed_drive_ra $drive_rb_l {dummy rap ran dummy} {rap {agp vss} ran {agn vss}} vss]

# Input couplers
set cin [eu::isopair ed_drive_cin $core_cc_w $core_cc_l 1 \
    {sa agp da agp ga rf_p bulka agp sb agn db agn gb rf_n bulkb agn}]

# Start the cell on one axis
load ed_drive -silent
set eu::placed {}
set eu::wires {}
set widest 0
foreach info [list $cq $pair $tail $ra $cin] {set widest [expr {max($widest, [dict get $info width])}]}
set axis [expr {round($widest / 2.0 * 200) / 200.0 + 1.0}]
proc put {name info y {x {}}} {
    global axis
    if {$x eq ""} {set x [expr {round(($axis - [dict get $info width] / 2.0) * 200) / 200.0}]}
    eu::place ed_drive_$name $info $x $y
    puts [format "ed_drive: %-6s at x %6.2f y %6.2f, %5.1f by %5.1f um" $name $x $y [dict get $info width] [dict get $info height]]
    return [list $x $y [expr {$x + [dict get $info width]}] [expr {$y + [dict get $info height]}]]
}

# Place the quad couplers at the bottom
lassign [put cq $cq 1.0] - - - cq_top
set node_y [expr {1.0 + [dict get $cq node_y]}]

# Place the loads beside the couplers, their output bars in line. The quad gate trunks run
# 15.2 um from the axis below, in line with those of ed_core, and the loads must clear them.
set flank [expr {round((max([dict get $cq width], [dict get $pair width] + 0.4) / 2.0 + 0.5) * 200) / 200.0}]
set rl_width [dict get $rlp width]
set rl_y [expr {$node_y - [lindex [dict get $rlp bars aop] 0 0]}]
set quad_gates 15.2
set contacts [expr {1.0 + [lindex [dict get $cq bars gqp] 0 0] + 0.16}]
if {$rl_y < $contacts + 0.3 && $flank < $quad_gates + 0.5} {
    error "ed_drive: drive_cq_w $drive_cq_w um leaves the loads on the quad gate contacts below the couplers"
}

# Keep the loads' bars from the trunks, which would lengthen them over the couplers. The
# output bars and a vss lane join them instead.
lassign [put rlp [dict replace $rlp bars {}] $rl_y [expr {$axis - $flank - $rl_width}]] - - rlp_right rl_top
lassign [put rln [dict replace $rln bars {}] $rl_y [expr {$axis + $flank}]] rln_left

# Run the output bars
set cx [expr {round(($axis - [dict get $cq width] / 2.0) * 200) / 200.0}]
foreach net {aop aon} info [list $rlp $rln] x0 [list [expr {$axis - $flank - $rl_width}] [expr {$axis + $flank}]] {
    lassign [lindex [dict get $info bars $net] 0] - xa xb
    set head [expr {$x0 + ($xa + $xb) / 2.0}]
    lassign [lindex [dict get $cq bars $net] 0] - ca cb
    set end [expr {$net eq "aop" ? $cx + $ca + 0.16 : $cx + $cb - 0.16}]
    eu::rect m2 $head [expr {$node_y - 0.07}] $end [expr {$node_y + 0.07}]
}

# Choose the trunk tracks, the RF inputs outside the loads
set singles {vss ahs asrc pbias enb vdd}
set rf [expr {int(ceil(($flank + $rl_width + 0.5 - ([llength $singles] - 1) * 0.4) / 0.8 - 1 - 1e-6))}]
set pairs [concat {{aop aon} {agp agn}} [lrepeat [expr {$rf - 2}] {- -}] {{rf_p rf_n}}]

# Place the pair above the couplers
lassign [put pair $pair [expr {$cq_top + 1.5}]] - - - pair_top

# Join the loads' rings on a vss lane
set lane [expr {$pair_top + 0.9}]
foreach side [list [expr {$rlp_right - 0.17}] [expr {$rln_left + 0.17}]] {
    if {$lane + 0.16 > $rl_top - 0.34} {eu::rect m1 [expr {$side - 0.17}] [expr {$rl_top - 0.34}] [expr {$side + 0.17}] [expr {$lane + 0.16}]}
    eu::via1 $side $lane
}
eu::rect m2 [expr {$rlp_right - 0.34}] [expr {$lane - 0.16}] [expr {$rln_left + 0.34}] [expr {$lane + 0.16}]
lappend eu::placed [list vss $lane [expr {$rlp_right - 0.34}] [expr {$rln_left + 0.34}]]

# Place the other groups, clear of the loads
set y [expr {$lane + 1.4}]
foreach name {tail ra cin} info [list $tail $ra $cin] {
    if {[dict get $info width] / 2.0 + 0.6 > $flank} {set y [expr {max($y, $rl_top + 1.5)}]}
    lassign [put $name $info $y] - - - top
    set y [expr {$top + 2.5}]
}

# Run the trunks
foreach net {gqp gqn} sign {-1 1} {
    set x [expr {$axis + $sign * $quad_gates}]
    lassign [eu::trunk $net $x] y0
    eu::pin $net m3 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y0 + 0.15}]
    set eu::placed [lsearch -all -inline -not -index 0 $eu::placed $net]
}
eu::trunks $axis $pairs $singles {vdd vss rf_p rf_n enb pbias}

# Write the layout
eu::write_wires [file join $out gds ed_drive.wires]
select top cell
puts "ed_drive: [box values]"
gds write [file join $out gds ed_drive.gds]
quit -noprompt
