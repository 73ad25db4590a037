# Self-mixing core layout
source [file join [file dirname [info script]] layout_setup.tcl]

# Check the plan against the sizes
foreach name [info globals core_*] {
    eu::need_number ed_core $name [set $name]
}

# Draw mirror units as pairs of fingers
proc half {w} {return [expr {$w / 2.0}]}
foreach name {core_load_nf core_m1_nf} {
    if {[set $name] % 2} {error "ed_core: $name [set $name] is odd, and the layout draws fingers in pairs"}
}
if {$core_rcm_l % 100} {error "ed_core: core_rcm_l $core_rcm_l um is no multiple of 100 um, the two 50 um strips a resistor has in each ABBA group"}
if {$core_rcm_l % 200} {error "ed_core: core_rcm_l $core_rcm_l um gives an odd count of ABBA groups, and the Rcm array mirrors its halves"}
if {$core_rdeg_l % 10} {error "ed_core: core_rdeg_l $core_rdeg_l um is no multiple of the 10 um strips"}
if {$core_bleed_m % 2} {error "ed_core: core_bleed_m $core_bleed_m is odd, and the two bleed rows mirror each other"}
if {$core_cb_l < 0.585} {error "ed_core: core_cb_l $core_cb_l um is shorter than the 0.585 um gate that holds the reuse couplers' gate contact"}
if {$core_cb_w < 0.48} {error "ed_core: core_cb_w $core_cb_w um leaves the reuse couplers' wells narrower than the kit's 0.84 um"}
foreach name {core_casn_nf core_casp_nf core_tail_sw_nf core_bleed_sw_nf} {
    if {![string is integer -strict [set $name]] || [set $name] < 1} {error "ed_core: $name [set $name] is no finger count"}
}
set groups {}

# Draw the signal nodes light: metal1 only at the foot of each column and narrow bars only
# over their own columns. Drains can afford the local interconnect's resistance, so only
# the quad's own source columns keep full straps below.
set eu::light {na nb da db pa pb out_p out_n gbp gbn}

# Let the short switch and cascode fingers share diffusion with their gate pads joined
set eu::bridged {en enb vcn vcp}

# Fold a device into nf fingers on one gate, its outer net on both ends
proc fold {gate outer inner nf} {
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$k % 2 ? [list $gate $inner $outer] : [list $gate $outer $inner]}]
    }
    return $fingers
}

# Mirror a row of fingers left to right
proc mirrored {fingers} {
    return [lmap finger [lreverse $fingers] {lassign $finger gate left right; list $gate $right $left}]
}

# Tail units in rows of 8, the top row holding the CMFB tails and the remainder
set per_row 8
set tail_rows [expr {$core_tail_m / $per_row}]
set rest [expr {$core_tail_m - $tail_rows * $per_row}]
if {$rest % 2 || $core_cmfb_tail_m % 2 || $rest + 2 * $core_cmfb_tail_m > $per_row} {
    error "ed_core: the top tail row of $per_row units needs even counts that fit, not $rest and twice $core_cmfb_tail_m"
}
set order [lrepeat [expr {$tail_rows * $per_row}] ts]
set half_row [concat [lrepeat [expr {$core_cmfb_tail_m / 2}] ta] [lrepeat [expr {$core_cmfb_tail_m / 2}] tb] [lrepeat [expr {$rest / 2}] ts]]
set order [concat $order $half_row [lreverse $half_row]]
lappend groups tail [eu::mirror ed_core_tail nfet [half $core_unit_n_w] $core_unit_n_l $per_row $order nbias vss vss 0]

# Tail and CMFB enable switches, the tail switch with ts on the outer columns
set fingers [fold en ts tail $core_tail_sw_nf]
lappend groups switch [eu::rows ed_core_switch nfet [list \
    [list ts [expr {$core_tail_sw_w / double($core_tail_sw_nf)}] $core_tail_sw_l $fingers] \
    [list cs $core_cmfb_sw_w $core_cmfb_sw_l {{en csa ta} {en csb tb}}]] vss 0]

# CMFB pair and its degeneration
lappend groups cmfb [eu::ccpair ed_core_cmfb nfet [expr {$core_cmfb_w / 4.0}] $core_cmfb_l ABBA \
    {sa csa sb csb da vdd db vbc ga cm gb vref bulk vss} 0]
set strips [concat dummy [lrepeat [expr {$core_rdeg_l / 10}] deg] dummy]
lappend groups rdeg [eu::reschain ed_core_rdeg 10 $strips {deg {csa csb}} vss]

# Capacitor across the degeneration, in its own n-well on csa
lappend groups cdg [eu::rows ed_core_cdg pfet [list [list cd $core_cdeg_w $core_cdeg_l {{csb csa csa}}]] csa 0]

# Bleeding with its switch, the control row and the diode's cascode in one n-well on vdd
set bleed_row [string map {A pa B pb} [split [string repeat ABBA [expr {$core_bleed_m / 2}]] ""]]
if {$core_ctl_m != 7 || $core_ctl_ref_m != 2} {error "ed_core: the control row holds 7 units a side and 2 reference units, not $core_ctl_m and $core_ctl_ref_m"}
set ctl_order {pa pb pa pb pb pa pa md md pb pb pa pa pb pa pb}

# Draw each control unit as two fingers round its drain
proc units {gate source order} {
    set fingers {}
    foreach net $order {lappend fingers [list $gate $source $net] [list $gate $net $source]}
    return $fingers
}

# Turn every other finger, so that each pair of like units in the ABBA order shares its drain
proc single_units {gates source order} {
    set fingers {}
    set k 0
    foreach net $order {
        set gate [dict get $gates $net]
        lappend fingers [expr {$k % 2 ? [list $gate $source $net] : [list $gate $net $source]}]
        incr k
    }
    return $fingers
}

# Rows run from the switch up to the control row, so that pa and pb leave from the top
lappend groups bleed [eu::rows ed_core_bleed pfet [list \
    [list bs [expr {$core_bleed_sw_w / double($core_bleed_sw_nf)}] $core_bleed_sw_l [fold enb vdd bls $core_bleed_sw_nf]] \
    [list kd $core_casd_w $core_casp_l {{vcp md vbc}}] \
    [list c [half $core_ctl_w] $core_ctl_l [units vbc bls $ctl_order] {pa bls pb md}]] vdd 0]

# Fixed bleed units as single fingers like their pbias reference in ed_bias. They get a ring
# of their own below the bleeding, because a gate bar spans its whole ring and the narrow
# ring keeps gbp and gbn short.
set rows {}
for {set k 0} {$k < 2} {incr k} {
    set part [lrange $bleed_row [expr {$k * $core_bleed_m}] [expr {($k + 1) * $core_bleed_m - 1}]]
    lappend rows [list b$k $core_unit_p_w $core_unit_p_l [single_units {pa gbp pb gbn} bls $part] [lindex {{pa bls pb} {pb bls pa}} $k]]
}
lappend groups fixed [eu::rows ed_core_fixed pfet $rows vdd 0]

# Draw the reuse couplers, A on the left and B mirrored on the right, each with source, drain
# and well on its node and its gate on its RF input, and place the bias resistor array
# between them with its node ends on top
proc reuse_couplers {cell w l chain_cell chain gap nets} {
    dict with nets {}
    set chain_x [expr {[eu::tight_capacitor_width $l] + $gap}]
    set width [expr {2 * $chain_x + [dict get $chain width]}]

    # Put the node bars on the array's track of the node ends
    set node_y [lindex [dict get $chain bars $na] 0 0]
    set y1 [expr {$node_y + 0.2}]
    set gate_y [expr {$y1 - $w - 0.325}]

    # Take the array's lowest vss bar only, the ring's, which leaves the couplers' height clear
    set bars [dict create]
    dict for {net list} [dict get $chain bars] {
        if {$net eq "vss"} {set list [list [lindex [lsort -real -index 0 $list] 0]]}
        foreach bar $list {
            lassign $bar y xa xb
            dict lappend bars $net [list $y [expr {$xa + $chain_x}] [expr {$xb + $chain_x}]]
        }
    }
    if {$gate_y - 0.16 < [lindex [dict get $bars $far] 0 0] + 0.3} {
        error "ed_core: core_cb_w $w um brings the reuse couplers' gate contacts down to the $far bar of their bias resistors"
    }

    load $cell -silent
    eu::spice_reset
    box values [eu::iu $chain_x] 0um [eu::iu $chain_x] 0um
    getcell $chain_cell child 0 0
    foreach side {a b} node [list $na $nb] gate [list $ga $gb] origin [list 0 $width] sign {1 -1} {
        set cap [eu::tight_capacitor [string toupper $side] $node $gate $origin $sign $w $l $y1]
        set xa [dict get $cap tap]
        set xb [lindex [dict get $cap columns] end]
        dict lappend bars $node [list $node_y [expr {min($xa, $xb) - 0.16}] [expr {max($xa, $xb) + 0.16}] [concat [list $xa] [dict get $cap columns]]]
        set xg [dict get $cap gate]
        dict lappend bars $gate [list $gate_y [expr {$xg - 0.16}] [expr {$xg + 0.16}]]
    }
    eu::label_bars [dict filter $bars script {net list} {expr {$net in [list $na $nb $ga $gb]}}]
    eu::write_cell $cell $bars vss
    return [dict create width $width height [expr {max([dict get $chain height], $y1 + 0.18)}] bars $bars]
}

# Reuse couplers right below the fixed units, their bias resistors between them
set rbb [eu::reschain ed_core_rbb $core_rb_l {dummy rbbp dummy rbbn dummy} {rbbp {pbias gbp} rbbn {pbias gbn}} vss]
lappend groups cb [reuse_couplers ed_core_cb $core_cb_w $core_cb_l ed_core_rbb $rbb 1.27 \
    {na gbp ga rf_p nb gbn gb rf_n far pbias}]

# Input pair, with the tail bar between the drain bars to keep da and db apart
if {$core_m1_nf % 4} {error "ed_core: core_m1_nf $core_m1_nf does not fill whole ABBA groups"}
lappend groups in [eu::ccpair ed_core_in nfet [expr {$core_m1_w / $core_m1_nf}] $core_m1_l [string repeat ABBA [expr {$core_m1_nf / 4}]] \
    {sa tail sb tail da da db db ga g1p gb g1n bulk vss} 0 {da tail db vss}]

# pMOS cascodes of the bleeding, in their own n-well on vdd right below the quad
set fingers [fold vcp pa na $core_casp_nf]
set fingers [concat $fingers [string map {pa pb na nb} [mirrored $fingers]]]
lappend groups casp [eu::rows ed_core_casp pfet [list \
    [list kp [expr {$core_casp_w / double($core_casp_nf)}] $core_casp_l $fingers {{na nb} {pa pb}}]] vdd 0]

# List the fingers of one cross-coupled pair of the quad, each device in nf single fingers
# on the source node, ABBA along the row and the first drain on both ends
proc quad_pair {source first gate_first second gate_second nf} {
    set columns {}
    for {set k 0} {$k <= 2 * $nf} {incr k} {
        lappend columns [expr {$k % 2 ? $source : ($k / 2 % 2 ? $second : $first)}]
    }
    set fingers {}
    foreach left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
        set gate [expr {$first in [list $left $right] ? $gate_first : $gate_second}]
        lappend fingers [list $gate $left $right]
    }
    return $fingers
}

# nMOS cascodes, quad and output short in one ring, the cascodes at the bottom next to the
# pMOS cascodes. The quad's devices are drawn in the schematic's fingers, like their replica
# in ed_bias, and each cross-coupled pair is common-centroid. The source nodes share the
# nearest track, na under its own pair and nb under the other, and a dummy between the
# pairs keeps their outer columns apart.
if {$core_quad_nf % 2} {error "ed_core: core_quad_nf $core_quad_nf is odd, and each quad pair runs ABBA"}
set fingers [fold vcn da na $core_casn_nf]
set fingers [concat $fingers [string map {da db na nb} [mirrored $fingers]]]
set quad [concat {{vss vss vss}} [quad_pair na out_n gqp out_p gqn $core_quad_nf] {{vss vss vss}} \
    [quad_pair nb out_p gqp out_n gqn $core_quad_nf] {{vss vss vss}}]

# Strap the quad sources in full, because some 70 ohm of local interconnect in series with
# each would cost about 0.15 dB, and the C-only extraction would not show it
set eu::strapped {na nb}
lappend groups quad [eu::rows ed_core_quad nfet [list \
    [list kn [expr {$core_casn_w / double($core_casn_nf)}] $core_casn_l $fingers {{na nb} {da db}}] \
    [list q [expr {$core_quad_w / double($core_quad_nf)}] $core_quad_l $quad {{na nb} out_n out_p vss}] \
    [list sn $core_short_w $core_short_l {{enb out_p out_n}}]] vss 0]
set eu::strapped {}

# pMOS output short in an n-well on vdd
lappend groups short [eu::rows ed_core_short pfet [list [list sp $core_short_w $core_short_l {{en out_p out_n}}]] vdd 0]

# Loads, each in its own well
lappend groups load [eu::isopair ed_core_load [expr {$core_load_w / $core_load_nf}] $core_load_l $core_load_nf \
    {sa vdd da out_n ga plg bulka bulk_n sb vdd db out_p gb plg bulkb bulk_p}]

# Feed-forward capacitors from each output to cm, sharing one n-well on cm
lappend groups cf [eu::rows ed_core_cf pfet [list [list cf $core_cff_w $core_cff_l {{out_n cm cm} {out_p cm cm}}]] cm 0]

# Common-mode sense resistors, each output at the end of the array next to its trunk.
# The right half swaps the two resistors, so that out_n and out_p sit at mirrored strips.
set half_groups [expr {$core_rcm_l / 200}]
set strips [concat dummy [lrepeat $half_groups rp rn rn rp] [lrepeat $half_groups rn rp rp rn] dummy]
lappend groups rcm [eu::reschain ed_core_rcm 50 $strips {rp {cm out_p} rn {out_n cm}} vss 1]

# Gate bias resistors
lappend groups rb [eu::reschain ed_core_rb $core_rb_l {dummy rb1p rbqp rbqn rb1n dummy} \
    {rb1p {vb1 g1p} rb1n {vb1 g1n} rbqp {vb2 gqp} rbqn {vb2 gqn}} vss]

# Input couplers, pMOS accumulation capacitors each in its own well on its gate node
lappend groups cin [eu::isopair ed_core_cin $core_cc_w $core_cc_l 1 \
    {sa g1p da g1p ga rf_p bulka g1p sb g1n db g1n gb rf_n bulkb g1n}]

# Stack the groups with the bleeding below the input pair, so that the output nets
# run only from the quad to the sense resistors
set stacked {}
foreach name {tail switch cmfb rdeg cdg cb fixed bleed in casp quad short load cf rcm rb cin} {
    lappend stacked $name [dict get $groups $name]
}
set axis [eu::stack ed_core $stacked {cdg cb fixed bleed casp short load cf cin}]

# Run the cascode nodes next to the axis over their own columns, so that their bars need no
# lengthening, with vcp between them. The list is mirrored about vcp, so that pa, na and da
# face pb, nb and db. Two empty tracks keep the quad gates' trunks off the input gates',
# which run beside them for some 120 um.
set singles {vb2 plg pbias vss vdd cm en enb md da na pa vcp pb nb db vcn tail vbc vref ts nbias bls vb1 -}

# Run gbp and gbn on the tracks of da and db, which start only at the input pair above, so
# that no other trunk runs beside them
set offset [expr {([lsearch $singles db] - [lsearch $singles vcp]) * 0.8}]
foreach net {gbp gbn} sign {-1 1} {
    eu::trunk $net [expr {$axis + $sign * $offset}]
    set eu::placed [lsearch -all -inline -not -index 0 $eu::placed $net]
}
eu::trunks $axis {{- -} {out_n out_p} {- -} {ta tb} {csa csb} {bulk_n bulk_p} {gqp gqn} {- -} {- -} {g1p g1n} {rf_p rf_n}} $singles \
    {vdd vss rf_p rf_n en enb nbias pbias plg vb1 vb2 vref vcn vcp gqp gqn out_p out_n bulk_p bulk_n cm}

# Run vcp on down between the trunks of pa and pb to the fixed units, because below the bleed
# control row the two would otherwise face each other with no track between them
set heights [dict create]
foreach bar $eu::placed {dict lappend heights [lindex $bar 0] [lindex $bar 1]}
set low [tcl::mathfunc::min {*}[dict get $heights pa] {*}[dict get $heights pb]]
eu::rect m3 [expr {$axis - 0.15}] $low [expr {$axis + 0.15}] [tcl::mathfunc::min {*}[dict get $heights vcp]]

# Write the layout
eu::write_wires [file join $out gds ed_core.wires]
select top cell
puts "ed_core: [box values]"
gds write [file join $out gds ed_core.gds]
quit -noprompt
