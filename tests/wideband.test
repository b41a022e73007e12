# Band edge and group delay tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure touchstone.tcl]
source [file join $here .. scripts measure wideband.tcl]
set cases [file join $here cases]

# Compare numbers, or the numbers of two dicts, within a relative tolerance
proc Relative {tolerance expected actual} {
    set expected [regexp -all -inline {[^\s{}]+} $expected]
    set actual [regexp -all -inline {[^\s{}]+} $actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[string is double -strict $e] && [string is double -strict $a]} {
            if {abs($a - $e) > $tolerance * abs($e)} {
                return 0
            }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
foreach exponent {3 4 6 9} {
    customMatch relative$exponent [list Relative 1e-$exponent]
}

set pi [expr {acos(-1.0)}]

# Frequencies from START to STOP in steps of STEP
proc Freqs {start stop step} {
    set count [expr {round(($stop - $start) / $step)}]
    set freqs {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend freqs [expr {$start + $k * $step}]
    }
    return $freqs
}

# Touchstone dict of a two-port whose S21 is the command RESPONSE of the frequency
proc Data {freqs response} {
    set s21 [lmap freq $freqs {{*}$response $freq}]
    set zero [lrepeat [llength $freqs] {0.0 0.0}]
    dict create freq $freqs s11 $zero s21 $s21 s12 $s21 s22 $zero z0 50.0
}

# Touchstone dict of S21 levels in dB at zero phase
proc Levels {freqs levels} {
    set s21 [lmap db $levels {list [expr {pow(10.0, $db / 20.0)}] 0.0}]
    set zero [lrepeat [llength $freqs] {0.0 0.0}]
    dict create freq $freqs s11 $zero s21 $s21 s12 $s21 s22 $zero z0 50.0
}

# Delay line exp(-j w DELAY)
proc Delay {delay freq} {
    set phase [expr {-2.0 * $::pi * $freq * $delay}]
    list [expr {cos($phase)}] [expr {sin($phase)}]
}

# First-order low-pass 1 / (1 + j w RC)
proc Lowpass {rc freq} {
    set x [expr {2.0 * $::pi * $freq * $rc}]
    list [expr {1.0 / (1.0 + $x * $x)}] [expr {-$x / (1.0 + $x * $x)}]
}

proc LowpassDelay {rc freq} {
    set x [expr {2.0 * $::pi * $freq * $rc}]
    expr {$rc / (1.0 + $x * $x)}
}

# Second-order band-pass of GAIN at F0: j w a / (w0^2 - w^2 + j w a) with a = w0 / Q
proc Bandpass {gain f0 q freq} {
    set w [expr {2.0 * $::pi * $freq}]
    set w0 [expr {2.0 * $::pi * $f0}]
    set a [expr {$w0 / $q}]
    set real [expr {$w0 * $w0 - $w * $w}]
    set size [expr {$real * $real + $w * $w * $a * $a}]
    list [expr {$gain * $w * $w * $a * $a / $size}] [expr {$gain * $w * $a * $real / $size}]
}

proc BandpassDelay {f0 q freq} {
    set w [expr {2.0 * $::pi * $freq}]
    set w0 [expr {2.0 * $::pi * $f0}]
    set a [expr {$w0 / $q}]
    expr {$a * ($w0 * $w0 + $w * $w) / (pow($w0 * $w0 - $w * $w, 2) + $w * $w * $a * $a)}
}

# Half-power edges of the band-pass, in closed form
proc BandpassEdges {f0 q} {
    set centre [expr {sqrt(1.0 + 1.0 / (4.0 * $q * $q))}]
    list [expr {$f0 * ($centre - 0.5 / $q)}] [expr {$f0 * ($centre + 0.5 / $q)}]
}

proc Result {result keys} {
    lmap key $keys {dict get $result $key}
}

set half_power [expr {10.0 * log10(2.0)}]

# Band edges

test band_edges-1.1 {a band-pass of Q 2 at 4 GHz has its half-power edges at 3.123 and 5.123 GHz} -body {
    set data [Data [Freqs 2e9 8e9 5e6] {Bandpass 10.0 4e9 2.0}]
    set result [measure::band_edges $data $half_power]
    puts [format "edges %.4f and %.4f GHz, %.4f and %.4f GHz expected" \
        [expr {[dict get $result lower] / 1e9}] [expr {[dict get $result upper] / 1e9}] \
        {*}[lmap edge [BandpassEdges 4e9 2.0] {expr {$edge / 1e9}}]]
    Result $result {peak_db peak_at lower upper}
} -match relative6 -result [list 20.0 4e9 {*}[BandpassEdges 4e9 2.0]]

test band_edges-1.2 {a Q of 8 narrows the band eightfold and keeps it about the centre} -body {
    set data [Data [Freqs 3e9 5e9 1e6] {Bandpass 1.0 4e9 8.0}]
    Result [measure::band_edges $data $half_power] {lower upper}
} -match relative6 -result [BandpassEdges 4e9 8.0]

test band_edges-1.3 {the higher peak is taken when it comes first} -body {
    set data [Levels {1e9 2e9 3e9 4e9 5e9 6e9 7e9} {-10 0 -10 -3 -10 -10 -10}]
    measure::band_edges $data 6
} -match relative9 -result {peak_db 0.0 peak_at 2e9 lower 1.4e9 upper 2.6e9}

test band_edges-1.4 {the higher peak is taken when it comes second} -body {
    set data [Levels {1e9 2e9 3e9 4e9 5e9 6e9 7e9} {-10 -3 -10 0 -10 -10 -10}]
    measure::band_edges $data 6
} -match relative9 -result {peak_db 0.0 peak_at 4e9 lower 3.4e9 upper 4.6e9}

test band_edges-1.5 {the walk passes ripple above the level and stops at the first point below it} -body {
    set data [Levels {1e9 2e9 3e9 4e9 5e9 6e9 7e9} {-10 -4 0 -5 -2 -9 -12}]
    Result [measure::band_edges $data 6] {lower upper}
} -match relative9 -result [list [expr {2e9 - 1e9 / 3.0}] [expr {5e9 + 4e9 / 7.0}]]

test band_edges-1.6 {a point exactly at the level is the edge} -body {
    set data [Levels {1e9 2e9 3e9} {-7 -1 -7}]
    Result [measure::band_edges $data 6] {lower upper}
} -match relative9 -result {1e9 3e9}

test band_edges-1.7 {of two equal peaks the first is taken} -body {
    set data [Levels {1e9 2e9 3e9 4e9 5e9} {-10 0 -10 0 -10}]
    dict get [measure::band_edges $data 6] peak_at
} -match relative9 -result 2e9

test band_edges-1.8 {the ngspice shunt capacitor peaks at its first point and has no lower edge} -body {
    measure::band_edges [measure::touchstone [file join $cases lowpass_c.s2p]] 3
} -returnCodes error -match glob -result {*S21 does not fall 3.0 dB under its peak at 3000000000.0 Hz below it*}

test band_edges-1.9 {the ngspice series capacitor rises to its last point and has no upper edge} -body {
    measure::band_edges [measure::touchstone [file join $cases highpass_c.s2p]] 0.1
} -returnCodes error -match glob -result {*S21 does not fall 0.1 dB under its peak at 5000000000.0 Hz above it*}

test band_edges-1.10 {a sweep that stops inside the band is refused} -body {
    measure::band_edges [Data [Freqs 2e9 4.5e9 5e6] {Bandpass 1.0 4e9 2.0}] $half_power
} -returnCodes error -match glob -result {*above it, the sweep ends at 4500000000.0 Hz}

test band_edges-1.11 {a response flatter than the drop on both sides is refused} -body {
    measure::band_edges [Levels {1e9 2e9 3e9} {-1 0 -1}] 6
} -returnCodes error -match glob -result {*below it, the sweep ends at 1000000000.0 Hz}

test band_edges-1.12 {an S21 of zero is refused, it has no dB value} -body {
    set data [Levels {1e9 2e9 3e9} {-10 0 -1}]
    dict set data s21 [lreplace [dict get $data s21] 2 2 {0.0 0.0}]
    measure::band_edges $data 6
} -returnCodes error -match glob -result {*S21 is zero at 3000000000.0 Hz*}

test band_edges-1.13 {a drop of zero is refused} -body {
    measure::band_edges [Levels {1e9 2e9 3e9} {-10 0 -10}] 0
} -returnCodes error -match glob -result {*DROP_DB is 0, must be positive}

test band_edges-1.14 {a garbled drop is refused} -body {
    measure::band_edges [Levels {1e9 2e9 3e9} {-10 0 -10}] 3dB
} -returnCodes error -match glob -result {*DROP_DB "3dB" is not a number}

test band_edges-1.15 {data that are not a dict are refused} -body {
    measure::band_edges {freq 1e9 2e9} 3
} -returnCodes error -match glob -result {*data is not a dict}

test band_edges-1.16 {data without S21 are refused} -body {
    measure::band_edges [dict remove [Levels {1e9 2e9 3e9} {-10 0 -10}] s21] 3
} -returnCodes error -match glob -result {*data have no "s21"}

test band_edges-1.17 {a garbled S21 is refused} -body {
    set data [Levels {1e9 2e9 3e9} {-10 0 -10}]
    dict set data s21 [lreplace [dict get $data s21] 1 1 {1.0 O.5}]
    measure::band_edges $data 3
} -returnCodes error -match glob -result {*S21 element 1 im "O.5" is not a number}

test band_edges-1.18 {an S21 that is not a pair is refused} -body {
    set data [Levels {1e9 2e9 3e9} {-10 0 -10}]
    dict set data s21 [lreplace [dict get $data s21] 1 1 1.0]
    measure::band_edges $data 3
} -returnCodes error -match glob -result {*S21 element 1 is "1.0", not one complex value*}

test band_edges-1.19 {an S21 list of the wrong length is refused} -body {
    set data [Levels {1e9 2e9 3e9} {-10 0 -10}]
    dict set data s21 [lrange [dict get $data s21] 0 1]
    measure::band_edges $data 3
} -returnCodes error -match glob -result {*2 s21 values for 3 frequencies}

test band_edges-1.20 {frequencies that do not rise are refused} -body {
    measure::band_edges [Levels {1e9 3e9 2e9} {-10 0 -10}] 3
} -returnCodes error -match glob -result {*does not increase*}

test band_edges-1.21 {a garbled frequency is refused} -body {
    measure::band_edges [Levels {1e9 2GHz 3e9} {-10 0 -10}] 3
} -returnCodes error -match glob -result {*FREQ element 1 "2GHz" is not a number}

# Group delay

test group_delay-2.1 {a 1 ns delay line reads 1 ns at every point, across nine phase turns} -body {
    set data [Data [Freqs 1e9 10e9 50e6] {Delay 1e-9}]
    Result [measure::group_delay $data 1e9 10e9] {min max}
} -match relative9 -result {1e-9 1e-9}

test group_delay-2.2 {a 1 ns delay line read at three points a turn} -body {
    set data [Data [Freqs 1e9 10e9 [expr {1e9 / 3.0}]] {Delay 1e-9}]
    Result [measure::group_delay $data 1e9 10e9] {min max}
} -match relative9 -result {1e-9 1e-9}

test group_delay-2.3 {a low-pass delays most at its lowest midpoint, least at its highest} -body {
    set rc [expr {1.0 / (2.0 * $pi * 3e9)}]
    set data [Data [Freqs 1e9 10e9 50e6] [list Lowpass $rc]]
    set result [measure::group_delay $data 1e9 10e9]
    puts [format "group delay %.3f ps at %.3f GHz to %.3f ps at %.3f GHz" \
        [expr {[dict get $result max] * 1e12}] [expr {[dict get $result max_at] / 1e9}] \
        [expr {[dict get $result min] * 1e12}] [expr {[dict get $result min_at] / 1e9}]]
    Result $result {min min_at max max_at}
} -match relative4 -result [list [LowpassDelay [expr {1.0 / (2.0 * $pi * 3e9)}] 9.975e9] 9.975e9 \
    [LowpassDelay [expr {1.0 / (2.0 * $pi * 3e9)}] 1.025e9] 1.025e9]

test group_delay-2.4 {a band-pass below its centre delays least at the lowest midpoint, most at the highest} -body {
    set data [Data [Freqs 1e9 8e9 10e6] {Bandpass 1.0 4e9 2.0}]
    Result [measure::group_delay $data 2e9 3.5e9] {min min_at max max_at}
} -match relative4 -result [list [BandpassDelay 4e9 2.0 2.005e9] 2.005e9 [BandpassDelay 4e9 2.0 3.495e9] 3.495e9]

test group_delay-2.5 {a band-pass of Q 2 delays most at 3.88 GHz, where its closed form peaks} -body {
    set freqs [Freqs 1e9 8e9 10e6]
    set result [measure::group_delay [Data $freqs {Bandpass 1.0 4e9 2.0}] 1e9 8e9]

    # Find the peak of the closed form over the same midpoints
    set peak 0.0
    foreach f_a [lrange $freqs 0 end-1] f_b [lrange $freqs 1 end] {
        set middle [expr {0.5 * ($f_a + $f_b)}]
        set delay [BandpassDelay 4e9 2.0 $middle]
        if {$delay > $peak} {
            set peak $delay
            set peak_at $middle
        }
    }
    puts [format "most %.3f ps at %.3f GHz, %.3f ps at %.3f GHz expected" \
        [expr {[dict get $result max] * 1e12}] [expr {[dict get $result max_at] / 1e9}] \
        [expr {$peak * 1e12}] [expr {$peak_at / 1e9}]]
    list [Relative 1e-4 $peak [dict get $result max]] [expr {abs([dict get $result max_at] - $peak_at) <= 10e6}]
} -result {1 1}

test group_delay-2.6 {only the midpoints inside the band count} -body {
    set rc [expr {1.0 / (2.0 * $pi * 3e9)}]
    set data [Data [Freqs 1e9 10e9 50e6] [list Lowpass $rc]]
    Result [measure::group_delay $data 2e9 5e9] {min_at max_at}
} -match relative9 -result {4.975e9 2.025e9}

test group_delay-2.7 {the ngspice shunt capacitor delays as a 25 ps low-pass} -body {
    set data [measure::touchstone [file join $cases lowpass_c.s2p]]
    Result [measure::group_delay $data 3e9 5e9] {min min_at max max_at}
} -match relative4 -result [list [LowpassDelay 25e-12 4.95e9] 4.95e9 [LowpassDelay 25e-12 3.05e9] 3.05e9]

test group_delay-2.8 {a band of one midpoint is refused} -body {
    measure::group_delay [Data {1e9 2e9 3e9} {Delay 1e-10}] 1e9 2e9
} -returnCodes error -match glob -result {*1 midpoint(s) from * Hz, at least 2 are needed}

test group_delay-2.9 {a band past the data is refused} -body {
    measure::group_delay [Data {1e9 2e9 3e9} {Delay 1e-10}] 1e9 4e9
} -returnCodes error -match glob -result {*below FMAX*}

test group_delay-2.10 {a band before the data is refused} -body {
    measure::group_delay [Data {1e9 2e9 3e9} {Delay 1e-10}] 0.5e9 3e9
} -returnCodes error -match glob -result {*above FMIN*}

test group_delay-2.11 {a reversed band is refused} -body {
    measure::group_delay [Data {1e9 2e9 3e9} {Delay 1e-10}] 3e9 1e9
} -returnCodes error -match glob -result {*is not a band}

test group_delay-2.12 {an S21 of zero is refused, it has no phase} -body {
    set data [Data {1e9 2e9 3e9} {Delay 1e-10}]
    dict set data s21 [lreplace [dict get $data s21] 1 1 {0 0}]
    measure::group_delay $data 1e9 3e9
} -returnCodes error -match glob -result {*S21 is zero at 2000000000.0 Hz*}

test group_delay-2.13 {a garbled S21 is refused} -body {
    set data [Data {1e9 2e9 3e9} {Delay 1e-10}]
    dict set data s21 [lreplace [dict get $data s21] 2 2 {nan 0}]
    measure::group_delay $data 1e9 3e9
} -returnCodes error -match glob -result {*S21 element 2 re is "nan", not a finite number}

test group_delay-2.14 {a garbled band edge is refused} -body {
    measure::group_delay [Data {1e9 2e9 3e9} {Delay 1e-10}] 1e9 3G
} -returnCodes error -match glob -result {*FMAX "3G" is not a number}

test group_delay-2.15 {data without frequencies are refused} -body {
    measure::group_delay [dict remove [Data {1e9 2e9 3e9} {Delay 1e-10}] freq] 1e9 3e9
} -returnCodes error -match glob -result {*data have no "freq"}

test group_delay-2.16 {a single point is refused} -body {
    measure::group_delay [Data {1e9} {Delay 1e-10}] 1e9 3e9
} -returnCodes error -match glob -result {*1 frequency point(s), at least 2 are needed}

cleanupTests
