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

# Label a port on a metal at (x, y)
proc port_at {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# Place a MIM capacitor with its plate centred on (x, y)
# The bottom plate reaches 0.2 um past the plate on three sides and 1.66 um on its
# contact strip side, which is the right unless the capacitor is flipped.
proc mimcap {name x y size flip} {
    if {$flip} {
        dict set ::flip $name 1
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
        dict set ::turn $name 90
    }
    lassign [device $type $name $x $y {*}$args] width height
    if {$turned} {
        return [list [expr {$x - $end}] $y [expr {$x + $end}] $y $width $height]
    }
    return [list $x [expr {$y - $end}] $x [expr {$y + $end}] $width $height]
}
