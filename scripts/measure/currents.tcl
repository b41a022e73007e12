# Current ratios

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Trim DAC

proc measure::dac_error {codes itrim iref} {
    set caller dac_error
    set count [SameLength $caller CODES $codes ITRIM $itrim]

    # Check that every code appears once
    foreach code $codes {
        if {![regexp {^[0-9]+$} $code]} {
            Fail $caller "code \"$code\" is not a whole number"
        }
        scan $code %d number
        if {$number > 15} {
            Fail $caller "code $code is outside 0 to 15"
        }
        if {[info exists seen($number)]} {
            Fail $caller "code $code appears twice"
        }
        set seen($number) 1
    }
    for {set code 0} {$code < 16} {incr code} {
        if {![info exists seen($code)]} {
            Fail $caller "code $code is missing"
        }
    }

    # Take one reference, or one per code
    if {[llength $iref] == 1} {
        set references [lrepeat $count [Positive $caller IREF [lindex $iref 0]]]
    } elseif {[llength $iref] == $count} {
        set references {}
        set index 0
        foreach value $iref {
            lappend references [Positive $caller "IREF element $index" $value]
            incr index
        }
    } else {
        Fail $caller "IREF has [llength $iref] values, CODES has $count"
    }

    set errors {}
    set numbers {}
    foreach code $codes current [Numbers $caller ITRIM $itrim] reference $references {
        scan $code %d number
        if {$current < 0} {
            Fail $caller "ITRIM $current A at code $code is negative, pass magnitudes"
        }
        lappend errors [expr {abs($current / $reference / ((8.0 + $number) / 16.0) - 1.0) * 100.0}]
        lappend numbers $number
    }
    lassign [Largest $caller $errors] worst index
    return [dict create error $worst code [lindex $numbers $index]]
}

# Ratio error

# Worst ratio error, in percent, of currents against their references at a fixed ratio
proc measure::ratio_error {values references {ratio 1.0}} {
    set caller ratio_error
    set count [SameLength $caller VALUES $values REFERENCES $references]
    if {$count == 0} {
        Fail $caller "no values"
    }
    set ratio [Positive $caller RATIO $ratio]
    set errors {}
    set index 0
    foreach value [Numbers $caller VALUES $values] reference [Numbers $caller REFERENCES $references] {
        if {$reference <= 0 || $value < 0} {
            Fail $caller "element $index: $value against $reference, pass positive magnitudes"
        }
        lappend errors [expr {abs($value / $reference / $ratio - 1.0) * 100.0}]
        incr index
    }
    lassign [Largest $caller $errors] worst at
    return [dict create error $worst index $at]
}
