# Touchstone files and band figures

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Touchstone reader

proc measure::touchstone {path} {
    set caller touchstone
    set lines [Lines $caller $path]
    if {[string trim [join $lines \n]] eq ""} {
        Fail $caller "$path: file is empty"
    }

    set multipliers {hz 1.0 khz 1e3 mhz 1e6 ghz 1e9}
    set option_line 0
    set freqs {}
    set columns {s11 s21 s12 s22}
    foreach key $columns {
        set values($key) {}
    }

    set line_number 0
    foreach line $lines {
        incr line_number
        set where "$path:$line_number"

        # Strip comments
        set bang [string first ! $line]
        if {$bang >= 0} {
            set line [string range $line 0 [expr {$bang - 1}]]
        }
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        # Parse the option line (GHz S MA R 50 by default)
        if {[string index $line 0] eq "#"} {
            if {$option_line} {
                Fail $caller "$where: second option line (the first is line $option_line)"
            }
            set option_line $line_number
            set unit ghz
            set format ma
            set z0 50.0
            set seen {}
            set tokens [regexp -all -inline {\S+} [string range $line 1 end]]
            for {set index 0} {$index < [llength $tokens]} {incr index} {
                set token [string tolower [lindex $tokens $index]]
                if {[dict exists $multipliers $token]} {
                    set kind unit
                    set unit $token
                } elseif {$token in {ri ma db}} {
                    set kind format
                    set format $token
                } elseif {$token eq "s"} {
                    set kind parameter
                } elseif {$token in {y z h g}} {
                    Fail $caller "$where: parameter \"[lindex $tokens $index]\" is not read, only S"
                } elseif {$token eq "r"} {
                    set kind reference
                    incr index
                    if {$index >= [llength $tokens]} {
                        Fail $caller "$where: R has no value"
                    }
                    set z0 [Positive $caller "$where: reference resistance" [lindex $tokens $index]]
                } else {
                    Fail $caller "$where: unknown option \"[lindex $tokens $index]\""
                }
                if {$kind in $seen} {
                    Fail $caller "$where: $kind given twice"
                }
                lappend seen $kind
            }
            continue
        }

        # Parse a data line
        if {!$option_line} {
            Fail $caller "$where: data before the option line"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp {^[-+]?[0-9.]} [lindex $fields 0]]} {
            Fail $caller "$where: cannot parse \"$line\""
        }
        if {[llength $fields] != 9} {
            Fail $caller "$where: [llength $fields] columns, a 2-port line has 9"
        }
        set numbers {}
        set column 1
        foreach field $fields {
            lappend numbers [Number $caller "$where: column $column" $field]
            incr column
        }

        set freq [expr {[lindex $numbers 0] * [dict get $multipliers $unit]}]
        if {$freq < 0} {
            Fail $caller "$where: negative frequency $freq Hz"
        }
        if {[llength $freqs] > 0 && $freq <= [lindex $freqs end]} {
            Fail $caller "$where: frequency $freq Hz does not increase on [lindex $freqs end] Hz"
        }
        lappend freqs $freq

        # Convert each pair to re, im
        foreach key $columns {a b} [lrange $numbers 1 end] {
            switch -- $format {
                ri {
                    set re $a
                    set im $b
                }
                ma - db {
                    if {$format eq "db"} {
                        set magnitude [expr {pow(10.0, $a / 20.0)}]
                    } else {
                        if {$a < 0} {
                            Fail $caller "$where: negative magnitude $a for [string toupper $key]"
                        }
                        set magnitude $a
                    }
                    set angle [expr {$b * acos(-1.0) / 180.0}]
                    set re [expr {$magnitude * cos($angle)}]
                    set im [expr {$magnitude * sin($angle)}]
                }
            }
            lappend values($key) [list $re $im]
        }
    }

    if {!$option_line} {
        Fail $caller "$path: no option line"
    }
    if {[llength $freqs] == 0} {
        Fail $caller "$path: no data lines"
    }
    set result [dict create freq $freqs]
    foreach key $columns {
        dict set result $key $values($key)
    }
    dict set result z0 $z0
    return $result
}

# Band figures

proc measure::band {data fmin fmax} {
    set caller band
    set freqs [CheckData $caller $data]
    set fmin [Number $caller FMIN $fmin]
    set fmax [Number $caller FMAX $fmax]
    set indices [BandIndices $caller $freqs $fmin $fmax]

    # Pick the extremes on |S|^2, then convert
    set s21 [lmap index $indices {MagnitudeSquared [lindex [dict get $data s21] $index]}]
    set s11 [lmap index $indices {MagnitudeSquared [lindex [dict get $data s11] $index]}]
    lassign [MinMax $caller $s21] s21_min s21_min_index s21_max s21_max_index
    lassign [Largest $caller $s11] s11_max s11_max_index
    set s21_min_at [lindex $freqs [lindex $indices $s21_min_index]]
    set s21_max_at [lindex $freqs [lindex $indices $s21_max_index]]
    set s11_max_at [lindex $freqs [lindex $indices $s11_max_index]]

    set s21_min_db [PowerDb $caller S21 $s21_min $s21_min_at]
    set s21_max_db [PowerDb $caller S21 $s21_max $s21_max_at]
    set s11_max_db [PowerDb $caller S11 $s11_max $s11_max_at]
    return [dict create \
        s21_min_db $s21_min_db \
        s21_max_db $s21_max_db \
        s21_ripple_db [expr {$s21_max_db - $s21_min_db}] \
        s11_max_db $s11_max_db \
        s21_min_at $s21_min_at \
        s11_max_at $s11_max_at]
}

# S21 at one frequency

proc measure::s21_db_at {data freq} {
    set caller s21_db_at
    set freqs [CheckData $caller $data]
    set freq [Number $caller F $freq]

    # Read a data point alone, so that a zero S21 beside it does not fail
    return [Interpolate $caller $freqs $freq [list S21Db $caller $freqs [dict get $data s21]] 1]
}
