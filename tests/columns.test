# Column file tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure columns.tcl]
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
customMatch near9 [list Near 1e-9]

proc Case {name} {
    global cases
    return [file join $cases $name]
}

test wrdata-4.1 {complex and real vectors from an AC run} -body {
    set data [measure::wrdata [Case rc_ac.txt] {v(out) gain}]
    list [dict keys $data] [dict get $data scale] [lindex [dict get $data v(out)] 1] \
        [lindex [dict get $data gain] 1]
} -match near9 -result {{scale v(out) gain} {1e9 2e9 3e9 4e9 5e9} {0.940587359 -0.236395387} 0.969838832}

test wrdata-4.2 {transient run keeps every row} -body {
    set data [measure::wrdata [Case sine_tran.txt] {v(in) v(out)}]
    list [llength [dict get $data scale]] [llength [dict get $data v(in)]] \
        [llength [dict get $data v(out)]] [lindex [dict get $data scale] 0] [lindex [dict get $data v(in)] 0]
} -match near9 -result {1058 1058 1058 0 0.9}

test wrdata-4.3 {names label the vectors in order, whatever the header says} -body {
    set data [measure::wrdata [Case rc_ac.txt] {out magnitude}]
    list [dict keys $data] [lindex [dict get $data out] 0] [lindex [dict get $data magnitude] 0]
} -match near9 -result {{scale out magnitude} {0.984454124 -0.123710154} 0.992196615}

test wrdata-4.4 {missing file is refused} -body {
    measure::wrdata [Case no_such_file.txt] {v(out)}
} -returnCodes error -match glob -result {*no_such_file.txt: no such file}

test wrdata-4.5 {default layout without a header is refused} -body {
    measure::wrdata [Case rc_ac_plain.txt] {v(out) gain}
} -returnCodes error -match glob -result {*rc_ac_plain.txt:1: no header row*}

test wrdata-4.6 {layout with a scale per vector is refused} -body {
    measure::wrdata [Case rc_ac_pairs.txt] {v(out) gain}
} -returnCodes error -match glob -result {*rc_ac_pairs.txt:1: scale "frequency" repeats in the header*}

test wrdata-4.7 {more names than vectors are refused} -body {
    measure::wrdata [Case rc_ac.txt] {v(out) gain phase}
} -returnCodes error -match glob -result {*rc_ac.txt:1: header holds 2 vector(s) * for 3 name(s)*}

test wrdata-4.8 {fewer names than vectors are refused} -body {
    measure::wrdata [Case rc_ac.txt] {v(out)}
} -returnCodes error -match glob -result {*rc_ac.txt:1: header holds 2 vector(s) * for 1 name(s)*}

test wrdata-4.9 {short row is refused} -body {
    measure::wrdata [Case wr_short.txt] {v(out) gain}
} -returnCodes error -match glob -result {*wr_short.txt:3: 3 columns, the header has 4}

test wrdata-4.10 {garbled row is refused} -body {
    measure::wrdata [Case wr_garbled.txt] {v(out) gain}
} -returnCodes error -match glob -result {*wr_garbled.txt:3: column 2 "9.4O587359e-01" is not a number}

test wrdata-4.11 {NaN is refused} -body {
    measure::wrdata [Case wr_nan.txt] {v(out) gain}
} -returnCodes error -match glob -result {*wr_nan.txt:4: column 3 is "-nan"*}

test wrdata-4.12 {header without rows is refused} -body {
    measure::wrdata [Case wr_header_only.txt] {v(out) gain}
} -returnCodes error -match glob -result {*wr_header_only.txt: no data rows}

test wrdata-4.13 {blank row inside the data is refused} -body {
    measure::wrdata [Case wr_gap.txt] {v(out)}
} -returnCodes error -match glob -result {*wr_gap.txt:3: blank row inside the data}

test wrdata-4.14 {repeated name is refused} -body {
    measure::wrdata [Case rc_ac.txt] {out out}
} -returnCodes error -match glob -result {*"out" is given twice}

test bad-5.6 {a missing wave file is refused} -body {
    measure::wrdata [file join $here cases linearity_no_such_file.txt] {out}
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
