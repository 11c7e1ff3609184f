# jullowpass capacitor array from the kit's MIM generator (make layout)

# unit MIM side in um, one size for every capacitor
set unit 9.98

# units, bottom row first, with the plates they join (top plate first)
# The right half mirrors the left, units flipped and p and n exchanged, so each node's two sides
# see the same plates and wiring. The centroids of the three nodes and of each bridge
# side lie within 0.05 pitch of the middle, so linear gradients leave the ratios
# alone. The grounded units only set the cmfb poles, and the fifth unit of nodes 1
# and 2 took a spare slot at the edge. The ring and the two slots left over are
# dummies on vss.
set rows {
    DDDDDDDDDDDDDDDDDDDD
    DQCaAXxaACcaAXxaAcPD
    DAaCccaPApqaQACCcAaD
    DBYZbCybByYbBYcBzybD
    DaaaCCaAACcaaAccAAAD
    DCBbCCBbccCCBbccBbcD
    DAaAqACCcpqCccapaAaD
    DXpzAcaZCcCczACaZqxD
    DBbbBBbBBBbbbBbbBBbD
    DbaAABaabbBBAAbaaABD
    DQPccCcCCCcccCcCCQPD
    DbccDBcYYcCyyCbDCCBD
    DAAxXAczAcCaZCaxXaaD
    DcPaaAqaAaAaApaAAQCD
    DDDDDDDDDDDDDDDDDDDD
}
array set plates {
    A {n1p n1n}  a {n1n n1p}  B {n2p n2n}  b {n2n n2p}  C {n3p n3n}  c {n3n n3p}
    P {n1p n3p}  p {n3p n1p}  Q {n1n n3n}  q {n3n n1n}
    X {n1p vss}  x {n1n vss}  Y {n2p vss}  y {n2n vss}  Z {n3p vss}  z {n3n vss}
    D {vss vss}
}

# rows with their n tracks on top, so each node has as many channels one way as the
# other, give or take one
set n_on_top {1 2 3 4 5 6 8}

set output build/layout/capacitor_array.gds

drc off
snap internal
cellname rename (UNNAMED) capacitor_array

source [file join [file dirname [info script]] lib draw.tcl]

# unit outline as the generator draws it
# The met3 plate reaches 0.2 um past the MIM on three sides and 1.66 um on the right,
# where its own via3 strip sits. The met4 top plate stops 0.195 um inside the MIM.
set half_width [expr {($unit + 1.86) / 2}]
set half_height [expr {($unit + 0.4) / 2}]
set top_plate_edge [expr {$unit / 2 - 0.195}]

# pitches and channels
# Each row has a channel of met2 tracks below it, nets in the order built by
# track_order, so every p track has the same neighbours as its n twin.
set track_pitch 1.0
set track_count 10
set gap_x 1.4
set pitch_x [expr {2 * $half_width + $gap_x}]
set pitch_y [expr {2 * $half_height + 3.0 + $track_pitch * ($track_count - 1)}]
set column_count [string length [lindex $rows 0]]
set row_count [llength $rows]

proc unit_x {column} { expr {($column - ($::column_count - 1) / 2.0) * $::pitch_x} }
proc unit_y {row} { expr {$row * $::pitch_y} }
proc row_track_y {row track} {
    expr {[unit_y $row] - $::half_height - 1.5 - $::track_pitch * $track}
}

# each node's p track, a vss track between nodes, and the n tracks in reverse, the
# innermost node's p and n side by side
# Shields on the channel's edges cost each track about half its capacitance to vss,
# so the only vss tracks are those between nodes (and one for a row of one node).
proc track_order {nodes} {
    set inner [lindex $nodes end]
    if {$inner eq ""} {
        return vss
    }
    if {[llength $nodes] == 1} {
        return [list vss n${inner}p n${inner}n vss]
    }
    set order {}
    foreach node [lrange $nodes 0 end-1] {
        lappend order n${node}p vss
    }
    lappend order n${inner}p n${inner}n
    foreach node [lreverse [lrange $nodes 0 end-1]] {
        lappend order vss n${node}n
    }
    return $order
}

# risers outside the array, p nets on the left and their n twins mirrored on the right
set array_edge [expr {[unit_x [expr {$column_count - 1}]] + $half_width}]
set riser_x(vss,left) [expr {-$array_edge - 2.0}]
set riser_x(vss,right) [expr {$array_edge + 2.0}]
foreach node {1 2 3} {
    set riser_x(n${node}p) [expr {-$array_edge - 2.0 - 1.2 * $node}]
    set riser_x(n${node}n) [expr {$array_edge + 2.0 + 1.2 * $node}]
}

# one generated unit, placed in every slot
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_cell w $unit l $unit
select cell unit_cell
set unit_def [instance list celldef]
delete
select clear

for {set row 0} {$row < $row_count} {incr row} {
    set letters [lindex $rows $row]

    # nodes with a track in this row's channel
    set nets [concat {*}[lmap letter [split $letters ""] {set plates($letter)}]]
    set nodes {}
    foreach node {1 2 3} {
        if {"n${node}p" in $nets} {
            lappend nodes $node
        }
    }
    set order [track_order $nodes]

    # Bottom-plate drops cross the upper tracks to reach the lower ones, so some rows
    # put their n tracks on top, and the tracks sit in the middle of the channel.
    if {$row in $n_on_top} {
        set order [lreverse $order]
    }
    set shift [expr {($track_count - [llength $order]) / 2.0}]
    array unset ends
    foreach net [lsort -unique $order] {
        set ends($net) {}
    }

    for {set column 0} {$column < $column_count} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        getcell $unit_def child 0 0 parent [internal $x] [internal $y]
        identify unit_${row}_$column
        set side -1
        if {$column >= $column_count / 2} {
            sideways
            set side 1
        }
        select clear
        lassign $plates([string index $letters $column]) top bottom

        # top plate: met4 down into the channel, via3 and via2 onto its track
        set top_x [expr {$x + $side * ($half_width - 2.0)}]
        set top_y [row_track_y $row [expr {[lsearch $order $top] + $shift}]]
        rect metal4 [expr {$top_x - 0.3}] [expr {$y - $top_plate_edge + 1.0}] \
            [expr {$top_x + 0.3}] [expr {$top_y - 0.3}]
        via3 $top_x $top_y
        via2 $top_x $top_y
        lappend ends($top) $top_x

        # bottom plate: met3 down, via2 onto its track
        set bottom_x [expr {$x - $side * ($half_width - 1.2)}]
        set bottom_y [row_track_y $row [expr {[lsearch $order $bottom] + $shift}]]
        rect metal3 [expr {$bottom_x - 0.25}] [expr {$y - $half_height + 0.1}] \
            [expr {$bottom_x + 0.25}] [expr {$bottom_y - 0.2}]
        via2 $bottom_x $bottom_y
        lappend ends($bottom) $bottom_x
    }

    # tracks out to their risers
    # A vss track runs between both vss risers, since it shields the nets beside it.
    for {set track 0} {$track < [llength $order]} {incr track} {
        set net [lindex $order $track]
        set y [row_track_y $row [expr {$track + $shift}]]
        if {$net eq "vss"} {
            set xs [list $riser_x(vss,left) $riser_x(vss,right)]
            via2 $riser_x(vss,left) $y
            via2 $riser_x(vss,right) $y
        } else {
            set xs [concat $ends($net) $riser_x($net)]
            via2 $riser_x($net) $y
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
}

# risers
set riser_bottom [expr {[row_track_y 0 $track_count] - 2.0}]
set riser_top [expr {[unit_y [expr {$row_count - 1}]] + $half_height}]
foreach name [array names riser_x] {
    rect metal3 [expr {$riser_x($name) - 0.3}] $riser_bottom [expr {$riser_x($name) + 0.3}] $riser_top
}

# substrate tap under the bottom channel, joined to both vss risers
set tap_y [expr {$riser_bottom + 0.6}]
set tap_left [expr {$riser_x(vss,left) - 0.4}]
set tap_right [expr {$riser_x(vss,right) + 0.4}]
rect psubdiff $tap_left [expr {$tap_y - 0.2}] $tap_right [expr {$tap_y + 0.2}]
rect psubdiffcont [expr {$tap_left + 0.25}] [expr {$tap_y - 0.085}] [expr {$tap_right - 0.25}] [expr {$tap_y + 0.085}]
rect locali [expr {$tap_left + 0.15}] [expr {$tap_y - 0.085}] [expr {$tap_right - 0.15}] [expr {$tap_y + 0.085}]
rect viali [expr {$tap_left + 0.35}] [expr {$tap_y - 0.085}] [expr {$tap_right - 0.35}] [expr {$tap_y + 0.085}]
rect metal1 [expr {$tap_left + 0.3}] [expr {$tap_y - 0.145}] [expr {$tap_right - 0.3}] [expr {$tap_y + 0.145}]
foreach side {left right} {
    set x $riser_x(vss,$side)
    rect metal1 [expr {$x - 0.2}] [expr {$tap_y - 0.2}] [expr {$x + 0.2}] [expr {$tap_y + 0.2}]
    rect metal2 [expr {$x - 0.25}] [expr {$tap_y - 0.25}] [expr {$x + 0.25}] [expr {$tap_y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$tap_y - 0.13}] [expr {$x + 0.13}] [expr {$tap_y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$tap_y - 0.14}] [expr {$x + 0.14}] [expr {$tap_y + 0.14}]
}

# ports
foreach net {n1p n1n n2p n2n n3p n3n} {
    pin $net metal3 $riser_x($net) [expr {$riser_top - 1.0}]
}
pin vss metal3 $riser_x(vss,left) [expr {$riser_top - 1.0}]

select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output, [format %.1f [expr {2 * $riser_x(n3n) + 0.6}]] x [format %.1f [expr {$riser_top - $riser_bottom}]] um"
quit -noprompt
