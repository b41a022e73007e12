# Initra drawn core

# Pair devices, as in circuit/initra_cg_pair.spice and circuit/initra_cs_pair.spice
set m1 {fingers 50 w 1 l 0.15}
set m2 {fingers 50 w 1.6 l 0.15}
set cc {w 18 l 18}
set cn {w 2 l 2}
set c1 {w 2 l 2}
set cb {w 22 l 22}
set cn2 {w 3 l 3}
set c2 {units 4 w 25 l 25}
set rq1 {w 0.69 l 4.5}
set rq2 {w 0.69 l 1.2}

# M2 source degeneration (res_generic_po)
set rdeg {w 2.45 l 1}

# Trim DAC units, as in circuit/initra_trim_dac.spice
set unit_mirror {w 5.4 l 4.2}
set unit_cascode {w 13.5 l 1.5}
set column_pitch 5.4

# Output folder, relative to the project root
set out build/layout

source [file join [file dirname [info script]] common.tcl]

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

# Start the top cell
cellname rename (UNNAMED) initra_core

# ---------------------------------------------------------------
# Trim DAC: unit mirrors over their cascodes, one column a unit
# ---------------------------------------------------------------

# Order the columns about the centre, the reference units nearest it
# (D dummy, R reference, B base, 0 to 3 switched banks, F fixed)
# The dummy beside bank 0 pairs it in the centre.
set dac_order DDFR3BFR2FR3BFR1FR3BFR2FR3BFR0DRFB3RF2RFB3RF1RFB3RF2RFB3RFDD
set groups {
    D {mid vss out vss gate vss}
    R {mid ref_mid out ref_gate gate iref}
    B {mid base_mid out itrim gate cas_on}
    0 {mid bank0_mid out itrim gate bank0_gate}
    1 {mid bank1_mid out itrim gate bank1_gate}
    2 {mid bank2_mid out itrim gate bank2_gate}
    3 {mid bank3_mid out itrim gate bank3_gate}
    F {mid fix_mid out ifix gate cas_on}
}

# Place the rows and channels, from the mirror row down
set mirror_y 0.0
set mirror_half [expr {[dict get $unit_mirror w] / 2.0}]
set cascode_half [expr {[dict get $unit_cascode w] / 2.0}]
channel dac_top [expr {$mirror_y + $mirror_half + 2.3}] {vss ref_gate}
set bottom [channel dac_mid [expr {$mirror_y - $mirror_half - 1.5}] \
    {vss ref_mid base_mid bank0_mid bank1_mid bank2_mid bank3_mid fix_mid}]
set cascode_y [expr {$bottom - 1.1 - $cascode_half - 0.44}]
set bottom [channel dac_low [expr {$cascode_y - $cascode_half - 1.5}] \
    {vss ref_gate iref itrim ifix cas_on bank0_gate bank1_gate bank2_gate bank3_gate en en_n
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
    stub dac_top [expr {$group eq "D" ? "vss" : "ref_gate"}] $x [expr {$mirror_y + $mirror_half + 0.29}] across 1

    device nfet_01v8 dac_cascode_$i $x $cascode_y {*}$unit_cascode nf 1 guard 0
    set strip [expr {$cascode_l / 2.0 + 0.145}]
    stub dac_mid [dict get $nets mid] [expr {$x - $strip}] [expr {$cascode_y + $cascode_half - 0.25}]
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
link ref_gate $x dac_top dac_low
link vss [expr {$x - 0.8}] dac_top dac_mid
link vss [expr {$x - 0.8}] dac_mid dac_low

# ---------------------------------------------------------------
# Trim DAC periphery: enable switch, code inverters, bank switches and the gate resistor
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
set enable_n {w 1 l 0.15}
set enable_p {w 1 l 0.35}

# Centre one device under each cascode column, between that column's stubs
set column 0
proc slot {} {
    set x [expr {$::dac_left + $::column * $::column_pitch + 3.3}]
    incr ::column
    return $x
}
# Hand iref to cas_on while en is high and clamp cas_on to vss otherwise. The clamp's
# ring ties the pass nfet's, and the pass pfet's ties the first inverter's.
set left [periphery nfet_01v8 dac_off_en [slot] $periphery_top {vss cas_on en_n vss} {*}$logic_n]
set right [periphery nfet_01v8 dac_pass_en_n [slot] $periphery_top {iref cas_on en vss} {*}$enable_n]
bridge $left $right 0
set enable [periphery pfet_01v8_lvt dac_pass_en_p [slot] $periphery_top {iref cas_on en_n vdd} {*}$enable_p]
foreach bit {0 1 2 3} {
    set inverted trim${bit}_n
    set bank bank${bit}_gate
    set left [periphery pfet_01v8 dac_inv${bit}_p [slot] $periphery_top "vdd $inverted trim$bit vdd" {*}$logic_p]
    if {$bit == 0} {
        bridge $enable $left 1
    }
    set right [periphery pfet_01v8_lvt dac_pass${bit}_p [slot] $periphery_top "cas_on $bank $inverted vdd" {*}$pass_p]
    bridge $left $right 1
    periphery nfet_01v8 dac_inv${bit}_n [slot] $periphery_top "vss $inverted trim$bit vss" {*}$logic_n
    set left [periphery nfet_01v8 dac_off${bit} [slot] $periphery_top "vss $bank $inverted vss" {*}$logic_n]
    set right [periphery nfet_01v8 dac_pass${bit}_n [slot] $periphery_top "cas_on $bank trim$bit vss" {*}$logic_n]
    bridge $left $right 0
}

# Lay the 4.4 kohm gate resistor from iref to ref_gate along the row
# Centred 3.7 um right of the next slot, its two ends and the tap at the middle of its
# ring's upper side all land between the stubs that the cascode columns drop.
set length 4.2
dict set device_turn dac_ref_res 90
lassign [device res_high_po_0p35 dac_ref_res 0 0 w 0.35 l $length] width height
set x [expr {[slot] + 3.7}]
set y [expr {$periphery_top - $height / 2.0}]
select cell dac_ref_res
move to [um [expr {$x - $width / 2.0}]] [um [expr {$periphery_top - $height}]]
select clear
set end [expr {$length / 2.0 + 1.0}]
stub dac_low iref [expr {$x - $end}] $y
stub dac_low ref_gate [expr {$x + $end}] $y
set ring_y [expr {$periphery_top - 0.265}]
mcon $x $ring_y
stub dac_low vss $x $ring_y

# ---------------------------------------------------------------
# Pairs: M1 common-centroid in the middle, each M2 in its own well
# ---------------------------------------------------------------

# Each RF net is wired point to point on a short path of its own, clear of the others.
# Only vss and vdd run in a channel, the rf rails over the M2 wells.

# Tie a resistor's guard ring at one corner to a vss stub going up or down
proc ring_tap {x y width height xside yside channel} {
    set ring_x [expr {$x + $xside * ($width / 2.0 - 0.265)}]
    set ring_y [expr {$y + $yside * ($height / 2.0 - 0.265)}]
    mcon $ring_x $ring_y
    stub $channel vss $ring_x $ring_y
}

# Interdigitate M1a and M1b as A B B A, the sources below the row and the drains above
set w [dict get $m1 w]
set l [dict get $m1 l]
set pitch [expr {max($l + 0.29, 0.48)}]
set half [expr {[dict get $m1 fingers] / 2}]
set block_width [expr {$half * $pitch}]
set gap 2.0
set m1_y [expr {[track_y dac_top vss] + 27.5}]
set x [expr {-2 * $block_width - 1.5 * $gap}]
set ends {}
foreach {name mirror toward count} [list m1a_left 0 1 $half m1b_left 0 -1 [expr {[dict get $m1 fingers] - $half}] \
        m1b_right 1 1 $half m1a_right 1 -1 [expr {[dict get $m1 fingers] - $half}]] {
    set x [expr {$x + $count * $pitch / 2.0}]
    lassign [block nfet_01v8 $name $x $m1_y $mirror $toward 0 0 w $w l $l nf $count] drain_y source_y end
    lappend ends $end
    set x [expr {$x + $count * $pitch / 2.0 + $gap}]
}
lassign $ends - - gn_x gp_x
set a_x [expr {1.5 * ($block_width + $gap)}]
set a_inner [expr {$a_x - $block_width / 2.0}]
set b_outer [expr {$a_inner - $gap}]

# Join the two B blocks' gate bars and buses across the centre
set bar [expr {$w / 2.0 + 0.275}]
foreach y [list [expr {$m1_y + $bar}] [expr {$m1_y - $bar}]] {
    rect metal1 -1.2 [expr {$y - 0.115}] 1.2 [expr {$y + 0.115}]
}
foreach y [list $drain_y $source_y] {
    rect metal2 -1.5 [expr {$y - 0.2}] 1.5 [expr {$y + 0.2}]
}

# Tap the substrate above and below the row, tied down to the trim DAC at both ends
set tap_end [expr {$a_x + $block_width / 2.0 + 2.0}]
foreach dir {1 -1} {
    set y [expr {$m1_y + $dir * 2.3}]
    ptap [expr {-$tap_end}] $tap_end $y
    mcon [expr {$tap_end - 0.25}] $y
    foreach x [list [expr {0.25 - $tap_end}] [expr {$tap_end - 0.25}]] {
        stub dac_top vss $x $y
    }
}

# Place Cc under the row, Cn over the gaps, Cb over the row and C1 beside Cb
# C1 keeps its outer lower corner, where its bottom plate meets vss, whatever its size.
set c1_shift [expr {(4.5 - [dict get $c1 w]) / 2.0}]
foreach side {-1 1} half {a b} {
    set right [expr {$side > 0}]
    mimcap cc$half [expr {$side * 14.5}] [expr {$m1_y - 16.0}] [dict get $cc w] $right
    mimcap cn$half [expr {$side * ($gp_x + $gn_x) / 2.0}] [expr {$m1_y + 4.5}] [dict get $cn w] $right
    mimcap cb$half [expr {$side * 18.0}] [expr {$m1_y + 21.2}] [dict get $cb w] $right
    mimcap c1$half [expr {$side * (36.25 + $c1_shift)}] [expr {$m1_y + 13.75 - $c1_shift}] [dict get $c1 w] [expr {!$right}]
}

# Lift gp and gn from the gaps to Cn's top plates and drop them to Cc's
# A and B join their gate bars in both gaps. The left gap serves gp and the right one
# gn, and gp's two ends meet on metal3 under the row.
via1 [expr {-$gp_x}] $m1_y
path metal2 0.26 [list [expr {-$gp_x}] [expr {$m1_y - 2.9}] [expr {-$gp_x}] [expr {$m1_y + 1.85}]]
via1 $gp_x $m1_y
path metal2 0.26 [list $gp_x [expr {$m1_y - 2.9}] $gp_x $m1_y]
via1 $gn_x $m1_y
path metal2 0.26 [list $gn_x [expr {$m1_y - 1.95}] $gn_x [expr {$m1_y + 1.85}]]
foreach x [list [expr {-$gp_x}] $gn_x] {
    stack $x [expr {$m1_y + 1.85}] 2 4
    path metal4 0.4 [list $x [expr {$m1_y + 1.85}] $x [expr {$m1_y + 4.5}]]
}
stack [expr {-$gp_x}] [expr {$m1_y - 2.9}] 2 4
via2 $gp_x [expr {$m1_y - 2.9}]
path metal3 0.4 [list [expr {-$gp_x}] [expr {$m1_y - 2.9}] $gp_x [expr {$m1_y - 2.9}]]
path metal4 0.4 [list [expr {-$gp_x}] [expr {$m1_y - 2.9}] [expr {-$gp_x}] [expr {$m1_y - 8.0}]]
stack $gn_x [expr {$m1_y - 1.95}] 2 4
path metal4 0.4 [list $gn_x [expr {$m1_y - 1.95}] $gn_x [expr {$m1_y - 8.0}]]

# Join sp's two ends on metal5 under the row and take sp down to Ccb's bottom plate
foreach side {-1 1} {
    set x [expr {$side * $a_x}]
    via2 $x $source_y
    stack $x [expr {$m1_y - 4.5}] 3 5
}
path metal3 0.4 [list [expr {-$a_x}] $source_y [expr {-$a_x}] [expr {$m1_y - 4.5}]]
path metal3 0.4 [list $a_x $source_y $a_x [expr {$m1_y - 6.9}]]
path metal5 1.6 [list [expr {-$a_x}] [expr {$m1_y - 4.5}] $a_x [expr {$m1_y - 4.5}]]

# Drop sn from the B bus onto Cca's bottom plate contact
set x [expr {-14.5 + [dict get $cc w] / 2.0 + 1.4}]
stack $x $source_y 2 4
path metal4 0.4 [list $x $source_y $x [expr {$m1_y - 7.2}]]

# Join d1p's two ends on metal4 over the Cn row, and lift the left end into Cba's top plate
foreach side {-1 1} {
    stack [expr {$side * $a_x}] $drain_y 2 4
}
path metal4 0.4 [list [expr {-$a_x}] $drain_y [expr {-$a_x}] [expr {$m1_y + 11.0}]]
path metal4 0.4 [list $a_x $drain_y $a_x [expr {$m1_y + 7.5}] [expr {-$a_x}] [expr {$m1_y + 7.5}]]

# Lift d1p and d1n onto the Cn bottom plates at the bus ends, and d1n into Cbb's top plate
# Unrelated metal3 keeps 1.34 um off a MIM plate, which sets these x.
foreach x [list [expr {$a_inner + 0.1}] [expr {0.7 - $b_outer}]] {
    via2 $x $drain_y
    path metal3 0.4 [list $x $drain_y $x [expr {$m1_y + 3.4}]]
}
via2 10.0 $drain_y
path metal3 0.4 [list 10.0 $drain_y 10.0 [expr {$m1_y + 8.5}]]
via3 10.0 [expr {$m1_y + 8.5}]
path metal4 0.4 [list 10.0 [expr {$m1_y + 8.5}] 10.0 [expr {$m1_y + 11.0}]]

# Lay the vss and vdd rails over the wells
set m2_y [expr {$m1_y + 37.9}]
channel rf [expr {$m2_y + 7.0}] {vss vdd}

# Place each M2 in its well over Cb, its gate joined on the inner end
set m2_drain_y [expr {$m2_y + 1.795 + 0.45}]
set width [expr {[dict get $m2 fingers] * [expr {max([dict get $m2 l] + 0.29, 0.48)}] + 1.56}]
set m2_x [expr {8.0 + 3.0 + $width / 2.0}]
foreach side {-1 1} half {a b} {
    set x [expr {$side * $m2_x}]
    lassign [block nfet_01v8_lvt m2$half $x $m2_y [expr {$side > 0}] [expr {-$side}] 1 1 {*}$m2 nf [dict get $m2 fingers]] \
        strap_y m2_source_y end
    dict set m2_gate $half $end

    # Carry the drain strap past the gate join and up onto the drain line
    set exit [expr {$side * ($m2_x - $width / 2.0 - 0.5)}]
    path metal3 0.4 [list [expr {$side * ($m2_x - $width / 2.0 + 1.3)}] $strap_y $exit $strap_y]
    via2 $exit $strap_y
    path metal2 0.4 [list $exit $strap_y $exit $m2_drain_y]
    lassign [isolate [expr {$x - $width / 2.0}] [expr {$m2_y - 1.795}] [expr {$x + $width / 2.0}] [expr {$m2_y + 1.795}]] tap_x tap_y
    stub rf vdd $tap_x $tap_y
}

# Put Rq2 between the wells on the drain lines, and each Cn2 over its Cb's bottom plate contact
lassign [resistor rq2 0 $m2_drain_y 1 {*}$rq2] - - - - width height
ring_tap 0 $m2_drain_y $width $height -1 1 rf
set cn2_y [expr {$m2_y - 2.6}]
foreach side {-1 1} half {a b} {
    mimcap cn2$half [expr {$side * 4.8}] $cn2_y [dict get $cn2 w] [expr {$side > 0}]
}

# Run each drain line out of its well onto Rq2's end
foreach side {-1 1} {
    path metal2 0.4 [list [expr {$side * 12.2}] $m2_drain_y [expr {$side * 1.6}] $m2_drain_y]
    via1 [expr {$side * 1.6}] $m2_drain_y
}

# Cross the drains to the far Cn2's bottom plate contacts, d2p on metal4 over d2n on metal3
stack -3.4 $m2_drain_y 2 4
path metal4 0.4 [list -3.4 $m2_drain_y -3.4 [expr {$m2_y + 1.5}] 1.9 [expr {$m2_y + 1.5}] 1.9 [expr {$m2_y - 1.3}]]
via2 3.4 $m2_drain_y
path metal3 0.4 [list 3.4 $m2_drain_y 3.4 [expr {$m2_y + 0.6}] -1.9 [expr {$m2_y + 0.6}]]
via3 -1.9 [expr {$m2_y + 0.6}]
path metal4 0.4 [list -1.9 [expr {$m2_y + 0.6}] -1.9 [expr {$m2_y - 1.3}]]

# Lift each Cb bottom plate contact through the near Cn2's top plate to its M2 gate
foreach side {-1 1} half {a b} {
    set x [expr {$side * 5.6}]
    path metal4 0.4 [list $x [expr {$m1_y + 31.5}] $x $cn2_y [expr {$side * 8.0}] $cn2_y]
    stack [expr {$side * 8.0}] $cn2_y 2 4
    set end [dict get $m2_gate $half]
    path metal2 0.26 [list [expr {$side * 8.0}] $cn2_y [expr {$side * 8.0}] [expr {$m2_y - 0.7}] $end [expr {$m2_y - 0.7}]]
    via1 $end [expr {$m2_y - 0.7}]
}

# Fill each side outward: Rq1 over C1 beside Cb, Rdeg beside M2, then the C2 units
if {[dict get $c2 units] != 4} {
    error "the C2 units are laid out two by two, so a side takes 4, not [dict get $c2 units]"
}
foreach side {-1 1} half {a b} {
    # Keep Rq1's s2 end where the s2 route meets it, whatever its length
    set rq1_y [expr {$m1_y + 23.8 + (6.9 - [dict get $rq1 l]) / 2.0}]
    lassign [resistor rq1$half [expr {$side * 35.5}] $rq1_y 0 {*}$rq1] rq1_x d1_y - s2_y width height
    ring_tap $rq1_x $rq1_y $width $height $side -1 dac_top

    # Hang Rq1 and C1 off Cb's top plate
    stack $rq1_x $d1_y 1 4
    path metal4 0.4 [list $rq1_x $d1_y [expr {$side * 28.5}] $d1_y]
    path metal4 0.4 [list [expr {$side * (35.0 + 2 * $c1_shift)}] [expr {$m1_y + 13.75 - $c1_shift}] \
        [expr {$side * 28.5}] [expr {$m1_y + 13.75 - $c1_shift}]]
    stub dac_top vss [expr {$side * 39.16}] [expr {$m1_y + 11.7}] from metal3

    # Degenerate M2 with Rdeg beyond its well
    lassign [resistor rdeg$half [expr {$side * 45.5}] $m2_source_y 1 {*}$rdeg generic 1] x1 - x2 - width height
    set inner [expr {$side > 0 ? $x1 : $x2}]
    set outer [expr {$side > 0 ? $x2 : $x1}]
    ring_tap [expr {$side * 45.5}] $m2_source_y $width $height $side 1 rf
    path metal2 0.4 [list [expr {$side * 35.8}] $m2_source_y $inner $m2_source_y]
    via1 $inner $m2_source_y

    # Group the C2 units two by two, their contacts on the outer sides and their top
    # plates bridged across the gaps
    set unit [dict get $c2 w]
    set index 0
    foreach column {63.16 90.06} flipped [list [expr {$side > 0}] [expr {$side < 0}]] edge {50.0 103.22} {
        foreach row {20.2 47.1} {
            mimcap c2${half}_$index [expr {$side * $column}] $row $unit $flipped
            stub dac_top vss [expr {$side * $edge}] [expr {$row - $unit / 2.0 + 0.2}] from metal3
            incr index
        }
        path metal4 1.0 [list [expr {$side * $column}] 32.2 [expr {$side * $column}] 35.1]
    }
    foreach row {20.2 47.1} {
        path metal4 1.0 [list [expr {$side * 75.0}] $row [expr {$side * 78.2}] $row]
    }

    # Bring s2 from Rdeg and Rq1 onto the C2 top plates
    stack $outer $m2_source_y 1 4
    stack $rq1_x $s2_y 1 4
    path metal4 0.4 [list $outer $m2_source_y $outer $s2_y]
    path metal4 0.4 [list $rq1_x $s2_y [expr {$side * 60.0}] $s2_y [expr {$side * 60.0}] 59.0]
}

# Bring vss and vdd down to the trim DAC beside it
set x [expr {$dac_left - 8.0}]
link vss $x rf dac_top
link vdd [expr {$x - 0.8}] rf dac_low

check_stubs
draw_tracks

# Label the ports in the order of circuit/initra_core.spice
port_at sp metal3 $a_x [expr {$m1_y - 3.2}]
port_at sn metal4 -4.1 [expr {$m1_y - 3.3}]
port_at d1p metal4 0 [expr {$m1_y + 7.5}]
port_at d1n metal3 10.0 [expr {$m1_y + 5.0}]
port_at s2p metal4 -40.0 [expr {$m1_y + 28.25}]
port_at s2n metal4 40.0 [expr {$m1_y + 28.25}]
port_at d2p metal2 -6.0 $m2_drain_y
port_at d2n metal2 6.0 $m2_drain_y
port_at gp metal3 0 [expr {$m1_y - 2.9}]
port_at gn metal4 $gn_x [expr {$m1_y - 3.3}]
port_at g2p metal4 -5.6 [expr {$m1_y + 33.0}]
port_at g2n metal4 5.6 [expr {$m1_y + 33.0}]
foreach net {iref trim3 trim2 trim1 trim0 en en_n itrim ifix vdd vss} {
    pin dac_low $net
}

# Write the layout
file mkdir $out
select top cell
gds write $out/initra_core.gds
quit -noprompt
