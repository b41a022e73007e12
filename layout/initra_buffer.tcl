# Initra drawn output buffer

# Devices, as in circuit/initra_buffer.spice
set follower {w 2.5 l 0.15 nf 9}
set sink {w 2 l 1}
set sink_fingers 60
set gate_resistor {w 5.73 l 0.51}

# Output folder, relative to the project root
set out build/layout

source [file join [file dirname [info script]] common.tcl]

# Draw a via1 column along a strip, the metal ends stretched for the cut enclosure
proc via1_column {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
}

# Draw a via2 array over a rectangle
proc via2_array {x1 y1 x2 y2} {
    rect metal2 [expr {$x1 - 0.045}] [expr {$y1 - 0.045}] [expr {$x2 + 0.045}] [expr {$y2 + 0.045}]
    rect metal3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via2 $x1 $y1 $x2 $y2
}

cellname rename (UNNAMED) initra_buffer

# ---------------------------------------------------------------
# Sinks: one row, M4a and M4b interdigitated, a dummy finger at each end
# ---------------------------------------------------------------

# Lay out the strips: odd strips are sources, even strips drains, and the
# outer strips belong to the dummies. Drains go to M4a and M4b in units of two
# fingers, A B B A, so that the row is common-centroid.
set w [dict get $sink w]
set l [dict get $sink l]
set pitch [expr {max($l + 0.29, 0.48)}]
set nf [expr {2 * $sink_fingers + 2}]
device nfet_01v8 sinks 0 0 w $w l $l nf $nf guard 0
set first [expr {-$nf * $pitch / 2.0}]
set last [expr {-$first}]
proc strip_x {s} {
    return [expr {$::first + $s * $::pitch}]
}
proc finger_x {f} {
    return [expr {$::first + ($f + 0.5) * $::pitch}]
}

# Bus heights: outp above the row, outn below, vss on metal3 over it
set pad_low [expr {$w / 2.0 + 0.16}]
set pad_high [expr {$w / 2.0 + 0.39}]
set tap_y [expr {$w / 2.0 + 0.9}]
set bus_inner [expr {$w / 2.0 + 1.4}]
set bus_outer [expr {$bus_inner + 1.6}]
set bus_y [expr {($bus_inner + $bus_outer) / 2.0}]

# Join the sink gates along their upper pads, and tie each dummy's pad to its outer strip
set pad_half [expr {$l / 2.0 - 0.02}]
rect metal1 [expr {[finger_x 1] - $pad_half}] $pad_low [expr {[finger_x [expr {$nf - 2}]] + $pad_half}] $pad_high
foreach s [list 0 $nf] f [list 0 [expr {$nf - 1}]] {
    set x1 [expr {min([strip_x $s], [finger_x $f])}]
    set x2 [expr {max([strip_x $s], [finger_x $f])}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$w / 2.0 - 0.2}] [expr {$x2 + 0.115}] $pad_high
}

# Stack every source strip onto the vss bus
for {set s 1} {$s < $nf} {incr s 2} {
    via1 [strip_x $s] 0
    via2 [strip_x $s] 0
}
foreach s [list 0 $nf] {
    via1 [strip_x $s] 0
    via2 [strip_x $s] 0
}

# Take each drain strip up to outp (A) or down to outn (B)
for {set s 2} {$s < $nf} {incr s 2} {
    set unit [expr {$s / 2}]
    set side [expr {$unit % 4 < 2 ? 1 : -1}]
    set x [strip_x $s]
    via1 $x [expr {$side * 0.6}]
    path metal2 0.26 [list $x [expr {$side * 0.6}] $x [expr {$side * $bus_y}]]
}

# vss on metal3 over the row: 6 mA from both sinks at 6.8 mA/um needs 0.9 um
rect metal3 [expr {$first - 0.2}] -0.8 [expr {$last + 0.2}] 0.8

# outp and outn buses on metal2: 3 mA at 2.8 mA/um needs 1.07 um
rect metal2 [expr {$first - 0.2}] $bus_inner [expr {$last + 0.2}] $bus_outer
rect metal2 [expr {$first - 0.2}] [expr {-$bus_outer}] [expr {$last + 0.2}] [expr {-$bus_inner}]

# Tap the substrate above and below the row, strapped to vss at eight source strips
set follower_x [expr {$last + 0.145 + 3.5 + 2.305}]
set tap_end [expr {$follower_x + 2.5}]
ptap [expr {-$tap_end}] $tap_end $tap_y
ptap [expr {$first - 0.5}] [expr {$last + 0.5}] [expr {-$tap_y}]
foreach offset {8 24 40 56} {
    foreach s [list [expr {$nf / 2 - $offset}] [expr {$nf / 2 + $offset}]] {
        foreach side {1 -1} {
            set x [strip_x $s]
            set y [expr {$side * $tap_y}]
            mcon $x $y
            via1 $x $y
            via2 $x $y
            path metal3 0.4 [list $x $y $x [expr {$side * 0.6}]]
        }
    }
}

# ---------------------------------------------------------------
# Followers and their gate resistors, mirrored about the centre line
# ---------------------------------------------------------------

set w3 [dict get $follower w]
set l3 [dict get $follower l]
set nf3 [dict get $follower nf]
set pitch3 [expr {max($l3 + 0.29, 0.48)}]
set follower_y [expr {$bus_outer + $w3 / 2.0 + 0.55}]
set rail_low [expr {$follower_y + $w3 / 2.0 + 0.75}]
set rail_high [expr {$rail_low + 1.6}]

foreach side {-1 1} half {a b} {
    set xc [expr {$side * $follower_x}]
    device nfet_01v8 m3$half $xc $follower_y {*}$follower guard 0

    # Count the strips from the outer end: even ones are sources, odd ones drains
    set outer [expr {$xc + $side * $nf3 * $pitch3 / 2.0}]
    set bottom [expr {$follower_y - $w3 / 2.0 + 0.15}]
    set top [expr {$follower_y + $w3 / 2.0 - 0.15}]
    for {set k 0} {$k <= $nf3} {incr k} {
        set x [expr {$outer - $side * $k * $pitch3}]
        via1_column $x $bottom $top
        if {$k % 2} {
            rect metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$rail_low + 0.1}]
        } else {
            rect metal2 [expr {$x - 0.15}] [expr {$bus_inner + 0.1}] [expr {$x + 0.15}] $top
        }
    }

    # Bar the gate pads at both ends and join the bars beyond the outer source strip
    set join [expr {$outer + $side * 0.45}]
    set inner [expr {$xc - $side * $nf3 * $pitch3 / 2.0}]
    set bar [expr {$w3 / 2.0 + 0.275}]
    foreach dir {1 -1} {
        set y [expr {$follower_y + $dir * $bar}]
        rect metal1 [expr {min($join, $inner)}] [expr {$y - 0.115}] [expr {max($join, $inner)}] [expr {$y + 0.115}]
    }
    rect metal1 [expr {$join - 0.15}] [expr {$follower_y - $bar - 0.115}] [expr {$join + 0.15}] [expr {$follower_y + $bar + 0.115}]

    # Stack the two gate resistors outside the gate join, their gate ends facing it,
    # so that the wire from the input lands on the far ends
    set xr [expr {$join + $side * 3.2}]
    foreach dir {1 -1} index {1 2} {
        resistor rg$half$index $xr [expr {$follower_y + $dir * 3.1}] 1 {*}$gate_resistor guard 0
    }
    set gate_x [expr {$xr - $side * 1.25}]
    dict set input_x $half [expr {$xr + $side * 1.25}]
    foreach x [list $gate_x [dict get $input_x $half]] {
        rect metal1 [expr {$x - 1.0}] [expr {$follower_y - 0.3}] [expr {$x + 1.0}] [expr {$follower_y + 0.3}]
    }
    rect metal1 [expr {min($gate_x, $join)}] [expr {$follower_y - 0.9}] [expr {max($gate_x, $join)}] [expr {$follower_y + 0.9}]
    set edge [expr {$xr + $side * 2.6}]

    # Land the follower's sources on a metal2 piece over its output's via2 array,
    # three vias' worth of cuts for 3 mA at 0.48 mA a cut
    rect metal2 [expr {min($outer, $inner) - 0.2}] $bus_inner [expr {max($outer, $inner) + 0.2}] $bus_outer
    set via_x1 [expr {$xc - $side * 0.2}]
    set via_x2 [expr {$xc - $side * 1.8}]
    via2_array [expr {min($via_x1, $via_x2)}] [expr {$bus_y - 0.5}] [expr {max($via_x1, $via_x2)}] [expr {$bus_y + 0.5}]
    dict set exit $half [list $via_x1 $via_x2 $edge]
}

# vdd rail over the followers: 3 mA a side at 2.8 mA/um needs 1.07 um
rect metal2 [expr {-$follower_x - 2.4}] $rail_low [expr {$follower_x + 2.4}] $rail_high

# Join M3a's sources to the outp bus, and leave on the left on metal3 (1 um for 3 mA)
rect metal2 [expr {-$follower_x}] $bus_inner [expr {$first - 0.2}] $bus_outer
lassign [dict get $exit a] via_x1 via_x2 left
rect metal3 $left [expr {$bus_y - 0.56}] $via_x1 [expr {$bus_y + 0.56}]

# Drop M3b's sources beside the row to the outn bus on metal3, and leave on the right
lassign [dict get $exit b] via_x1 via_x2 right
rect metal2 [expr {$last + 0.2}] [expr {-$bus_outer}] $via_x1 [expr {-$bus_inner}]
via2_array $via_x2 [expr {-$bus_y - 0.5}] $via_x1 [expr {-$bus_y + 0.5}]
rect metal3 $via_x2 [expr {-$bus_y - 0.56}] $via_x1 [expr {$bus_y + 0.56}]
rect metal3 $via_x2 [expr {-$bus_y - 0.56}] $right [expr {-$bus_y + 0.56}]

# Lift vb3 from the middle of the gate bar and take it over the row on metal3
set vb3_top [expr {$rail_high + 1.0}]
via1 0 [expr {$w / 2.0 + 0.275}] 1
path metal2 0.26 [list 0 [expr {$w / 2.0 + 0.275}] 0 [expr {$tap_y - 0.25}]]
via2 0 [expr {$tap_y - 0.25}]
path metal3 0.4 [list 0 [expr {$tap_y - 0.25}] 0 $vb3_top]

# Label the ports in the order of circuit/initra_buffer.spice
port_at inp metal1 [dict get $input_x a] $follower_y
port_at inn metal1 [dict get $input_x b] $follower_y
port_at outp metal3 [expr {$left + 0.3}] $bus_y
port_at outn metal3 [expr {$right - 0.3}] [expr {-$bus_y}]
port_at vb3 metal3 0 [expr {$vb3_top - 0.2}]
port_at vdd metal2 2.0 [expr {($rail_low + $rail_high) / 2.0}]
port_at vss metal3 -5.0 0

# Write the layout
file mkdir $out
select top cell
gds write $out/initra_buffer.gds
quit -noprompt
