# Transient waveforms

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Amplitude and gain

proc measure::amplitude {times values freq tstart} {
    set caller amplitude
    lassign [Trace $caller $times $values 2] times values
    set freq [Positive $caller FREQ $freq]
    set tstart [Number $caller TSTART $tstart]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$tstart < $first || $tstart >= $last} {
        Fail $caller "TSTART $tstart s is outside the data, $first to $last s"
    }

    # Take whole periods ending on the last point, the most settled part
    set period [expr {1.0 / $freq}]
    set periods [expr {int(floor(($last - $tstart) / $period + 1e-9))}]
    if {$periods < 4} {
        Fail $caller "$periods whole period(s) of $freq Hz from $tstart to $last s, at least 4 are needed"
    }
    set begin [expr {max($first, $last - $periods * $period)}]

    # Keep at least 64 points a period, and no fewer than the data hold
    set inside 0
    foreach t $times {
        if {$t >= $begin} {
            incr inside
        }
    }
    set per_period [expr {max(64, int(ceil(double($inside) / $periods)))}]
    set samples [expr {$periods * $per_period}]
    set step [expr {$periods * $period / $samples}]
    set grid {}
    for {set k 0} {$k < $samples} {incr k} {
        lappend grid [expr {min($begin + $k * $step, $last)}]
    }
    set uniform [Resample $times $values $grid]

    # One-bin DFT at the signal frequency
    return [OneBin $uniform $periods]
}

proc measure::gain_db {vout vemf} {
    set caller gain_db
    set vout [Positive $caller VOUT $vout]
    set vemf [Positive $caller VEMF $vemf]
    return [expr {20.0 * log10(2.0 * $vout / $vemf)}]
}

# Window averages

# Integrate a sampled waveform from T0 to T1 by the trapezoid rule, interpolated at both ends
proc measure::Integral {times values t0 t1} {
    set points [list $t0]
    set inside [Resample $times $values $t0]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1} {
            lappend points $t
            lappend inside $v
        }
    }
    lappend points $t1
    lappend inside [Resample $times $values $t1]
    set area 0.0
    foreach ta [lrange $points 0 end-1] tb [lrange $points 1 end] \
            va [lrange $inside 0 end-1] vb [lrange $inside 1 end] {
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return $area
}

# Time average of a waveform from T0 to T1
proc measure::window_mean {times values t0 t1} {
    set caller window_mean
    lassign [Trace $caller $times $values 2] times values
    lassign [Window $caller $times T0 $t0 T1 $t1] t0 t1
    set t0 [expr {max($t0, [lindex $times 0])}]
    set t1 [expr {min($t1, [lindex $times end])}]
    return [expr {[Integral $times $values $t0 $t1] / ($t1 - $t0)}]
}

# Largest time average over back-to-back windows of WIDTH seconds from START to STOP
# A ripple of whole periods of the window averages out, so the peak is that of the
# level below it. The running integral is formed once, because the benches pass tens
# of thousands of points.
proc measure::window_peak {times values width start stop} {
    set caller window_peak
    lassign [Trace $caller $times $values 2] times values
    set width [Positive $caller WIDTH $width]
    lassign [Window $caller $times START $start STOP $stop] start stop
    set count [expr {int(floor(($stop - $start) / $width + 1e-9))}]
    if {$count < 1} {
        Fail $caller "no whole window of $width s fits from $start to $stop s"
    }

    # Integrate once, then read each window's area from the running integral
    set running [list 0.0]
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
            va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        lappend running [expr {[lindex $running end] + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    set peak -Inf
    set below [RunningAt $times $values $running $start]
    for {set k 1} {$k <= $count} {incr k} {
        set above [RunningAt $times $values $running [expr {min($start + $k * $width, $stop)}]]
        set peak [expr {max($peak, ($above - $below) / $width)}]
        set below $above
    }
    return $peak
}

# Running integral at T, exact within the segment for a linear waveform
proc measure::RunningAt {times values running t} {
    set index [lsearch -sorted -real -bisect $times $t]
    set index [expr {min(max($index, 0), [llength $times] - 2)}]
    set ta [lindex $times $index]
    set tb [lindex $times $index+1]
    set va [lindex $values $index]
    set vb [lindex $values $index+1]
    set dt [expr {$t - $ta}]
    return [expr {[lindex $running $index] + $va * $dt + 0.5 * ($vb - $va) / ($tb - $ta) * $dt * $dt}]
}

# Power

# Expand a constant to a waveform
proc measure::Waveform {caller what values count} {
    if {[llength $values] == 1} {
        return [lrepeat $count [Number $caller $what [lindex $values 0]]]
    }
    if {[llength $values] != $count} {
        Fail $caller "$what has [llength $values] values, TIMES has $count"
    }
    return [Numbers $caller $what $values]
}

proc measure::mean_power {times ivdd vdd ipin vpin t0 t1} {
    set caller mean_power
    set count [llength $times]
    if {$count < 2} {
        Fail $caller "$count time point(s)"
    }
    set times [Numbers $caller TIMES $times]
    Increasing $caller TIMES $times
    set ivdd [Waveform $caller IVDD $ivdd $count]
    set vdd [Waveform $caller VDD $vdd $count]
    set ipin [Waveform $caller IPIN $ipin $count]
    set vpin [Waveform $caller VPIN $vpin $count]
    lassign [Window $caller $times T0 $t0 T1 $t1] t0 t1
    set first [lindex $times 0]
    set last [lindex $times end]
    set t0 [expr {max($t0, $first)}]
    set t1 [expr {min($t1, $last)}]

    # Compute both power terms
    set supply {}
    set pin {}
    foreach v $vdd i $ivdd vp $vpin ip $ipin {
        lappend supply [expr {$v * $i}]
        lappend pin [expr {$vp * $ip}]
    }

    # Integrate each term over the window
    set energies {}
    foreach power [list $supply $pin] {
        lappend energies [Integral $times $power $t0 $t1]
    }

    # A negative mean means a current was passed with the simulator's sign.
    lassign $energies supply_energy pin_energy
    if {$supply_energy < 0} {
        Fail $caller "mean VDD*IVDD from $t0 to $t1 s is negative, pass IVDD as drawn from the supply"
    }
    if {$pin_energy < 0} {
        Fail $caller "mean VPIN*IPIN from $t0 to $t1 s is negative, pass IPIN as drawn into the pin"
    }
    return [expr {($supply_energy + $pin_energy) / ($t1 - $t0) * 1e3}]
}

# Step response

# Overshoot and settling of a waveform after a step at TSTEP. The level before the
# step is the mean of the samples in the PRE seconds before it, the final level the mean
# of the last tenth of the data. Overshoot is the peak beyond the final level, in the
# direction of the step, in percent of the step. Settling is the time after TSTEP of the
# first sample that stays within BAND (a fraction of the step) around the final level.
proc measure::step_response {times values tstep pre {band 0.02}} {
    set caller step_response
    lassign [Trace $caller $times $values 10] times values
    set tstep [Number $caller TSTEP $tstep]
    set pre [Positive $caller PRE $pre]
    set band [Positive $caller BAND $band]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$tstep - $pre < $first || $tstep >= $last} {
        Fail $caller "TSTEP $tstep s with PRE $pre s does not fit the data, $first to $last s"
    }

    # Average the levels before the step and at the end
    set tail_start [expr {$last - 0.1 * ($last - $tstep)}]
    set before {}
    set after {}
    foreach t $times v $values {
        if {$t >= $tstep - $pre && $t < $tstep} {
            lappend before $v
        }
        if {$t >= $tail_start} {
            lappend after $v
        }
    }
    if {[llength $before] == 0 || [llength $after] < 2} {
        Fail $caller "too few samples before the step or at the end"
    }
    set initial [expr {[tcl::mathop::+ {*}$before] / double([llength $before])}]
    set final [expr {[tcl::mathop::+ {*}$after] / double([llength $after])}]
    set step [expr {$final - $initial}]
    if {abs($step) <= 1e-6 * max(abs($initial), abs($final))} {
        Fail $caller "the level moves by $step from $initial, so there is no step"
    }
    set spread [expr {[tcl::mathfunc::max {*}$after] - [tcl::mathfunc::min {*}$after]}]
    if {$spread > $band * abs($step)} {
        Fail $caller "the last tenth of the data moves by $spread against a step of $step, so it has not settled"
    }

    # Find the peak beyond the final level and the last sample outside the band
    set sign [expr {$step > 0 ? 1.0 : -1.0}]
    set peak 0.0
    set inside {}
    foreach t $times v $values {
        if {$t <= $tstep} {
            continue
        }
        set beyond [expr {$sign * ($v - $final)}]
        if {$beyond > $peak} {
            set peak $beyond
        }
        if {abs($v - $final) > $band * abs($step)} {
            set inside {}
        } elseif {$inside eq {}} {
            set inside $t
        }
    }
    if {$inside eq {}} {
        Fail $caller "the last sample lies outside the band"
    }
    set settle [expr {$inside - $tstep}]
    return [dict create initial $initial final $final step $step \
        overshoot_pct [expr {100.0 * $peak / abs($step)}] settling $settle]
}

# Envelope and settling

# Amplitude at FREQ of each back-to-back window of CYCLES periods from START, as
# many as fit before STOP, with the window centres
proc measure::envelope {times values freq cycles start stop} {
    set caller envelope
    lassign [Trace $caller $times $values 2] times values
    set freq [Positive $caller FREQ $freq]
    if {![regexp {^[0-9]+$} $cycles] || [scan $cycles %d] < 1} {
        Fail $caller "CYCLES \"$cycles\" is not a whole number of periods"
    }
    set cycles [scan $cycles %d]
    lassign [Window $caller $times START $start STOP $stop] start stop
    set first [lindex $times 0]
    set last [lindex $times end]
    set width [expr {$cycles / $freq}]
    set count [expr {int(floor(($stop - $start) / $width + 1e-6))}]
    if {$count < 1} {
        Fail $caller "no window of $cycles period(s) of $freq Hz ($width s) fits from $start to $stop s"
    }

    set centres {}
    set amplitudes {}
    set lower 0
    set final [expr {[llength $times] - 1}]
    for {set window 0} {$window < $count} {incr window} {
        set begin [expr {$start + $window * $width}]
        set end [expr {$begin + $width}]

        # Cut out the points that span the window
        while {$lower < $final - 1 && [lindex $times $lower+1] <= $begin} {
            incr lower
        }
        set upper [expr {$lower + 1}]
        while {$upper < $final && [lindex $times $upper] < $end} {
            incr upper
        }
        set part_times [lrange $times $lower $upper]
        set part_values [lrange $values $lower $upper]

        # Resample at 64 points a period or as densely as the data
        set per_period [expr {max(64, int(ceil(double($upper - $lower) / $cycles)))}]
        set samples [expr {$cycles * $per_period}]
        set step [expr {$width / $samples}]
        set grid {}
        for {set k 0} {$k < $samples} {incr k} {
            lappend grid [expr {min(max($begin + $k * $step, $first), $last)}]
        }
        set uniform [Resample $part_times $part_values $grid]

        # Take a one-bin DFT at FREQ
        lappend centres [expr {$begin + 0.5 * $width}]
        lappend amplitudes [OneBin $uniform $cycles]
    }
    return [dict create time $centres amplitude $amplitudes]
}

# Time after EDGE until an envelope stays within BAND_DB of REFERENCE. Each window
# ends half the window spacing after its centre, and only windows that start at or
# after EDGE count. An envelope still outside at its last window has not settled and
# reports its own length after EDGE.
proc measure::settling {times amplitudes reference band_db edge} {
    variable edge_tolerance
    set caller settling
    set count [SameLength $caller TIMES $times AMPLITUDES $amplitudes]
    if {$count < 2} {
        Fail $caller "$count window(s), at least 2 are needed"
    }
    set times [Numbers $caller TIMES $times]
    set amplitudes [Numbers $caller AMPLITUDES $amplitudes]
    Increasing $caller TIMES $times
    set reference [Positive $caller REFERENCE $reference]
    set band [Positive $caller BAND_DB $band_db]
    set edge [Number $caller EDGE $edge]

    # Check that the windows are evenly spaced
    set spacing [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {abs($later - $earlier - $spacing) > 1e-6 * $spacing} {
            Fail $caller "window centres $earlier and $later s are not $spacing s apart, as the others are"
        }
    }
    set half [expr {0.5 * $spacing}]
    set begin [expr {[lindex $times 0] - $half}]
    set finish [expr {[lindex $times end] + $half}]
    set slack [expr {$edge_tolerance * $spacing}]
    if {$edge < $begin - $slack || $edge > $finish + $slack} {
        Fail $caller "EDGE $edge s is outside the data, $begin to $finish s"
    }

    # Find the last window after the edge outside the band
    set low [expr {$reference * pow(10.0, -$band / 20.0)}]
    set high [expr {$reference * pow(10.0, $band / 20.0)}]
    set after 0
    set outside {}
    foreach t $times amplitude $amplitudes {
        if {$amplitude < 0} {
            Fail $caller "amplitude $amplitude at $t s is negative"
        }
        if {$t - $half < $edge - $slack} {
            continue
        }
        incr after
        if {$amplitude < $low || $amplitude > $high} {
            set outside $t
        }
    }
    if {$after < 2} {
        Fail $caller "$after window(s) start after EDGE $edge s, at least 2 are needed"
    }

    set length [expr {$finish - $edge}]
    if {$outside eq {}} {
        return [dict create time 0.0 settled 1 length $length]
    }
    if {$outside == [lindex $times end]} {
        return [dict create time $length settled 0 length $length]
    }
    return [dict create time [expr {$outside + $half - $edge}] settled 1 length $length]
}
