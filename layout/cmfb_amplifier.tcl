# jullowpass CMFB amplifier from the kit's device generators (make layout)

set output build/layout/cmfb_amplifier.gds

drc off
snap internal
cellname rename (UNNAMED) cmfb_amplifier

source [file join [file dirname [info script]] lib draw.tcl]

# unit resistor, heads at top and bottom
proc resistor {name x y} {
    global terminal resistor_l
    place $name sky130_fd_pr__res_high_po_0p35 $x $y l $resistor_l nx 1 guard 0
    set head [expr {$resistor_l / 2 + 1.8}]
    set terminal($name,top) [list [list $x [expr {$y + $head}]]]
    set terminal($name,bottom) [list [list $x [expr {$y - $head}]]]
}

# columns
# The A side's nets rise left of the axis and their B twins at mirrored places.
set vss_x -37.5
set vdd_x 37.5
set left_edge -38.2
set right_edge 38.2
set column(tail_a) -1.2
set column(tail_b) 1.2
set column(source_sa) -4.2
set column(source_ra) -3.0
set column(source_rb) 3.0
set column(source_sb) 4.2
set column(vbn) -12.0
set column(pref_sink) 12.0
set column(vcm) -16.0
set column(vcmfb) 16.0
set column(outp) -20.0
set column(outn) 20.0
set column(pref) 26.0
set column(pd_n) -26.0
set column(pd) -28.0

set placed 0
set cursor 0
tap p -36.5 36.5 $vss_x

# tail strings
# Each string of two N units in series is one two-finger device, whose middle strip is the
# string's midpoint and needs no wire. The two rows hold A B P and P B A, so the tails of
# both pairs and the reference sink share one centroid, with a dummy unit at each row end.
set string_x {-18.0 0.0 18.0}
set dummy_x 31.8
set tail_rows {
    {tail_a tail_b pref_sink}
    {pref_sink tail_b tail_a}
}
# the drain strip of each string, towards the axis on the left and away from it on the right
set drain_strip {
    {s0 s2 s0}
    {s2 s0 s2}
}

channel tail_sd_1 4
foreach row {1 2} gates {up down} {
    if {$gates eq "up"} {
        set edge $cursor
    } else {
        set edge [expr {$cursor + 4.6}]
    }
    mos tail_dummy_${row}l nfet -$dummy_x $edge 4 8 1 $gates
    mos tail_dummy_${row}r nfet $dummy_x $edge 4 8 1 $gates
    lappend tail_dummy_gates tail_dummy_${row}l,g tail_dummy_${row}r,g
    lappend tail_vss($row) tail_dummy_${row}l,s0 tail_dummy_${row}l,s1 tail_dummy_${row}r,s0 tail_dummy_${row}r,s1
    foreach net [lindex $tail_rows [expr {$row - 1}]] x $string_x drain [lindex $drain_strip [expr {$row - 1}]] {
        set name string_${row}_$net
        mos $name nfet $x $edge 8 8 2 $gates
        lappend tail_net($net,$row) $name,$drain
        lappend tail_vss($row) $name,[expr {$drain eq "s0" ? "s2" : "s0"}]
        lappend tail_gates($row) $name,g
    }
    if {$gates eq "up"} {
        set cursor [expr {$edge + 4.6}]
        channel tail_gates 3
    } else {
        set cursor $edge
        channel tail_sd_2 4
    }
}
tap p -36.5 36.5 $vss_x

# sense and reference pairs
# One row of W=4 units holds each W=8 device as two halves at mirrored places, in the order
# sA rA sB rB rB sB rA sA, so each pair and both pairs share one centroid.
set pair_order {dummy sense_a ref_a sense_b ref_b ref_b sense_b ref_a sense_a dummy}
channel pair_sd 7
set edge $cursor
set k 0
foreach device $pair_order {
    set x [expr {($k - 4.5) * 5.6}]
    set name pair_$k
    mos $name nfet $x $edge 4 4 1 up
    if {$device eq "dummy"} {
        lappend pair_vss $name,s0 $name,s1
        lappend pair_dummy_gates $name,g
    } else {
        # drain strips face away from the axis
        if {$k < 5} {
            lappend pair_drain($device) $name,s0
            lappend pair_source($device) $name,s1
        } else {
            lappend pair_drain($device) $name,s1
            lappend pair_source($device) $name,s0
        }
        lappend pair_gate($device) $name,g
    }
    incr k
}
set cursor [expr {$edge + 4.6}]
channel pair_gates 4
tap p -36.5 36.5 $vss_x

# vcmfb diode, reference cascode and power-down switches
channel misc_sd 6
set edge $cursor
mos hold_p nfet -24.0 $edge 0.42 0.5 1 up
mos pd_inv_n nfet -21.0 $edge 0.42 0.15 1 up
mos pd_vcmfb nfet -18.0 $edge 0.42 0.15 1 up
mos diode nfet -10.0 $edge 3 6 1 up
mos diode_replica nfet -2.0 $edge 8 2 1 up
mos pref_cascode nfet 6.0 $edge 2.5 1 1 up
mos pd_diode nfet 2.5 $edge 0.42 0.15 1 up
mos hold_n nfet 24.0 $edge 0.42 0.5 1 up
set cursor [expr {$edge + 8.6}]
channel misc_gates 4
tap p -36.5 36.5 $vss_x

# resistor row
# Twenty units of l=37.5 at 1.2 um pitch, with a dummy on vss at each end. The P mirror's
# three 150k resistors take four units each, two on either side at mirrored places, and
# the degeneration resistors sit between them as sA rA rA sA and sB rB rB sB.
set resistor_l 37.5
set resistor_order {
    dummy source1 source1 pref pref source2 source2
    degen_sa degen_ra degen_ra degen_sa degen_sb degen_rb degen_rb degen_sb
    source2 source2 pref pref source1 source1 dummy
}
channel resistor_bottom 4
set y [expr {$cursor + $resistor_l / 2 + 2.4}]
set k 0
foreach device $resistor_order {
    set name r_$k
    set resistor_x($k) [expr {($k - 10.5) * 1.2}]
    resistor $name $resistor_x($k) $y
    lappend resistor_units($device) $name
    incr k
}
set cursor [expr {$y + $resistor_l / 2 + 2.4}]
channel resistor_top 8

# P mirror
# W=20 devices as two W=10 units each, in the order s1 p s2 s2 p s1 between dummies.
set nwell_bottom $cursor
set cursor [expr {$cursor + 0.3}]
tap n -36.5 36.5 $vdd_x
set load_order {dummy source1 pref_diode source2 source2 pref_diode source1 dummy}
channel load_sd 7
set edge $cursor
set k 0
foreach device $load_order {
    set x [expr {($k - 3.5) * 5.6}]
    set name load_$k
    mos $name pfet $x $edge 10 4 1 up
    if {$device eq "dummy"} {
        lappend load_vdd $name,s0 $name,s1
        lappend load_dummy_gates $name,g
    } else {
        if {$k < 4} {
            lappend load_drain($device) $name,s0
            lappend load_source($device) $name,s1
        } else {
            lappend load_drain($device) $name,s1
            lappend load_source($device) $name,s0
        }
        lappend load_gates $name,g
    }
    incr k
}
mos pd_inv_p pfet -24.0 $edge 0.84 0.15 1 up
mos pd_pref pfet 24.0 $edge 0.42 0.15 1 up
set cursor [expr {$edge + 10.6}]
channel load_gates 4
tap n -36.5 36.5 $vdd_x
rect nwell $left_edge $nwell_bottom $right_edge [expr {$cursor + 0.3}]
set top [expr {$cursor + 0.3}]

# power straps
rect metal3 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] $top
rect metal3 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] $top

# tails
foreach row {1 2} channel {tail_sd_1 tail_sd_2} {
    wire $channel 0 $tail_vss($row) $vss_x
    strap vss $channel 0
    wire $channel 1 $tail_net(tail_a,$row) $column(tail_a)
    wire $channel 2 $tail_net(tail_b,$row) $column(tail_b)
    wire $channel 3 $tail_net(pref_sink,$row) $column(pref_sink)
}
wire tail_gates 0 $tail_gates(1) $column(vbn)
wire tail_gates 1 $tail_dummy_gates $vss_x
strap vss tail_gates 1
wire tail_gates 2 $tail_gates(2) $column(vbn)
riser $column(vbn) {tail_gates 0} {tail_gates 2}

# pairs
wire pair_sd 0 $pair_vss $vss_x
strap vss pair_sd 0
wire pair_sd 1 [concat $pair_drain(sense_a) $pair_drain(sense_b)] $vdd_x
strap vdd pair_sd 1
wire pair_sd 2 [concat $pair_drain(ref_a) $pair_drain(ref_b)] $column(vcmfb)
foreach device {sense_a ref_a sense_b ref_b} net {source_sa source_ra source_sb source_rb} track {3 4 5 6} {
    wire pair_sd $track $pair_source($device) $column($net)
}
wire pair_gates 0 [concat $pair_gate(ref_a) $pair_gate(ref_b)] $column(vcm)
wire pair_gates 1 $pair_gate(sense_a) $column(outp)
wire pair_gates 2 $pair_gate(sense_b) $column(outn)
wire pair_gates 3 $pair_dummy_gates $vss_x
strap vss pair_gates 3

# diode, cascode and switches
wire misc_sd 0 {hold_p,s1 pd_inv_n,s1 pd_vcmfb,s1 diode,s1 pd_diode,s1 hold_n,s0} $vss_x
strap vss misc_sd 0
wire misc_sd 1 {pd_vcmfb,s0 diode_replica,s0} $column(vcmfb)
wire misc_sd 2 {diode,s0 diode_replica,s1 pd_diode,s0}
wire misc_sd 3 hold_p,s0 $column(outp)
wire misc_sd 3 pref_cascode,s0 $column(pref_sink)
wire misc_sd 3 hold_n,s1 $column(outn)
wire misc_sd 4 pref_cascode,s1 $column(pref)
wire misc_sd 5 pd_inv_n,s0 $column(pd_n)
wire misc_gates 0 {hold_p,g hold_n,g}
wire misc_gates 1 {pd_inv_n,g pd_vcmfb,g pd_diode,g} $column(pd)
wire misc_gates 2 diode,g $column(vcmfb)
wire misc_gates 3 {diode_replica,g pref_cascode,g} $column(vcm)

# resistors
# Each P resistor starts at its outer unit's top, crosses the axis on a top link and ends
# at the top of its outer unit on the right. Each degeneration resistor has both ends below.
wire resistor_bottom 0 {r_0,bottom r_21,bottom} $vss_x
strap vss resistor_bottom 0
wire resistor_top 0 {r_0,top r_21,top} $vss_x
strap vss resistor_top 0
foreach device {source1 pref source2} track {1 2 3} {
    lassign $resistor_units($device) outer_l inner_l inner_r outer_r
    wire resistor_bottom 1 "$outer_l,bottom $inner_l,bottom"
    wire resistor_bottom 1 "$inner_r,bottom $outer_r,bottom"
    wire resistor_top $track "$inner_l,top $inner_r,top"
    lappend resistor_vdd $outer_l,top
    set resistor_end($device) $outer_r,top
}
wire resistor_top 6 $resistor_vdd $vdd_x
strap vdd resistor_top 6
foreach device {degen_sa degen_sb} {
    lassign $resistor_units($device) first second
    wire resistor_top 4 "$first,top $second,top"
}
foreach device {degen_ra degen_rb} {
    lassign $resistor_units($device) first second
    wire resistor_top 5 "$first,top $second,top"
}
wire resistor_bottom 2 {r_9,bottom r_10,bottom} $column(tail_a)
wire resistor_bottom 2 {r_11,bottom r_12,bottom} $column(tail_b)
foreach unit {r_7 r_8 r_13 r_14} net {source_sa source_ra source_rb source_sb} {
    wire resistor_bottom 3 $unit,bottom $column($net)
}

# P mirror
wire load_sd 0 [concat $load_vdd pd_inv_p,s1 pd_pref,s1] $vdd_x
strap vdd load_sd 0
wire load_sd 1 [concat $load_drain(source1) $load_drain(source2)] $column(vcmfb)
wire load_sd 2 [concat $load_drain(pref_diode) pd_pref,s0] $column(pref)
wire load_sd 6 pd_inv_p,s0 $column(pd_n)
foreach device {source1 pref_diode source2} track {3 4 5} unit {source1 pref source2} {
    set end_x [lindex $terminal($resistor_end($unit)) 0 0]
    wire resistor_top 7 $resistor_end($unit)
    wire load_sd $track $load_source($device) $end_x
    set source_column($unit) [list $end_x $track]
}
wire load_gates 0 $load_gates $column(pref)
wire load_gates 1 $load_dummy_gates $vdd_x
strap vdd load_gates 1
wire load_gates 2 pd_inv_p,g $column(pd)
wire load_gates 3 pd_pref,g $column(pd_n)

# risers
riser $column(tail_a) {tail_sd_1 1} {tail_sd_2 1} {resistor_bottom 2}
riser $column(tail_b) {tail_sd_1 2} {tail_sd_2 2} {resistor_bottom 2}
riser $column(pref_sink) {tail_sd_1 3} {tail_sd_2 3} {misc_sd 3}
foreach net {source_sa source_ra source_sb source_rb} track {3 4 5 6} {
    riser $column($net) [list pair_sd $track] {resistor_bottom 3}
}
riser $column(vcmfb) {pair_sd 2} {misc_sd 1} {misc_gates 2} {load_sd 1}
riser $column(vcm) {pair_gates 0} {misc_gates 3}
riser $column(outp) {pair_gates 1} {misc_sd 3}
riser $column(outn) {pair_gates 2} {misc_sd 3}
riser $column(pref) {misc_sd 4} {load_sd 2} {load_gates 0}
riser $column(pd_n) {misc_sd 5} {load_sd 6} {load_gates 3}
riser $column(pd) {misc_gates 1} {load_gates 2}
foreach unit {source1 pref source2} {
    lassign $source_column($unit) x track
    riser $x {resistor_top 7} [list load_sd $track]
}

# ports
pin vdd metal3 $vdd_x [expr {$top - 1.0}]
pin vss metal3 $vss_x [expr {$top - 1.0}]
pin outp metal3 $column(outp) [track_y pair_gates 1]
pin outn metal3 $column(outn) [track_y pair_gates 2]
pin vcm metal3 $column(vcm) [track_y pair_gates 0]
pin vcmfb metal3 $column(vcmfb) [track_y misc_sd 1]
pin vbn metal3 $column(vbn) [track_y tail_gates 0]
pin pd metal2 [lindex $terminal(pd_vcmfb,g) 0 0] [track_y misc_gates 1]
pin hold metal2 [lindex $terminal(hold_p,g) 0 0] [track_y misc_gates 0]

select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output, [format %.1f [expr {$right_edge - $left_edge}]] x [format %.1f $top] um"
quit -noprompt
