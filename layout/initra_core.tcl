# Initra drawn core

# Pair devices, as in circuit/initra_cg_pair.spice and circuit/initra_cs_pair.spice
set m1 {fingers 50 w 1 l 0.15}
set m2 {fingers 50 w 1.6 l 0.15}
set cc {w 18 l 18}
set cn {w 2 l 2}
set c1 {w 4.5 l 4.5}
set cb {w 22 l 22}
set cn2 {w 3 l 3}
set c2 {units 4 w 25 l 25}
set rq1 {w 0.69 l 6.9}
set rq2 {w 0.69 l 1.2}

# M2 source degeneration (res_generic_po), or {} for M2 straight on s2
set rdeg {w 2.45 l 1}

# Trim DAC units, as in circuit/initra_trim_dac.spice
set unit_mirror {w 5.4 l 4.2}
set unit_cascode {w 13.5 l 1.5}
set column_pitch 5.4

# Output folder, relative to the project root
set out build/layout

# Snap to the 5 nm grid and paint one rectangle in um
# Magic has snap, drop and route commands of its own, so no helper takes those names.
proc on_grid {v} {
    return [expr {round($v * 200) / 200.0}]
}

proc um {v} {
    return "[on_grid $v]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place a kit device with its bounding box centred on (x, y) and return its size
# A device named in turn is rotated first, and one named in flip is mirrored.
proc device {type name x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    if {[dict exists $::turn $name]} {
        rotate [dict get $::turn $name]
    }
    if {[dict exists $::flip $name]} {
        sideways
    }
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
    return [list $width $height]
}
set turn {}
set flip {}

# Draw via stacks
proc via1 {x y {across 0}} {
    set dx [expr {$across ? 0.16 : 0.13}]
    set dy [expr {$across ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Lay out a channel of metal3 tracks, one net a track, 0.8 um apart
proc channel {name top nets} {
    set y $top
    foreach net $nets {
        dict set ::tracks $name $net $y
        set y [expr {$y - 0.8}]
    }
    return [expr {$y + 0.4}]
}
set tracks {}
set spans {}

proc track_y {name net} {
    return [dict get $::tracks $name $net]
}

proc extend {name net x} {
    set key [list $name $net]
    if {[dict exists $::spans $key]} {
        lassign [dict get $::spans $key] low high
        dict set ::spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ::spans $key [list $x $x]
    }
}

# Drop a terminal at (x, y) onto its track with a metal2 stub
# Options: jog X moves the stub sideways first, across 1 turns the via to suit a
# gate pad, and from metal3 starts on metal3 rather than metal1.
proc stub {name net x y args} {
    set jog [expr {[dict exists $args jog] ? [dict get $args jog] : $x}]
    set across [expr {[dict exists $args across] ? [dict get $args across] : 0}]
    set ty [track_y $name $net]
    if {[dict exists $args from]} {
        via2 $x $y
    } else {
        via1 $x $y $across
    }
    if {$jog != $x} {
        rect metal2 [expr {min($x, $jog) - 0.13}] [expr {$y - 0.16}] [expr {max($x, $jog) + 0.13}] [expr {$y + 0.16}]
    }
    rect metal2 [expr {$jog - 0.1}] [expr {min($y, $ty)}] [expr {$jog + 0.1}] [expr {max($y, $ty)}]
    lappend ::stubs [list $jog [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net]

    # Share the via of a stub of the same net that lands close by
    set key [list $name $net]
    foreach other [expr {[dict exists $::landings $key] ? [dict get $::landings $key] : {}}] {
        if {abs($other - $jog) < 0.7} {
            rect metal2 [expr {min($other, $jog) - 0.185}] [expr {$ty - 0.185}] [expr {max($other, $jog) + 0.185}] [expr {$ty + 0.185}]
            if {abs($other - $jog) < 0.4} {
                return
            }
        }
    }
    dict lappend ::landings $key $jog
    via2 $jog $ty
    extend $name $net $jog
}
set stubs {}
set landings {}

# Stop on two stubs of different nets that come too close
proc check_stubs {} {
    set sorted [lsort -real -index 0 $::stubs]
    set count [llength $sorted]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sorted $i] x low high net
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $sorted $j] x2 low2 high2 net2
            if {$x2 - $x >= 0.44} {
                break
            }
            if {$net ne $net2 && $low < $high2 + 0.3 && $low2 < $high + 0.3} {
                error "stubs of $net and $net2 clash at x = $x and $x2, y = $low to $high"
            }
        }
    }
}

# Join the tracks of one net in two channels with a metal2 spine
proc link {net x from to} {
    set y1 [track_y $from $net]
    set y2 [track_y $to $net]
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    via2 $x $y1
    via2 $x $y2
    extend $from $net $x
    extend $to $net $x
}

# Draw every track as far as its stubs reach
proc draw_tracks {} {
    dict for {key span} $::spans {
        lassign $key name net
        lassign $span low high
        set y [track_y $name $net]
        rect metal3 [expr {$low - 0.3}] [expr {$y - 0.2}] [expr {$high + 0.3}] [expr {$y + 0.2}]
    }
}

# Label a port on its track, at the track's left end
proc pin {name net {layer metal3}} {
    lassign [dict get $::spans [list $name $net]] low high
    set y [track_y $name $net]
    box [um [expr {$low - 0.2}]] [um [expr {$y - 0.1}]] [um [expr {$low - 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# Draw a substrate tap row, tied through a metal1 pad at its left end
proc ptap {x1 x2 y} {
    rect psubdiff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect psubdiffcont [expr {$x1 + 0.7}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    mcon [expr {$x1 + 0.25}] $y
    return [expr {$x1 + 0.25}]
}

# Draw an n-well tap row, tied the same way
proc ntap {x1 x2 y} {
    rect nsubdiff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect nsubdiffcont [expr {$x1 + 0.7}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    mcon [expr {$x1 + 0.25}] $y
    return [expr {$x1 + 0.25}]
}

# Start the top cell
cellname rename (UNNAMED) initra_core

# ---------------------------------------------------------------
# Trim DAC: unit mirrors over their cascodes, one column a unit
# ---------------------------------------------------------------

# Order the columns about the centre, the reference units nearest it
# (D dummy, R reference, B base, 0 to 3 switched banks, F fixed, X cascode bias replica)
set dac_order DDFR3BFR2FR3BFR1FR3BFR2FR3BFR0XRFB3RF2RFB3RF1RFB3RF2RFB3RFDD
set groups {
    D {mid vss out vss gate vss}
    R {mid ref_mid out iref gate vcas}
    B {mid base_mid out itrim gate vcas}
    0 {mid bank0_mid out itrim gate bank0_gate}
    1 {mid bank1_mid out itrim gate bank1_gate}
    2 {mid bank2_mid out itrim gate bank2_gate}
    3 {mid bank3_mid out itrim gate bank3_gate}
    F {mid fix_mid out ifix gate vcas}
    X {mid bias_p out vcas gate vcas}
}

# Place the rows and channels, from the mirror row down
set mirror_y 0.0
set mirror_half [expr {[dict get $unit_mirror w] / 2.0}]
set cascode_half [expr {[dict get $unit_cascode w] / 2.0}]
channel dac_top [expr {$mirror_y + $mirror_half + 2.3}] {vss iref}
set bottom [channel dac_mid [expr {$mirror_y - $mirror_half - 1.5}] \
    {vss ref_mid base_mid bank0_mid bank1_mid bank2_mid bank3_mid fix_mid bias_p bias_res}]
set cascode_y [expr {$bottom - 1.1 - $cascode_half - 0.44}]
set bottom [channel dac_low [expr {$cascode_y - $cascode_half - 1.5}] \
    {vss iref itrim ifix vcas bank0_gate bank1_gate bank2_gate bank3_gate bias_p bias_res
     vdd trim0 trim1 trim2 trim3 trim0_n trim1_n trim2_n trim3_n}]
set periphery_top [expr {$bottom - 1.0}]

# Draw each column and drop its terminals onto the channels
set mirror_l [dict get $unit_mirror l]
set cascode_l [dict get $unit_cascode l]
set count [string length $dac_order]
set dac_left [expr {-($count - 1) * $column_pitch / 2.0}]
for {set i 0} {$i < $count} {incr i} {
    set group [string index $dac_order $i]
    set nets [dict get $groups $group]
    set x [expr {$dac_left + $i * $column_pitch}]

    device nfet_01v8 dac_mirror_$i $x $mirror_y {*}$unit_mirror nf 1 guard 0
    set strip [expr {$mirror_l / 2.0 + 0.145}]
    stub dac_mid vss [expr {$x - $strip}] [expr {$mirror_y - $mirror_half + 0.25}]
    stub dac_mid [dict get $nets mid] [expr {$x + $strip}] [expr {$mirror_y - $mirror_half + 0.25}]
    stub dac_top [expr {$group eq "D" ? "vss" : "iref"}] $x [expr {$mirror_y + $mirror_half + 0.29}] across 1

    device nfet_01v8 dac_cascode_$i $x $cascode_y {*}$unit_cascode nf 1 guard 0
    set strip [expr {$cascode_l / 2.0 + 0.145}]
    set source [expr {$group eq "X" ? "bias_res" : [dict get $nets mid]}]
    stub dac_mid $source [expr {$x - $strip}] [expr {$cascode_y + $cascode_half - 0.25}]
    stub dac_low [dict get $nets out] [expr {$x + $strip}] [expr {$cascode_y - $cascode_half + 0.25}]
    stub dac_low [dict get $nets gate] $x [expr {$cascode_y - $cascode_half - 0.29}] across 1
}

# Tap the substrate above the mirrors and on both sides of the cascodes
set dac_right [expr {-$dac_left}]
set x [ptap [expr {$dac_left - 3.3}] [expr {$dac_right + 3}] [expr {$mirror_y + $mirror_half + 1.1}]]
stub dac_top vss $x [expr {$mirror_y + $mirror_half + 1.1}]
foreach side {1 -1} name {dac_mid dac_low} {
    set y [expr {$cascode_y + $side * ($cascode_half + 0.94)}]
    set x [ptap [expr {$dac_left - 3.3}] [expr {$dac_right + 3}] $y]
    stub $name vss $x $y
}

# Join the channels beside the array
set x [expr {$dac_left - 4.3}]
link iref $x dac_top dac_low
link vss [expr {$x - 0.8}] dac_top dac_mid
link vss [expr {$x - 0.8}] dac_mid dac_low
link bias_p [expr {$x - 1.6}] dac_mid dac_low
link bias_res [expr {$x - 2.4}] dac_mid dac_low

# ---------------------------------------------------------------
# Trim DAC periphery: cascode bias, code inverters and switches
# ---------------------------------------------------------------

# Place a guarded transistor centred at x below the channel, and drop its terminals up
# Nets are source (left strip), drain (right strip), gate and guard ring. A ring that
# matches neither strip is bridged to its neighbour's ring.
proc periphery {type name x top nets args} {
    lassign $nets source drain gate ring
    set w [dict get $args w]
    set l [dict get $args l]
    lassign [device $type $name 0 0 {*}$args nf 1 guard 1] width height
    set y [expr {$top - $height / 2.0}]
    select cell $name
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$top - $height}]]
    select clear
    set strip [expr {$l / 2.0 + 0.145}]
    set strip_y [expr {$y + max(0, $w / 2.0 - 0.2)}]
    set pad [expr {$w / 2.0 + ([string match p* $type] ? 0.335 : 0.29)}]
    set ring_x [expr {$width / 2.0 - 0.265}]

    # Strap the ring to a strip of the same net
    if {$ring eq $source} {
        rect metal1 [expr {$x - $ring_x}] [expr {$y - 0.115}] [expr {$x - $strip}] [expr {$y + 0.115}]
        mcon [expr {$x - $ring_x}] $y
    } elseif {$ring eq $drain} {
        rect metal1 [expr {$x + $strip}] [expr {$y - 0.115}] [expr {$x + $ring_x}] [expr {$y + 0.115}]
        mcon [expr {$x + $ring_x}] $y
    }

    # Widen the unused lower gate pad to the minimum metal1 area
    rect metal1 [expr {$x - 0.2}] [expr {$y - $pad - 0.13}] [expr {$x + 0.2}] [expr {$y - $pad + 0.13}]

    # Jog the strips clear of the gate stub on short devices
    set spread [expr {max($strip, 0.6)}]
    stub dac_low $source [expr {$x - $strip}] $strip_y jog [expr {$x - $spread}]
    stub dac_low $drain [expr {$x + $strip}] $strip_y jog [expr {$x + $spread}]
    stub dac_low $gate $x [expr {$y + $pad}] across 1
    return [list [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}] $height]
}

# Tie the guard rings of two neighbours with a metal1 bridge, and merge their n-wells
proc bridge {left right well} {
    lassign $left - x1 height1
    lassign $right x2 - height2
    set top $::periphery_top
    set y [expr {$top - min($height1, $height2) / 2.0}]
    rect metal1 [expr {$x1 - 0.265}] [expr {$y - 0.115}] [expr {$x2 + 0.265}] [expr {$y + 0.115}]
    mcon [expr {$x1 - 0.265}] $y
    mcon [expr {$x2 + 0.265}] $y
    if {$well} {
        rect nwell [expr {$x1 - 0.1}] [expr {$top - min($height1, $height2)}] [expr {$x2 + 0.1}] $top
    }
}

# Size the periphery as in circuit/initra_trim_dac.spice
set logic_n {w 0.42 l 0.15}
set logic_p {w 0.84 l 0.15}
set pass_p {w 0.42 l 0.35}
set bias_p {w 8 l 2.5}

# Centre one device under each cascode column, between that column's stubs
set column 0
proc slot {} {
    set x [expr {$::dac_left + $::column * $::column_pitch + 3.3}]
    incr ::column
    return $x
}
set left [periphery pfet_01v8_lvt dac_bias_pdiode [slot] $periphery_top {vdd bias_p bias_p vdd} {*}$bias_p]
set right [periphery pfet_01v8_lvt dac_bias_pmir [slot] $periphery_top {vdd vcas bias_p vdd} {*}$bias_p]
bridge $left $right 1
foreach bit {0 1 2 3} {
    set inverted trim${bit}_n
    set bank bank${bit}_gate
    set left [periphery pfet_01v8 dac_inv${bit}_p [slot] $periphery_top "vdd $inverted trim$bit vdd" {*}$logic_p]
    set right [periphery pfet_01v8_lvt dac_pass${bit}_p [slot] $periphery_top "vcas $bank $inverted vdd" {*}$pass_p]
    bridge $left $right 1
    periphery nfet_01v8 dac_inv${bit}_n [slot] $periphery_top "vss $inverted trim$bit vss" {*}$logic_n
    set left [periphery nfet_01v8 dac_off${bit} [slot] $periphery_top "vss $bank $inverted vss" {*}$logic_n]
    set right [periphery nfet_01v8 dac_pass${bit}_n [slot] $periphery_top "vcas $bank trim$bit vss" {*}$logic_n]
    bridge $left $right 0
}
set x [expr {[slot] + 1.0}]

# Lay the replica's 64 kohm resistor along the row, its guard ring strapped to the vss end
set length 69
dict set turn dac_bias_res 90
set box [device res_high_po_0p35 dac_bias_res 0 0 w 0.35 l $length]
lassign $box width height
set x [expr {$x + $length / 2.0 + 1.0}]
set y [expr {$periphery_top - $height / 2.0}]
select cell dac_bias_res
move to [um [expr {$x - $width / 2.0}]] [um [expr {$periphery_top - $height}]]
select clear
set end [expr {$length / 2.0 + 1.0}]
set ring_x [expr {$width / 2.0 - 0.265}]
rect metal1 [expr {$x + $end}] [expr {$y - 0.115}] [expr {$x + $ring_x}] [expr {$y + 0.115}]
mcon [expr {$x + $ring_x}] $y
stub dac_low bias_res [expr {$x - $end}] $y

# ---------------------------------------------------------------
# Pairs: M1 common-centroid in the middle, each M2 in its own well
# ---------------------------------------------------------------

# Stack the device row on the trim DAC, the pair channel on it and the capacitor row on top
set row_bottom [expr {[track_y dac_top vss] + 2.7}]
set tallest [tcl::mathfunc::max [dict get $cc l] [dict get $cn l] [dict get $c1 l] [dict get $cn2 l] [dict get $cb l] 10]
set row_top [expr {$row_bottom + $tallest + 3.0}]
set rf_nets {vss d2p d2n s2p s2n g2p g2n d1p d1n gp gn sp sn m2p m2n vdd}
channel rf [expr {$row_top + 2.0 + 0.8 * ([llength $rf_nets] - 1)}] $rf_nets
set cap_row [expr {[track_y rf vss] + 3.2}]

# Draw a multi-finger transistor, strap its gates at one end and drop every strip
# Even strips are sources, counted from the outer end when the block is mirrored.
proc block {type name x y nets mirror guard args} {
    lassign $nets source drain gate
    set nf [dict get $args nf]
    set w [dict get $args w]
    set l [dict get $args l]
    lassign [device $type $name $x $y {*}$args guard $guard] width height
    set pitch [expr {max($l + 0.29, 0.48)}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$x + $nf * $pitch / 2.0}]

    # Bar the gates over both ends and join the bars beyond the outer strip
    set end [expr {$mirror ? $first - 0.45 : $last + 0.45}]
    set x1 [expr {min($first + 0.09, $end - 0.15)}]
    set x2 [expr {max($last - 0.09, $end + 0.15)}]
    set bar [expr {$w / 2.0 + 0.275}]
    foreach side {1 -1} {
        set yb [expr {$y + $side * $bar}]
        rect metal1 $x1 [expr {$yb - 0.115}] $x2 [expr {$yb + 0.115}]
    }
    rect metal1 [expr {$end - 0.15}] [expr {$y - $bar - 0.115}] [expr {$end + 0.15}] [expr {$y + $bar + 0.115}]
    stub rf $gate $end [expr {$y + $bar}] across 1

    for {set i 0} {$i <= $nf} {incr i} {
        set k [expr {$mirror ? $nf - $i : $i}]
        stub rf [expr {$k % 2 ? $drain : $source}] [expr {$first + $i * $pitch}] $y
    }

    # Strap the guard ring to the outer source strip
    if {$guard} {
        set ring [expr {$width / 2.0 - 0.265}]
        set outer [expr {$mirror ? $last : $first}]
        set ring_x [expr {$mirror ? $x + $ring : $x - $ring}]
        rect metal1 [expr {min($outer, $ring_x)}] [expr {$y - 0.115}] [expr {max($outer, $ring_x)}] [expr {$y + 0.115}]
        mcon $ring_x $y
    }
    return [list $first $last $width $height]
}

# Place a MIM capacitor centred at x with one plate edge at y, and bring both plates
# to metal3 pads beyond that edge, the top plate 1.6 um out and the bottom plate
# reach um out. Side is 1 for a channel above and -1 below. The pads stay 1.34 um
# off the cap layer, as unrelated metal3 must.
proc mim {name x edge side nets mirror reach args} {
    set l [dict get $args l]
    if {$mirror} {
        dict set ::flip $name 1
    }
    lassign [device cap_mim_m3_1 $name 0 0 {*}$args] width height
    set y [expr {$edge - $side * $height / 2.0}]
    select cell $name
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
    set turn [expr {$mirror ? -1 : 1}]
    set top_x [expr {$x - $turn * 0.73}]
    set bottom_x [expr {$x + $turn * ($width / 2.0 - 0.26)}]
    set top_pad [expr {$edge + $side * 1.6}]
    set bottom_pad [expr {$edge + $side * $reach}]
    set strip [expr {$y + $side * ($l / 2.0 + 0.1)}]
    rect metal4 [expr {$top_x - 0.3}] [expr {min($y, $top_pad)}] [expr {$top_x + 0.3}] [expr {max($y, $top_pad)}]
    rect metal4 [expr {$bottom_x - 0.24}] [expr {min($strip, $bottom_pad)}] [expr {$bottom_x + 0.24}] [expr {max($strip, $bottom_pad)}]
    via3 $top_x $top_pad
    via3 $bottom_x $bottom_pad

    # Drop the pads that carry a net, each via2 kept off its via3
    foreach xp [list $top_x $bottom_x] pad [list $top_pad $bottom_pad] net $nets {
        if {$net eq ""} {
            continue
        }
        set yp [expr {$pad + $side * 0.6}]
        rect metal3 [expr {$xp - 0.2}] [expr {min($pad, $yp)}] [expr {$xp + 0.2}] [expr {max($pad, $yp)}]
        stub rf $net $xp $yp from metal3
    }
    return [list $top_x $bottom_x]
}

# Lay a poly resistor along the row and drop its ends and its guard ring
# The generic poly generator holds its body to 1.65 um unless lmin is lowered. Its
# 1 um degeneration body passes Magic's and KLayout's rules, so lmin follows l.
proc resistor {name x y ends ring side args} {
    set w [dict get $args w]
    set l [dict get $args l]
    dict set ::turn $name 90
    if {[dict exists $args generic]} {
        set type res_generic_po
        set end [expr {$l / 2.0 + 1.075}]
        set args [dict replace [dict remove $args generic] lmin $l]
    } else {
        set type res_high_po_[string map {. p} [format %.2f $w]]
        set end [expr {$l / 2.0 + 1.0}]
    }
    lassign [device $type $name $x $y {*}$args] width height
    stub rf [lindex $ends 0] [expr {$x - $end}] $y
    stub rf [lindex $ends 1] [expr {$x + $end}] $y
    set ring_x [expr {$x - $width / 2.0 + 0.265}]
    set ring_y [expr {$y + $side * ($height / 2.0 - 0.265)}]
    mcon $ring_x $ring_y
    stub rf $ring $ring_x $ring_y
    return $width
}

# Wrap a block in an isolated p-well: deep n-well inside an n-well ring tapped to vdd
proc isolate {x1 y1 x2 y2} {
    set inner [list [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]]
    lassign $inner a b c d
    rect dnwell [expr {$a - 1.5}] [expr {$b - 1.5}] [expr {$c + 1.5}] [expr {$d + 1.5}]
    rect nwell [expr {$a - 2.0}] [expr {$b - 2.0}] [expr {$c + 2.0}] $b
    rect nwell [expr {$a - 2.0}] $d [expr {$c + 2.0}] [expr {$d + 2.0}]
    rect nwell [expr {$a - 2.0}] $b $a $d
    rect nwell $c $b [expr {$c + 2.0}] $d
    set x [ntap [expr {$a + 0.3}] [expr {$c - 0.3}] [expr {$d + 1.0}]]
    stub rf vdd $x [expr {$d + 1.0}]
}

# Interdigitate M1a and M1b as A B B A in four blocks, with tap rows above and below
set fingers [dict get $m1 fingers]
set w [dict get $m1 w]
set l [dict get $m1 l]
set pitch [expr {max($l + 0.29, 0.48)}]
set half [expr {$fingers / 2}]
set gap 2.0
set blocks [list \
    m1a_left "sp d1p gp" 0 $half \
    m1b_left "sn d1n gn" 0 [expr {$fingers - $half}] \
    m1b_right "sn d1n gn" 1 $half \
    m1a_right "sp d1p gp" 1 [expr {$fingers - $half}]]
set m1_half [expr {($fingers * 2 * $pitch + 3 * $gap) / 2.0}]
set m1_y [expr {$row_top - $w / 2.0 - 1.4}]
set x [expr {-$m1_half}]
foreach {name nets mirror count} $blocks {
    set x [expr {$x + $count * $pitch / 2.0}]
    block nfet_01v8 $name $x $m1_y $nets $mirror 0 w $w l $l nf $count
    set x [expr {$x + $count * $pitch / 2.0 + $gap}]
}
set m1_half [expr {$m1_half + 1.0}]
foreach side {1 -1} {
    set y [expr {$m1_y + $side * ($w / 2.0 + 1.0)}]
    stub rf vss [ptap [expr {-$m1_half - 0.5}] [expr {$m1_half + 0.5}] $y] $y
}

# Fill each half outward from the pair: Rq1, Cc, Cn, Cn2, C1, Cb, Rdeg, then M2 in its well
set spacing 2.5
foreach side {-1 1} half {a b} own {p n} other {n p} {
    set mirror [expr {$side > 0}]
    set edge [expr {$row_top - 2.4}]
    set along [expr {$m1_half + $spacing}]

    set width [expr {[dict get $rq1 l] + 5.82}]
    resistor rq1$half [expr {$side * ($along + $width / 2.0)}] [expr {$row_top - 1.5}] \
        [expr {$mirror ? "s2$own d1$own" : "d1$own s2$own"}] vss 1 {*}$rq1
    set along [expr {$along + $width + $spacing}]

    foreach {name top bottom size} [list cc$half g$own s$other $cc cn$half g$own d1$other $cn \
            cn2$half g2$own d2$other $cn2 c1$half d1$own vss $c1 cb$half d1$own g2$own $cb] {
        set width [expr {[dict get $size w] + 1.86}]
        mim $name [expr {$side * ($along + $width / 2.0)}] $edge 1 [list $top $bottom] $mirror 1.6 {*}$size
        set along [expr {$along + $width + $spacing}]
    }

    set source s2$own
    if {$rdeg ne {}} {
        set source m2$own
        set width [expr {[dict get $rdeg l] + 5.96}]
        resistor rdeg$half [expr {$side * ($along + $width / 2.0)}] [expr {$row_top - 1.5}] \
            [expr {$mirror ? "s2$own m2$own" : "m2$own s2$own"}] vss 1 {*}$rdeg generic 1
        set along [expr {$along + $width + $spacing}]
    }

    set fingers [dict get $m2 fingers]
    set pitch [expr {max([dict get $m2 l] + 0.29, 0.48)}]
    set width [expr {$fingers * $pitch + 1.67}]
    set height [expr {[dict get $m2 w] + 2.1}]
    set along [expr {$along + 3.0}]
    set x [expr {$side * ($along + $width / 2.0)}]
    set y [expr {$row_top - 3.0 - $height / 2.0}]
    block nfet_01v8_lvt m2$half $x $y "$source d2$own g2$own" $mirror 1 {*}$m2 nf $fingers
    isolate [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Put Rq2 in the middle of the capacitor row and the C2 units outward on buses of their own
set width [expr {[dict get $rq2 l] + 5.82}]
resistor rq2 0 [expr {$cap_row + 1.5}] {d2p d2n} vss -1 {*}$rq2
set unit [dict remove $c2 units]
set size [expr {[dict get $c2 w] + 1.86}]
foreach side {-1 1} half {a b} own {p n} {
    set mirror [expr {$side > 0}]
    set along [expr {$width / 2.0 + $spacing + 1.0}]
    set pads {}
    for {set i 0} {$i < [dict get $c2 units]} {incr i} {
        lappend pads {*}[mim c2${half}_$i [expr {$side * ($along + $size / 2.0)}] $cap_row -1 {} $mirror 2.4 {*}$unit]
        set along [expr {$along + $size + $spacing}]
    }

    # Join the top plates 1.6 um and the bottom plates 2.4 um below the row, and drop
    # each bus once at its inner end, where only M1 lies below
    set inner [expr {$side * ($width / 2.0 + $spacing)}]
    foreach {offset net} [list 1.6 s2$own 2.4 vss] start [list $inner [expr {$inner + $side * 0.6}]] {
        set y [expr {$cap_row - $offset}]
        set far [tcl::mathfunc::max {*}[lmap xp $pads {expr {abs($xp)}}]]
        rect metal3 [expr {min($start, $side * $far) - 0.2}] [expr {$y - 0.2}] [expr {max($start, $side * $far) + 0.2}] [expr {$y + 0.2}]
        stub rf $net $start $y from metal3
    }
}

# Bring vss and vdd down to the trim DAC beside it
set x [expr {$dac_left - 8.0}]
link vss $x rf dac_top
link vdd [expr {$x - 0.8}] rf dac_low

check_stubs
draw_tracks

# Label the ports in the order of circuit/initra_core.spice
foreach net {sp sn d1p d1n s2p s2n d2p d2n gp gn g2p g2n} {
    pin rf $net
}
foreach net {iref trim3 trim2 trim1 trim0 itrim ifix vdd vss} {
    pin dac_low $net
}

# Write the layout
file mkdir $out
select top cell
gds write $out/initra_core.gds
quit -noprompt
