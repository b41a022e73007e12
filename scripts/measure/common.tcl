# Measurement helpers

namespace eval measure {
    variable edge_tolerance 1e-9
}

# Errors

proc measure::Fail {caller message} {
    return -code error -errorcode [list MEASURE $caller] "measure::$caller: $message"
}

# Run SCRIPT in the caller's frame, and report its error as one of NAMESPACE::CALLER
proc measure::Reported {namespace caller script} {
    if {[catch {uplevel 1 $script} result]} {
        regsub {^measure::\S+: } $result {} result
        return -code error -errorcode [list [string toupper $namespace] $caller] "${namespace}::$caller: $result"
    }
    return $result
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

# Check each element of VALUES with the command prefix CHECK, naming it by its index
proc measure::Elements {caller what values check} {
    set result {}
    set index 0
    foreach value $values {
        lappend result [{*}$check $caller "$what element $index" $value]
        incr index
    }
    return $result
}

proc measure::Numbers {caller what values} {
    Elements $caller $what $values Number
}

proc measure::Complex {caller what pair} {
    if {[catch {llength $pair} count] || $count != 2} {
        Fail $caller "$what is \"$pair\", not one complex value {re im}"
    }
    lassign $pair re im
    return [list [Number $caller "$what re" $re] [Number $caller "$what im" $im]]
}

proc measure::Complexes {caller what values} {
    Elements $caller $what $values Complex
}

proc measure::Positive {caller what text} {
    set value [Number $caller $what $text]
    if {$value <= 0} {
        Fail $caller "$what is $text, must be positive"
    }
    return $value
}

proc measure::Increasing {caller what values {unit ""}} {
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    set previous {}
    set index 0
    foreach value $values {
        if {$previous ne {} && $value <= $previous} {
            Fail $caller "$what element $index ($value$unit) does not increase on $previous$unit"
        }
        set previous $value
        incr index
    }
}

proc measure::Dict {caller what value} {
    if {[catch {dict size $value}]} {
        Fail $caller "$what is not a dict"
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

# Extremes

# Least and greatest of VALUES with their indices, the first of equal ones
proc measure::MinMax {caller values} {
    if {[llength $values] == 0} {
        Fail $caller "no values to pick from"
    }
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            Fail $caller "value $index \"$value\" is not a number"
        }
        if {$index == 0 || $value < $least} {
            set least $value
            set least_at $index
        }
        if {$index == 0 || $value > $greatest} {
            set greatest $value
            set greatest_at $index
        }
        incr index
    }
    return [list $least $least_at $greatest $greatest_at]
}

# Greatest of VALUES and its index, the first of equal ones
proc measure::Largest {caller values} {
    lrange [MinMax $caller $values] 2 3
}

# Files

proc measure::Lines {caller path} {
    if {![file isfile $path]} {
        Fail $caller "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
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

# Interpolation

# Value at F on the rising scale FREQS, linear between the points either side. VALUE is a
# command prefix that returns the value at an index, so that only those points are read.
# F within the edge tolerance outside the data is taken at the end. With EXACT set, F on a
# data point reads that point alone. Without it, the point is reached from the one below,
# which can differ from the point's own value in the last digit.
proc measure::Interpolate {caller freqs freq value {exact 0}} {
    variable edge_tolerance
    set least [expr {$exact ? 1 : 2}]
    if {[llength $freqs] < $least} {
        Fail $caller "[llength $freqs] frequency point(s), at least $least are needed"
    }

    # Clamp F to the data
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$freq < $first - $edge_tolerance * abs($first) || $freq > $last + $edge_tolerance * abs($last)} {
        Fail $caller "F $freq Hz is outside the data, $first to $last Hz"
    }
    set freq [expr {min(max($freq, $first), $last)}]

    # Locate the first point at or above F
    set upper [expr {$exact ? 0 : 1}]
    set end [expr {[llength $freqs] - 1}]
    while {$upper < $end && [lindex $freqs $upper] < $freq} {
        incr upper
    }
    set f_upper [lindex $freqs $upper]
    set v_upper [{*}$value $upper]
    if {$exact && $f_upper == $freq} {
        return $v_upper
    }

    # Interpolate from the point below
    set lower [expr {$upper - 1}]
    set f_lower [lindex $freqs $lower]
    set v_lower [{*}$value $lower]
    return [expr {$v_lower + ($v_upper - $v_lower) * ($freq - $f_lower) / ($f_upper - $f_lower)}]
}

# S-parameter data

proc measure::CheckData {caller data} {
    Dict $caller data $data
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

# |S21| in dB at the point INDEX
proc measure::S21Db {caller freqs s21 index} {
    PowerDb $caller S21 [MagnitudeSquared [lindex $s21 $index]] [lindex $freqs $index]
}

# Sampled waveforms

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
