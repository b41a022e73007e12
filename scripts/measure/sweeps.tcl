# Sweep figures

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Band extremes

proc measure::extremes {freqs values fmin fmax} {
    set caller extremes
    SameLength $caller FREQS $freqs VALUES $values
    set freqs [Numbers $caller FREQS $freqs]
    set values [Numbers $caller VALUES $values]
    Increasing $caller FREQS $freqs
    set fmin [Number $caller FMIN $fmin]
    set fmax [Number $caller FMAX $fmax]

    set indices [BandIndices $caller $freqs $fmin $fmax]
    lassign [MinMax $caller [lmap index $indices {lindex $values $index}]] low low_index high high_index
    return [dict create min $low max $high \
        fmin_at [lindex $freqs [lindex $indices $low_index]] fmax_at [lindex $freqs [lindex $indices $high_index]]]
}

# Value at a frequency

# Value at F, linear between the neighbouring points of a rising scale
proc measure::value_at {freqs values freq} {
    set caller value_at
    SameLength $caller FREQS $freqs VALUES $values
    if {[llength $freqs] < 2} {
        Fail $caller "fewer than 2 points"
    }
    set freqs [Numbers $caller FREQS $freqs]
    set values [Numbers $caller VALUES $values]
    Increasing $caller FREQS $freqs
    set freq [Number $caller F $freq]
    return [Interpolate $caller $freqs $freq [list lindex $values]]
}

# Boost

# Realised boost |vgs1/vin| from the gate and source phasors, each {re im}
proc measure::boost {gate source} {
    set caller boost
    lassign [Complex $caller GATE $gate] gate_re gate_im
    lassign [Complex $caller SOURCE $source] source_re source_im
    set input [expr {hypot($source_re, $source_im)}]
    if {$input == 0} {
        Fail $caller "the source phasor is zero, so no boost can be read"
    }
    return [expr {hypot($gate_re - $source_re, $gate_im - $source_im) / $input}]
}
