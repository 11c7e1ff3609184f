# jullowpass bias generator from the kit's device generators (make layout)

set output build/layout/bias_generator.gds

drc off
snap internal
cellname rename (UNNAMED) bias_generator

source [file join [file dirname [info script]] lib draw.tcl]

# one net on the next free track of a channel
# A net with a column gets its run widened to the column and a spot on its riser, and
# vss and vdd reach their straps.
proc net {channel name terminals} {
    global next_track spots column
    if {![info exists next_track($channel)]} {
        set next_track($channel) 0
    }
    set track $next_track($channel)
    incr next_track($channel)
    if {$name eq "vss" || $name eq "vdd"} {
        wire $channel $track $terminals [expr {$name eq "vss" ? $::vss_x : $::vdd_x}]
        strap $name $channel $track
    } elseif {[info exists column($name)]} {
        wire $channel $track $terminals $column($name)
        lappend spots($name) [list $channel $track]
    } else {
        wire $channel $track $terminals
    }
}

proc unit_strips {names strip} {
    lmap name $names {string cat $name , $strip}
}

# columns
# Every net that leaves its channel rises on its own metal3 column.
set vss_x -39.3
set vdd_x 39.3
set left_edge -40.0
set right_edge 40.0
foreach name {iref pd_n pd tm tm_n reference vbn vcm vbk vbq vbc vbp} x {
    -28.8 -24.0 -19.2 -14.4 -9.6 -4.8 0.0 4.8 9.6 14.4 19.2 24.0
} {
    set column($name) $x
}

set placed 0
set cursor 0
tap p -38.5 38.5 $vss_x

# switches, inverters and the vcm diode
channel logic_n_sd 9
set edge $cursor
mos reference_switch nfet -24.0 $edge 1 0.15 1 up
mos pd_reference nfet -21.0 $edge 0.42 0.15 1 up
mos pd_inv_n nfet -18.0 $edge 0.42 0.15 1 up
mos pd_vbp nfet 16.0 $edge 0.42 0.15 1 up
mos pd_vcm nfet -12.0 $edge 0.42 0.15 1 up
mos vcm_diode nfet -2.0 $edge 0.6 12 1 up
mos tm_inv_n nfet 7.0 $edge 0.42 0.15 1 up
mos vbk_clamp nfet 10.0 $edge 0.42 0.15 1 up
mos vbq_clamp nfet 13.0 $edge 0.42 0.15 1 up
set cursor [expr {$edge + 1.6}]
channel logic_n_gates 5
tap p -38.5 38.5 $vss_x

# reference diode and its sinks
# The string of three is one three-finger device whose inner strips are the string's
# midpoints. The two sinks sit either side of the reference, with a dummy at each end.
channel mirror_sd 8
set edge $cursor
mos mirror_dummy_l nfet -26.2 $edge 4 4 1 up
mos vbk_diode nfet -20.6 $edge 4 4 1 up
mos vbc_sink nfet -15.0 $edge 4 4 1 up
mos ref_string nfet -5.0 $edge 12 4 3 up
mos ref_unit nfet 5.0 $edge 4 4 1 up
mos vbp_sink nfet 10.6 $edge 4 4 1 up
mos vbq_diode nfet 16.2 $edge 4 4 1 up
mos mirror_dummy_r nfet 21.8 $edge 4 4 1 up
mos pd_ref_third1 nfet 28.0 $edge 0.42 0.15 1 up
mos pd_ref_third2 nfet 31.0 $edge 0.42 0.15 1 up
set cursor [expr {$edge + 4.6}]
channel mirror_gates 5
tap p -38.5 38.5 $vss_x

# vbn diodes and their replicas
# The six diodes share one row at 9.6 um pitch between dummies, all in the same
# orientation. Each replica stands over its diode, its source strip right above the
# diode's drain, so each branch midpoint is one short run.
channel vbn_gates 2
set edge [expr {$cursor + 4.6}]
for {set k 0} {$k < 8} {incr k} {
    set x [expr {($k - 3.5) * 9.6}]
    if {$k == 0 || $k == 7} {
        mos vbn_dummy_$k nfet $x $edge 4 8 1 down
        lappend vbn_dummies vbn_dummy_$k
    } else {
        mos vbn_diode$k nfet $x $edge 4 8 1 down
    }
}
set cursor $edge
channel vbn_sd 3
set edge $cursor
for {set k 1} {$k <= 6} {incr k} {
    set x [expr {($k - 3.5) * 9.6 - 5.29}]
    mos vbn_replica$k nfet $x $edge 8 2 1 up
}
set cursor [expr {$edge + 8.6}]
channel replica_gates 1
tap p -38.5 38.5 $vss_x

# P units and their cascodes in one well
# Ten units on vbp in one row between dummies: vbk, three vbn, vbp, vcm, three vbn, vbq.
# The six vbn units share the row's centre with the vbp and vcm units. Each cascode
# stands over its unit, its source strip right above the unit's drain.
set nwell_bottom [expr {$cursor + 0.6}]
set cursor [expr {$cursor + 0.9}]
tap n -38.5 38.5 $vdd_x
set unit_order {dummy vbk vbn1 vbn2 vbn3 vbp vcm vbn4 vbn5 vbn6 vbq dummy}
channel unit_gates 2
set edge [expr {$cursor + 5.6}]
set k 0
foreach branch $unit_order {
    set x [expr {($k - 5.5) * 5.6}]
    set unit_x($k) $x
    if {$branch eq "dummy"} {
        mos unit_dummy_$k pfet $x $edge 5 4 1 down
        lappend unit_dummies unit_dummy_$k
    } else {
        mos ${branch}_unit pfet $x $edge 5 4 1 down
    }
    incr k
}
set cursor $edge
channel unit_sd 7
set edge $cursor
set k 0
foreach branch $unit_order {
    if {$branch ne "dummy"} {
        mos ${branch}_cascode pfet [expr {$unit_x($k) + 2.79}] $edge 2 1 1 up
    }
    incr k
}
mos vbk_switch pfet [expr {$unit_x(1) + 5.2}] $edge 1 0.15 1 up
mos pd_vbk_drain pfet [expr {$unit_x(1) - 0.8}] $edge 0.42 0.15 1 up
mos vbq_switch pfet [expr {$unit_x(10) + 5.2}] $edge 1 0.15 1 up
mos pd_vbq_drain pfet [expr {$unit_x(10) + 7.4}] $edge 0.42 0.15 1 up
set cursor [expr {$edge + 2.6}]

# cascode gates below and the logic pfets above, on one channel
channel cascode_gates 6
set edge [expr {$cursor + 2.1}]
mos pd_iref pfet -26.0 $edge 0.42 0.15 1 down
mos pd_inv_p pfet -8.4 $edge 0.84 0.15 1 down
mos tm_inv_p pfet -3.0 $edge 0.84 0.15 1 down
mos pd_vbn pfet 2.8 $edge 0.42 0.15 1 down
mos pd_vbc pfet 8.4 $edge 0.42 0.15 1 down
mos vbc_diode pfet 14.0 $edge 1.5 8 1 down
set cursor $edge
channel logic_p_sd 6
tap n -38.5 38.5 $vdd_x
rect nwell $left_edge $nwell_bottom $right_edge [expr {$cursor + 0.3}]

# vcm decoupling above the well
set mim_y [expr {$cursor + 12.0}]
set mim_x 0.0
place vcm_decouple sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y w 20 l 20
set top [expr {$mim_y + 11.0}]

# power straps
rect metal3 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] $top
rect metal3 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] $top

# switches, inverters and the vcm diode
net logic_n_sd vss {pd_reference,s1 pd_inv_n,s1 pd_vcm,s1 vcm_diode,s1 tm_inv_n,s1 vbk_clamp,s1 vbq_clamp,s1 pd_vbp,s1}
net logic_n_sd iref reference_switch,s0
net logic_n_sd reference {reference_switch,s1 pd_reference,s0}
net logic_n_sd pd_n pd_inv_n,s0
net logic_n_sd vbp pd_vbp,s0
net logic_n_sd vcm {pd_vcm,s0 vcm_diode,s0}
net logic_n_sd tm_n tm_inv_n,s0
net logic_n_sd vbk vbk_clamp,s0
net logic_n_sd vbq vbq_clamp,s0
net logic_n_gates pd {pd_reference,g pd_inv_n,g pd_vcm,g pd_vbp,g}
net logic_n_gates pd_n reference_switch,g
net logic_n_gates vcm vcm_diode,g
net logic_n_gates tm tm_inv_n,g
net logic_n_gates tm_n {vbk_clamp,g vbq_clamp,g}

# reference and sinks
net mirror_sd vss {mirror_dummy_l,s0 mirror_dummy_l,s1 vbk_diode,s1 vbc_sink,s1 ref_string,s3
    ref_unit,s1 vbp_sink,s1 vbq_diode,s1 mirror_dummy_r,s0 mirror_dummy_r,s1 pd_ref_third1,s1 pd_ref_third2,s1}
net mirror_sd reference {ref_string,s0 ref_unit,s0}
net mirror_sd vbk vbk_diode,s0
net mirror_sd vbc vbc_sink,s0
net mirror_sd vbp vbp_sink,s0
net mirror_sd vbq vbq_diode,s0
net mirror_gates reference {vbc_sink,g ref_string,g ref_unit,g vbp_sink,g}
net mirror_gates vbk vbk_diode,g
net mirror_gates vbq vbq_diode,g
net mirror_gates vss {mirror_dummy_l,g mirror_dummy_r,g}
net mirror_gates pd {pd_ref_third1,g pd_ref_third2,g}
net mirror_sd ref_third1 {ref_string,s1 pd_ref_third1,s0}
net mirror_sd ref_third2 {ref_string,s2 pd_ref_third2,s0}

# vbn branches
net vbn_gates vss [unit_strips $vbn_dummies g]
net vbn_gates vbn [lmap k {1 2 3 4 5 6} {string cat vbn_diode$k,g}]
net vbn_sd vss [concat [lmap k {1 2 3 4 5 6} {string cat vbn_diode$k,s1}] \
    [unit_strips $vbn_dummies s0] [unit_strips $vbn_dummies s1]]
for {set k 1} {$k <= 6} {incr k} {
    wire vbn_sd 1 [list vbn_diode$k,s0 vbn_replica$k,s1]
}
set next_track(vbn_sd) 2
net vbn_sd vbn [lmap k {1 2 3 4 5 6} {string cat vbn_replica$k,s0}]
net replica_gates vcm [lmap k {1 2 3 4 5 6} {string cat vbn_replica$k,g}]

# P units and cascodes
set branches {vbk vbn1 vbn2 vbn3 vbp vcm vbn4 vbn5 vbn6 vbq}
net unit_gates vbp [unit_strips [lmap branch $branches {string cat ${branch}_unit}] g]
net unit_gates vdd [unit_strips $unit_dummies g]
net unit_sd vdd [concat [unit_strips [lmap branch $branches {string cat ${branch}_unit}] s0] \
    [unit_strips $unit_dummies s0] [unit_strips $unit_dummies s1] pd_vbk_drain,s1 pd_vbq_drain,s1]
foreach branch $branches {
    wire unit_sd 1 [list ${branch}_unit,s1 ${branch}_cascode,s0]
}
wire unit_sd 2 {pd_vbk_drain,s0 vbk_cascode,s1 vbk_switch,s0}
wire unit_sd 2 {vbq_cascode,s1 vbq_switch,s0 pd_vbq_drain,s0}
set next_track(unit_sd) 3
net unit_sd vbn [unit_strips {vbn1_cascode vbn2_cascode vbn3_cascode vbn4_cascode vbn5_cascode vbn6_cascode} s1]
net unit_sd vbp vbp_cascode,s1
net unit_sd vcm vcm_cascode,s1
net unit_sd vbk vbk_switch,s1
set next_track(unit_sd) 6
net unit_sd vbq vbq_switch,s1

# cascode gates, switch gates and the logic pfets' gates
net cascode_gates vbc [concat [unit_strips [lmap branch $branches {string cat ${branch}_cascode}] g] vbc_diode,g]
net cascode_gates tm_n {vbk_switch,g vbq_switch,g}
net cascode_gates pd_n {pd_iref,g pd_vbn,g pd_vbc,g pd_vbk_drain,g pd_vbq_drain,g}
net cascode_gates pd pd_inv_p,g
net cascode_gates tm tm_inv_p,g
net logic_p_sd vdd {pd_iref,s1 pd_inv_p,s1 tm_inv_p,s1 pd_vbn,s1 pd_vbc,s1 vbc_diode,s1}
net logic_p_sd iref pd_iref,s0
net logic_p_sd pd_n pd_inv_p,s0
net logic_p_sd tm_n tm_inv_p,s0
net logic_p_sd vbn pd_vbn,s0
net logic_p_sd vbc {pd_vbc,s0 vbc_diode,s0}

foreach channel [array names next_track] {
    if {$next_track($channel) > $channel_tracks($channel)} {
        error "channel $channel holds $channel_tracks($channel) tracks and needs $next_track($channel)"
    }
}

# risers
foreach name [array names spots] {
    riser $column($name) {*}$spots($name)
}

# vcm decoupling: top plate on metal4 down to the vcm riser, bottom plate on metal3 to vss
set riser_top [expr {[tcl::mathfunc::max {*}[lmap spot $spots(vcm) {track_y {*}$spot}]] + 0.2}]
set x $column(vcm)
rect metal3 [expr {$x - 0.2}] [expr {$riser_top - 0.4}] [expr {$x + 0.2}] [expr {$riser_top + 1.0}]
rect via3 [expr {$x - 0.16}] [expr {$riser_top + 0.34}] [expr {$x + 0.16}] [expr {$riser_top + 0.66}]
rect metal4 [expr {$x - 0.3}] [expr {$riser_top + 0.2}] [expr {$x + 0.3}] [expr {$mim_y + 5.0}]
rect metal3 $vss_x [expr {$mim_y - 5.0}] [expr {$mim_x - 10.5}] [expr {$mim_y + 5.0}]

# ports
pin vdd metal3 $vdd_x [expr {$top - 1.0}]
pin vss metal3 $vss_x [expr {$top - 1.0}]
foreach name {iref tm pd vcm vbn vbp vbc vbk vbq} {
    pin $name metal3 $column($name) [track_y {*}[lindex $spots($name) 0]]
}

select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output, [format %.1f [expr {$right_edge - $left_edge}]] x [format %.1f $top] um"
quit -noprompt
