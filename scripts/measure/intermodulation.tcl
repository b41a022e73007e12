# Two-tone intermodulation

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Amplitudes at F1, F2, 2F1-F2 and 2F2-F1 by one-bin DFTs over exactly TSTART to TSTOP
# The window must hold whole periods of all four, because a bin off by a thousandth
# of a period leaks the fundamentals into the IM3 bins at about -66 dBc.
proc measure::two_tone {times values f1 f2 tstart tstop} {
    set caller two_tone
    lassign [Trace $caller $times $values 2] times values
    set f1 [Positive $caller F1 $f1]
    set f2 [Positive $caller F2 $f2]
    if {$f1 == $f2} {
        Fail $caller "F1 and F2 are both $f1 Hz"
    }
    lassign [Window $caller $times TSTART $tstart TSTOP $tstop] tstart tstop
    set first [lindex $times 0]
    set last [lindex $times end]

    # Count the periods of each tone in the window
    set span [expr {$tstop - $tstart}]
    set tones [dict create f1 $f1 f2 $f2 2f1-f2 [expr {2.0 * $f1 - $f2}] 2f2-f1 [expr {2.0 * $f2 - $f1}]]
    set cycles {}
    dict for {name freq} $tones {
        if {$freq <= 0} {
            Fail $caller "$name is $freq Hz, not a positive frequency"
        }
        set periods [expr {$freq * $span}]
        set whole [expr {round($periods)}]
        if {$whole < 1 || abs($periods - $whole) > 1e-6} {
            Fail $caller "the window of $span s holds [format %.6f $periods] periods of $name ($freq Hz), not a whole number"
        }
        lappend cycles $whole
    }

    # Resample uniformly, at 64 points a period of the highest tone or as densely as the data
    set inside 0
    foreach t $times {
        if {$t >= $tstart && $t <= $tstop} {
            incr inside
        }
    }
    set samples [expr {max(64 * [tcl::mathfunc::max {*}$cycles], $inside - 1)}]
    set step [expr {$span / $samples}]
    set grid {}
    for {set k 0} {$k < $samples} {incr k} {
        lappend grid [expr {min(max($tstart + $k * $step, $first), $last)}]
    }
    set uniform [Resample $times $values $grid]

    # Take a one-bin DFT at each tone
    set result [dict create]
    foreach name [dict keys $tones] whole $cycles {
        dict set result $name [OneBin $uniform $whole]
    }
    return $result
}

# Fundamental and worse IM3 amplitude of a two_tone result
proc measure::Intermodulation {caller tones} {
    Dict $caller TONES $tones
    foreach key {f1 f2 2f1-f2 2f2-f1} {
        if {![dict exists $tones $key]} {
            Fail $caller "TONES have no \"$key\""
        }
    }
    set fundamental1 [Positive $caller "TONES f1" [dict get $tones f1]]
    set fundamental2 [Positive $caller "TONES f2" [dict get $tones f2]]
    set product 0.0
    foreach key {2f1-f2 2f2-f1} {
        set value [Number $caller "TONES $key" [dict get $tones $key]]
        if {$value < 0} {
            Fail $caller "TONES $key is $value, an amplitude cannot be negative"
        }
        set product [expr {max($product, $value)}]
    }
    if {$product == 0} {
        Fail $caller "both IM3 products are zero, so no IM3 can be read"
    }
    return [list [expr {0.5 * ($fundamental1 + $fundamental2)}] $product]
}

# IM3 in dBc: the larger product against the mean of the two fundamental amplitudes
proc measure::im3_dbc {tones} {
    lassign [Intermodulation im3_dbc $tones] fundamental product
    return [expr {20.0 * log10($product / $fundamental)}]
}

# IIP3 in dBm, with PIN_DBM the available power of one tone at the input
proc measure::iip3_dbm {tones pin_dbm} {
    set caller iip3_dbm
    set pin [Number $caller PIN_DBM $pin_dbm]
    lassign [Intermodulation $caller $tones] fundamental product
    return [expr {$pin + 10.0 * log10($fundamental / $product)}]
}

# Slope of the larger IM3 product against the input power, dB a dB, from two
# two_tone results with one tone of PIN_A and of PIN_B dBm
proc measure::im3_slope {tones_a pin_a tones_b pin_b} {
    set caller im3_slope
    set pin_a [Number $caller PIN_A $pin_a]
    set pin_b [Number $caller PIN_B $pin_b]
    if {$pin_a == $pin_b} {
        Fail $caller "PIN_A and PIN_B are both $pin_a dBm, so no slope can be read"
    }
    set product_a [lindex [Intermodulation $caller $tones_a] 1]
    set product_b [lindex [Intermodulation $caller $tones_b] 1]
    return [expr {20.0 * log10($product_b / $product_a) / ($pin_b - $pin_a)}]
}

# Input-referred IIP3 share of one stage, from the rise in IM3 across it
# The products of successive stages are taken to add in phase, so the IM3 amplitude
# ratios add and the shares add as 1/P in milliwatts. Without IM3_IN_DBC the stage
# is driven from a clean source.
proc measure::stage_iip3_dbm {pin_dbm im3_out_dbc {im3_in_dbc {}}} {
    set caller stage_iip3_dbm
    set pin [Number $caller PIN_DBM $pin_dbm]
    set ratio_out [expr {pow(10.0, [Number $caller IM3_OUT_DBC $im3_out_dbc] / 20.0)}]
    set ratio_in 0.0
    if {$im3_in_dbc ne {}} {
        set ratio_in [expr {pow(10.0, [Number $caller IM3_IN_DBC $im3_in_dbc] / 20.0)}]
    }
    set rise [expr {$ratio_out - $ratio_in}]
    if {$rise <= 0} {
        Fail $caller "IM3 does not rise across the stage ($im3_in_dbc to $im3_out_dbc dBc), so its share cannot be read"
    }
    return [expr {$pin - 10.0 * log10($rise)}]
}
