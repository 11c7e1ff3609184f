# jullowpass transconductor from the kit's device generators (make layout)

# tail rows, bottom to top, as left and right device: drain side and gate
# A tail_gate device is two W=4 units of one side on a shared drain. Each side has one
# in either column, so the tail_gate units share one centroid. The cmfb units take
# the middle row, one per side.
set tail_rows {
    {{p tail_gate} {n tail_gate}}
    {{p cmfb_gate} {n cmfb_gate}}
    {{n tail_gate} {p tail_gate}}
}

# P unit rows, bottom to top, slots -4 to 4: drain side, or d for a dummy
# Five units a side in one mirrored row cannot share a centroid, so the first row
# holds three a side at 1 to 3 slots from the middle and the second two at 1 and 3,
# and the p units' slot sums of 2 and -2 cancel.
set load_rows {
    {d n p n d p n p d}
    {d p d n d p d n d}
}

# device sizes: total W, L and fingers
set input_size {40 2 4}
set tail_size {8 8 2}
set cmfb_size {3 6 1}
set compensation_size {2 3 1}

set output build/layout/transconductor.gds

drc off
snap internal
cellname rename (UNNAMED) transconductor

source [file join [file dirname [info script]] lib draw.tcl]

# unit resistor, heads at top and bottom
proc resistor {name x y} {
    global terminal
    place $name sky130_fd_pr__res_high_po_0p69 $x $y l 5.8 nx 1 guard 0
    set terminal($name,top) [list [list $x [expr {$y + 4.87}]]]
    set terminal($name,bottom) [list [list $x [expr {$y - 4.87}]]]
}

# columns
# Risers run outside the device rows, p side nets on the left and their n twins mirrored.
# The source nets rise at the centre instead, so both carry the same length of wire
# from the resistor array, where the two chains start side by side at the left end.
# A grounded riser runs between them, since any capacitance from one source to the
# other adds to the compensation capacitors.
set vss_x -34.5
set vdd_x 31.5
set column(source_p) -0.9
set column(shield) 0.0
set column(outn) -28
set column(cascode_n) -29
set column(cascode_gate) -30
set column(tail_gate) -31
set column(cmfb_gate) -32
set column(load_gate) -33
set column(source_n) 0.9
set column(outp) 28
set column(cascode_p) 29
set column(middle) 30
set column(drain_p) -24.5
set column(drain_n) 24.5
set column(en) -29
set column(en_upper) -26
set column(en_n_left) -27
set column(en_n_right) 27
set left_edge -35.2
set right_edge 32.2

# logic slots, enable and trim inverters
set slot_pitch 1.6
proc slot {k} { expr {-25.0 + $k * $::slot_pitch} }

# resistor positions: 48 places, dummies at both ends
proc resistor_x {position} { expr {($position - 23.5) * 1.17} }

set placed 0
set cursor 0

# bottom well tap, then the logic pfets, the follower and its bias
tap n -25.8 5.2 $vdd_x
channel logic_sd 5
set edge $cursor
mos en_inverter_p pfet [slot 0] $edge 0.84 0.15 1 up
foreach bit {0 1 2 3} {
    mos t${bit}_inverter_p pfet [slot [expr {$bit + 1}]] $edge 0.84 0.15 1 up
}
mos clamp_load pfet [slot 5] $edge 0.84 0.5 1 up
mos pass_load_p pfet [slot 6] $edge 0.84 0.5 1 up
mos clamp_middle pfet [slot 8] $edge 0.42 0.15 1 up
mos follower_bias pfet 1.0 $edge 5 8 1 up
mos follower pfet 9.0 $edge 5 2 1 up
set cursor [expr {$edge + 5.9}]
rect nwell -26.0 0 5.6 $cursor

# follower well, tied to its source
set follower_well_top $cursor
rect nwell 7.4 [expr {$edge - 0.5}] 11.6 $follower_well_top
rect nsubdiff 10.9 [expr {$edge + 0.5}] 11.3 [expr {$edge + 4.5}]
rect nsubdiffcont 11.015 [expr {$edge + 0.7}] 11.185 [expr {$edge + 4.3}]
rect locali 11.015 [expr {$edge + 0.6}] 11.185 [expr {$edge + 4.4}]
rect viali 11.015 [expr {$edge + 0.8}] 11.185 [expr {$edge + 4.2}]
rect metal1 10.955 [expr {$edge + 0.7}] 11.245 [expr {$edge + 4.3}]
rect metal1 10.97 [expr {$edge + 0.2}] 11.23 [expr {$edge + 0.8}]
set terminal(follower_tap,s0) [list [list 11.1 [expr {$edge + 0.2}]]]

# gate channel shared by the two logic rows
channel logic_gates 9

# logic nfets and trim switches
set edge [expr {$cursor + 6.6}]
mos en_inverter_n nfet [slot 0] $edge 0.42 0.15 1 down
foreach bit {0 1 2 3} {
    mos t${bit}_inverter_n nfet [slot [expr {$bit + 1}]] $edge 0.42 0.15 1 down
}
mos pass_load_n nfet [slot 5] $edge 0.42 0.5 1 down
mos clamp_tail nfet [slot 6] $edge 0.42 0.5 1 down
mos pass_tail nfet [slot 7] $edge 0.42 0.5 1 down
mos pass_cmfb nfet [slot 8] $edge 0.42 0.5 1 down
mos clamp_cmfb nfet [slot 9] $edge 0.42 0.5 1 down
mos clamp_cascode nfet [slot 10] $edge 0.42 0.5 1 down
# Each switch is one to four single-finger devices side by side, because the generator
# alternates the gate contacts of short multi-finger devices above and below the
# diffusion, where they would meet the drops. Strip 0 of every finger takes the
# segment's end towards the source, and strip 1 its end towards the midpoint.
proc trim_switch {name x count w} {
    global edge switch_terms switch_gates
    for {set k 0} {$k < $count} {incr k} {
        mos ${name}_$k nfet [expr {$x + 1.05 * $k}] $edge $w 0.15 1 down
        lappend switch_terms($name,0) ${name}_$k,s0
        lappend switch_terms($name,1) ${name}_$k,s1
        lappend switch_gates($name) ${name}_$k,g
    }
}
trim_switch short3_p -7.0 1 3
trim_switch short3_n -5.95 1 3
trim_switch short2_n 7.0 1 6
trim_switch short2_p 8.05 1 6
trim_switch short1_n 11.6 2 6
trim_switch short1_p 14.05 2 6
trim_switch short0_n 16.5 4 6
trim_switch short0_p 21.05 4 6
set cursor $edge
channel switch_sd 11
tap p -34.0 31.0 $vss_x

# resistor array
# Pairs of units alternate p n, n p, so each segment of one half sits among the
# units of the same segment of the other half.
channel resistor_bottom 6
set y [expr {$cursor + 5.1}]
resistor dummy_r0 [resistor_x 0] $y
resistor dummy_r1 [resistor_x 47] $y
# Unit j of a half is r_p_j or r_n_j. Counted from the source end, units 0 to 7 are fixed,
# then come segments of 8, 4, 2 and 1 units for t3 to t0.
for {set j 0} {$j < 23} {incr j} {
    if {$j % 2 == 0} {
        set order {p n}
    } else {
        set order {n p}
    }
    foreach side $order position [list [expr {2 * $j + 1}] [expr {2 * $j + 2}]] {
        resistor r_${side}_$j [resistor_x $position] $y
    }
}
set cursor [expr {$y + 5.1}]
channel resistor_top 3
tap p -34.0 31.0 $vss_x

# tail units, two columns with dummy rows above and below
# Two units share each drain strip, which halves the source net's junction area and
# leaves it almost no sidewall. Their fingers keep the schematic's W=4, since a
# narrower finger falls in another bin of the kit's model than the bias diode.
# Each row has its own source and drain channel, because units above and below
# would drop their drains at the same x. Rows pair up on shared gate channels.
lassign $tail_size tail_w tail_l tail_nf
set tail_finger [expr {$tail_w / $tail_nf}]
set tail_x [expr {($tail_nf * ($tail_l + 0.29) + 1.2) / 2}]
proc tail_unit {name x edge gates {size {}}} {
    if {$size eq ""} {
        set size $::tail_size
    }
    lassign $size w l nf
    mos $name nfet $x $edge $w $l $nf $gates
}

channel tail_sd_dummy 1
set edge $cursor
tail_unit dummy_t0 -$tail_x $edge up
tail_unit dummy_t1 $tail_x $edge up
set cursor [expr {$edge + $tail_finger + 0.8}]
set index 0
set sd 0
foreach row $tail_rows {
    set gates [expr {$sd % 2 ? "up" : "down"}]
    set gate [expr {($sd + 1) / 2}]
    if {$gates eq "down"} {
        channel tail_gates_$gate 2
        set edge [expr {$cursor + $tail_finger + 0.6}]
        set track 1
    } else {
        channel tail_sd_$sd 3
        set edge $cursor
        set track 0
    }
    foreach unit $row x [list -$tail_x $tail_x] {
        lassign $unit side net
        tail_unit tail_$index $x $edge $gates [expr {$net eq "cmfb_gate" ? $cmfb_size : $tail_size}]
        for {set k 0} {[info exists terminal(tail_$index,s$k)]} {incr k} {
            if {$k % 2} {
                lappend tail_drain($side,$sd) tail_$index,s$k
            } else {
                lappend tail_source($sd) tail_$index,s$k
            }
        }
        lappend tail_gates($gate,$track) tail_$index,g
        set tail_gate_net($gate,$track) $net
        incr index
    }
    if {$gates eq "down"} {
        set cursor $edge
        channel tail_sd_$sd 3
        tap p -34.0 31.0 $vss_x
    } else {
        set cursor [expr {$edge + $tail_finger + 0.8}]
    }
    incr sd
}
channel tail_sd_top 1
set edge $cursor
tail_unit dummy_t2 -$tail_x $edge up
tail_unit dummy_t3 $tail_x $edge up
set cursor [expr {$edge + $tail_finger + 0.8}]
channel tail_gates_top 1
tap p -34.0 31.0 $vss_x

# input pair, input cascodes and compensation capacitors, mirrored about x = 0
channel input_sd 3
set edge $cursor
# The sources take the inner strips of the input devices, which carry no sidewall.
mos input_p nfet -12.5 $edge {*}$input_size up
mos input_cascode_p nfet -6.0 $edge 10 0.5 1 up
mos compensation_n nfet -2.0 $edge {*}$compensation_size up
mos compensation_p nfet 2.0 $edge {*}$compensation_size up
mos input_cascode_n nfet 6.0 $edge 10 0.5 1 up
mos input_n nfet 12.5 $edge {*}$input_size up
set cursor [expr {$edge + 10.8}]
channel input_gates 5
tap p -34.0 31.0 $vss_x

# P units and load cascodes in one well
# The first P row sits more than 15 um from the upper well taps, so the well gets a tap below it too.
set nwell_bottom [expr {$cursor + 0.3}]
set cursor [expr {$cursor + 0.6}]
tap n -34.0 31.0 $vdd_x
set pitch 5.4
foreach row $load_rows orientation {up down} part {a b} {
    if {$orientation eq "up"} {
        channel load_sd_$part 4
        set edge $cursor
    } else {
        set edge [expr {$cursor + 5.7}]
    }
    foreach side $row slot {-4 -3 -2 -1 0 1 2 3 4} {
        set name load_${part}[expr {$slot + 4}]
        mos $name pfet [expr {$slot * $pitch}] $edge 5 4 1 $orientation
        if {$side eq "d"} {
            lappend load_dummy($part) $name,s0 $name,s1
            lappend load_dummy_gates($part) $name,g
        } else {
            lappend load_drain($side,$part) $name,s1
            lappend load_source($part) $name,s0
            lappend load_gates($part) $name,g
        }
    }
    if {$part eq "a"} {
        mos clamp_drain_p pfet -25.0 $edge 0.42 0.15 1 up
        mos clamp_drain_n pfet 25.0 $edge 0.42 0.15 1 up
    }
    if {$orientation eq "up"} {
        set cursor [expr {$edge + 5.8}]
        channel load_gates 5
    } else {
        set cursor $edge
        channel load_sd_$part 3
    }
}
tap n -34.0 31.0 $vdd_x
channel cascode_sd 2
set edge $cursor
mos load_cascode_n pfet -6.0 $edge 10 1 2 up
mos load_cascode_p pfet 6.0 $edge 10 1 2 up
mos bypass_cascode_n pfet -12.0 $edge 0.42 0.15 1 up
mos bypass_cascode_p pfet 12.0 $edge 0.42 0.15 1 up
set cursor [expr {$edge + 5.8}]
channel cascode_gates 2
tap n -34.0 31.0 $vdd_x
rect nwell $left_edge $nwell_bottom $right_edge $cursor

# bypass nfets above the well, next to the output and cascode risers
set cursor [expr {$cursor + 0.4}]
tap p -34.0 31.0 $vss_x
channel bypass_sd 2
set edge $cursor
mos bypass_nfet_n nfet -24.0 $edge 0.42 0.15 1 up
mos bypass_nfet_p nfet 24.0 $edge 0.42 0.15 1 up
set cursor [expr {$edge + 1.4}]
channel bypass_gates 1
set top $cursor

# power straps
rect metal3 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] $top
rect metal3 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] $top

proc strap {net channel track} {
    set x [expr {$net eq "vss" ? $::vss_x : $::vdd_x}]
    via2 $x [track_y $channel $track]
}

# logic rows
wire logic_sd 0 {en_inverter_p,s0 t0_inverter_p,s0 t1_inverter_p,s0 t2_inverter_p,s0 t3_inverter_p,s0
    clamp_load,s0 clamp_middle,s0 follower_bias,s1} $vdd_x
strap vdd logic_sd 0
wire logic_sd 1 {follower,s1} $vss_x
strap vss logic_sd 1
wire logic_sd 2 {follower_bias,s0 follower,s0 follower_tap,s0} $column(cascode_gate)
wire logic_sd 3 {clamp_load,s1 pass_load_p,s0} $column(load_gate)
set inverters {en t0 t1 t2 t3}
foreach name $inverters k {0 1 2 3 4} {
    set riser_x($name) [expr {[slot $k] + 0.8}]
    wire logic_sd 4 ${name}_inverter_p,s1 $riser_x($name)
    wire switch_sd 1 ${name}_inverter_n,s1 $riser_x($name)
}
set riser_x(vbp) [expr {[slot 5] + 0.8}]
wire logic_sd 4 pass_load_p,s1 $riser_x(vbp)
wire logic_sd 4 clamp_middle,s1 $column(middle)
wire switch_sd 1 pass_load_n,s1 $riser_x(vbp)
riser $riser_x(vbp) {logic_sd 4} {switch_sd 1}
foreach name $inverters track {2 6 5 4 3} {
    riser $riser_x($name) {logic_sd 4} [list logic_gates $track] {switch_sd 1}
}

foreach bit {0 1 2 3} {
    wire logic_gates 0 "t${bit}_inverter_p,g t${bit}_inverter_n,g"
}
wire logic_gates 1 {en_inverter_p,g en_inverter_n,g clamp_load,g pass_load_n,g pass_tail,g pass_cmfb,g \
    clamp_middle,g} $column(en)
wire logic_gates 2 {pass_load_p,g clamp_tail,g clamp_cmfb,g clamp_cascode,g} \
    [list $riser_x(en) $column(en_n_left) $column(en_n_right)]
foreach bit {3 2 1 0} track {3 4 5 6} {
    wire logic_gates $track [concat $switch_gates(short${bit}_p) $switch_gates(short${bit}_n)] $riser_x(t$bit)
}
wire logic_gates 7 {follower_bias,g} $column(load_gate)
wire logic_gates 8 {follower,g} $column(middle)

wire switch_sd 0 {en_inverter_n,s0 t0_inverter_n,s0 t1_inverter_n,s0 t2_inverter_n,s0 t3_inverter_n,s0
    clamp_tail,s0 clamp_cmfb,s1 clamp_cascode,s1} $vss_x
strap vss switch_sd 0
wire switch_sd 1 pass_tail,s1
wire switch_sd 1 pass_cmfb,s0
wire switch_sd 2 pass_load_n,s0 $column(load_gate)
wire switch_sd 3 {clamp_tail,s1 pass_tail,s0} $column(tail_gate)
wire switch_sd 4 {pass_cmfb,s1 clamp_cmfb,s0} $column(cmfb_gate)
wire switch_sd 5 clamp_cascode,s0 $column(cascode_gate)

# trim switches, each across its segment
# tap nodes come down from the resistor array at the given x
set tap_x(bit3_p) [resistor_x 16.5]
set tap_x(bit3_n) [resistor_x 15.5]
set tap_x(bit2_p) [resistor_x 32.5]
set tap_x(bit2_n) [resistor_x 31.5]
set tap_x(bit1_p) [resistor_x 40.5]
set tap_x(bit1_n) [resistor_x 39.5]
set tap_x(bit0_p) [resistor_x 44.5]
set tap_x(bit0_n) [resistor_x 43.5]
# Each side's chain nodes alternate between two tracks, so the runs on one track never meet.
foreach side {p n} first {6 8} {
    set second [expr {$first + 1}]
    wire switch_sd $first $switch_terms(short3_$side,0) $tap_x(bit3_$side)
    wire switch_sd $second [concat $switch_terms(short3_$side,1) $switch_terms(short2_$side,0)] $tap_x(bit2_$side)
    wire switch_sd $first [concat $switch_terms(short2_$side,1) $switch_terms(short1_$side,0)] $tap_x(bit1_$side)
    wire switch_sd $second [concat $switch_terms(short1_$side,1) $switch_terms(short0_$side,0)] $tap_x(bit0_$side)
}
wire switch_sd 10 [concat $switch_terms(short0_p,1) $switch_terms(short0_n,1)] $column(middle)

# resistor chains
# Unit k (counted from 1 at the source) runs upwards when k is odd, so every trim tap
# lands on the bottom channel and the midpoint on the top.
wire resistor_bottom 0 {dummy_r0,bottom dummy_r1,bottom} $vss_x
strap vss resistor_bottom 0
wire resistor_top 0 {dummy_r0,top dummy_r1,top} $vss_x
strap vss resistor_top 0
# Track 1 stays empty, so neither source run lies next to vss.
wire resistor_bottom 2 r_p_0,bottom $column(source_p)
wire resistor_bottom 5 r_n_0,bottom $column(source_n)
foreach side {p n} bottom_track {3 4} top_track {1 2} {
    for {set j 0} {$j < 22} {incr j} {
        if {$j % 2 == 1} {
            wire resistor_bottom $bottom_track "r_${side}_$j,bottom r_${side}_[expr {$j + 1}],bottom"
        } else {
            wire resistor_top $top_track "r_${side}_$j,top r_${side}_[expr {$j + 1}],top"
        }
    }
}
wire resistor_top 1 {r_p_22,top r_n_22,top} $column(middle)
foreach {net bottom_track track} {
    bit3_p 3 6  bit2_p 3 7  bit1_p 3 6  bit0_p 3 7
    bit3_n 4 8  bit2_n 4 9  bit1_n 4 8  bit0_n 4 9
} {
    riser $tap_x($net) [list resistor_bottom $bottom_track] [list switch_sd $track]
}
riser $column(middle) {logic_sd 4} {logic_gates 8} {switch_sd 10} {resistor_top 1}

# tails
foreach channel {tail_sd_dummy tail_sd_top} pair {{dummy_t0 dummy_t1} {dummy_t2 dummy_t3}} {
    set strips {}
    foreach name $pair {
        for {set k 0} {[info exists terminal($name,s$k)]} {incr k} {
            lappend strips $name,s$k
        }
    }
    wire $channel 0 $strips $vss_x
    strap vss $channel 0
}
set tail_sd_channels {}
for {set sd 0} {$sd < [llength $tail_rows]} {incr sd} {
    lappend tail_sd_channels tail_sd_$sd
    wire tail_sd_$sd 0 $tail_drain(p,$sd) $column(source_p)
    wire tail_sd_$sd 1 $tail_source($sd) $vss_x
    strap vss tail_sd_$sd 1
    wire tail_sd_$sd 2 $tail_drain(n,$sd) $column(source_n)
}

# A shared gate channel takes the lower row's net on track 0 and the upper row's on
# track 1, so drops from above and below never meet.
wire tail_gates_0 0 {dummy_t0,g dummy_t1,g} $vss_x
strap vss tail_gates_0 0
wire tail_gates_top 0 {dummy_t2,g dummy_t3,g} $vss_x
strap vss tail_gates_top 0
foreach key [array names tail_gates] {
    lassign [split $key ,] gate track
    set net $tail_gate_net($key)
    wire tail_gates_$gate $track $tail_gates($key) $column($net)
    lappend gate_spots($net) [list tail_gates_$gate $track]
}

# input row
# Each capacitor sits on its own side's source run, so the two source runs are mirror
# images on one track and only the capacitor gates cross the axis.
wire input_sd 0 {input_p,s1 input_p,s3 compensation_n,s0 compensation_n,s1} $column(source_p)
wire input_sd 0 {compensation_p,s0 compensation_p,s1 input_n,s1 input_n,s3} $column(source_n)
wire input_sd 1 {input_p,s0 input_p,s2 input_p,s4 input_cascode_p,s1} $column(drain_p)
wire input_sd 1 {input_n,s0 input_n,s2 input_n,s4 input_cascode_n,s0} $column(drain_n)
wire input_sd 2 input_cascode_p,s0 $column(outn)
wire input_sd 2 input_cascode_n,s1 $column(outp)
wire input_gates 0 input_p,g
wire input_gates 0 input_n,g
wire input_gates 1 {input_cascode_p,g input_cascode_n,g} $column(cascode_gate)
wire input_gates 2 compensation_n,g $column(source_n)
wire input_gates 3 compensation_p,g $column(source_p)

# loads
foreach part {a b} {
    wire load_sd_$part 0 [concat $load_source($part) $load_dummy($part)] $vdd_x
    strap vdd load_sd_$part 0
    wire load_sd_$part 1 $load_drain(n,$part) $column(cascode_n)
    wire load_sd_$part 2 $load_drain(p,$part) $column(cascode_p)
}
wire load_gates 0 $load_gates(a) $column(load_gate)
wire load_gates 1 $load_dummy_gates(a) $vdd_x
strap vdd load_gates 1
wire load_gates 2 $load_dummy_gates(b) $vdd_x
strap vdd load_gates 2
wire load_gates 3 $load_gates(b) $column(load_gate)
wire load_gates 4 {clamp_drain_p,g clamp_drain_n,g} $column(en_upper)
wire load_sd_a 0 {clamp_drain_p,s1 clamp_drain_n,s1} $vdd_x
wire load_sd_a 3 clamp_drain_p,s0 $column(drain_p)
wire load_sd_a 3 clamp_drain_n,s0 $column(drain_n)
wire cascode_sd 0 {load_cascode_n,s1 bypass_cascode_n,s1} $column(outn)
wire cascode_sd 0 {load_cascode_p,s1 bypass_cascode_p,s0} $column(outp)
wire cascode_sd 1 {load_cascode_n,s0 load_cascode_n,s2 bypass_cascode_n,s0} $column(cascode_n)
wire cascode_sd 1 {load_cascode_p,s0 load_cascode_p,s2 bypass_cascode_p,s1} $column(cascode_p)
wire cascode_gates 0 {load_cascode_n,g load_cascode_p,g}
wire cascode_gates 1 {bypass_cascode_n,g bypass_cascode_p,g} $column(en_upper)
wire bypass_sd 0 bypass_nfet_n,s1 $column(outn)
wire bypass_sd 0 bypass_nfet_p,s0 $column(outp)
wire bypass_sd 1 bypass_nfet_n,s0 $column(cascode_n)
wire bypass_sd 1 bypass_nfet_p,s1 $column(cascode_p)
wire bypass_gates 0 bypass_nfet_n,g $column(en_n_left)
wire bypass_gates 0 bypass_nfet_p,g $column(en_n_right)

# long risers
riser $column(source_p) {resistor_bottom 2} {*}[lmap channel $tail_sd_channels {list $channel 0}] \
    {input_sd 0} {input_gates 3}
riser $column(source_n) {resistor_bottom 5} {*}[lmap channel $tail_sd_channels {list $channel 2}] \
    {input_sd 0} {input_gates 2}
riser $column(shield) {resistor_bottom 0} {resistor_top 0} {tail_sd_dummy 0} \
    {*}[lmap channel $tail_sd_channels {list $channel 1}] {tail_sd_top 0}
rect metal3 [expr {$column(shield) - 0.2}] [track_y tail_sd_top 0] \
    [expr {$column(shield) + 0.2}] [expr {[track_y input_gates 3] + 0.2}]
riser $column(outn) {input_sd 2} {cascode_sd 0} {bypass_sd 0}
riser $column(outp) {input_sd 2} {cascode_sd 0} {bypass_sd 0}
riser $column(cascode_n) {load_sd_a 1} {load_sd_b 1} {cascode_sd 1} {bypass_sd 1}
riser $column(cascode_p) {load_sd_a 2} {load_sd_b 2} {cascode_sd 1} {bypass_sd 1}
riser $column(cascode_gate) {logic_sd 2} {switch_sd 5} {input_gates 1}
riser $column(tail_gate) {switch_sd 3} {*}$gate_spots(tail_gate)
riser $column(cmfb_gate) {switch_sd 4} {*}$gate_spots(cmfb_gate)
riser $column(load_gate) {logic_sd 3} {logic_gates 7} {switch_sd 2} {load_gates 0} {load_gates 3}
# en keeps clear of the resistor array and the source runs, where capacitance to it
# would advance the phase. It rises outside the array and steps in above the input row.
riser $column(en) {logic_gates 1} {input_gates 4}
wire input_gates 4 {} [list $column(en) $column(en_upper)]
riser $column(en_upper) {input_gates 4} {load_gates 4} {cascode_gates 1}
riser $column(drain_p) {input_sd 1} {load_sd_a 3}
riser $column(drain_n) {input_sd 1} {load_sd_a 3}
# en_n rises on both sides, so each output riser has the same neighbour as its twin.
riser $column(en_n_left) {logic_gates 2} {bypass_gates 0}
riser $column(en_n_right) {logic_gates 2} {bypass_gates 0}

# ports
pin vdd metal3 $vdd_x [expr {$top - 1.0}]
pin vss metal3 $vss_x [expr {$top - 1.0}]
pin inp metal2 [lindex $terminal(input_p,g) 0 0] [track_y input_gates 0]
pin inn metal2 [lindex $terminal(input_n,g) 0 0] [track_y input_gates 0]
pin outp metal3 $column(outp) [track_y cascode_sd 0]
pin outn metal3 $column(outn) [track_y cascode_sd 0]
pin vbn metal2 [lindex $terminal(pass_tail,s1) 0 0] [track_y switch_sd 1]
pin vcmfb metal2 [lindex $terminal(pass_cmfb,s0) 0 0] [track_y switch_sd 1]
pin vbp metal2 [lindex $terminal(pass_load_n,s1) 0 0] [track_y switch_sd 1]
pin vbc metal2 0.0 [track_y cascode_gates 0]
pin en metal2 [slot 0] [track_y logic_gates 1]
foreach bit {0 1 2 3} {
    pin t$bit metal2 [slot [expr {$bit + 1}]] [track_y logic_gates 0]
}

select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output, [format %.1f [expr {($right_edge - $left_edge)}]] x [format %.1f $top] um"
quit -noprompt
