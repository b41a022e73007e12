# Two-tone intermodulation tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure intermodulation.tcl]
source [file join $here .. scripts measure columns.tcl]

proc Within {tolerance expected actual} {
    expr {abs($actual - $expected) <= $tolerance}
}
customMatch db [list Within 0.1]
customMatch close [list Within 1e-6]

# Seeded uneven time grid from 0 to 55 ns, steps of 0.5 to 1.5 ps
proc Grid {} {
    global grid
    if {![info exists grid]} {
        expr {srand(4020)}
        set grid {}
        set t 0.0
        while {$t < 55.001e-9} {
            lappend grid $t
            set t [expr {$t + (0.5 + rand()) * 1e-12}]
        }
    }
    return $grid
}

# Sum of cosines, one {frequency amplitude} pair each, on the grid
proc Tones {pairs} {
    set pi [expr {acos(-1.0)}]
    set values {}
    foreach t [Grid] {
        set value 0.0
        foreach {freq amplitude} $pairs {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $freq * $t + 0.3)}]
        }
        lappend values $value
    }
    return $values
}

# y = a1 x + a3 x^3 of two tones x = A (cos w1 t + cos w2 t), A the emf of one tone
# of PIN_DBM available from 100 ohm
proc Cubic {a1 a3 pin_dbm} {
    set amplitude [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $pin_dbm / 10.0))}]
    set values {}
    foreach x [Tones [list 3.98e9 $amplitude 4.02e9 $amplitude]] {
        lappend values [expr {$a1 * $x + $a3 * $x * $x * $x}]
    }
    return $values
}

# IIP3 of the cubic, an emf of sqrt(4/3 |a1/a3|) peak from 100 ohm
proc CubicIip3 {a1 a3} {
    expr {10.0 * log10(4.0 / 3.0 * abs($a1 / $a3) / (8.0 * 100.0) / 1e-3)}
}

proc TwoTone {values {f1 3.98e9} {f2 4.02e9}} {
    measure::two_tone [Grid] $values $f1 $f2 5e-9 55e-9
}

# Known cubic
test cubic-1.1 {expansive cubic, a1 and a3 of one sign, gives its IIP3 of -20.79 dBm} -body {
    puts "IIP3 [format %.3f [CubicIip3 10.0 2000.0]] dBm expected"
    measure::iip3_dbm [TwoTone [Cubic 10.0 2000.0 -50.0]] -50.0
} -match db -result [CubicIip3 10.0 2000.0]

test cubic-1.2 {compressive cubic, a1 and a3 of opposite sign, gives the same IIP3} -body {
    measure::iip3_dbm [TwoTone [Cubic 10.0 -2000.0 -50.0]] -50.0
} -match db -result [CubicIip3 10.0 -2000.0]

test cubic-1.3 {a quarter of a3 raises IIP3 by 6.02 dB, at another input power} -body {
    measure::iip3_dbm [TwoTone [Cubic -4.0 -200.0 -45.0]] -45.0
} -match db -result [CubicIip3 -4.0 -200.0]

test cubic-1.4 {amplitudes are peak volts: a1 A plus 9/4 a3 A^3 and 3/4 a3 A^3} -body {
    set emf [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, -5.0))}]
    set tones [TwoTone [Cubic 10.0 -2000.0 -50.0]]
    set fundamental [expr {10.0 * $emf - 9.0 / 4.0 * 2000.0 * $emf ** 3}]
    set product [expr {3.0 / 4.0 * 2000.0 * $emf ** 3}]
    lmap key {f1 f2 2f1-f2 2f2-f1} expected [list $fundamental $fundamental $product $product] {
        expr {abs([dict get $tones $key] / $expected - 1.0) < 1e-3}
    }
} -result {1 1 1 1}

test cubic-1.5 {IM3 in dBc of the cubic is -2 (IIP3 - Pin)} -body {
    measure::im3_dbc [TwoTone [Cubic 10.0 -2000.0 -50.0]]
} -match db -result [expr {-2.0 * ([CubicIip3 10.0 -2000.0] + 50.0)}]

# Tone order and frequencies
test order-2.1 {F1 and F2 exchanged give the same IIP3} -body {
    set values [Cubic 10.0 -2000.0 -50.0]
    expr {[measure::iip3_dbm [TwoTone $values 4.02e9 3.98e9] -50.0] - [measure::iip3_dbm [TwoTone $values] -50.0]}
} -match close -result 0.0

test order-2.2 {a wrong F2 puts the IM3 bins where the cubic has nothing} -body {
    set wrong [measure::iip3_dbm [TwoTone [Cubic 10.0 -2000.0 -50.0] 3.98e9 4.06e9] -50.0]
    expr {$wrong - [CubicIip3 10.0 -2000.0] > 20.0}
} -result 1

test order-2.3 {products at the IM5 frequencies are not read as IM3} -body {
    measure::im3_dbc [TwoTone [Tones {3.98e9 1.0 4.02e9 1.0 3.94e9 1e-5 4.06e9 1e-5 3.90e9 1e-3 4.10e9 1e-3}]]
} -match db -result -100.0

test order-2.4 {2f1-f2 is the product below both tones when f1 is the lower} -body {
    set tones [TwoTone [Tones {3.98e9 1.0 4.02e9 1.0 3.94e9 3e-4 4.06e9 1e-4}]]
    list [expr {abs([dict get $tones 2f1-f2] / 3e-4 - 1.0) < 0.01}] [expr {abs([dict get $tones 2f2-f1] / 1e-4 - 1.0) < 0.01}]
} -result {1 1}

# Worse side and mean fundamental
test side-3.1 {lower product larger: it sets IM3 and IIP3} -body {
    set tones [TwoTone [Tones {3.98e9 0.1 4.02e9 0.1 3.94e9 2e-4 4.06e9 1e-4}]]
    list [format %.2f [measure::im3_dbc $tones]] [format %.2f [measure::iip3_dbm $tones -40.0]]
} -result {-53.98 -13.01}

test side-3.2 {upper product larger: it sets IM3 and IIP3} -body {
    set tones [TwoTone [Tones {3.98e9 0.1 4.02e9 0.1 3.94e9 1e-4 4.06e9 2e-4}]]
    list [format %.2f [measure::im3_dbc $tones]] [format %.2f [measure::iip3_dbm $tones -40.0]]
} -result {-53.98 -13.01}

test side-3.3 {unequal fundamentals count by their mean amplitude} -body {
    measure::im3_dbc {f1 0.1 f2 0.3 2f1-f2 2e-4 2f2-f1 1e-4}
} -match close -result -60.0

test side-3.4 {IIP3 from dictionary values, both orders of the products} -body {
    list [format %.6f [measure::iip3_dbm {f1 0.1 f2 0.1 2f1-f2 1e-5 2f2-f1 1e-4} -45.0]] \
        [format %.6f [measure::iip3_dbm {f1 0.1 f2 0.1 2f1-f2 1e-4 2f2-f1 1e-5} -45.0]]
} -result {-15.000000 -15.000000}

test side-3.5 {tones that are not a dict are refused} -body {
    measure::im3_dbc {f1 0.1 f2 0.1 2f1-f2}
} -returnCodes error -result {measure::im3_dbc: TONES is not a dict}

# Stage shares
# IM3 slope
test slope-6.1 {a cubic's IM3 rises 3 dB a dB} -body {
    measure::im3_slope [TwoTone [Cubic 10.0 -2000.0 -50.0]] -50.0 [TwoTone [Cubic 10.0 -2000.0 -40.0]] -40.0
} -match db -result 3.0

test slope-6.2 {the two points in the other order give the same slope} -body {
    measure::im3_slope [TwoTone [Cubic 10.0 -2000.0 -40.0]] -40.0 [TwoTone [Cubic 10.0 -2000.0 -50.0]] -50.0
} -match db -result 3.0

test slope-6.3 {a fifth-order term alone gives 5 dB a dB} -body {
    set low [lmap x [Tones [list 3.98e9 0.01 4.02e9 0.01]] {expr {10.0 * $x + 1e6 * $x ** 5}}]
    set high [lmap x [Tones [list 3.98e9 0.02 4.02e9 0.02]] {expr {10.0 * $x + 1e6 * $x ** 5}}]
    measure::im3_slope [TwoTone $low] 0.0 [TwoTone $high] [expr {20.0 * log10(2.0)}]
} -match db -result 5.0

test slope-6.4 {equal input powers are refused} -body {
    set tones [TwoTone [Cubic 10.0 -2000.0 -50.0]]
    measure::im3_slope $tones -50.0 $tones -50.0
} -returnCodes error -match glob -result {*both -50.0 dBm*}

test slope-6.5 {a garbled power is refused} -body {
    set tones [TwoTone [Cubic 10.0 -2000.0 -50.0]]
    measure::im3_slope $tones -50.0 $tones abc
} -returnCodes error -match glob -result {*PIN_B "abc" is not a number*}

test stage-4.1 {a stage fed from a clean source gets the whole IM3} -body {
    measure::stage_iip3_dbm -45.0 -60.0
} -match close -result -15.0

test stage-4.2 {a stage gets only the rise in IM3 amplitude ratio across it} -body {
    measure::stage_iip3_dbm -45.0 [expr {20.0 * log10(3e-3)}] [expr {20.0 * log10(1e-3)}]
} -match close -result [expr {-45.0 - 10.0 * log10(2e-3)}]

test stage-4.3 {the shares add as 1/P in mW to the IIP3 at the output} -body {
    set cg [measure::stage_iip3_dbm -45.0 -79.0]
    set cs [measure::stage_iip3_dbm -45.0 -67.5 -79.0]
    set follower [measure::stage_iip3_dbm -45.0 -52.8 -67.5]
    set total 0.0
    foreach share [list $cg $cs $follower] {
        set total [expr {$total + pow(10.0, -$share / 10.0)}]
    }
    set tones [dict create f1 1.0 f2 1.0 2f1-f2 0 2f2-f1 [expr {pow(10.0, -52.8 / 20.0)}]]
    expr {-10.0 * log10($total) - [measure::iip3_dbm $tones -45.0]}
} -match close -result 0.0

test stage-4.4 {IM3 that falls across a stage is refused} -body {
    measure::stage_iip3_dbm -45.0 -70.0 -60.0
} -returnCodes error -match glob -result {*does not rise*}

test stage-4.5 {a garbled figure is refused} -body {
    measure::stage_iip3_dbm -45.0 -70dB
} -returnCodes error -match glob -result {*not a number*}

# Bad input
test bad-5.1 {a window that is not a whole number of periods is refused} -body {
    measure::two_tone [Grid] [Cubic 10.0 -2000.0 -50.0] 3.98e9 4.02e9 5e-9 54.9e-9
} -returnCodes error -match glob -result {*not a whole number*}

test bad-5.2 {a NaN is refused} -body {
    set values [Cubic 10.0 -2000.0 -50.0]
    lset values 1000 nan
    TwoTone $values
} -returnCodes error -match glob -result {*not a finite number*}

test bad-5.3 {empty data are refused} -body {
    measure::two_tone {} {} 3.98e9 4.02e9 5e-9 55e-9
} -returnCodes error -match glob -result {*0 time point(s)*}

test bad-5.4 {values missing from the end are refused} -body {
    TwoTone [lrange [Cubic 10.0 -2000.0 -50.0] 0 end-1]
} -returnCodes error -match glob -result {*has * values*}

test bad-5.5 {unsorted times are refused} -body {
    set times [Grid]
    set swapped [lreplace $times 500 501 [lindex $times 501] [lindex $times 500]]
    measure::two_tone $swapped [Cubic 10.0 -2000.0 -50.0] 3.98e9 4.02e9 5e-9 55e-9
} -returnCodes error -match glob -result {*does not increase*}

test bad-5.7 {a window past the data is refused} -body {
    measure::two_tone [Grid] [Cubic 10.0 -2000.0 -50.0] 3.98e9 4.02e9 10e-9 60e-9
} -returnCodes error -match glob -result {*outside the data*}

test bad-5.8 {equal tones are refused} -body {
    TwoTone [Cubic 10.0 -2000.0 -50.0] 4e9 4e9
} -returnCodes error -match glob -result {*both*}

test bad-5.9 {an IM3 product below zero frequency is refused} -body {
    TwoTone [Cubic 10.0 -2000.0 -50.0] 1e9 4e9
} -returnCodes error -match glob -result {*not a positive frequency*}

test bad-5.10 {a result without one IM3 product is refused} -body {
    measure::iip3_dbm {f1 0.1 f2 0.1 2f1-f2 1e-4} -45.0
} -returnCodes error -match glob -result {*no "2f2-f1"*}

test bad-5.11 {no IM3 at all is refused, not read as an endless IIP3} -body {
    measure::im3_dbc {f1 0.1 f2 0.1 2f1-f2 0 2f2-f1 0.0}
} -returnCodes error -match glob -result {*both IM3 products are zero*}

test bad-5.12 {a NaN input power is refused} -body {
    measure::iip3_dbm {f1 0.1 f2 0.1 2f1-f2 1e-4 2f2-f1 1e-4} nan
} -returnCodes error -match glob -result {*not a finite number*}

# The bench's method on an ngspice cubic
test ngspice-6.1 {ngspice two tones through a cubic give its IIP3} -body {
    set folder [file join $here .. build tests linearity]
    file mkdir $folder
    set handle [open [file join $here cases linearity_cubic.sp]]
    set text [string map [list {$wavefile} waves.txt] [read $handle]]
    close $handle
    set handle [open [file join $folder cubic.sp] w]
    puts $handle $text
    close $handle
    set start [pwd]
    cd $folder
    set status [catch {exec ngspice -b cubic.sp >& cubic.log} message]
    cd $start
    if {$status} {
        error "ngspice failed: $message"
    }
    set table [measure::wrdata [file join $folder waves.txt] {out}]
    set tones [measure::two_tone [dict get $table scale] [dict get $table out] 3.98e9 4.02e9 5e-9 55e-9]
    measure::iip3_dbm $tones -50.0
} -match db -result [CubicIip3 10.0 -2000.0]

cleanupTests
