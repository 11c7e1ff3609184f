# jullowpass kick source from the kit's device generators (make layout)

set output build/layout/kick_source.gds

drc off
snap internal
cellname rename (UNNAMED) kick_source

source [file join [file dirname [info script]] lib draw.tcl]

# rows, bottom to top, as {name W L}
# Each matched pair sits mirrored about x = 0, its p device on the left, so every
# outp wire has an outn twin at the mirrored place.
set tail_row {
    {reference 2.87 4} {cross_tail 3.25 16} {damping_tail 3.35 8} {supply_sink 3.35 8} {sink 2.87 4}
}
set cross_row {{dummy_cross_0 2 1} {cross_p 2 1} {cross_n 2 1} {dummy_cross_1 2 1}}
set damping_row {{damping_p 0.7 20} {damping_n 0.7 20}}
set off_row {
    {off_cross 0.42 0.15} {off_damping 0.42 0.15} {off_supply 0.42 0.15} {off_reference 0.42 0.15}
    {off_sink 0.42 0.15}
}
set pfet_source_row {{source_off 0.42 0.15} {mirror 2 1} {source 2 1} {tm_inverter_pfet 0.42 0.15}}

# supply pfets in two rows of W=1 L=4 slots: p and n for the outputs, d for the diode, x for a dummy
# Three units a side cannot share a centroid in one row. The slot sums of p (-2 +1 and +1)
# and of n (-1 +2 and -1) are both zero, and each side has two units in the lower row.
set supply_lower {x p n d p n x}
set supply_upper {d n d p d}
set supply_pitch 5.79

# columns
set column(outp) -25.0
set column(cross_tail) -26.0
set column(damping_tail) -27.0
set column(supply_gate) -28.0
set column(reference) -29.0
set column(outn) 25.0
set column(sink) 26.0
set column(mirror) 27.0
set column(kick) 28.0
set column(tm) 24.0
set column(tm_inverse) 23.0
set vss_x -30.5
set vdd_x 30.5
set left_edge -31.2
set right_edge 31.2

set placed 0
set cursor 0

# tails on vbk, gates up
tap p -30.0 30.0 $vss_x
channel tail_sd 6
set edge $cursor
row nfet [expr {-[row_width $tail_row] / 2}] $edge up $tail_row
set cursor [expr {$edge + [widest $tail_row] + 0.6}]
channel middle_gates 7

# switches and cross pair, gates down
set cross_left [expr {-[row_width $cross_row] / 2}]
set edge [expr {$cursor + [widest $cross_row] + 0.6}]
row nfet [expr {$cross_left - 0.44 - 1.5}] $edge down {{reference_switch 0.42 0.15}}
row nfet $cross_left $edge down $cross_row
row nfet [expr {-$cross_left + 1.5}] $edge down {
    {sink_switch 0.42 0.15} {off_sink_nfet 0.42 0.15} {tm_inverter_nfet 0.42 0.15}
}
set cursor $edge
channel cross_sd 7
tap p -30.0 30.0 $vss_x

# damping pair, gates up
channel damping_sd 2
set edge $cursor
row nfet [expr {-[row_width $damping_row] / 2}] $edge up $damping_row
set cursor [expr {$edge + [widest $damping_row] + 0.6}]
channel damping_gates 1
tap p -30.0 30.0 $vss_x

# supply pfets, lower row gates up, upper row gates down, in one well with the switches
set nwell_bottom [expr {$cursor + 0.3}]
set cursor [expr {$cursor + 0.6}]
tap n -30.0 30.0 $vdd_x
channel supply_sd 4
set edge $cursor
foreach kind $supply_lower slot {-3 -2 -1 0 1 2 3} {
    set name supply_lower_[expr {$slot + 3}]
    mos $name pfet [expr {$slot * $supply_pitch}] $edge 1 4 1 up
    lappend supply_units($kind,lower) $name
}
set cursor [expr {$edge + 1 + 0.6}]
channel upper_gates 5
set edge [expr {$cursor + 2 + 0.6}]
foreach kind $supply_upper slot {-2 -1 0 1 2} {
    set name supply_upper_[expr {$slot + 2}]
    mos $name pfet [expr {$slot * $supply_pitch}] $edge 1 4 1 down
    lappend supply_units($kind,upper) $name
}
set supply_half [expr {2 * $supply_pitch + 2.145}]
row pfet [expr {-$supply_half - 1.5 - [row_width $off_row]}] $edge down $off_row
row pfet [expr {$supply_half + 1.5}] $edge down $pfet_source_row
set cursor $edge
channel upper_sd 10
tap n -30.0 30.0 $vdd_x
rect nwell $left_edge $nwell_bottom $right_edge $cursor
set top $cursor

# power straps
rect metal3 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] $top
rect metal3 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] $top

proc strips {names side} {
    lmap name $names {string cat $name , $side}
}

# tail row
wire tail_sd 0 {reference,s0 cross_tail,s0 damping_tail,s0 supply_sink,s0 sink,s0} $vss_x
strap vss tail_sd 0
wire tail_sd 1 {reference,s1} $column(reference)
wire tail_sd 2 {cross_tail,s1} $column(cross_tail)
wire tail_sd 3 {damping_tail,s1} $column(damping_tail)
wire tail_sd 4 {supply_sink,s1} $column(supply_gate)
wire tail_sd 5 {sink,s1} $column(sink)

wire middle_gates 0 {reference,g cross_tail,g damping_tail,g supply_sink,g sink,g}
wire middle_gates 1 {dummy_cross_0,g dummy_cross_1,g} $vss_x
strap vss middle_gates 1
wire middle_gates 2 {reference_switch,g sink_switch,g} $column(kick)
wire middle_gates 3 {cross_p,g} $column(outn)
wire middle_gates 4 {cross_n,g} $column(outp)
wire middle_gates 5 {off_sink_nfet,g} $column(tm_inverse)
wire middle_gates 6 {tm_inverter_nfet,g} $column(tm)

# cross row
# The two drains come out on one track, each towards its own side.
wire cross_sd 0 {
    dummy_cross_0,s0 dummy_cross_0,s1 dummy_cross_1,s0 dummy_cross_1,s1 tm_inverter_nfet,s0
} $vss_x
strap vss cross_sd 0
wire cross_sd 1 {cross_p,s1 cross_n,s0} $column(cross_tail)
wire cross_sd 2 {cross_p,s0} $column(outp)
wire cross_sd 2 {cross_n,s1 sink_switch,s1 off_sink_nfet,s1} $column(outn)
wire cross_sd 3 {sink_switch,s0 off_sink_nfet,s0} $column(sink)
wire cross_sd 4 {reference_switch,s1} $column(mirror)
wire cross_sd 5 {reference_switch,s0} $column(reference)
wire cross_sd 6 {tm_inverter_nfet,s1} $column(tm_inverse)

# damping pair, sources on the inner strips
wire damping_sd 0 {damping_p,s0} $column(outp)
wire damping_sd 0 {damping_n,s1} $column(outn)
wire damping_sd 1 {damping_p,s1 damping_n,s0} $column(damping_tail)
wire damping_gates 0 {damping_p,g} $column(outp)
wire damping_gates 0 {damping_n,g} $column(outn)

# supply rows
set lower_all [concat $supply_units(x,lower) $supply_units(p,lower) $supply_units(n,lower) $supply_units(d,lower)]
set upper_all [concat $supply_units(p,upper) $supply_units(n,upper) $supply_units(d,upper)]
wire supply_sd 0 [concat [strips $lower_all s0] [strips $supply_units(x,lower) s1]] $vdd_x
strap vdd supply_sd 0
wire supply_sd 1 [strips $supply_units(p,lower) s1] $column(outp)
wire supply_sd 2 [strips $supply_units(n,lower) s1] $column(outn)
wire supply_sd 3 [strips $supply_units(d,lower) s1] $column(supply_gate)

# Both supply rows drop their gates onto track 1 from either side, which is safe
# because every such gate is supply_gate.
wire upper_gates 0 [strips $supply_units(x,lower) g] $vdd_x
strap vdd upper_gates 0
set lower_real [concat $supply_units(p,lower) $supply_units(n,lower) $supply_units(d,lower)]
wire upper_gates 1 [concat [strips $lower_real g] [strips $upper_all g]] $column(supply_gate)
wire upper_gates 2 {off_cross,g off_damping,g off_supply,g off_reference,g off_sink,g tm_inverter_pfet,g} $column(tm)
wire upper_gates 3 {source_off,g} $column(kick)
wire upper_gates 4 {mirror,g source,g} $column(mirror)

wire upper_sd 0 [concat [strips $upper_all s0] {off_cross,s0 off_damping,s0 off_supply,s0 off_reference,s0
    source_off,s0 mirror,s0 source,s0 tm_inverter_pfet,s0}] $vdd_x
strap vdd upper_sd 0
wire upper_sd 1 [concat [strips $supply_units(p,upper) s1] {source,s1}] $column(outp)
wire upper_sd 2 [concat [strips $supply_units(n,upper) s1] {off_sink,s0}] $column(outn)
wire upper_sd 3 [concat [strips $supply_units(d,upper) s1] {off_supply,s1}] $column(supply_gate)
wire upper_sd 4 {off_cross,s1} $column(cross_tail)
wire upper_sd 5 {off_damping,s1} $column(damping_tail)
wire upper_sd 6 {off_reference,s1} $column(reference)
wire upper_sd 7 {off_sink,s1} $column(sink)
wire upper_sd 8 {source_off,s1 mirror,s1} $column(mirror)
wire upper_sd 9 {tm_inverter_pfet,s1} $column(tm_inverse)

# risers
riser $column(outp) {middle_gates 4} {cross_sd 2} {damping_sd 0} {damping_gates 0} {supply_sd 1} {upper_sd 1}
riser $column(outn) {middle_gates 3} {cross_sd 2} {damping_sd 0} {damping_gates 0} {supply_sd 2} {upper_sd 2}
riser $column(cross_tail) {tail_sd 2} {cross_sd 1} {upper_sd 4}
riser $column(damping_tail) {tail_sd 3} {damping_sd 1} {upper_sd 5}
riser $column(supply_gate) {tail_sd 4} {supply_sd 3} {upper_gates 1} {upper_sd 3}
riser $column(reference) {tail_sd 1} {cross_sd 5} {upper_sd 6}
riser $column(sink) {tail_sd 5} {cross_sd 3} {upper_sd 7}
riser $column(mirror) {cross_sd 4} {upper_gates 4} {upper_sd 8}
riser $column(kick) {middle_gates 2} {upper_gates 3}
riser $column(tm) {middle_gates 6} {upper_gates 2}
riser $column(tm_inverse) {middle_gates 5} {cross_sd 6} {upper_sd 9}

# ports
pin vdd metal3 $vdd_x [expr {$top - 1.0}]
pin vss metal3 $vss_x [expr {$top - 1.0}]
pin outp metal3 $column(outp) [track_y damping_gates 0]
pin outn metal3 $column(outn) [track_y damping_gates 0]
pin kick metal3 $column(kick) [track_y middle_gates 2]
pin vbk metal2 [lindex $terminal(damping_tail,g) 0 0] [track_y middle_gates 0]
pin tm metal2 [lindex $terminal(off_supply,g) 0 0] [track_y upper_gates 2]

select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output, [format %.1f [expr {$right_edge - $left_edge}]] x [format %.1f $top] um"
quit -noprompt
