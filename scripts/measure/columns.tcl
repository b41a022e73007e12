# Column files

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The benches write wrdata with wr_singlescale and wr_vecnames set. The file then holds a header row
# (the scale name, then each vector name, a complex name twice) above one scale column and one column
# per real vector or two (re, im) per complex vector. NAMES label the vectors in order and need not
# repeat the header. Other layouts are refused.
proc measure::wrdata {path names} {
    set caller wrdata
    set lines [Lines $caller $path]
    if {[llength $names] == 0} {
        Fail $caller "no vector names"
    }
    foreach name $names {
        if {$name eq "scale"} {
            Fail $caller "vector name \"scale\" is reserved"
        }
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            Fail $caller "vector name \"$name\" is given twice"
        }
    }

    # Check the header
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] == 0} {
        Fail $caller "$path:1: file is empty or has no header row"
    }
    if {[regexp {^[-+]?[0-9.]} [lindex $header 0]]} {
        Fail $caller "$path:1: no header row, set wr_singlescale and wr_vecnames before wrdata"
    }
    if {[lindex $header 0] in [lrange $header 1 end]} {
        Fail $caller "$path:1: scale \"[lindex $header 0]\" repeats in the header, set wr_singlescale before wrdata"
    }

    # Group the header into vectors
    set vectors {}
    set widths {}
    set position 1
    while {$position < [llength $header]} {
        set vector [lindex $header $position]
        lappend vectors $vector
        if {[lindex $header $position+1] eq $vector} {
            lappend widths 2
            incr position 2
        } else {
            lappend widths 1
            incr position
        }
    }
    if {[llength $vectors] != [llength $names]} {
        Fail $caller "$path:1: header holds [llength $vectors] vector(s) \"$vectors\" for [llength $names] name(s) \"$names\""
    }

    # Read the rows
    set scale {}
    foreach name $names {
        set values($name) {}
    }
    set line_number 1
    set rows 0
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            # Allow blank lines only at the end
            if {[string trim [join [lrange $lines $line_number end] ""]] ne ""} {
                Fail $caller "$path:$line_number: blank row inside the data"
            }
            break
        }
        if {[llength $fields] != [llength $header]} {
            Fail $caller "$path:$line_number: [llength $fields] columns, the header has [llength $header]"
        }
        set numbers {}
        set column 1
        foreach field $fields {
            lappend numbers [Number $caller "$path:$line_number: column $column" $field]
            incr column
        }
        lappend scale [lindex $numbers 0]
        set position 1
        foreach name $names width $widths {
            if {$width == 2} {
                lappend values($name) [lrange $numbers $position $position+1]
            } else {
                lappend values($name) [lindex $numbers $position]
            }
            incr position $width
        }
        incr rows
    }
    if {$rows == 0} {
        Fail $caller "$path: no data rows"
    }

    set result [dict create scale $scale]
    foreach name $names {
        dict set result $name $values($name)
    }
    return $result
}
