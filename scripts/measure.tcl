# Initra bench measurements

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable noise_temp 290.0
    variable edge_tolerance 1e-9
}

# Errors

proc measure::Fail {caller message} {
    return -code error -errorcode [list MEASURE $caller] "measure::$caller: $message"
}

# Numbers

# Parse decimal text only, because expr would read "010" as octal and "0x10" as hex.
proc measure::Number {caller what text} {
    if {[regexp -nocase {^[-+]?(nan|inf|infinity)(\(.*\))?$} $text]} {
        Fail $caller "$what is \"$text\", not a finite number"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        Fail $caller "$what \"$text\" is not a number"
    }
    scan $text %g value
    if {abs($value) == Inf} {
        Fail $caller "$what \"$text\" is out of range"
    }
    return $value
}

proc measure::Numbers {caller what values} {
    set result {}
    set index 0
    foreach text $values {
        lappend result [Number $caller "$what element $index" $text]
        incr index
    }
    return $result
}

proc measure::Positive {caller what text} {
    set value [Number $caller $what $text]
    if {$value <= 0} {
        Fail $caller "$what is $text, must be positive"
    }
    return $value
}

proc measure::Increasing {caller what values} {
    set previous {}
    set index 0
    foreach value $values {
        if {$previous ne {} && $value <= $previous} {
            Fail $caller "$what element $index ($value) does not increase on $previous"
        }
        set previous $value
        incr index
    }
}

proc measure::SameLength {caller args} {
    set first [lindex $args 0]
    set count [llength [lindex $args 1]]
    foreach {what values} $args {
        if {[llength $values] != $count} {
            Fail $caller "$what has [llength $values] values, $first has $count"
        }
    }
    return $count
}

# Band selection

# Find the band points, ends within tolerance
proc measure::BandIndices {caller freqs fmin fmax} {
    variable edge_tolerance
    if {$fmin < 0 || $fmax <= $fmin} {
        Fail $caller "band $fmin to $fmax Hz is not a band"
    }
    if {[llength $freqs] == 0} {
        Fail $caller "no frequency points"
    }
    if {[lindex $freqs 0] > $fmin + $edge_tolerance * $fmin} {
        Fail $caller "data start at [lindex $freqs 0] Hz, above FMIN $fmin Hz"
    }
    if {[lindex $freqs end] < $fmax - $edge_tolerance * $fmax} {
        Fail $caller "data end at [lindex $freqs end] Hz, below FMAX $fmax Hz"
    }

    set low [expr {$fmin - $edge_tolerance * $fmin}]
    set high [expr {$fmax + $edge_tolerance * $fmax}]
    set indices {}
    set index 0
    foreach freq $freqs {
        if {$freq >= $low && $freq <= $high} {
            lappend indices $index
        }
        incr index
    }
    if {[llength $indices] < 2} {
        Fail $caller "[llength $indices] point(s) from $fmin to $fmax Hz, at least 2 are needed"
    }
    return $indices
}

# S-parameter data

proc measure::CheckData {caller data} {
    if {[catch {dict size $data}]} {
        Fail $caller "data is not a dict"
    }
    foreach key {freq s11 s21 s12 s22 z0} {
        if {![dict exists $data $key]} {
            Fail $caller "data have no \"$key\""
        }
    }
    set freqs [dict get $data freq]
    foreach key {s11 s21 s12 s22} {
        if {[llength [dict get $data $key]] != [llength $freqs]} {
            Fail $caller "data have [llength [dict get $data $key]] $key values for [llength $freqs] frequencies"
        }
    }
    Increasing $caller freq $freqs
    return $freqs
}

proc measure::MagnitudeSquared {pair} {
    lassign $pair re im
    return [expr {$re * $re + $im * $im}]
}

# Convert |S|^2 to dB
proc measure::PowerDb {caller what power freq} {
    if {$power <= 0} {
        Fail $caller "$what is zero at $freq Hz, its dB value is undefined"
    }
    return [expr {10.0 * log10($power)}]
}

proc measure::touchstone {path} {
    set caller touchstone
    if {![file isfile $path]} {
        Fail $caller "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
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
    foreach line [split $text \n] {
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

proc measure::band {data fmin fmax} {
    set caller band
    set freqs [CheckData $caller $data]
    set fmin [Number $caller FMIN $fmin]
    set fmax [Number $caller FMAX $fmax]
    set indices [BandIndices $caller $freqs $fmin $fmax]

    # Pick the extremes on |S|^2, then convert
    set s21 [dict get $data s21]
    set s11 [dict get $data s11]
    set s21_min Inf
    set s21_max -Inf
    set s11_max -Inf
    foreach index $indices {
        set power [MagnitudeSquared [lindex $s21 $index]]
        if {$power < $s21_min} {
            set s21_min $power
            set s21_min_at [lindex $freqs $index]
        }
        if {$power > $s21_max} {
            set s21_max $power
            set s21_max_at [lindex $freqs $index]
        }
        set power [MagnitudeSquared [lindex $s11 $index]]
        if {$power > $s11_max} {
            set s11_max $power
            set s11_max_at [lindex $freqs $index]
        }
    }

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

proc measure::s21_db_at {data freq} {
    variable edge_tolerance
    set caller s21_db_at
    set freqs [CheckData $caller $data]
    set freq [Number $caller F $freq]
    set s21 [dict get $data s21]

    # Locate the neighbours, clamping within tolerance of either end
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$freq < $first - $edge_tolerance * abs($first) || $freq > $last + $edge_tolerance * abs($last)} {
        Fail $caller "F $freq Hz is outside the data, $first to $last Hz"
    }
    set freq [expr {min(max($freq, $first), $last)}]
    set upper 0
    while {[lindex $freqs $upper] < $freq} {
        incr upper
    }
    set f_upper [lindex $freqs $upper]
    set db_upper [PowerDb $caller S21 [MagnitudeSquared [lindex $s21 $upper]] $f_upper]
    if {$f_upper == $freq} {
        return $db_upper
    }

    set lower [expr {$upper - 1}]
    set f_lower [lindex $freqs $lower]
    set db_lower [PowerDb $caller S21 [MagnitudeSquared [lindex $s21 $lower]] $f_lower]
    return [expr {$db_lower + ($db_upper - $db_lower) * ($freq - $f_lower) / ($f_upper - $f_lower)}]
}

# Check S-parameter data and return the frequencies and the S21 pairs as numbers
proc measure::Transfer {caller data} {
    set freqs [Numbers $caller FREQ [CheckData $caller $data]]
    if {[llength $freqs] < 2} {
        Fail $caller "[llength $freqs] frequency point(s), at least 2 are needed"
    }
    set s21 {}
    set index 0
    foreach pair [dict get $data s21] {
        if {[llength $pair] != 2} {
            Fail $caller "S21 element $index is \"$pair\", not one complex value {re im}"
        }
        lassign $pair re im
        lappend s21 [list [Number $caller "S21 element $index re" $re] [Number $caller "S21 element $index im" $im]]
        incr index
    }
    return [list $freqs $s21]
}

# Walk from the peak in DIRECTION to the first point at or below LEVEL dB, interpolated in dB
proc measure::Edge {caller freqs s21 peak direction level drop} {
    set inner $peak
    set inner_db [PowerDb $caller S21 [MagnitudeSquared [lindex $s21 $peak]] [lindex $freqs $peak]]
    for {set index [expr {$peak + $direction}]} {$index >= 0 && $index < [llength $freqs]} {incr index $direction} {
        set freq [lindex $freqs $index]
        set db [PowerDb $caller S21 [MagnitudeSquared [lindex $s21 $index]] $freq]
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
    set peak_power -1.0
    set index 0
    foreach pair $s21 {
        set power [MagnitudeSquared $pair]
        if {$power > $peak_power} {
            set peak_power $power
            set peak $index
        }
        incr index
    }
    set peak_at [lindex $freqs $peak]
    set peak_db [PowerDb $caller S21 $peak_power $peak_at]

    # Walk down and up to the edges
    set level [expr {$peak_db - $drop}]
    set lower [Edge $caller $freqs $s21 $peak -1 $level $drop]
    set upper [Edge $caller $freqs $s21 $peak 1 $level $drop]
    return [dict create peak_db $peak_db peak_at $peak_at lower $lower upper $upper]
}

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
    set count 0
    foreach f_a [lrange $freqs 0 end-1] f_b [lrange $freqs 1 end] \
            phase_a [lrange $phases 0 end-1] phase_b [lrange $phases 1 end] {
        set middle [expr {0.5 * ($f_a + $f_b)}]
        if {$middle < $low || $middle > $high} {
            continue
        }
        set step [expr {$phase_b - $phase_a}]
        set step [expr {$step - $turn * round($step / $turn)}]
        set delay [expr {-$step / ($turn * ($f_b - $f_a))}]
        if {$count == 0 || $delay < $least} {
            set least $delay
            set least_at $middle
        }
        if {$count == 0 || $delay > $most} {
            set most $delay
            set most_at $middle
        }
        incr count
    }
    if {$count < 2} {
        Fail $caller "$count midpoint(s) from $fmin to $fmax Hz, at least 2 are needed"
    }
    return [dict create min $least min_at $least_at max $most max_at $most_at]
}

# Column files

# The benches write wrdata with wr_singlescale and wr_vecnames set. The file then holds a header row
# (the scale name, then each vector name, a complex name twice) above one scale column and one column
# per real vector or two (re, im) per complex vector. NAMES label the vectors in order and need not
# repeat the header. Other layouts are refused.
proc measure::wrdata {path names} {
    set caller wrdata
    if {![file isfile $path]} {
        Fail $caller "$path: no such file"
    }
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
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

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

# Transient waveforms

# Interpolate linearly onto sorted times
proc measure::Resample {times values grid} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach t $grid {
        while {$index < $last - 1 && [lindex $times $index+1] < $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Amplitude of the component that runs CYCLES whole periods through the uniform
# samples UNIFORM, from a one-bin DFT
proc measure::OneBin {uniform cycles} {
    set samples [llength $uniform]
    set omega [expr {2.0 * acos(-1.0) * $cycles / $samples}]
    set re 0.0
    set im 0.0
    set k 0
    foreach value $uniform {
        set re [expr {$re + $value * cos($omega * $k)}]
        set im [expr {$im - $value * sin($omega * $k)}]
        incr k
    }
    return [expr {2.0 * hypot($re, $im) / $samples}]
}

# Check a sampled waveform of at least LEAST points: numbers, one value a time, times rising
proc measure::Trace {caller times values least} {
    set count [SameLength $caller TIMES $times VALUES $values]
    if {$count < $least} {
        Fail $caller "$count time point(s), at least $least are needed"
    }
    set times [Numbers $caller TIMES $times]
    set values [Numbers $caller VALUES $values]
    Increasing $caller TIMES $times
    return [list $times $values]
}

# Check a window START to STOP against sorted TIMES, within the edge tolerance
proc measure::Window {caller times start_name start stop_name stop} {
    variable edge_tolerance
    set start [Number $caller $start_name $start]
    set stop [Number $caller $stop_name $stop]
    if {$start >= $stop} {
        Fail $caller "$start_name $start s is not before $stop_name $stop s"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {$edge_tolerance * ($last - $first)}]
    if {$start < $first - $slack || $stop > $last + $slack} {
        Fail $caller "window $start to $stop s is outside the data, $first to $last s"
    }
    return [list $start $stop]
}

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

proc measure::gain_db {vout vemf} {
    set caller gain_db
    set vout [Positive $caller VOUT $vout]
    set vemf [Positive $caller VEMF $vemf]
    return [expr {20.0 * log10(2.0 * $vout / $vemf)}]
}

proc measure::noise_figure {freqs inoise rs} {
    variable boltzmann
    variable noise_temp
    set caller noise_figure
    set count [SameLength $caller FREQS $freqs INOISE $inoise]
    if {$count == 0} {
        Fail $caller "no noise points"
    }
    Numbers $caller FREQS $freqs
    set rs [Positive $caller RS $rs]
    set source [expr {4.0 * $boltzmann * $noise_temp * $rs}]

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

proc measure::extremes {freqs values fmin fmax} {
    set caller extremes
    SameLength $caller FREQS $freqs VALUES $values
    set freqs [Numbers $caller FREQS $freqs]
    set values [Numbers $caller VALUES $values]
    Increasing $caller FREQS $freqs
    set fmin [Number $caller FMIN $fmin]
    set fmax [Number $caller FMAX $fmax]

    set indices [BandIndices $caller $freqs $fmin $fmax]
    set first [lindex $indices 0]
    set low [lindex $values $first]
    set high $low
    set low_at [lindex $freqs $first]
    set high_at $low_at
    foreach index [lrange $indices 1 end] {
        set value [lindex $values $index]
        if {$value < $low} {
            set low $value
            set low_at [lindex $freqs $index]
        }
        if {$value > $high} {
            set high $value
            set high_at [lindex $freqs $index]
        }
    }
    return [dict create min $low max $high fmin_at $low_at fmax_at $high_at]
}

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

    set worst -1.0
    foreach code $codes current [Numbers $caller ITRIM $itrim] reference $references {
        scan $code %d number
        if {$current < 0} {
            Fail $caller "ITRIM $current A at code $code is negative, pass magnitudes"
        }
        set error [expr {abs($current / $reference / ((8.0 + $number) / 16.0) - 1.0) * 100.0}]
        if {$error > $worst} {
            set worst $error
            set worst_code $number
        }
    }
    return [dict create error $worst code $worst_code]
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

# Realised boost |vgs1/vin| from the gate and source phasors, each {re im}
proc measure::boost {gate source} {
    set caller boost
    foreach what {GATE SOURCE} pair [list $gate $source] {
        if {[llength $pair] != 2} {
            Fail $caller "$what is \"$pair\", not one complex value {re im}"
        }
    }
    lassign [Numbers $caller GATE $gate] gate_re gate_im
    lassign [Numbers $caller SOURCE $source] source_re source_im
    set input [expr {hypot($source_re, $source_im)}]
    if {$input == 0} {
        Fail $caller "the source phasor is zero, so no boost can be read"
    }
    return [expr {hypot($gate_re - $source_re, $gate_im - $source_im) / $input}]
}

# Worst ratio error, in percent, of currents against their references at a fixed ratio
proc measure::ratio_error {values references {ratio 1.0}} {
    set caller ratio_error
    set count [SameLength $caller VALUES $values REFERENCES $references]
    if {$count == 0} {
        Fail $caller "no values"
    }
    set ratio [Positive $caller RATIO $ratio]
    set worst -1.0
    set index 0
    foreach value [Numbers $caller VALUES $values] reference [Numbers $caller REFERENCES $references] {
        if {$reference <= 0 || $value < 0} {
            Fail $caller "element $index: $value against $reference, pass positive magnitudes"
        }
        set error [expr {abs($value / $reference / $ratio - 1.0) * 100.0}]
        if {$error > $worst} {
            set worst $error
            set at $index
        }
        incr index
    }
    return [dict create error $worst index $at]
}

# Value at F, linear between the neighbouring points of a rising scale
proc measure::value_at {freqs values freq} {
    variable edge_tolerance
    set caller value_at
    SameLength $caller FREQS $freqs VALUES $values
    if {[llength $freqs] < 2} {
        Fail $caller "fewer than 2 points"
    }
    set freqs [Numbers $caller FREQS $freqs]
    set values [Numbers $caller VALUES $values]
    Increasing $caller FREQS $freqs
    set freq [Number $caller F $freq]
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$freq < $first - $edge_tolerance * abs($first) || $freq > $last + $edge_tolerance * abs($last)} {
        Fail $caller "F $freq is outside the data, $first to $last"
    }
    set freq [expr {min(max($freq, $first), $last)}]
    set upper 1
    while {[lindex $freqs $upper] < $freq} {
        incr upper
    }
    set lower [expr {$upper - 1}]
    lassign [lrange $freqs $lower $upper] f_lower f_upper
    lassign [lrange $values $lower $upper] v_lower v_upper
    return [expr {$v_lower + ($v_upper - $v_lower) * ($freq - $f_lower) / ($f_upper - $f_lower)}]
}

# Two-tone intermodulation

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
    if {[catch {dict size $tones}]} {
        Fail $caller "TONES is not a dict"
    }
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

# Noise listing

# Sum the squared output-noise densities of a "print all" listing of ngspice's noise1
# plot by group. GROUPS maps each group to glob patterns of vector names, which must
# match device totals and not their parts (.id, _thermal). A group that matches nothing,
# a line that is not "name = number", or a listing without frequency fails.
proc measure::noise_groups {path groups} {
    set caller noise_groups
    if {![file isfile $path]} {
        Fail $caller "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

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
