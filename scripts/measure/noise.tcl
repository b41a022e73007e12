# Noise figure, listings and netlists

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable noise_temp 290.0
}

# Noise figure

# Thermal noise density 4kTR in V^2/Hz of a source resistance at 290 K
proc measure::SourceNoise {resistance} {
    variable boltzmann
    variable noise_temp
    return [expr {4.0 * $boltzmann * $noise_temp * $resistance}]
}

proc measure::noise_figure {freqs inoise rs} {
    set caller noise_figure
    set count [SameLength $caller FREQS $freqs INOISE $inoise]
    if {$count == 0} {
        Fail $caller "no noise points"
    }
    Numbers $caller FREQS $freqs
    set rs [Positive $caller RS $rs]
    set source [SourceNoise $rs]

    set result {}
    foreach freq $freqs density [Numbers $caller INOISE $inoise] {
        set factor [expr {$density * $density / $source}]
        if {$factor < 1.0 - 1e-6} {
            Fail $caller "noise factor $factor at $freq Hz is below 1, the input noise $density V/rtHz is less than the source resistance's own"
        }
        lappend result [expr {10.0 * log10($factor)}]
    }
    return $result
}

# Noise listing

# Sum the squared output-noise densities of a "print all" listing of ngspice's noise1
# plot by group. GROUPS maps each group to glob patterns of vector names, which must
# match device totals and not their parts (.id, _thermal). A group that matches nothing,
# a line that is not "name = number", or a listing without frequency fails.
proc measure::noise_groups {path groups} {
    set caller noise_groups
    set lines [Lines $caller $path]

    # Read every vector
    set vectors [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name text]} {
            Fail $caller "$path:$line_number: cannot parse \"$line\""
        }
        dict set vectors $name [Number $caller "$path:$line_number: $name" $text]
    }
    if {![dict exists $vectors frequency]} {
        Fail $caller "$path: no frequency in the listing"
    }

    # Add up each group
    set result [dict create]
    dict for {group patterns} $groups {
        set total 0.0
        set matched 0
        dict for {name value} $vectors {
            foreach pattern $patterns {
                if {[string match $pattern $name]} {
                    set total [expr {$total + $value * $value}]
                    incr matched
                    break
                }
            }
        }
        if {$matched == 0} {
            Fail $caller "$path: no vector of group $group matches \"$patterns\""
        }
        dict set result $group $total
    }
    return $result
}

# Netlist devices

# Instances of the kit device TYPE in subcircuit CELL of the SPICE netlist at PATH whose
# fingers have SIZE, a dict of w and l in um, each within 0.1%. One finger is w over nf
# wide. Magic extracts a poly resistor as a fixed-width model (res_high_po_0p35), which
# counts as its device type at that width. Returns the instance names in lower case, in
# netlist order. A missing file or cell, a size that is not a plain number, or no
# instance that fits fails.
proc measure::netlist_devices {path cell type size} {
    set caller netlist_devices
    set lines [Lines $caller $path]
    set cell [string tolower $cell]
    set type [string tolower $type]
    dict for {key want} $size {
        if {$key ni {w l}} {
            Fail $caller "size key \"$key\" is not w or l"
        }
        Positive $caller "size $key" $want
    }

    # Join continuation lines and drop comments
    set cards {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set line [string trim [regsub {(;|\s\$).*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                Fail $caller "$path:$line_number: continuation with no card before it"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }

    # Walk the cell's own instances, leaving out any subcircuit defined inside it
    set names {}
    set found 0
    set inside 0
    set depth 0
    foreach card $cards {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [string tolower $card] =]]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt"} {
            if {$inside} {
                incr depth
            } elseif {[lindex $words 1] eq $cell} {
                if {$found} {
                    Fail $caller "$path: subcircuit $cell is defined twice"
                }
                set found 1
                set inside 1
            }
            continue
        }
        if {$keyword eq ".ends"} {
            if {$depth} {
                incr depth -1
            } else {
                set inside 0
            }
            continue
        }
        if {!$inside || $depth || [string index $keyword 0] ne "x"} {
            continue
        }

        # Split nodes and model from parameters
        set positional {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters $key $value
            } else {
                lappend positional $word
            }
        }
        set model [lindex $positional end]
        set width {}
        if {[regexp {^(.+_po)_([0-9]+)p([0-9]+)$} $model -> model whole fraction]} {
            set width $whole.$fraction
        }
        if {$model ne $type} {
            continue
        }

        # Compare the finger's size
        set fits 1
        dict for {key want} $size {
            if {$key eq "w" && $width ne ""} {
                set value $width
            } else {
                if {![dict exists $parameters $key]} {
                    Fail $caller "$path: $keyword in $cell has no $key"
                }
                set value [Positive $caller "$keyword $key" [dict get $parameters $key]]
                if {$key eq "w" && [dict exists $parameters nf]} {
                    set value [expr {$value / [Positive $caller "$keyword nf" [dict get $parameters nf]]}]
                }
            }
            if {abs($value - $want) > 1e-3 * $want} {
                set fits 0
            }
        }
        if {$fits} {
            lappend names $keyword
        }
    }
    if {!$found} {
        Fail $caller "$path: no subcircuit $cell"
    }
    if {![llength $names]} {
        Fail $caller "$path: no $type in $cell with fingers of [expr {[dict size $size] ? $size : {any size}}]"
    }
    return $names
}
