# Touchstone and band figure tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure touchstone.tcl]
set cases [file join $here cases]

# Compare numbers within a tolerance, relative above 1 and absolute below
proc Near {tolerance expected actual} {
    set expected [regexp -all -inline {[^\s{}]+} $expected]
    set actual [regexp -all -inline {[^\s{}]+} $actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[string is double -strict $e] && [string is double -strict $a]} {
            if {abs($a - $e) > $tolerance * max(1.0, abs($e))} {
                return 0
            }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
foreach exponent {5 6 9} {
    customMatch near$exponent [list Near 1e-$exponent]
}

proc Case {name} {
    global cases
    return [file join $cases $name]
}

proc Db {pair} {
    lassign $pair re im
    return [expr {10.0 * log10($re * $re + $im * $im)}]
}

# Shunt 0.5 pF between 100-ohm ports, returns S11 and S21
proc Lowpass {freq} {
    set x [expr {2.0 * acos(-1.0) * $freq * 0.5e-12 * 100.0}]
    set d [expr {4.0 + $x * $x}]
    return [list [list [expr {-$x * $x / $d}] [expr {-2.0 * $x / $d}]] \
                 [list [expr {4.0 / $d}] [expr {-2.0 * $x / $d}]]]
}

# Series 1 pF between 100-ohm ports, returns S11 and S21
proc Highpass {freq} {
    set y [expr {1.0 / (2.0 * acos(-1.0) * $freq * 1e-12 * 100.0)}]
    set d [expr {4.0 + $y * $y}]
    return [list [list [expr {$y * $y / $d}] [expr {-2.0 * $y / $d}]] \
                 [list [expr {4.0 / $d}] [expr {2.0 * $y / $d}]]]
}

proc BandFigures {result} {
    set figures {}
    foreach key {s21_min_db s21_max_db s21_ripple_db s11_max_db s21_min_at s11_max_at} {
        lappend figures [dict get $result $key]
    }
    return $figures
}

# Touchstone reader

test touchstone-1.1 {ngspice series resistor gives S11 = 1/3 and S21 = 2/3} -body {
    set data [measure::touchstone [Case series_r100.s2p]]
    list [dict get $data z0] [llength [dict get $data freq]] \
        [lindex [dict get $data freq] 0] [lindex [dict get $data freq] end] \
        [lindex [dict get $data s11] 5] [lindex [dict get $data s21] 5] \
        [lindex [dict get $data s12] 5] [lindex [dict get $data s22] 5]
} -match near6 -result [list 100 11 3e9 5e9 {0.333333333 0} {0.666666667 0} {0.666666667 0} {0.333333333 0}]

test touchstone-1.2 {ngspice shunt capacitor matches its complex S11 and S21} -body {
    set data [measure::touchstone [Case lowpass_c.s2p]]
    list [lindex [dict get $data s11] 0] [lindex [dict get $data s21] 0] \
        [lindex [dict get $data s11] end] [lindex [dict get $data s21] end]
} -match near6 -result [concat [Lowpass 3e9] [Lowpass 5e9]]

test touchstone-1.3 {MA format with GHz, angles in degrees} -body {
    set data [measure::touchstone [Case ma_ghz.s2p]]
    list [dict get $data z0] [dict get $data freq] \
        [dict get $data s11] [dict get $data s21] [dict get $data s12] [dict get $data s22]
} -match near9 -result [list 50 {3.1e9 4.8e9} \
    {{-0.5 0} {0 0.5}} {{0 -0.25} {0.25 0}} \
    {{0.0883883476 0.0883883476} {0.0883883476 -0.0883883476}} {{1 0} {-0.5 0}}]

test touchstone-1.4 {DB format with MHz} -body {
    set data [measure::touchstone [Case db_mhz.s2p]]
    list [dict get $data freq] \
        [dict get $data s11] [dict get $data s21] [dict get $data s12] [dict get $data s22]
} -match near9 -result {3.1e9 {{0.5 0}} {{0 -10}} {{-0.01 0}} {{0.707106781 0.707106781}}}

test touchstone-1.5 {RI format with kHz, lower case, tabs and trailing comments} -body {
    set data [measure::touchstone [Case ri_khz.s2p]]
    list [dict get $data z0] [dict get $data freq] [lindex [dict get $data s11] 1] \
        [lindex [dict get $data s21] 1] [lindex [dict get $data s12] 1] [lindex [dict get $data s22] 1]
} -match near9 -result {75 {3.1e9 4.8e9} {0.1 -0.2} {0.3 0.4} {-0.5 0.6} {0.7 -0.8}}

test touchstone-1.6 {bare option line takes GHz, MA and 50 ohm} -body {
    set data [measure::touchstone [Case defaults.s2p]]
    list [dict get $data z0] [dict get $data freq] [dict get $data s21]
} -match near9 -result {50 1.5e9 {{0.25 0}}}

test touchstone-1.7 {missing file is refused} -body {
    measure::touchstone [Case no_such_file.s2p]
} -returnCodes error -match glob -result {*no_such_file.s2p: no such file}

test touchstone-1.8 {empty file is refused} -body {
    measure::touchstone [Case bad_empty.s2p]
} -returnCodes error -match glob -result {*bad_empty.s2p: file is empty}

test touchstone-1.9 {file without data lines is refused} -body {
    measure::touchstone [Case bad_comments.s2p]
} -returnCodes error -match glob -result {*bad_comments.s2p: no data lines}

test touchstone-1.10 {data without an option line are refused} -body {
    measure::touchstone [Case bad_no_option.s2p]
} -returnCodes error -match glob -result {*bad_no_option.s2p:3: data before the option line}

test touchstone-1.11 {unparsed line is refused} -body {
    measure::touchstone [Case bad_unparsed.s2p]
} -returnCodes error -match glob -result {*bad_unparsed.s2p:4: cannot parse*}

test touchstone-1.12 {line with 8 columns is refused} -body {
    measure::touchstone [Case bad_columns.s2p]
} -returnCodes error -match glob -result {*bad_columns.s2p:4: 8 columns*}

test touchstone-1.13 {NaN is refused} -body {
    measure::touchstone [Case bad_nan.s2p]
} -returnCodes error -match glob -result {*bad_nan.s2p:4: column 4 is "nan"*}

test touchstone-1.14 {infinity is refused} -body {
    measure::touchstone [Case bad_inf.s2p]
} -returnCodes error -match glob -result {*bad_inf.s2p:4: column 7 is "-inf"*}

test touchstone-1.15 {repeated frequency is refused} -body {
    measure::touchstone [Case bad_repeat.s2p]
} -returnCodes error -match glob -result {*bad_repeat.s2p:4: frequency * does not increase*}

test touchstone-1.16 {falling frequency is refused} -body {
    measure::touchstone [Case bad_order.s2p]
} -returnCodes error -match glob -result {*bad_order.s2p:5: frequency * does not increase*}

test touchstone-1.17 {Y parameters are refused} -body {
    measure::touchstone [Case bad_param.s2p]
} -returnCodes error -match glob -result {*bad_param.s2p:2: parameter "Y"*}

test touchstone-1.18 {second option line is refused} -body {
    measure::touchstone [Case bad_twice.s2p]
} -returnCodes error -match glob -result {*bad_twice.s2p:3: second option line*}

test touchstone-1.19 {garbled number is refused} -body {
    measure::touchstone [Case bad_number.s2p]
} -returnCodes error -match glob -result {*bad_number.s2p:4: column 4 "6.66666.7e-01" is not a number}

test touchstone-1.20 {text file is refused} -body {
    measure::touchstone [Case bad_garbage.s2p]
} -returnCodes error -match glob -result {*bad_garbage.s2p:1: data before the option line}

# Band figures

test band-2.1 {series resistor: S21 -3.52 dB flat, S11 -9.54 dB} -body {
    BandFigures [measure::band [measure::touchstone [Case series_r100.s2p]] 3.1e9 4.8e9]
} -match near5 -result [list [expr {20 * log10(2.0 / 3)}] [expr {20 * log10(2.0 / 3)}] 0 \
    [expr {20 * log10(1.0 / 3)}] 3.2e9 3.2e9]

test band-2.2 {high-pass: worst S21 and S11 on the first band point, not below it} -body {
    BandFigures [measure::band [measure::touchstone [Case highpass_c.s2p]] 3.1e9 4.8e9]
} -match near5 -result [list [Db [lindex [Highpass 3.1e9] 1]] [Db [lindex [Highpass 4.8e9] 1]] \
    [expr {[Db [lindex [Highpass 4.8e9] 1]] - [Db [lindex [Highpass 3.1e9] 1]]}] \
    [Db [lindex [Highpass 3.1e9] 0]] 3.1e9 3.1e9]

test band-2.3 {low-pass: worst S21 and S11 on the last band point, not above it} -body {
    BandFigures [measure::band [measure::touchstone [Case lowpass_c.s2p]] 3.1e9 4.8e9]
} -match near5 -result [list [Db [lindex [Lowpass 4.8e9] 1]] [Db [lindex [Lowpass 3.1e9] 1]] \
    [expr {[Db [lindex [Lowpass 3.1e9] 1]] - [Db [lindex [Lowpass 4.8e9] 1]]}] \
    [Db [lindex [Lowpass 4.8e9] 0]] 4.8e9 4.8e9]

test band-2.4 {band ends hold within a relative 1e-9} -body {
    set data [measure::touchstone [Case highpass_c.s2p]]
    list [dict get [measure::band $data [expr {3.1e9 * (1 + 5e-10)}] 4.8e9] s21_min_at] \
        [dict get [measure::band $data [expr {3.1e9 * (1 + 2e-9)}] 4.8e9] s21_min_at] \
        [dict get [measure::band $data 3.1e9 [expr {5e9 * (1 + 5e-10)}]] s21_min_at]
} -match near9 -result {3.1e9 3.2e9 3.1e9}

test band-2.5 {data that start above FMIN are refused} -body {
    measure::band [measure::touchstone [Case series_r100.s2p]] 2.9e9 4.8e9
} -returnCodes error -match glob -result {*data start at 3000000000.0 Hz, above FMIN*}

test band-2.6 {data that end below FMAX are refused} -body {
    measure::band [measure::touchstone [Case series_r100.s2p]] 3.1e9 5.1e9
} -returnCodes error -match glob -result {*data end at 5000000000.0 Hz, below FMAX*}

test band-2.7 {one point in the band is refused} -body {
    measure::band [measure::touchstone [Case lowpass_c.s2p]] 3.05e9 3.15e9
} -returnCodes error -match glob -result {*1 point(s) from*}

test band-2.8 {reversed band is refused} -body {
    measure::band [measure::touchstone [Case lowpass_c.s2p]] 4.8e9 3.1e9
} -returnCodes error -match glob -result {*is not a band}

test band-2.9 {garbled FMIN is refused} -body {
    measure::band [measure::touchstone [Case lowpass_c.s2p]] 3.1G 4.8e9
} -returnCodes error -match glob -result {*FMIN "3.1G" is not a number}

# S21 at one frequency

test s21_db_at-3.1 {S21 on a data point} -body {
    measure::s21_db_at [measure::touchstone [Case lowpass_c.s2p]] 4e9
} -match near5 -result [Db [lindex [Lowpass 4e9] 1]]

test s21_db_at-3.2 {S21 a quarter of the way between points, linear in dB} -body {
    measure::s21_db_at [measure::touchstone [Case lowpass_c.s2p]] 4.025e9
} -match near5 -result [expr {0.75 * [Db [lindex [Lowpass 4e9] 1]] + 0.25 * [Db [lindex [Lowpass 4.1e9] 1]]}]

test s21_db_at-3.3 {S21 on both ends of the data} -body {
    set data [measure::touchstone [Case lowpass_c.s2p]]
    list [measure::s21_db_at $data 3e9] [measure::s21_db_at $data 5e9]
} -match near5 -result [list [Db [lindex [Lowpass 3e9] 1]] [Db [lindex [Lowpass 5e9] 1]]]

test s21_db_at-3.4 {frequency below the data is refused} -body {
    measure::s21_db_at [measure::touchstone [Case lowpass_c.s2p]] 2.99e9
} -returnCodes error -match glob -result {*outside the data*}

test s21_db_at-3.5 {frequency above the data is refused} -body {
    measure::s21_db_at [measure::touchstone [Case lowpass_c.s2p]] 5.01e9
} -returnCodes error -match glob -result {*outside the data*}

test s21_db_at-3.6 {garbled frequency is refused} -body {
    measure::s21_db_at [measure::touchstone [Case lowpass_c.s2p]] {4 GHz}
} -returnCodes error -match glob -result {*F "4 GHz" is not a number}

test s21_db_at-3.7 {a zero S21 beside a data point does not stop its reading, but does between the points} -body {
    set data {freq {3e9 4e9} s11 {{0 0} {0 0}} s21 {{0.0 0.0} {0.5 0.0}} s12 {{0 0} {0 0}} s22 {{0 0} {0 0}} z0 50.0}
    list [format %.4f [measure::s21_db_at $data 4e9]] [catch {measure::s21_db_at $data 3.5e9} message] $message
} -result {-6.0206 1 {measure::s21_db_at: S21 is zero at 3e9 Hz, its dB value is undefined}}

cleanupTests
