# Initra drawn bias network

# Devices, as in circuit/initra_bias.spice
set flip_unit {w 10 l 1}
set header {w 40 l 0.15 nf 9}
set m1_copy {w 1 l 0.15 nf 10}
set m2_copy {w 1.6 l 0.15 nf 10}
set rdeg {w 1 l 2.04}
set rl1 {w 5.73 l 2.33}
set rls {w 5.73 l 0.95}
set divider_unit {w 0.35 l 13.6}
set feed {w 0.35 l 51}
set sink {w 2 l 1}
set sink_fingers 40

# Flip units of two fingers, left to right (A XMP1, B XMP2, C XMP3, D XMP5)
# Each pair is common-centroid about the middle of its own group.
set flip_order BBBABBBBABBBBABBBBABBBCDDCCDDCCDDCCDDC

# Output folder, relative to the project root
set out build/layout

source [file join [file dirname [info script]] common.tcl]

# Place a single-finger transistor with its terminals on metal2
# Source and drain jog 0.6 um out, clear of the gate via on the upper (side 1) or
# lower (side -1) pad. Returns the jogs' x and the gate via's y.
proc single {type name x y side args} {
    set w [dict get $args w]
    set l [dict get $args l]
    set nmos [string match n* $type]
    lassign [device $type $name $x $y {*}$args nf 1 guard $nmos] width height
    set strip [expr {$l / 2.0 + 0.145}]
    set pad [expr {$w / 2.0 + ($nmos ? 0.275 : 0.32)}]
    foreach dir {-1 1} {
        set xs [expr {$x + $dir * $strip}]
        set xj [expr {$x + $dir * 0.6}]
        via1 $xs $y
        rect metal2 [expr {min($xs, $xj) - 0.13}] [expr {$y - 0.16}] [expr {max($xs, $xj) + 0.13}] [expr {$y + 0.16}]
    }
    set gate_y [expr {$y + $side * $pad}]
    via1 $x $gate_y 1
    set unused [expr {$y - $side * $pad}]
    rect metal1 [expr {$x - 0.2}] [expr {$unused - 0.13}] [expr {$x + 0.2}] [expr {$unused + 0.13}]

    # Strap an nfet's guard ring to its source
    if {$nmos} {
        set ring [expr {$x - $width / 2.0 + 0.265}]
        rect metal1 $ring [expr {$y - 0.115}] [expr {$x - $strip}] [expr {$y + 0.115}]
        mcon $ring $y
    }
    return [list [expr {$x - 0.6}] [expr {$x + 0.6}] $gate_y]
}

# Place strips and fingers along a row
proc strip_at {first pitch s} {
    return [expr {$first + $s * $pitch}]
}

proc finger_at {first pitch f} {
    return [expr {$first + ($f + 0.5) * $pitch}]
}

cellname rename (UNNAMED) initra_bias

# ---------------------------------------------------------------
# PMOS flips: one row of 10 um fingers, a dummy finger at each end
# ---------------------------------------------------------------

# Lay out the row: odd strips are sources, even strips drains of two fingers each
set w [dict get $flip_unit w]
set l [dict get $flip_unit l]
set pitch [expr {$l + 0.29}]
set units [string length $flip_order]
set nf [expr {2 * $units + 2}]
device pfet_01v8_lvt flips 0 0 {*}$flip_unit nf $nf guard 0
set first [expr {-$nf * $pitch / 2.0}]
set last [expr {-$first}]
set split [expr {2 * [string first C $flip_order] + 1}]

# Bus heights: diodes above the row, copies below
set pad_low [expr {$w / 2.0 + 0.205}]
set pad_high [expr {$w / 2.0 + 0.435}]
set bus_low [expr {$w / 2.0 + 0.6}]
set bus_high [expr {$w / 2.0 + 1.1}]
set flip_bus [expr {($bus_low + $bus_high) / 2.0}]
set flip_tap [expr {$w / 2.0 + 1.9}]

# Bar each group's gates and tie the dummies off
set left_end [finger_at $first $pitch [expr {$split - 1}]]
set right_start [finger_at $first $pitch $split]
rect metal1 [expr {[finger_at $first $pitch 1] - 0.48}] $pad_low [expr {$left_end + 0.48}] $pad_high
rect metal1 [expr {$right_start - 0.48}] $pad_low [expr {[finger_at $first $pitch [expr {$nf - 2}]] + 0.48}] $pad_high
foreach s [list 0 $nf] f [list 0 [expr {$nf - 1}]] {
    set x1 [expr {min([strip_at $first $pitch $s], [finger_at $first $pitch $f])}]
    set x2 [expr {max([strip_at $first $pitch $s], [finger_at $first $pitch $f])}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$w / 2.0 - 0.2}] [expr {$x2 + 0.115}] $pad_high
}

# Stack the sources onto vdd_bias
for {set s 1} {$s < $nf} {incr s 2} {
    via1 [strip_at $first $pitch $s] 0
    via2 [strip_at $first $pitch $s] 0
}
foreach s [list 0 $nf] {
    via1 [strip_at $first $pitch $s] 0
    via2 [strip_at $first $pitch $s] 0
}
rect metal3 [expr {$first - 0.2}] -1.0 [expr {$last + 0.2}] 1.0

# Take the diodes' drains up, the copies' down
for {set s 2} {$s < $nf} {incr s 2} {
    set unit [string index $flip_order [expr {$s / 2 - 1}]]
    set side [expr {$unit in {A C} ? 1 : -1}]
    set x [strip_at $first $pitch $s]
    via1 $x [expr {$side * ($w / 2.0 - 0.6)}]
    path metal2 0.26 [list $x [expr {$side * ($w / 2.0 - 0.6)}] $x [expr {$side * $flip_bus}]]
}

# Buses on metal2: 0.5 um carries 1.4 mA at 2.8 mA/um, against the replica feed's
# 0.33 mA at code 15
set split_x [strip_at $first $pitch $split]
foreach dir {1 -1} left_end [list [expr {$split_x - 1.16}] $split_x] {
    set y1 [expr {$dir * $bus_low}]
    set y2 [expr {$dir * $bus_high}]
    rect metal2 [expr {[strip_at $first $pitch 2] - 0.13}] [expr {min($y1, $y2)}] $left_end [expr {max($y1, $y2)}]
    rect metal2 [expr {$split_x + 1.16}] [expr {min($y1, $y2)}] [expr {[strip_at $first $pitch [expr {$nf - 2}]] + 0.13}] [expr {max($y1, $y2)}]
}

# Close the diodes
foreach f [list 11 [expr {$split - 11}] [expr {$split + 8}] [expr {$nf - 10}]] {
    via1 [finger_at $first $pitch $f] [expr {$w / 2.0 + 0.5}]
}

# Tap the n-well
ntap [expr {$first - 0.1}] [expr {$last + 0.1}] $flip_tap
rect nwell [expr {$first - 0.325}] [expr {-$w / 2.0 - 0.5}] [expr {$last + 0.325}] [expr {$flip_tap + 0.4}]

# ---------------------------------------------------------------
# Header: nine 40 um fingers along x over the flips
# ---------------------------------------------------------------

# Place the header, its strips counted from the top
set header_x -29.0
set header_y [expr {$flip_tap + 2.9}]
set header_nf [dict get $header nf]
set header_half [expr {$header_nf * 0.48 / 2.0}]
dict set device_turn header 90
device pfet_01v8_hvt header $header_x $header_y {*}$header guard 0
set header_w [dict get $header w]
proc header_strip {s} {
    return [expr {$::header_y + $::header_half - 0.48 * $s}]
}

# Join the gate pads, even fingers' on the left and odd ones' on the right
set pad_x [expr {$header_w / 2.0 + 0.32}]
set join_y [expr {[header_strip 0] + 0.45}]
foreach dir {-1 1} lowest {8 7} {
    set x [expr {$header_x + $dir * $pad_x}]
    set y0 [expr {[header_strip $lowest] - 0.24 - 0.145}]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] [expr {$join_y + 0.15}]
}
rect metal1 [expr {$header_x - $pad_x - 0.115}] [expr {$join_y - 0.15}] [expr {$header_x + $pad_x + 0.115}] [expr {$join_y + 0.15}]

# Strap vdd up to the rail and the tap, vdd_bias down to the flips
# Nine straps of 0.26 um share the header's 0.5 mA at code 15, 0.13 mA each against
# 0.73 mA at 2.8 mA/um.
set rail_low [expr {$join_y + 0.5}]
set rail_high [expr {$rail_low + 0.6}]
set rail_y [expr {($rail_low + $rail_high) / 2.0}]
for {set k -4} {$k <= 4} {incr k} {
    set x [expr {$header_x + 4.5 * $k}]
    set parity [expr {abs($k) % 2}]
    for {set s $parity} {$s <= $header_nf} {incr s 2} {
        via1 $x [header_strip $s] 1
    }
    if {$parity} {
        path metal2 0.26 [list $x [header_strip 1] $x $flip_tap]
        via2 $x $flip_tap
        path metal3 0.4 [list $x $flip_tap $x 0]
    } else {
        path metal2 0.26 [list $x $flip_tap $x $rail_high]
        mcon $x $flip_tap
        via1 $x $flip_tap
    }
}

# vdd rail on metal2: 0.6 um carries 1.7 mA against the header's 0.5 mA
set rail_right 11.0
rect metal2 [expr {$first + 0.2}] $rail_low $rail_right $rail_high

# ---------------------------------------------------------------
# en buffer PMOS and the pull-ups, right of the header
# ---------------------------------------------------------------

# Track heights: en and en_n above, en_buf below
set en_y [expr {$header_y + 1.7}]
set en_n_y [expr {$en_y + 0.7}]
set en_buf_y [expr {$header_y - 1.6}]

# Extend the n-well over the PMOS
set pmos_right 12.0
rect nwell [expr {$first - 0.325}] [expr {$flip_tap + 0.4}] $pmos_right [expr {$header_y + 2.9}]

# Wire the first inverter's PMOS
lassign [single pfet_01v8 xin1p -5.5 $header_y 1 w 1 l 0.15] source drain gate
path metal2 0.26 [list $source $header_y $source $rail_high]
path metal2 0.26 [list $drain $header_y $drain $en_n_y]
via2 $drain $en_n_y
path metal2 0.26 [list -5.5 $gate -5.5 $en_y]
via2 -5.5 $en_y
set en_left -5.5

# Wire the second inverter's PMOS
lassign [single pfet_01v8 xin2p -3.0 $header_y 1 w 2 l 0.15] source drain gate
path metal2 0.26 [list $source $header_y $source $rail_high]
path metal2 0.26 [list $drain $header_y $drain $en_buf_y]
via2 $drain $en_buf_y
path metal2 0.26 [list -3.0 $gate -3.0 $en_n_y]
via2 -3.0 $en_n_y
set en_buf_left $drain

# Wire the pull-ups onto the diode buses
foreach name {xsp1 xsp3} x {2.5 10.0} {
    lassign [single pfet_01v8 $name $x $header_y -1 w 1 l 0.15] source drain gate
    path metal2 0.26 [list $source $header_y $source $rail_high]
    path metal2 0.26 [list $drain $header_y $drain $flip_bus]
    path metal2 0.26 [list $x $gate $x $en_buf_y]
    via2 $x $en_buf_y
}

# Join en_n to the header's gate
set bar_x [expr {$header_x + $pad_x}]
stack $bar_x $en_n_y 1 3

# Run the tracks to the crossings
set cross_en 13.0
set cross_en_n 14.0
set cross_en_buf 15.0
set cross_vdd -3.0
set ring_vdd -47.5
path metal3 0.4 [list $en_left $en_y $cross_en $en_y]
path metal3 0.4 [list $bar_x $en_n_y $cross_en_n $en_n_y]
path metal3 0.4 [list $en_buf_left $en_buf_y $cross_en_buf $en_buf_y]
stack $cross_en $en_y 3 4
stack $cross_en_n $en_n_y 3 4
stack $cross_en_buf $en_buf_y 3 4
stack $cross_vdd $rail_y 2 4
stack $ring_vdd $rail_y 2 4

# ---------------------------------------------------------------
# Replica: M2 copy in its own well, Rdeg, RL1, M1 copy over RLs
# ---------------------------------------------------------------

# Place the M2 copy in its well
# It sits low enough that the deep n-well keeps 4.5 um off the flips' n-well.
set copy_bus [expr {-$flip_bus}]
set m2_x -44.4
set m2_y -14.5
set m2_nf [dict get $m2_copy nf]
set m2_width [expr {$m2_nf * 0.48 + 1.56}]
lassign [block nfet_01v8_lvt xmr2 $m2_x $m2_y 1 -1 1 1 {*}$m2_copy] strap_y rm2_y m2_gate
lassign [isolate [expr {$m2_x - $m2_width / 2.0}] [expr {$m2_y - 1.795}] \
    [expr {$m2_x + $m2_width / 2.0}] [expr {$m2_y + 1.795}]] ring_x ring_y

# Tie the ring to vdd
mcon $ring_vdd $ring_y
stack $ring_vdd $ring_y 1 4
path metal4 0.4 [list $ring_vdd $rail_y $ring_vdd $ring_y]

# Lift the drains to vg1
set riser [expr {$m2_x + 1.4}]
path metal3 0.4 [list $riser $strap_y $riser $copy_bus]
via2 $riser $copy_bus

# Place Rdeg and RL1
set rdeg_x -34.6
lassign [resistor xrdeg $rdeg_x $rm2_y 1 {*}$rdeg generic 1 guard 0] rdeg_left - rdeg_right
path metal2 0.4 [list [expr {$m2_x + 2.0}] $rm2_y $rdeg_left $rm2_y]
via1 $rdeg_left $rm2_y
set rl1_x -27.9
set rl1_y -14.6
lassign [resistor xrl1 $rl1_x $rl1_y 0 {*}$rl1 guard 0] - rs2_y - rd1_y
rect metal1 [expr {$rdeg_right + 0.9}] [expr {$rm2_y - 0.25}] [expr {$rl1_x - 2.7}] [expr {$rm2_y + 0.25}]

# Place the M1 copy
set m1_x -21.0
set m1_y -10.0
lassign [block nfet_01v8 xmr1 $m1_x $m1_y 0 1 0 0 {*}$m1_copy] rd1_bus rs1_bus m1_gate
set rd1_x [expr {$rl1_x + 2.4}]
via1 $rd1_x $rd1_y
path metal2 0.4 [list $rd1_x $rd1_y $rd1_x $rd1_bus [expr {$m1_x - 1.9}] $rd1_bus]

# Feed vg1 to its gate
path metal2 0.26 [list $m1_gate $copy_bus $m1_gate $m1_y]
via1 $m1_gate $m1_y

# Tap the substrate
set tap_x1 [expr {$m1_x - 3.0}]
set tap_x2 [expr {$m1_x + 5.0}]
foreach dir {1 -1} {
    ptap $tap_x1 $tap_x2 [expr {$m1_y + $dir * 2.3}]
}

# Place RLs under the M1 copy
set rls_y -16.4
set rls_left -21.3
set rls_right -14.7
foreach name {xrls_0 xrls_1} x [list $rls_left $rls_right] {
    lassign [resistor $name $x $rls_y 0 {*}$rls guard 0] - vss_y - rs1_y
}
foreach y [list $rs1_y $vss_y] {
    rect metal1 [expr {$rls_left + 2.5}] [expr {$y - 0.3}] [expr {$rls_right - 2.5}] [expr {$y + 0.3}]
}
via1 $rls_left $rs1_y
path metal2 0.4 [list $rls_left $rs1_bus $rls_left $rs1_y]

# Return RLs and the taps to the vss track
# Its 1 um keeps the return near 3 ohm beside RLs' 63 ohm.
set vss_track -33.2
set vss_x [expr {$m1_x + 4.5}]
foreach y [list [expr {$m1_y + 2.3}] [expr {$m1_y - 2.3}]] {
    mcon $vss_x $y
    via1 $vss_x $y
}
via1 $vss_x $vss_y
path metal2 0.26 [list $vss_x [expr {$m1_y + 2.3}] $vss_x $vss_y]
path metal2 1.0 [list $vss_x $vss_y $vss_x $vss_track]
via2 $vss_x $vss_track

# ---------------------------------------------------------------
# M2 gate divider: seven units and two dummies in one row, the switch at its foot
# ---------------------------------------------------------------

# Place the units, the dummies at both ends
set divider_x -4.0
set divider_y -17.0
set names {dummy_0 xrg2t xrg2b0 xrg2b1 xrg2b2 xrg2b3 xrg2b4 xrg2b5 dummy_1}
for {set k 0} {$k < 9} {incr k} {
    set x [expr {$divider_x + $k}]
    lassign [resistor [lindex $names $k] $x $divider_y 0 {*}$divider_unit guard 0] - low - high
}

# Chain the units through their ends
set join_low {1 2 3 4 5 6}
set join_high {2 3 4 5 6 7}
foreach {a b} $join_low {
    set x1 [expr {$divider_x + $a}]
    rect metal1 [expr {$x1 - 0.125}] [expr {$low - 0.3}] [expr {$x1 + 1.125}] [expr {$low + 0.3}]
}
foreach {a b} $join_high {
    set x1 [expr {$divider_x + $a}]
    rect metal1 [expr {$x1 - 0.125}] [expr {$high - 0.3}] [expr {$x1 + 1.125}] [expr {$high + 0.3}]
}

# Bring vdd to the top unit
set x [expr {$divider_x + 1}]
stack $x $high 1 4
path metal4 0.4 [list $cross_vdd $rail_y $cross_vdd $high]

# Tie the dummies to vss
foreach k {0 8} {
    set x [expr {$divider_x + $k}]
    via1 $x $high
    via1 $x $low
    path metal2 0.26 [list $x $high $x $vss_track]
    via2 $x $vss_track
}

# Take vg2 to the M2 copy's gate
set vg2_x [expr {$divider_x + 1.5}]
set vg2_y -27.0
via1 $vg2_x $low
path metal2 0.26 [list $vg2_x $low $vg2_x $vg2_y]
via2 $vg2_x $vg2_y
path metal3 0.4 [list $vg2_x $vg2_y $m2_gate $vg2_y]
via2 $m2_gate $vg2_y
path metal2 0.26 [list $m2_gate $vg2_y $m2_gate [expr {$m2_y - 0.7}]]
via1 $m2_gate [expr {$m2_y - 0.7}]

# Place the foot switch
set foot_x [expr {$divider_x + 7}]
set switch_x [expr {$foot_x - 0.6}]
set switch_y -29.5
via1 $foot_x $low
lassign [single nfet_01v8 xsg2 $switch_x $switch_y 1 w 3 l 0.15] source drain switch_gate
path metal2 0.26 [list $foot_x $low $foot_x $switch_y]
path metal2 0.26 [list $source $switch_y $source $vss_track]
via2 $source $vss_track

# ---------------------------------------------------------------
# en buffer NMOS and the standby clamps
# ---------------------------------------------------------------

# Wire the clamps onto the vg1 and vb3 buses, the inverters onto their tracks
set clamp_y -11.0
set en_n_low -14.0
set en_low -14.8
set en_buf_low -15.6
foreach {name x w drain gate} {xsn1 7.0 1 up en_n xsn3 11.0 1 up en_n xin1n 18.0 0.42 en_n en xin2n 21.5 1 en_buf en_n} {
    lassign [single nfet_01v8 $name $x $clamp_y -1 w $w l 0.15] source drain_x gate_y
    path metal2 0.26 [list $source $clamp_y $source $vss_track]
    via2 $source $vss_track
    path metal2 0.26 [list $x $gate_y $x [set ${gate}_low]]
    via2 $x [set ${gate}_low]
    if {$drain eq "up"} {
        path metal2 0.26 [list $drain_x $clamp_y $drain_x $copy_bus]
    } else {
        path metal2 0.26 [list $drain_x $clamp_y $drain_x [set ${drain}_low]]
        via2 $drain_x [set ${drain}_low]
    }
}

# Run the crossings down to the tracks
path metal4 0.4 [list $cross_en $en_y $cross_en $en_low]
path metal4 0.4 [list $cross_en_n $en_n_y $cross_en_n $en_n_low]
path metal4 0.4 [list $cross_en_buf $en_buf_y $cross_en_buf $en_buf_low]
stack $cross_en $en_low 3 4
stack $cross_en_n $en_n_low 3 4
stack $cross_en_buf $en_buf_low 3 4

# Lay the tracks, en_buf on to the foot switch
path metal3 0.4 [list $cross_en $en_low 18.0 $en_low]
path metal3 0.4 [list 7.0 $en_n_low 21.5 $en_n_low]
path metal3 0.4 [list $switch_x $en_buf_low 22.1 $en_buf_low]
via2 $switch_x $en_buf_low
path metal2 0.26 [list $switch_x $en_buf_low $switch_x $switch_gate]

# vss track on metal3: 0.6 um carries 4 mA against the replica's 0.33 mA
rect metal3 -17.0 [expr {$vss_track - 0.3}] 22.0 [expr {$vss_track + 0.3}]

# ---------------------------------------------------------------
# Sinks: XMB3 in the middle, XMXa and XMXb interdigitated about it
# ---------------------------------------------------------------

# Place the halves and XMB3
# XMB3 cannot share a diffusion with the sinks, as its drain is a net of its own. Each
# half is one device of 41 fingers whose inner end is a source strip.
set w [dict get $sink w]
set l [dict get $sink l]
set pitch [expr {$l + 0.29}]
set half_nf [expr {$sink_fingers + 1}]
set inner 2.0
set sink_y -38.0
set half_length [expr {$half_nf * $pitch}]
device nfet_01v8 sinks_left [expr {-$inner - $half_length / 2.0}] $sink_y {*}$sink nf $half_nf guard 0
device nfet_01v8 sinks_right [expr {$inner + $half_length / 2.0}] $sink_y {*}$sink nf $half_nf guard 0
device nfet_01v8 xmb3 0 $sink_y {*}$sink nf 1 guard 0
set outer [expr {$inner + $half_length}]

# Bus heights: s2p above the row, s2n below, vss on metal3 over it
set pad_low [expr {$sink_y + $w / 2.0 + 0.16}]
set pad_high [expr {$sink_y + $w / 2.0 + 0.39}]
set sink_tap [expr {$w / 2.0 + 0.9}]
set bus_inner [expr {$w / 2.0 + 1.4}]
set bus_outer [expr {$bus_inner + 1.0}]
set sink_bus [expr {($bus_inner + $bus_outer) / 2.0}]

# Bar the gates, XMB3's drain strip included, and tie the dummies off
set bar_end [expr {$outer - 1.5 * $pitch + 0.48}]
rect metal1 [expr {-$bar_end}] $pad_low $bar_end $pad_high
rect metal1 [expr {$pitch / 2.0 - 0.115}] [expr {$sink_y + $w / 2.0 - 0.2}] [expr {$pitch / 2.0 + 0.115}] $pad_high
foreach dir {-1 1} {
    set x1 [expr {$dir * $outer}]
    set x2 [expr {$dir * ($outer - $pitch / 2.0)}]
    rect metal1 [expr {min($x1, $x2) - 0.115}] [expr {$sink_y + $w / 2.0 - 0.2}] [expr {max($x1, $x2) + 0.115}] $pad_high
}

# Stack the sources onto vss
for {set s 0} {$s <= $half_nf} {incr s 2} {
    foreach dir {-1 1} {
        set x [expr {$dir * ($inner + $s * $pitch)}]
        via1 $x $sink_y
        via2 $x $sink_y
    }
}
foreach x [list [expr {-$outer}] $outer [expr {-$pitch / 2.0}]] {
    via1 $x $sink_y
    via2 $x $sink_y
}

# Take the drains to s2p and s2n, A B B A outward from XMB3 on both sides
for {set j 0} {$j < $sink_fingers / 2} {incr j} {
    set side [expr {$j % 4 == 0 || $j % 4 == 3 ? 1 : -1}]
    foreach dir {-1 1} {
        set x [expr {$dir * ($inner + (2 * $j + 1) * $pitch)}]
        via1 $x [expr {$sink_y + $side * 0.6}]
        path metal2 0.26 [list $x [expr {$sink_y + $side * 0.6}] $x [expr {$sink_y + $side * $sink_bus}]]
    }
}

# vss on metal3 over the row: 4 mA from both sinks at 6.8 mA/um needs 0.6 um
rect metal3 [expr {-$outer - 0.2}] [expr {$sink_y - 0.8}] [expr {$outer + 0.2}] [expr {$sink_y + 0.8}]

# s2p and s2n buses on metal2: 2 mA at 2.8 mA/um needs 0.71 um
foreach dir {1 -1} {
    set y1 [expr {$sink_y + $dir * $bus_inner}]
    set y2 [expr {$sink_y + $dir * $bus_outer}]
    rect metal2 [expr {-$outer - 0.2}] [expr {min($y1, $y2)}] [expr {$outer + 0.2}] [expr {max($y1, $y2)}]
}

# Tap the substrate
foreach dir {1 -1} {
    ptap [expr {-$outer - 0.5}] [expr {$outer + 0.5}] [expr {$sink_y + $dir * $sink_tap}]
}
foreach s {6 18 30 40} {
    foreach side {-1 1} dir {-1 1} {
        set x [expr {$side * ($inner + $s * $pitch)}]
        set y [expr {$sink_y + $dir * $sink_tap}]
        mcon $x $y
        via1 $x $y
        via2 $x $y
        path metal3 0.4 [list $x $y $x [expr {$sink_y + $dir * 0.6}]]
    }
}

# Join the vss track to the row
# Each 0.6 um link alone carries 4 mA.
foreach x {-10.0 12.0} {
    path metal3 0.6 [list $x $vss_track $x [expr {$sink_y + 0.6}]]
}

# Lift vb3 to the flips' vb3 bus
set vb3_turn -30.5
set vb3_x 25.0
via1 0 [expr {$sink_y + $w / 2.0 + 0.275}] 1
path metal2 0.26 [list 0 [expr {$sink_y + $w / 2.0 + 0.275}] 0 [expr {$sink_y + $sink_tap - 0.25}]]
via2 0 [expr {$sink_y + $sink_tap - 0.25}]
path metal3 0.4 [list 0 [expr {$sink_y + $sink_tap - 0.25}] 0 [expr {$sink_y + 4.0}]]
via3 0 [expr {$sink_y + 4.0}]
path metal4 0.4 [list 0 [expr {$sink_y + 4.0}] 0 $vb3_turn $vb3_x $vb3_turn $vb3_x $copy_bus]
stack $vb3_x $copy_bus 2 4

# ---------------------------------------------------------------
# Gate feeds, two a row, their vg1 and vg2 ends in the middle
# ---------------------------------------------------------------

# Place the rows and bridge their middle ends
set feed_x 28.7
set feed_rows {-43.0 -45.5}
foreach y $feed_rows names {{xrf1a xrf1b} {xrf2a xrf2b}} {
    foreach dir {-1 1} name $names {
        lassign [resistor $name [expr {$dir * $feed_x}] $y 1 {*}$feed guard 0] x1 - x2
        dict set feed_end $name [expr {$dir > 0 ? $x2 : $x1}]
        set middle [expr {$dir > 0 ? $x1 : $x2}]
    }
    rect metal1 [expr {-$middle + 0.9}] [expr {$y - 0.125}] [expr {$middle - 0.9}] [expr {$y + 0.125}]
}
lassign $feed_rows feed1_y feed2_y

# Bring vg1 down to the first row
set vg1_x -7.0
stack $vg1_x $copy_bus 2 4
path metal4 0.4 [list $vg1_x $copy_bus $vg1_x $feed1_y]
stack $vg1_x $feed1_y 2 4
path metal2 0.26 [list $vg1_x $feed1_y -2.2 $feed1_y]
via1 -2.2 $feed1_y 1

# Bring vg2 down to the second row
path metal4 0.4 [list $vg2_x $vg2_y $vg2_x $feed2_y]
via3 $vg2_x $vg2_y
stack $vg2_x $feed2_y 1 4

# ---------------------------------------------------------------
# Decoupling: CD1 (vg1), CD2 (vg2) and CD3 (vb3)
# ---------------------------------------------------------------

# Place the capacitors and join their bottom plates to vss
set cap_y -62.5
set cap_size 30
foreach name {xcd1 xcd2 xcd3} x {-34.0 0.0 34.0} {
    mimcap $name $x $cap_y $cap_size 0
    set contact [expr {$x + $cap_size / 2.0 + 1.0}]
    path metal3 0.6 [list $contact [expr {$cap_y + $cap_size / 2.0}] $contact [expr {$sink_y - 0.6}]]
}

# Land vg1, vg2 and vb3 on the top plates
set plate_top [expr {$cap_y + $cap_size / 2.0 - 0.5}]
path metal4 0.4 [list $vg1_x $feed1_y $vg1_x -46.6 -34.0 -46.6 -34.0 $plate_top]
path metal4 0.4 [list $vg2_x $feed2_y $vg2_x $plate_top]
path metal4 0.4 [list $vb3_x $vb3_turn $vb3_x $plate_top]

# ---------------------------------------------------------------
# Labels
# ---------------------------------------------------------------

# Label the ports in the order of circuit/initra_bias.spice
port_at itrim metal2 [expr {$first + 3.0}] $flip_bus
port_at ifix metal2 [expr {$last - 3.0}] $flip_bus
port_at gp metal1 [dict get $feed_end xrf1a] $feed1_y
port_at gn metal1 [dict get $feed_end xrf1b] $feed1_y
port_at g2p metal1 [dict get $feed_end xrf2a] $feed2_y
port_at g2n metal1 [dict get $feed_end xrf2b] $feed2_y
port_at vb3 metal4 $vb3_x -20.0
port_at s2p metal2 [expr {-$outer + 1.0}] [expr {$sink_y + $sink_bus}]
port_at s2n metal2 [expr {$outer - 1.0}] [expr {$sink_y - $sink_bus}]
port_at en metal3 0.0 $en_y
port_at en_buf metal3 5.0 $en_buf_y
port_at en_n metal3 0.0 $en_n_y
port_at vdd metal2 0.0 $rail_y
port_at vss metal3 [expr {-$outer + 1.0}] $sink_y

# Label the inner nets that the benches probe
name_at vg1 metal2 -30.0 $copy_bus
name_at vg2 metal3 -20.0 $vg2_y
name_at vg2_foot metal2 $foot_x [expr {$low - 2.0}]
name_at vdd_bias metal3 0.0 0.0
name_at rd1 metal2 $rd1_x [expr {$rd1_y + 1.5}]
name_at rs1 metal2 $rls_left [expr {$rs1_bus - 1.0}]
name_at rm2 metal2 [expr {$rdeg_left - 1.5}] $rm2_y
name_at rs2 metal1 [expr {$rl1_x - 3.2}] $rm2_y

# Write the layout
file mkdir $out
select top cell
gds write $out/initra_bias.gds
quit -noprompt
