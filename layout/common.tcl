# Initra layout helpers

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
# A device named in device_turn is rotated first, and one named in device_flip is mirrored.
proc device {type name x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    if {[dict exists $::device_turn $name]} {
        rotate [dict get $::device_turn $name]
    }
    if {[dict exists $::device_flip $name]} {
        sideways
    }
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
    return [list $width $height]
}
set device_turn {}
set device_flip {}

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

# Paint a Manhattan path of the given width through a list of points
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    for {set i 2} {$i < [llength $points]} {incr i 2} {
        lassign [lrange $points [expr {$i - 2}] [expr {$i + 1}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Draw a via4 with metal5 wide enough for its width rule
proc via4 {x y} {
    rect metal4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Stack vias at (x, y) from one metal level to a higher one
# A metal3 landing that only passes the stack through is widened to its minimum area.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
    }
    if {$from < 3 && $to > 3} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# Label a net on a metal at (x, y), and make a port of a label
proc name_at {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
}

proc port_at {net layer x y} {
    name_at $net $layer $x $y
    port make
}

# Place a MIM capacitor with its plate centred on (x, y)
# The bottom plate reaches 0.2 um past the plate on three sides and 1.66 um on its
# contact strip side, which is the right unless the capacitor is flipped.
proc mimcap {name x y size flip} {
    if {$flip} {
        dict set ::device_flip $name 1
    }
    device cap_mim_m3_1 $name [expr {$x + ($flip ? -0.73 : 0.73)}] $y w $size l $size
}

# Place a poly resistor centred on (x, y), along x when turned, and return its ends
# The generic poly generator holds its body to 1.65 um unless lmin is lowered. Its
# 1 um degeneration body passes Magic's and KLayout's rules, so lmin follows l.
proc resistor {name x y turned args} {
    set w [dict get $args w]
    set l [dict get $args l]
    if {[dict exists $args generic]} {
        set type res_generic_po
        set end [expr {$l / 2.0 + 1.075}]
        set args [dict replace [dict remove $args generic] lmin $l]
    } else {
        set type res_high_po_[string map {. p} [format %.2f $w]]
        set end [expr {$l / 2.0 + 1.0}]
    }
    if {$turned} {
        dict set ::device_turn $name 90
    }
    lassign [device $type $name $x $y {*}$args] width height
    if {$turned} {
        return [list [expr {$x - $end}] $y [expr {$x + $end}] $y $width $height]
    }
    return [list $x [expr {$y - $end}] $x [expr {$y + $end}] $width $height]
}

# Draw a multi-finger transistor, drains strapped up and sources down
# Each strip is contacted only at the end that faces its own bus, so drain and source
# metal never run side by side. Even strips are sources, counted from the outer end
# when the block is mirrored. The gate bars are joined beyond the end strip on the
# side given by toward (-1 left, 1 right). With over set, the drains are joined on
# metal3 over the row instead, so that no drain metal crosses the gate bar. Returns
# the drain and source bus heights and the x of the gate join.
proc block {type name x y mirror toward guard over args} {
    set nf [dict get $args nf]
    set w [dict get $args w]
    set l [dict get $args l]
    lassign [device $type $name $x $y {*}$args guard $guard viasrc 0 viadrn 0] width height
    set pitch [expr {max($l + 0.29, 0.48)}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$x + $nf * $pitch / 2.0}]

    # Bar the gates over both ends and join the bars beyond one end strip
    set end [expr {$toward > 0 ? $last + 0.45 : $first - 0.45}]
    set x1 [expr {min($first + 0.09, $end - 0.15)}]
    set x2 [expr {max($last - 0.09, $end + 0.15)}]
    set bar [expr {$w / 2.0 + 0.275}]
    foreach side {1 -1} {
        set yb [expr {$y + $side * $bar}]
        rect metal1 $x1 [expr {$yb - 0.115}] $x2 [expr {$yb + 0.115}]
    }
    rect metal1 [expr {$end - 0.15}] [expr {$y - $bar - 0.115}] [expr {$end + 0.15}] [expr {$y + $bar + 0.115}]

    # Contact each strip at its bus end and strap it over the gate bar
    set reach [expr {$w / 2.0 - 0.17}]
    set bus [expr {$height / 2.0 + 0.45}]
    set strips {1 {} -1 {}}
    for {set i 0} {$i <= $nf} {incr i} {
        set k [expr {$mirror ? $nf - $i : $i}]
        set dir [expr {$k % 2 ? 1 : -1}]
        set xs [expr {$first + $i * $pitch}]
        set yp [expr {$y + $dir * $reach}]
        mcon $xs $yp
        via1 $xs $yp
        if {$over && $dir > 0} {
            via2 $xs $yp
        } else {
            path metal2 0.14 [list $xs $yp $xs [expr {$y + $dir * $bus}]]
        }
        dict lappend strips $dir $xs
    }
    dict for {dir xs} $strips {
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$over && $dir > 0} {
            rect metal3 [expr {$x1 - 0.2}] [expr {$y + $reach - 0.2}] [expr {$x2 + 0.2}] [expr {$y + $reach + 0.2}]
        } else {
            set yb [expr {$y + $dir * $bus}]
            rect metal2 [expr {$x1 - 0.13}] [expr {$yb - 0.2}] [expr {$x2 + 0.13}] [expr {$yb + 0.2}]
        }
    }

    # Strap the guard ring to the outer source strip
    if {$guard} {
        set ring [expr {$width / 2.0 - 0.265}]
        set outer [expr {$mirror ? $last : $first}]
        set ring_x [expr {$mirror ? $x + $ring : $x - $ring}]
        rect metal1 [expr {min($outer, $ring_x)}] [expr {$y - 0.115}] [expr {max($outer, $ring_x)}] [expr {$y + 0.115}]
        mcon $ring_x $y
        mcon $outer $y
    }
    if {$over} {
        return [list [expr {$y + $reach}] [expr {$y - $bus}] $end]
    }
    return [list [expr {$y + $bus}] [expr {$y - $bus}] $end]
}

# Wrap a block in an isolated p-well: deep n-well inside an n-well ring
# Returns the place of the ring's tap, which the caller ties to vdd.
proc isolate {x1 y1 x2 y2} {
    lassign [list [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]] a b c d
    rect dnwell [expr {$a - 1.5}] [expr {$b - 1.5}] [expr {$c + 1.5}] [expr {$d + 1.5}]
    rect nwell [expr {$a - 2.0}] [expr {$b - 2.0}] [expr {$c + 2.0}] $b
    rect nwell [expr {$a - 2.0}] $d [expr {$c + 2.0}] [expr {$d + 2.0}]
    rect nwell [expr {$a - 2.0}] $b $a $d
    rect nwell $c $b [expr {$c + 2.0}] $d
    set x [ntap [expr {$a + 0.3}] [expr {$c - 0.3}] [expr {$d + 1.0}]]
    return [list $x [expr {$d + 1.0}]]
}
