# Initra HB wire loads

# The HB core is drawn in the band-group-1 core's placement, so until it is drawn it
# carries the wiring capacitance that extraction gives that core, net by net. This
# script reads the extracted band-group-1 core and types out those capacitors as
# circuit/initra_hb_wires.spice. Run `make hb-wires`, never edit the file it writes.
#
#   tclsh scripts/wire_loads.tcl EXTRACTED OUTPUT
#
# A capacitor between two of the core's ports is kept as it is. One between a port and
# an inner net lands on the port's side: M2's source nets (xcs_m2p, xcs_m2n) sit 20 ohm
# from s2p and s2n, and every other inner net is a DAC bias node, quiet at RF, so it
# counts as vss. Capacitors between two inner nets are dropped, and so is any total under
# 0.1 fF, which no RF net feels.

set least 0.1e-15
set inner_to_port {xcs_m2p s2p xcs_m2n s2n}

# Read the extracted subcircuit's ports and capacitors
proc read_core {path} {
    if {![file isfile $path]} {
        error "wire_loads: no extracted core at $path (run: signoff extract signoff/initra_core.toml initra_core)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Join continuation lines
    regsub -all {\n\+} $text " " text
    if {![regexp -line -nocase {^\.subckt\s+initra_core\s+(.*)$} $text -> ports]} {
        error "wire_loads: $path holds no subcircuit initra_core"
    }
    set capacitors {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            error "wire_loads: cannot read the capacitor line \"$line\""
        }
        lappend capacitors [lrange $line 1 3]
    }
    if {![llength $capacitors]} {
        error "wire_loads: $path holds no capacitors, so it was not extracted with its wiring"
    }
    return [list [string tolower $ports] $capacitors]
}

# Sum the capacitors by the pair of ports that they join
proc lump {ports capacitors} {
    global inner_to_port
    set totals [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        set ends {}
        foreach net [list [string tolower $first] [string tolower $second]] {
            if {$net in $ports} {
                lappend ends $net
            } elseif {[dict exists $inner_to_port $net]} {
                lappend ends [dict get $inner_to_port $net]
            } else {
                lappend ends inner
            }
        }
        if {"inner" in $ends} {
            if {[lindex $ends 0] eq "inner" && [lindex $ends 1] eq "inner"} {
                continue
            }
            set ends [lsearch -all -inline -not -exact $ends inner]
            lappend ends vss
        }
        if {[lindex $ends 0] eq [lindex $ends 1]} {
            continue
        }
        set key [lsort $ends]
        dict set totals $key [expr {[dict exists $totals $key] ? [dict get $totals $key] + $value : $value}]
    }
    return $totals
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/wire_loads.tcl EXTRACTED OUTPUT"
    exit 2
}
lassign $argv extracted output
lassign [read_core $extracted] ports capacitors
set totals [lump $ports $capacitors]

# Type out the subcircuit
set lines [list \
    "* Initra HB core wire loads" \
    "* Written by scripts/wire_loads.tcl from the [llength $capacitors] capacitors of the extracted band-group-1 core" \
    "* (signoff extract signoff/initra_core.toml initra_core); edit the script, not this file" \
    "" \
    ".subckt initra_hb_wires $ports"]
set index 0
set dropped 0
foreach key [lsort [dict keys $totals]] {
    set value [dict get $totals $key]
    if {$value < $least} {
        incr dropped
        continue
    }
    lappend lines [format "cw%d %s %s %.4gf" $index {*}$key [expr {$value * 1e15}]]
    incr index
}
lappend lines ".ends initra_hb_wires" ""
set handle [open $output w]
puts -nonewline $handle [join $lines \n]
close $handle
puts "wrote $output: $index capacitors, $dropped totals under [format %g [expr {$least * 1e15}]] fF left out"
