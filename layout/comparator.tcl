# jullowpass comparator from the kit's device generators (make layout)

set output build/layout/comparator.gds

drc off
snap internal
cellname rename (UNNAMED) comparator

source [file join [file dirname [info script]] lib draw.tcl]

# rows, bottom to top, as {name W L}
# The input pair and the mirror load are each two W=4 units a side in the order
# a b b a, between dummies, so both sides of each share one centroid. The gain-stage
# sink sits between the two tail units, which keeps the N-unit ratio that sets the
# systematic offset.
set input_row {
    {dummy_input_0 4 2} {input_p_0 4 2} {input_n_0 4 2} {input_n_1 4 2} {input_p_1 4 2} {dummy_input_1 4 2}
}
set switch_row {
    {out_n 0.42 0.5} {steer_low 0.42 0.15} {steer_high 0.42 0.15}
}
set tail_row {{tail_a 4 4} {gain_n 4 4} {tail_b 4 4}}
set steer_row {{steer_source 1 9}}
set load_row {
    {dummy_load_0 4 4} {load_ref_0 4 4} {load_out_0 4 4} {load_out_1 4 4} {load_ref_1 4 4} {dummy_load_1 4 4}
}
set upper_row {
    {off_steer 0.42 0.15} {off_tail 0.42 0.15}
    {off_drain_ref 0.42 0.15} {gain_p 4 2} {off_stage1 0.42 0.15} {off_second 0.42 0.15} {out_p 1 0.5}
}

# columns
# The two first-stage nets rise over the middle of the rows, 2 um apart, so their runs are
# short and mirror images. second keeps clear of stage1 and out, since a few fF from the
# gain stage's output to either side of it acts as Miller capacitance. The rest rise
# outside the rows.
set column(drain_ref) -1.0
set column(stage1) 1.0
set column(second) 3.5
set column(inp) -20.5
set column(tail) -21.5
set column(steer) -22.5
set column(out) -24.5
set column(inn) 20.5
set vss_x -26.0
set vdd_x 26.0
set left_edge -26.7
set right_edge 26.7

set placed 0
set cursor 0

# input pair, gates up
tap p -25.5 25.5 $vss_x
channel input_sd 4
set edge $cursor
row nfet [expr {-[row_width $input_row] / 2}] $edge up $input_row
set cursor [expr {$edge + [widest $input_row] + 0.6}]

# gate channel shared with the tail row above, lower row's nets on the lower tracks
channel middle_gates 7

# tails, gain sink, steering and switches, gates down
set tail_left [expr {-[row_width $tail_row] / 2}]
set edge [expr {$cursor + [widest $tail_row] + 0.6}]
row nfet [expr {$tail_left - [row_width $switch_row] - 1.5}] $edge down $switch_row
row nfet $tail_left $edge down $tail_row
row nfet [expr {-$tail_left + 1.5}] $edge down $steer_row
set cursor $edge
channel tail_sd 9
tap p -25.5 25.5 $vss_x

# mirror load, gates up, in one well with the upper row
set nwell_bottom [expr {$cursor + 0.3}]
set cursor [expr {$cursor + 0.6}]
tap n -25.5 25.5 $vdd_x
channel load_sd 3
set edge $cursor
row pfet [expr {-[row_width $load_row] / 2}] $edge up $load_row
set cursor [expr {$edge + [widest $load_row] + 0.6}]
channel upper_gates 7

# gain stage, power-down pull-ups and output pfet, gates down
set edge [expr {$cursor + [widest $upper_row] + 0.6}]
row pfet [expr {-[row_width $upper_row] / 2}] $edge down $upper_row
set cursor $edge
channel upper_sd 9
tap n -25.5 25.5 $vdd_x
rect nwell $left_edge $nwell_bottom $right_edge $cursor
set top $cursor

# power straps
rect metal3 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] $top
rect metal3 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] $top

# input row
# Units on the left have their drain on strip 0 and those on the right on strip 1, so
# the two halves are mirror images, and each drain run has tail on one side.
wire input_sd 0 {input_p_0,s0 input_p_1,s1} $column(drain_ref)
wire input_sd 1 {input_p_0,s1 input_n_0,s1 input_n_1,s0 input_p_1,s0} $column(tail)
wire input_sd 2 {input_n_0,s0 input_n_1,s1} $column(stage1)
wire input_sd 3 {dummy_input_0,s0 dummy_input_0,s1 dummy_input_1,s0 dummy_input_1,s1} $vss_x
strap vss input_sd 3

wire middle_gates 0 {dummy_input_0,g dummy_input_1,g} $vss_x
strap vss middle_gates 0
wire middle_gates 1 {input_p_0,g input_p_1,g} $column(inp)
wire middle_gates 2 {input_n_0,g input_n_1,g} $column(inn)
wire middle_gates 3 {steer_low,g out_n,g} $column(second)
wire middle_gates 4 {tail_a,g gain_n,g tail_b,g steer_source,g}
wire middle_gates 6 {steer_high,g} $column(out)

# tail row
wire tail_sd 0 {tail_a,s0 gain_n,s0 tail_b,s1 steer_source,s0 out_n,s0} $vss_x
strap vss tail_sd 0
wire tail_sd 1 {gain_n,s1} $column(second)
wire tail_sd 2 {tail_a,s1 tail_b,s0} $column(tail)
wire tail_sd 3 {steer_high,s1} $column(drain_ref)
wire tail_sd 4 {steer_source,s1 steer_high,s0 steer_low,s0} $column(steer)
wire tail_sd 5 {steer_low,s1} $column(stage1)
wire tail_sd 7 {out_n,s1} $column(out)

# mirror load, vdd between the two drain runs
wire load_sd 0 {load_ref_0,s0 load_ref_1,s1} $column(drain_ref)
wire load_sd 1 {dummy_load_0,s0 dummy_load_0,s1 load_ref_0,s1 load_out_0,s1
    load_out_1,s0 load_ref_1,s0 dummy_load_1,s0 dummy_load_1,s1} $vdd_x
strap vdd load_sd 1
wire load_sd 2 {load_out_0,s0 load_out_1,s1} $column(stage1)

wire upper_gates 0 {dummy_load_0,g dummy_load_1,g} $vdd_x
strap vdd upper_gates 0
wire upper_gates 1 {load_ref_0,g load_out_0,g load_out_1,g load_ref_1,g} $column(drain_ref)
wire upper_gates 2 {gain_p,g} $column(stage1)
wire upper_gates 3 {off_steer,g off_tail,g off_drain_ref,g off_stage1,g off_second,g}
wire upper_gates 4 {out_p,g} $column(second)

# upper row
wire upper_sd 0 {off_steer,s0 off_tail,s0 off_drain_ref,s0 gain_p,s0
    off_stage1,s0 off_second,s0 out_p,s0} $vdd_x
strap vdd upper_sd 0
wire upper_sd 1 {off_stage1,s1} $column(stage1)
wire upper_sd 2 {off_drain_ref,s1} $column(drain_ref)
wire upper_sd 3 {off_tail,s1} $column(tail)
wire upper_sd 4 {gain_p,s1 off_second,s1} $column(second)
wire upper_sd 5 {off_steer,s1} $column(steer)
wire upper_sd 6 {out_p,s1} $column(out)

# risers
riser $column(drain_ref) {input_sd 0} {tail_sd 3} {load_sd 0} {upper_gates 1} {upper_sd 2}
riser $column(stage1) {input_sd 2} {tail_sd 5} {load_sd 2} {upper_gates 2} {upper_sd 1}
riser $column(inp) {middle_gates 1}
riser $column(inn) {middle_gates 2}

# A lone via2 leaves too little metal3 for its area rule, so each input pin gets a short stub.
foreach net {inp inn} track {1 2} {
    set y [track_y middle_gates $track]
    rect metal3 [expr {$column($net) - 0.2}] [expr {$y - 0.2}] [expr {$column($net) + 0.2}] [expr {$y + 0.6}]
}
riser $column(tail) {input_sd 1} {tail_sd 2} {upper_sd 3}
riser $column(second) {middle_gates 3} {tail_sd 1} {upper_gates 4} {upper_sd 4}
riser $column(steer) {tail_sd 4} {upper_sd 5}
riser $column(out) {middle_gates 6} {tail_sd 7} {upper_sd 6}

# ports
pin vdd metal3 $vdd_x [expr {$top - 1.0}]
pin vss metal3 $vss_x [expr {$top - 1.0}]
pin inp metal3 $column(inp) [track_y middle_gates 1]
pin inn metal3 $column(inn) [track_y middle_gates 2]
pin out metal3 $column(out) [track_y tail_sd 7]
pin vbq metal2 [lindex $terminal(gain_n,g) 0 0] [track_y middle_gates 4]
pin tm metal2 [lindex $terminal(off_stage1,g) 0 0] [track_y upper_gates 3]

select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output, [format %.1f [expr {$right_edge - $left_edge}]] x [format %.1f $top] um"
quit -noprompt
