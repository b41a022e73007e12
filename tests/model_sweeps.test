# Model sweep tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model_sweeps]
source [file join $root scripts model_sweeps.tcl]

proc Within {tolerance expected actual} {
    expr {abs($actual - $expected) <= $tolerance}
}
customMatch fine [list Within 0.05]
customMatch close [list Within 0.3]
customMatch tiny [list Within 1e-9]

# Available power of one tone whose sensed input, half the emf when matched, is X volts
proc AvailableDbm {x} {
    expr {10.0 * log10(pow(2.0 * $x, 2) / (8.0 * 100.0) / 1e-3)}
}

# P1dB of a pure cubic: the gain is 1 - x^2/V^2 at a sensed amplitude x, against
# its value at a reference power, by default none
proc CubicP1db {v_ip3 {reference_dbm -Inf}} {
    set ratio [expr {pow(10.0, -1.0 / 20.0)}]
    if {$reference_dbm > -Inf} {
        set x [expr {0.5 * sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $reference_dbm / 10.0))}]
        set ratio [expr {$ratio * (1.0 - $x * $x / ($v_ip3 * $v_ip3))}]
    }
    AvailableDbm [expr {$v_ip3 * sqrt(1.0 - $ratio)}]
}

# Gain in dB of a matched pure cubic with 12 dB of small-signal gain
proc CubicGain {v_ip3 pin_dbm} {
    set x [expr {0.5 * sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $pin_dbm / 10.0))}]
    expr {12.0 + 20.0 * log10(abs(1.0 - $x * $x / ($v_ip3 * $v_ip3)))}
}

# Gain that drops by DROP dB at EDGE dBm, recording every power asked for
proc StepGain {edge drop pin_dbm} {
    lappend ::asked $pin_dbm
    expr {$pin_dbm < $edge ? 10.0 : 10.0 - $drop}
}

proc Constant {value pin_dbm} {
    return $value
}

# Compression search on known curves
test sweeps-1.1 {a cubic of V_IP3 0.1 V compresses 1 dB below its gain at -40 dBm at -22.58 dBm} -body {
    puts "P1dB [format %.3f [CubicP1db 0.1 -40.0]] dBm expected"
    set result [sweeps::p1db {CubicGain 0.1}]
    puts "P1dB [format %.3f [dict get $result p1db_dbm]] dBm after [dict get $result steps] steps"
    dict get $result p1db_dbm
} -match fine -result [CubicP1db 0.1 -40.0]

test sweeps-1.2 {three times the V_IP3 moves P1dB up by 9.54 dB} -body {
    dict get [sweeps::p1db {CubicGain 0.3}] p1db_dbm
} -match fine -result [expr {[CubicP1db 0.1] + 20.0 * log10(3.0)}]

test sweeps-1.3 {P1dB lies 9.64 dB below the cubic's IIP3} -body {
    expr {[AvailableDbm 0.3] - [dict get [sweeps::p1db {CubicGain 0.3}] p1db_dbm]}
} -match fine -result [expr {-20.0 * log10(sqrt(1.0 - pow(10.0, -1.0 / 20.0)))}]

test sweeps-1.4 {the reference is taken at -40 dBm, then the steps start at -30 dBm} -body {
    set ::asked {}
    sweeps::p1db {StepGain -25.3 2.0}
    lrange $::asked 0 2
} -result {-40.0 -30.0 -29.0}

test sweeps-1.5 {a drop inside the first step, between -40 and -30 dBm, is found} -body {
    dict get [sweeps::p1db {StepGain -35.3 2.0}] p1db_dbm
} -match fine -result -35.3

test sweeps-1.6 {a drop of 0.9 dB is not compression, one of 1.1 dB is} -body {
    list [catch {sweeps::p1db {StepGain -12.7 0.9}}] \
        [format %.1f [dict get [sweeps::p1db {StepGain -12.7 1.1}] p1db_dbm]]
} -result {1 -12.7}

test sweeps-1.7 {a gain that never compresses fails} -body {
    sweeps::p1db {Constant 15.0}
} -returnCodes error -match glob -result {*no 1 dB compression point*}

test sweeps-1.8 {a gain that rises with power fails} -body {
    sweeps::p1db {apply {{pin} {expr {10.0 + 0.1 * ($pin + 40.0)}}}}
} -returnCodes error -match glob -result {*no 1 dB compression point*}

test sweeps-1.9 {a garbled gain fails} -body {
    sweeps::p1db {Constant 12,5}
} -returnCodes error -match glob -result {*not a number*}

test sweeps-1.10 {a gain of NaN fails} -body {
    sweeps::p1db {Constant nan}
} -returnCodes error -match glob -result {*not a finite number*}

test sweeps-1.11 {an empty gain fails} -body {
    sweeps::p1db {Constant {}}
} -returnCodes error -match glob -result {*not a number*}

test sweeps-1.12 {the search stops at its step count} -body {
    set sweeps::most_steps 5
    sweeps::p1db {CubicGain 0.1}
} -cleanup {
    set sweeps::most_steps 60
} -returnCodes error -match glob -result {*within 5 gain evaluations*}

# Levels
test sweeps-2.1 {1 V peak into 100 ohm is 5 mW, 6.99 dBm} -body {
    sweeps::dbm 1.0
} -match tiny -result [expr {10.0 * log10(5.0)}]

test sweeps-2.2 {a zero amplitude has no level} -body {
    sweeps::dbm 0.0
} -returnCodes error -match glob -result {*no level*}

test sweeps-2.3 {a garbled amplitude fails} -body {
    sweeps::dbm 1.0x
} -returnCodes error -match glob -result {*not a number*}

# Table writer
test sweeps-3.1 {a two-by-two table} -body {
    sweeps::table "Two rows" {A B} {{1 2} {3 4}}
} -result ".. list-table:: Two rows\n   :header-rows: 1\n\n   * - A\n     - B\n   * - 1\n     - 2\n   * - 3\n     - 4"

test sweeps-3.2 {a short row fails} -body {
    sweeps::table "Short" {A B} {{1 2} {3}}
} -returnCodes error -match glob -result {*row 2 has 1 cells*}

test sweeps-3.3 {an empty cell fails} -body {
    sweeps::table "Empty" {A B} {{1 {}}}
} -returnCodes error -match glob -result {*empty or broken cell*}

test sweeps-3.4 {a table without rows fails} -body {
    sweeps::table "None" {A B} {}
} -returnCodes error -match glob -result {*no rows*}

# Model cards
test sweeps-4.1 {a card reads its name, cubic term and trim code} -body {
    set card [sweeps::read_card [file join $cases flat.mod]]
    list [dict get $card name] [dict get $card parameters v_ip3] [dict get $card code]
} -result {flat 0.1 3}

test sweeps-4.2 {the floor reference keeps the card but the cubic term} -body {
    set card [sweeps::read_card [file join $cases flat.mod]]
    set linear [sweeps::linear_card $card]
    list [string match "* v_ip3=1000 *" $linear] [string match "* a_0=1 *" $linear]
} -result {1 1}

foreach {number name message} {
    3 bad_no_model.mod {*no .model line*}
    4 bad_module.mod {*not initra_lna*}
    5 bad_number.mod {*not a number*}
    6 bad_unknown.mod {*not a parameter of initra_lna*}
    7 bad_missing.mod {*no "v_ip3"*}
    8 bad_twice.mod {*second .model line*}
    9 nofile.mod {*no such file*}
} {
    test sweeps-4.$number "a bad card fails: $name" -body {
        sweeps::read_card [file join $cases $name]
    } -returnCodes error -match glob -result $message
}

test sweeps-4.10 {a garbled parameter is reported with the card's file, line and key} -body {
    sweeps::read_card [file join $cases bad_number.mod]
} -returnCodes error -match glob -result {sweeps::read_card: */bad_number.mod:2: v_ip3 "0,1" is not a number}

test sweeps-4.11 {a garbled gain and a garbled amplitude are reported under their own procedures} -body {
    list [catch {sweeps::p1db {Constant 12,5}} gain] $gain [catch {sweeps::dbm 1.0x} amplitude] $amplitude
} -result {1 {sweeps::p1db: gain at -40 dBm "12,5" is not a number} 1 {sweeps::dbm: AMPLITUDE "1.0x" is not a number}}

# Document
set good [dict create corner tt failures {} card ".model m initra_lna" code 8 v_ip3 0.164 a_0 42.0 \
    iip3 [dict create 3.1e9 -9.0 3.5e9 -9.1 4.0e9 -8.87 4.4e9 -8.5 4.8e9 -8.2] \
    p1db [dict create 3.1e9 -18.6 3.5e9 -18.7 4.0e9 -18.45 4.4e9 -18.1 4.8e9 -17.8]]
set partial [dict create corner ss_hot card ".model m initra_lna" code 9 v_ip3 0.15 a_0 40.0 \
    iip3 [dict create 3.1e9 -9.5 3.5e9 -9.6 4.0e9 -9.4 4.4e9 -9.1 4.8e9 -8.9] \
    p1db [dict create 3.1e9 -19.1 3.5e9 -19.2 4.4e9 -18.7 4.8e9 -18.7] \
    failures {{P1dB at 4.0 GHz, ss_hot: no 1 dB compression point}}]
set none [dict create corner ss_cold failures {{signoff sim of the model bench failed at ss_cold}}]

test sweeps-5.1 {the document says what made it, and every failure plainly} -body {
    set text [sweeps::Document {tt ss_hot ss_cold} [dict create tt $good ss_hot $partial ss_cold $none]]
    list [string match ".. Generated by scripts/model_sweeps.tcl*" $text] \
        [regexp {\* - 4\.0\n     - -8\.87\n     - -9\.40\n     - no card} $text] \
        [regexp {\* - 4\.0\n     - -18\.45\n     - failed\n     - no card} $text] \
        [string match "*- P1dB at 4.0 GHz, ss_hot: no 1 dB compression point*" $text] \
        [string match "*- signoff sim of the model bench failed at ss_cold*" $text] \
        [string match "*No spectrum was taken at tt*" $text]
} -result {1 1 1 1 1 1}

test sweeps-5.2 {the gap between IIP3 and P1dB is read from both tables, in both orders} -body {
    set text [sweeps::Document {tt ss_hot} [dict create tt $good ss_hot $partial]]
    set other [sweeps::Document {ss_hot tt} [dict create tt $good ss_hot $partial]]
    list [regexp {IIP3 lies 9\.58 to 9\.80 dB above} $text] [regexp {IIP3 lies 9\.58 to 9\.80 dB above} $other]
} -result {1 1}

# Spectrum levels of one power: tones, IM3, IM5 and floor
proc Levels {im5_high} {
    dict create f1 -24.03 f2 -24.04 im3_low -86.3 im3_high -86.33 im5_low -193.0 im5_high $im5_high floor -187.7
}

test sweeps-5.3 {products near the floor read "floor", others two decimals} -body {
    set tt [dict replace $good spectrum [dict create -40.0 [Levels -193.5] -30.0 [Levels -183.0] -20.0 [Levels -170.0]]]
    set text [sweeps::Document {tt} [dict create tt $tt]]
    list [regexp {\* - IM3 at 3\.99 GHz\n     - -86\.30\n} $text] \
        [regexp {\* - IM5 at 4\.03 GHz\n     - floor\n     - floor\n     - -170\.00\n} $text] \
        [string match "*Both IM5 bins stay at the floor*" $text]
} -result {1 1 0}

test sweeps-5.4 {IM5 at the floor at every power is said so} -body {
    set tt [dict replace $good spectrum [dict create -40.0 [Levels -193.5] -30.0 [Levels -190.0] -20.0 [Levels -185.0]]]
    string match "*Both IM5 bins stay at the floor*" [sweeps::Document {tt} [dict create tt $tt]]
} -result 1

test sweeps-5.5 {an unknown corner fails the script before any run} -body {
    exec [info nameofexecutable] [file join $root scripts model_sweeps.tcl] nocorner
} -returnCodes error -match glob -result {*unknown corner "nocorner"*}

# Whole pages, byte for byte against the reference pages
set mixed [dict replace $good bench_iip3 -8.86 spectrum [dict create \
    -40.0 [dict replace [Levels -193.5] floor -Inf] -30.0 [Levels -183.0]]]
set clean [dict replace $good code "" spectrum [dict create \
    -40.0 [Levels -193.5] -30.0 [Levels -190.0] -20.0 [Levels -185.0]]]
set broken [dict create corner ss_cold bench_iip3 -9.12 \
    failures [list "P1dB at 3.1 GHz, ss_cold: the run\nstopped early" "card missing"]]

proc Page {name} {
    set handle [open [file join $::cases document_$name.rst] r]
    fconfigure $handle -translation lf
    set text [read $handle]
    close $handle
    return $text
}

foreach {number name corners results} [list \
    6 mixed {tt ss_hot ss_cold} [dict create tt $mixed ss_hot $partial ss_cold $none] \
    7 clean {tt} [dict create tt $clean] \
    8 broken {ss_cold ss_hot} [dict create ss_cold $broken ss_hot $partial] \
] {
    test sweeps-5.$number "the $name page matches document_$name.rst byte for byte" -body {
        set text [sweeps::Document $corners $results]
        set expected [Page $name]
        puts "$name page: [string length $text] characters, [string length $expected] expected"
        expr {$text eq $expected}
    } -result 1
}

# Compiled model through the sweep code
set osdi [file join $root build model initra_lna.osdi]
set work [file join $root build tests model_sweeps]
file delete -force $work
file mkdir $work
set handle [open [file join $work .spiceinit] w]
puts $handle "set num_threads=1\nset ngbehavior=hsa\nosdi '$osdi'"
close $handle
set env(SPICE_USERINIT_DIR) $work
set fixture::dir $work
set fixture::corner test
set flat [sweeps::read_card [file join $cases flat.mod]]

test sweeps-6.1 {the compiled model is there} -body {
    expr {[file isfile $osdi] && [file size $osdi] > 0}
} -result 1

# Transfer of the model's transconductance, (V/2) tanh(2 v / V), whose cubic term is
# -(4/3) v^3 / V^2 and which saturates at V/2
proc Transfer {v_ip3 v} {
    expr {0.5 * $v_ip3 * tanh(2.0 * $v / $v_ip3)}
}

# Fundamental gain of the transfer for a sine of amplitude X at the sensed input
proc SineGain {v_ip3 x} {
    set count 720
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set angle [expr {2.0 * acos(-1.0) * $k / $count}]
        set sum [expr {$sum + [Transfer $v_ip3 [expr {$x * sin($angle)}]] * sin($angle)}]
    }
    expr {2.0 * $sum / $count / $x}
}

# Available power where the gain is 1 dB below its value at REFERENCE_DBM
proc TransferP1db {v_ip3 reference_dbm} {
    set reference [expr {0.5 * sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $reference_dbm / 10.0))}]
    set target [expr {pow(10.0, -1.0 / 20.0) * [SineGain $v_ip3 $reference]}]
    set low $reference
    set high $v_ip3
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[SineGain $v_ip3 $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    AvailableDbm [expr {0.5 * ($low + $high)}]
}

# IM3 and IM5 in dBc of two tones of PIN_DBM through the transfer, from its
# two-dimensional Fourier series over the phases of both tones
proc TransferProducts {v_ip3 pin_dbm} {
    set x [expr {0.5 * sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $pin_dbm / 10.0))}]
    set count 64
    set step [expr {2.0 * acos(-1.0) / $count}]
    foreach name {tone im3 im5} {
        set re($name) 0.0
        set im($name) 0.0
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            set a [expr {$i * $step}]
            set b [expr {$j * $step}]
            set y [Transfer $v_ip3 [expr {$x * (cos($a) + cos($b))}]]
            foreach name {tone im3 im5} phase [list $a [expr {2.0 * $a - $b}] [expr {3.0 * $a - 2.0 * $b}]] {
                set re($name) [expr {$re($name) + $y * cos($phase)}]
                set im($name) [expr {$im($name) + $y * sin($phase)}]
            }
        }
    }
    set tone [expr {hypot($re(tone), $im(tone))}]
    list [expr {20.0 * log10(hypot($re(im3), $im(im3)) / $tone)}] \
        [expr {20.0 * log10(hypot($re(im5), $im(im5)) / $tone)}]
}

test sweeps-6.2 {the flat model with V_IP3 of 0.1 V compresses 1 dB where its tanh does, 0.7 dB above a pure cubic} -body {
    set result [sweeps::compression $flat 4.0e9]
    puts [format "P1dB %.3f dBm, %.3f dBm expected, %.3f dBm for a pure cubic" \
        [dict get $result p1db_dbm] [TransferP1db 0.1 -40.0] [CubicP1db 0.1 -40.0]]
    dict get $result p1db_dbm
} -match close -result [TransferP1db 0.1 -40.0]

test sweeps-6.3 {the flat model's IIP3 at 3.1 GHz is -13.01 dBm} -body {
    set iip3 [sweeps::iip3 $flat 3.1e9]
    puts "IIP3 [format %.3f $iip3] dBm"
    set iip3
} -match close -result [AvailableDbm 0.1]

test sweeps-6.4 {at -30 dBm the flat model's IM3 and IM5 are the tanh's, far above the floor} -body {
    set levels [sweeps::spectrum spectrum $flat -30.0]
    set floor [sweeps::floor_level [sweeps::spectrum floor [dict replace $flat line [sweeps::linear_card $flat]] -30.0]]
    lassign [TransferProducts 0.1 -30.0] im3_expected im5_expected
    set tone [dict get $levels f1]
    set result {}
    foreach key {im3_low im3_high im5_low im5_high} expected [list $im3_expected $im3_expected $im5_expected $im5_expected] {
        set measured [expr {[dict get $levels $key] - $tone}]
        puts [format "%s %.3f dBc, %.3f dBc expected" $key $measured $expected]
        lappend result [Within 0.3 $expected $measured]
    }
    puts [format "floor %.1f dBm" $floor]
    lappend result [expr {$floor < $tone - 120.0}]
} -result {1 1 1 1 1}

cleanupTests
