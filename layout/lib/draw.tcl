# drawing procedures for the layout scripts, lengths in um

proc internal {value} { expr {round($value * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# via stacks centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# port label on a small box of the given layer
proc pin {name layer x y} {
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] \
        [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# kit device from its generator, origin at (x, y)
# The generator refuses to drop a second copy of a cell on the first, so each device is
# made somewhere unused and then placed again. The count of devices made so far is kept
# in the global placed, which the script sets to 0.
proc place {name device x y args} {
    incr ::placed
    box values [internal [expr {-200.0 - 20 * $::placed}]] [internal -200.0] \
        [internal [expr {-200.0 - 20 * $::placed}]] [internal -200.0]
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent [internal $x] [internal $y]
    identify $name
    select clear
}

# MOS of nf fingers with its strips towards the channel at y_edge, gates the other way
# Terminals are terminal(NAME,s0) to (NAME,sN) for the strips and terminal(NAME,g) for
# the gate pads, each a list of points.
proc mos {name type x y_edge w l nf gates} {
    global terminal
    set finger $w
    if {$nf > 1} {
        set finger [expr {double($w) / $nf}]
    }
    set pitch [expr {$l + 0.29}]
    if {$type eq "nfet"} {
        set shift 0.155
        set pad 0.22
    } else {
        set shift 0.18
        set pad 0.26
    }
    if {$gates eq "up"} {
        set y [expr {$y_edge + $finger / 2.0 + $shift}]
        place $name sky130_fd_pr__${type}_01v8 $x $y w $finger l $l nf $nf guard 0 topc 1 botc 0
        set gate_y [expr {$y_edge + $finger + $pad}]
        set strip_y [expr {$y_edge + 0.2}]
    } else {
        set y [expr {$y_edge - $finger / 2.0 - $shift}]
        place $name sky130_fd_pr__${type}_01v8 $x $y w $finger l $l nf $nf guard 0 topc 0 botc 1
        set gate_y [expr {$y_edge - $finger - $pad}]
        set strip_y [expr {$y_edge - 0.2}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set terminal($name,s$k) [list [list [expr {$x + ($k - $nf / 2.0) * $pitch}] $strip_y]]
    }
    set terminal($name,g) {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend terminal($name,g) [list [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}] $gate_y]
    }
}

# a row of single-finger devices {name w l} left to right from x, 1.5 um apart
proc row {type x edge gates devices} {
    foreach device $devices {
        lassign $device name w l
        set half [expr {($l + 0.29) / 2}]
        set x [expr {$x + $half}]
        mos $name $type $x $edge $w $l 1 $gates
        set x [expr {$x + $half + 1.5}]
    }
}

proc row_width {devices} {
    set width -1.5
    foreach device $devices {
        set width [expr {$width + [lindex $device 2] + 0.29 + 1.5}]
    }
    return $width
}

proc widest {devices} {
    tcl::mathfunc::max {*}[lmap device $devices {lindex $device 1}]
}

# channels of horizontal metal2 tracks between rows, stacked upwards from the global cursor
proc channel {name tracks} {
    global cursor channel_y channel_tracks
    set channel_y($name) $cursor
    set channel_tracks($name) $tracks
    set cursor [expr {$cursor + 0.6 * $tracks + 0.4}]
}

proc track_y {name track} {
    global channel_y
    expr {$channel_y($name) + 0.5 + 0.6 * $track}
}

# one net on one track: a metal1 drop from every terminal, a via, and the metal2 run
proc wire {channel track terminals {extra {}}} {
    global terminal
    set y [track_y $channel $track]
    set xs $extra
    foreach term $terminals {
        foreach point $terminal($term) {
            lassign $point x y_term
            if {$y_term > $y} {
                rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $y_term
            } else {
                rect metal1 [expr {$x - 0.13}] $y_term [expr {$x + 0.13}] [expr {$y + 0.16}]
            }
            via1 $x $y
            lappend xs $x
        }
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

# metal3 riser at x joining tracks given as {channel track} pairs
proc riser {x args} {
    set ys {}
    foreach spot $args {
        set y [track_y {*}$spot]
        via2 $x $y
        lappend ys $y
    }
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# substrate or well tap strip at the cursor, tied to the strap at strap_x
proc tap {type x1 x2 strap_x} {
    global cursor
    set y [expr {$cursor + 0.4}]
    if {$type eq "p"} {
        rect psubdiff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect psubdiffcont [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
    } else {
        rect nsubdiff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect nsubdiffcont [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
    }
    rect locali [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.35}] [expr {$y - 0.085}] [expr {$x2 - 0.35}] [expr {$y + 0.085}]
    rect metal1 [expr {min($x1 + 0.2, $strap_x - 0.2)}] [expr {$y - 0.145}] \
        [expr {max($x2 - 0.2, $strap_x + 0.2)}] [expr {$y + 0.145}]
    rect metal1 [expr {$strap_x - 0.2}] [expr {$y - 0.2}] [expr {$strap_x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$strap_x - 0.25}] [expr {$y - 0.25}] [expr {$strap_x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$strap_x - 0.13}] [expr {$y - 0.13}] [expr {$strap_x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$strap_x - 0.14}] [expr {$y - 0.14}] [expr {$strap_x + 0.14}] [expr {$y + 0.14}]
    set cursor [expr {$cursor + 0.8}]
    return $y
}

# via2 from a track onto the vss or vdd strap, at the globals vss_x and vdd_x
proc strap {net channel track} {
    via2 [expr {$net eq "vss" ? $::vss_x : $::vdd_x}] [track_y $channel $track]
}
