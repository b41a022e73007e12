# Shared measurement procedure tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure common.tcl]

proc Close {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}
customMatch close Close

# Value at an index, recording every index read
proc Read {values index} {
    lappend ::read $index
    lindex $values $index
}

# Errors reported under another namespace
test reported-0.1 {a script that passes returns its result, run in the caller's frame} -body {
    set local 2.5e3
    measure::Reported fit test {measure::Number test X $local}
} -result 2500.0

test reported-0.2 {a measure error is reported under the namespace and caller, with their error code} -body {
    list [catch {measure::Reported sweeps read_card {measure::Number read_card "card.mod:2: v_ip3" 0,1}} message options] \
        $message [dict get $options -errorcode]
} -result {1 {sweeps::read_card: card.mod:2: v_ip3 "0,1" is not a number} {SWEEPS read_card}}

test reported-0.3 {any other error is reported in full under the namespace and caller} -body {
    measure::Reported fit test {no_such_command 1}
} -returnCodes error -result {fit::test: invalid command name "no_such_command"}

# Element checks
test numbers-3.1 {decimal text reads as numbers, sign and exponent kept} -body {
    measure::Numbers test X {1 -2.5e3 .5 +010}
} -result {1.0 -2500.0 0.5 10.0}

test numbers-3.2 {a garbled element is named by its index} -body {
    measure::Numbers test X {1 2 3,5}
} -returnCodes error -result {measure::test: X element 2 "3,5" is not a number}

test complexes-3.3 {pairs read as {re im} in order, signs kept} -body {
    measure::Complexes test Y {{1 -2} {-0.5 3e-3}}
} -result {{1.0 -2.0} {-0.5 0.003}}

test complexes-3.4 {an empty list gives an empty list} -body {
    measure::Complexes test Y {}
} -result {}

test complexes-3.5 {a real number where a pair belongs is refused} -body {
    measure::Complexes test Y {{1 -2} 0.01}
} -returnCodes error -result {measure::test: Y element 1 is "0.01", not one complex value {re im}}

test complexes-3.6 {three numbers are refused} -body {
    measure::Complex test S {1 2 3}
} -returnCodes error -result {measure::test: S is "1 2 3", not one complex value {re im}}

test complexes-3.7 {text that is not a list is refused} -body {
    measure::Complex test S "\{1 2"
} -returnCodes error -result "measure::test: S is \"\{1 2\", not one complex value \{re im\}"

test complexes-3.8 {a NaN imaginary part is refused and named} -body {
    measure::Complexes test Y {{1 -2} {0.5 nan}}
} -returnCodes error -result {measure::test: Y element 1 im is "nan", not a finite number}

# Dicts
test dict-3.9 {a dict passes, an empty one too} -body {
    list [measure::Dict test DATA {freq {1e9 2e9} z0 50.0}] [measure::Dict test DATA {}]
} -result {{} {}}

test dict-3.10 {a key without its value is refused} -body {
    measure::Dict test DATA {freq {1e9 2e9} z0}
} -returnCodes error -result {measure::test: DATA is not a dict}

test dict-3.11 {text that is not a list is refused} -body {
    measure::Dict test TONES "f1 \{1.0"
} -returnCodes error -result {measure::test: TONES is not a dict}

# Rising scales
test increasing-4.1 {a rising scale passes, from negative to positive} -body {
    measure::Increasing test X {-2.0 -1.0 0.0 3.5}
} -result {}

test increasing-4.2 {a fall is named by its element and both values} -body {
    measure::Increasing test X {1.0 3.0 2.0}
} -returnCodes error -result {measure::test: X element 2 (2.0) does not increase on 3.0}

test increasing-4.3 {a repeat is refused, with the unit when one is given} -body {
    measure::Increasing test FREQS {1e9 2e9 2e9} Hz
} -returnCodes error -result {measure::test: FREQS element 2 (2e9 Hz) does not increase on 2e9 Hz}

# Extremes
test minmax-7.1 {least and greatest are found in both orders, with their indices} -body {
    list [measure::MinMax test {2.0 -4.0 7.5 1.0}] [measure::MinMax test {1.0 7.5 -4.0 2.0}]
} -result {{-4.0 1 7.5 2} {-4.0 2 7.5 1}}

test minmax-7.2 {of equal extremes the first is taken, and one value is both} -body {
    list [measure::MinMax test {3.0 1.0 3.0 1.0}] [measure::MinMax test {-2.5}]
} -result {{1.0 1 3.0 0} {-2.5 0 -2.5 0}}

test minmax-7.3 {no values, and a garbled value, are refused} -body {
    list [catch {measure::MinMax test {}} none] $none [catch {measure::MinMax test {1.0 2,0}} garbled] $garbled
} -result {1 {measure::test: no values to pick from} 1 {measure::test: value 1 "2,0" is not a number}}

test largest-6.1 {the largest is found in the middle, whichever side the smaller values lie} -body {
    list [measure::Largest test {1.0 3.0 2.0}] [measure::Largest test {2.0 3.0 1.0}]
} -result {{3.0 1} {3.0 1}}

test largest-6.2 {the largest is found first and last} -body {
    list [measure::Largest test {5.0 -1.0}] [measure::Largest test {-1.0 5.0}]
} -result {{5.0 0} {5.0 1}}

test largest-6.3 {among negative values the one nearest zero is the largest} -body {
    measure::Largest test {-3.0 -0.5 -2.0}
} -result {-0.5 1}

test largest-6.4 {of equal values the first is taken} -body {
    measure::Largest test {1.0 2.0 2.0 1.0}
} -result {2.0 1}

test largest-6.5 {no values are refused} -body {
    measure::Largest test {}
} -returnCodes error -result {measure::test: no values to pick from}

test largest-6.6 {a value that is not a number is refused, in both places} -body {
    list [catch {measure::Largest test {1.0 x}} late] $late [catch {measure::Largest test {x 1.0}} early] $early
} -result {1 {measure::test: value 1 "x" is not a number} 1 {measure::test: value 0 "x" is not a number}}

test largest-6.7 {a NaN is refused, since it compares with nothing} -body {
    measure::Largest test {1.0 NaN 2.0}
} -returnCodes error -result {measure::test: value 1 "NaN" is not a number}

# Files
set cases [file join $here cases]

test lines-5.1 {a file reads as its lines, blank and indented ones kept, CR LF ends taken as LF} -body {
    measure::Lines test [file join $cases lines.txt]
} -result {{alpha 1} {} {  beta 2} {}}

test lines-5.2 {a missing file is refused} -body {
    measure::Lines test [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {measure::test: */no_such_file.txt: no such file}

test lines-5.3 {a folder is not a file} -body {
    measure::Lines test $cases
} -returnCodes error -match glob -result {measure::test: */cases: no such file}

# Interpolation
test interpolate-1.1 {a quarter and three quarters of the way, rising then falling} -body {
    set values {10.0 20.0 -40.0}
    list [measure::Interpolate test {1e9 2e9 4e9} 1.25e9 [list lindex $values]] \
        [measure::Interpolate test {1e9 2e9 4e9} 3.5e9 [list lindex $values]]
} -match close -result {12.5 -25.0}

test interpolate-1.2 {the same points either side give the same answer in both modes} -body {
    set values {10.0 20.0 -40.0}
    list [measure::Interpolate test {1e9 2e9 4e9} 3e9 [list lindex $values] 0] \
        [measure::Interpolate test {1e9 2e9 4e9} 3e9 [list lindex $values] 1]
} -match close -result {-10.0 -10.0}

test interpolate-1.3 {on a data point, EXACT reads it alone, otherwise the point below too} -body {
    set ::read {}
    set exact [measure::Interpolate test {1e9 2e9 4e9} 2e9 {Read {10.0 20.0 -40.0}} 1]
    set exact_read $::read
    set ::read {}
    set between [measure::Interpolate test {1e9 2e9 4e9} 2e9 {Read {10.0 20.0 -40.0}} 0]
    list $exact $exact_read $between $::read
} -result {20.0 1 20.0 {1 0}}

test interpolate-1.4 {the first point in EXACT mode reads point 0 alone} -body {
    set ::read {}
    list [measure::Interpolate test {1e9 2e9} 1e9 {Read {7.0 9.0}} 1] $::read
} -result {7.0 0}

test interpolate-1.5 {F within the edge tolerance outside either end is taken at that end} -body {
    set values {10.0 20.0 -40.0}
    list [measure::Interpolate test {1e9 2e9 4e9} [expr {1e9 * (1 - 5e-10)}] [list lindex $values]] \
        [measure::Interpolate test {1e9 2e9 4e9} [expr {4e9 * (1 + 5e-10)}] [list lindex $values] 1]
} -match close -result {10.0 -40.0}

test interpolate-1.6 {F beyond the edge tolerance below the data is refused} -body {
    measure::Interpolate test {1e9 2e9 4e9} [expr {1e9 * (1 - 2e-9)}] {lindex {10.0 20.0 -40.0}}
} -returnCodes error -match glob -result {measure::test: F * Hz is outside the data, 1e9 to 4e9 Hz}

test interpolate-1.7 {F beyond the edge tolerance above the data is refused} -body {
    measure::Interpolate test {1e9 2e9 4e9} 4.1e9 {lindex {10.0 20.0 -40.0}} 1
} -returnCodes error -match glob -result {*F 4.1e9 Hz is outside the data*}

test interpolate-1.8 {no points are refused} -body {
    measure::Interpolate test {} 1e9 {lindex {}} 1
} -returnCodes error -result {measure::test: 0 frequency point(s), at least 1 are needed}

test interpolate-1.9 {one point is too few to interpolate from} -body {
    measure::Interpolate test {1e9} 1e9 {lindex {5.0}}
} -returnCodes error -result {measure::test: 1 frequency point(s), at least 2 are needed}

test interpolate-1.10 {a zero S21 below F fails between the points, but not on the point above in EXACT mode} -body {
    set s21 [list S21Db test {1e9 2e9} {{0.0 0.0} {0.5 0.0}}]
    list [catch {measure::Interpolate test {1e9 2e9} 1.5e9 $s21 1} message] $message \
        [format %.4f [measure::Interpolate test {1e9 2e9} 2e9 $s21 1]]
} -result {1 {measure::test: S21 is zero at 1e9 Hz, its dB value is undefined} -6.0206}

# S21 in dB at a point
test s21db-2.1 {|S21| of 0.5 is -6.02 dB, of 2 is +6.02 dB} -body {
    list [measure::S21Db test {1e9 2e9} {{0.3 -0.4} {0.0 2.0}} 0] \
        [measure::S21Db test {1e9 2e9} {{0.3 -0.4} {0.0 2.0}} 1]
} -match close -result [list [expr {20.0 * log10(0.5)}] [expr {20.0 * log10(2.0)}]]

test s21db-2.2 {a zero S21 has no dB value} -body {
    measure::S21Db test {1e9 2e9} {{0.3 -0.4} {0.0 0.0}} 1
} -returnCodes error -result {measure::test: S21 is zero at 2e9 Hz, its dB value is undefined}

cleanupTests
