# Wideband S21

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Check S-parameter data and return the frequencies and the S21 pairs as numbers
proc measure::Transfer {caller data} {
    set freqs [Numbers $caller FREQ [CheckData $caller $data]]
    if {[llength $freqs] < 2} {
        Fail $caller "[llength $freqs] frequency point(s), at least 2 are needed"
    }
    return [list $freqs [Complexes $caller S21 [dict get $data s21]]]
}

# Band edges

# Walk from the peak in DIRECTION to the first point at or below LEVEL dB, interpolated in dB
proc measure::Edge {caller freqs s21 peak direction level drop} {
    set inner $peak
    set inner_db [S21Db $caller $freqs $s21 $peak]
    for {set index [expr {$peak + $direction}]} {$index >= 0 && $index < [llength $freqs]} {incr index $direction} {
        set freq [lindex $freqs $index]
        set db [S21Db $caller $freqs $s21 $index]
        if {$db <= $level} {
            set inner_freq [lindex $freqs $inner]
            return [expr {$inner_freq + ($level - $inner_db) / ($db - $inner_db) * ($freq - $inner_freq)}]
        }
        set inner $index
        set inner_db $db
    }
    set side [expr {$direction < 0 ? "below" : "above"}]
    Fail $caller "S21 does not fall $drop dB under its peak at [lindex $freqs $peak] Hz $side it, the sweep ends at [lindex $freqs $inner] Hz"
}

# Peak of |S21| and the frequencies either side where it has fallen DROP_DB
proc measure::band_edges {data drop_db} {
    set caller band_edges
    lassign [Transfer $caller $data] freqs s21
    set drop [Positive $caller DROP_DB $drop_db]

    # Find the peak on |S21|^2, the first of equal ones
    lassign [Largest $caller [lmap pair $s21 {MagnitudeSquared $pair}]] peak_power peak
    set peak_at [lindex $freqs $peak]
    set peak_db [PowerDb $caller S21 $peak_power $peak_at]

    # Walk down and up to the edges
    set level [expr {$peak_db - $drop}]
    set lower [Edge $caller $freqs $s21 $peak -1 $level $drop]
    set upper [Edge $caller $freqs $s21 $peak 1 $level $drop]
    return [dict create peak_db $peak_db peak_at $peak_at lower $lower upper $upper]
}

# Group delay

# Least and greatest group delay of S21 from FMIN to FMAX
proc measure::group_delay {data fmin fmax} {
    variable edge_tolerance
    set caller group_delay
    lassign [Transfer $caller $data] freqs s21
    set fmin [Number $caller FMIN $fmin]
    set fmax [Number $caller FMAX $fmax]
    BandIndices $caller $freqs $fmin $fmax
    set low [expr {$fmin - $edge_tolerance * $fmin}]
    set high [expr {$fmax + $edge_tolerance * $fmax}]

    # Take the phase of each point
    set phases {}
    foreach freq $freqs pair $s21 {
        lassign $pair re im
        if {$re == 0 && $im == 0} {
            Fail $caller "S21 is zero at $freq Hz, so its phase is undefined"
        }
        lappend phases [expr {atan2($im, $re)}]
    }

    # Differentiate between neighbours, at the midpoints inside the band
    # Each phase step is wrapped into -pi to pi, which holds only while the phase
    # turns by less than half a turn from one point to the next.
    set turn [expr {2.0 * acos(-1.0)}]
    set delays {}
    set middles {}
    foreach f_a [lrange $freqs 0 end-1] f_b [lrange $freqs 1 end] \
            phase_a [lrange $phases 0 end-1] phase_b [lrange $phases 1 end] {
        set middle [expr {0.5 * ($f_a + $f_b)}]
        if {$middle < $low || $middle > $high} {
            continue
        }
        set step [expr {$phase_b - $phase_a}]
        set step [expr {$step - $turn * round($step / $turn)}]
        lappend delays [expr {-$step / ($turn * ($f_b - $f_a))}]
        lappend middles $middle
    }
    if {[llength $delays] < 2} {
        Fail $caller "[llength $delays] midpoint(s) from $fmin to $fmax Hz, at least 2 are needed"
    }
    lassign [MinMax $caller $delays] least least_index most most_index
    return [dict create min $least min_at [lindex $middles $least_index] max $most max_at [lindex $middles $most_index]]
}
