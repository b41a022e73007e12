# Boost and ratio measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

proc Close {expected actual} {
    expr {abs($actual - $expected) <= 1e-9 * max(1.0, abs($expected))}
}
customMatch close Close

# Boost
test boost-1.1 {gate at -0.7 times the source gives a boost of 1.7} -body {
    measure::boost {-0.7 0} {1 0}
} -match close -result 1.7

test boost-1.2 {a gate in phase with the source gives 1 - A, not 1 + A} -body {
    measure::boost {0.7 0} {1 0}
} -match close -result 0.3

test boost-1.3 {phase of the source does not matter} -body {
    measure::boost {0 -0.35} {0 0.5}
} -match close -result 1.7

test boost-1.4 {zero source is refused} -body {
    measure::boost {0.1 0} {0 0}
} -returnCodes error -match glob -result {*source phasor is zero*}

test boost-1.5 {a real number where a phasor belongs is refused} -body {
    measure::boost {0.1} {1 0}
} -returnCodes error -match glob -result {*not one complex value*}

test boost-1.6 {NaN is refused} -body {
    measure::boost {nan 0} {1 0}
} -returnCodes error -match glob -result {*not a finite number*}

# Ratio error
test ratio-2.1 {exact ratio has no error} -body {
    dict get [measure::ratio_error {50e-6 50e-6} {50e-6 50e-6}] error
} -match close -result 0.0

test ratio-2.2 {worst element first} -body {
    set result [measure::ratio_error {48e-6 50.5e-6 50e-6} {50e-6 50e-6 50e-6}]
    format "%.6f %d" [dict get $result error] [dict get $result index]
} -result {4.000000 0}

test ratio-2.3 {worst element last} -body {
    set result [measure::ratio_error {50.5e-6 50e-6 52e-6} {50e-6 50e-6 50e-6}]
    format "%.6f %d" [dict get $result error] [dict get $result index]
} -result {4.000000 2}

test ratio-2.4 {a ratio of 2 is judged against twice the reference} -body {
    dict get [measure::ratio_error {100e-6} {50e-6} 2] error
} -match close -result 0.0

test ratio-2.5 {a current with the simulator's sign is refused} -body {
    measure::ratio_error {-50e-6} {50e-6}
} -returnCodes error -match glob -result {*positive magnitudes*}

test ratio-2.6 {unequal lengths are refused} -body {
    measure::ratio_error {50e-6 50e-6} {50e-6}
} -returnCodes error -match glob -result {*has 1 values*}

test ratio-2.7 {garbled value is refused} -body {
    measure::ratio_error {5o-6} {50e-6}
} -returnCodes error -match glob -result {*not a number*}

# Value at a frequency
test value-3.1 {a grid point reads exactly} -body {
    measure::value_at {1 2 3} {10 20 40} 2
} -match close -result 20.0

test value-3.2 {between points, linear} -body {
    measure::value_at {1 2 3} {10 20 40} 2.25
} -match close -result 25.0

test value-3.3 {the ends are inside} -body {
    list [measure::value_at {1 2 3} {10 20 40} 1] [measure::value_at {1 2 3} {10 20 40} 3]
} -result {10.0 40.0}

test value-3.4 {outside the data is refused} -body {
    measure::value_at {1 2 3} {10 20 40} 3.5
} -returnCodes error -match glob -result {*outside the data*}

test value-3.5 {a falling scale is refused} -body {
    measure::value_at {3 2 1} {10 20 40} 2
} -returnCodes error -match glob -result {*does not increase*}

test value-3.6 {a garbled value is refused} -body {
    measure::value_at {1 2 3} {10 x 40} 2
} -returnCodes error -match glob -result {*not a number*}

# Gain of the function bench's method on a known 6.02 dB pad
test attenuator-4.1 {transient gain of a matched 6.02 dB pad reads -6.02 dB} -body {
    set folder [file join $here .. build tests attenuator]
    file mkdir $folder
    set deck [file join $folder attenuator.sp]
    set waves [file join $folder waves.txt]
    set handle [open [file join $here cases attenuator_tran.sp]]
    set text [string map [list {$wavefile} waves.txt] [read $handle]]
    close $handle
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set start [pwd]
    cd $folder
    exec ngspice -b attenuator.sp >& attenuator.log
    cd $start
    set table [measure::wrdata $waves {out emf}]
    set time [dict get $table scale]
    set out [measure::amplitude $time [dict get $table out] 4e9 2e-9]
    set emf [measure::amplitude $time [dict get $table emf] 4e9 2e-9]
    format %.2f [measure::gain_db $out $emf]
} -result -6.02

cleanupTests
