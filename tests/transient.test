# Transient waveform tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure transient.tcl]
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
foreach exponent {3 4 6 9 15} {
    customMatch near$exponent [list Near 1e-$exponent]
}
customMatch percent [list Near 0.01]

proc Case {name} {
    global cases
    return [file join $cases $name]
}

# Transient amplitude

# Sine with offset and second harmonic on a seeded uneven grid, 12.3 periods of 4 GHz
proc UnevenSine {amplitude {step_amplitude {}}} {
    expr {srand(20240611)}
    set omega [expr {2.0 * acos(-1.0) * 4e9}]
    set times {}
    set values {}
    set t 0.0
    while {$t < 3.075e-9} {
        set a $amplitude
        if {$step_amplitude ne {} && $t >= 1.25e-9} {
            set a $step_amplitude
        }
        lappend times $t
        lappend values [expr {0.8 + $a * sin($omega * $t + 0.7) + 0.1 * sin(2 * $omega * $t)}]
        set t [expr {$t + (0.5 + 4.0 * rand()) * 1e-12}]
    }
    return [list $times $values]
}

test amplitude-5.1 {sine of 0.37 on an uneven grid} -body {
    lassign [UnevenSine 0.37] times values
    measure::amplitude $times $values 4e9 0.5e-9
} -match near3 -result 0.37

test amplitude-5.2 {only the waveform after TSTART counts} -body {
    lassign [UnevenSine 1.0 0.5] times values
    measure::amplitude $times $values 4e9 1.25e-9
} -match near3 -result 0.5

test amplitude-5.3 {ngspice source and RC output on its own uneven grid} -body {
    set data [measure::wrdata [Case sine_tran.txt] {v(in) v(out)}]
    set times [dict get $data scale]
    list [measure::amplitude $times [dict get $data v(in)] 4e9 1e-9] \
        [measure::amplitude $times [dict get $data v(out)] 4e9 1e-9]
} -match near3 -result [list 0.25 [expr {0.25 / hypot(1.0, 2.0 * acos(-1.0) * 4e9 * 100 * 0.2e-12)}]]

test amplitude-5.4 {exactly 4 periods are accepted} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        lappend times [expr {$k * 1e-12}]
        lappend values [expr {0.2 * cos(2.0 * acos(-1.0) * 4e9 * $k * 1e-12)}]
    }
    measure::amplitude $times $values 4e9 0
} -match near4 -result 0.2

test amplitude-5.5 {fewer than 4 periods are refused} -body {
    measure::amplitude $times $values 4e9 1e-12
} -returnCodes error -match glob -result {*3 whole period(s)*}

test amplitude-5.6 {times that do not increase are refused} -body {
    measure::amplitude {0 1e-10 1e-10 2e-9} {0 1 0 1} 4e9 0
} -returnCodes error -match glob -result {*TIMES element 2 (1e-10) does not increase*}

test amplitude-5.7 {lists of unequal length are refused} -body {
    measure::amplitude {0 1e-9 2e-9} {0 1} 4e9 0
} -returnCodes error -match glob -result {*VALUES has 2 values, TIMES has 3}

test amplitude-5.8 {garbled value is refused} -body {
    measure::amplitude {0 1e-9 2e-9} {0 x 1} 4e9 0
} -returnCodes error -match glob -result {*VALUES element 1 "x" is not a number}

test amplitude-5.9 {TSTART past the data is refused} -body {
    measure::amplitude {0 1e-9 2e-9} {0 1 0} 4e9 3e-9
} -returnCodes error -match glob -result {*TSTART * s is outside the data*}

# Gain

test gain_db-6.1 {differential peak over emf, with the factor of 2} -body {
    list [measure::gain_db 1.0 0.2] [measure::gain_db 0.25 1.0]
} -match near9 -result {20 -6.0205999133}

test gain_db-6.2 {zero output is refused} -body {
    measure::gain_db 0 0.2
} -returnCodes error -match glob -result {*VOUT is 0, must be positive}

test gain_db-6.3 {negative emf is refused} -body {
    measure::gain_db 1.0 -0.2
} -returnCodes error -match glob -result {*VEMF is -0.2, must be positive}

test gain_db-6.4 {garbled amplitude is refused} -body {
    measure::gain_db 1.0e 0.2
} -returnCodes error -match glob -result {*VOUT "1.0e" is not a number}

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

# Sine of 4 GHz whose amplitude is the command AMPLITUDE of the time, sampled every
# STEP seconds up to STOP, on a seeded uneven grid when UNEVEN is set
proc Sine {amplitude step stop {uneven 0}} {
    expr {srand(20251107)}
    set omega [expr {2.0 * acos(-1.0) * 4e9}]
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t < $stop + 0.5 * $step} {
        lappend times $t
        lappend values [expr {[{*}$amplitude $t] * sin($omega * $t + 0.3)}]
        incr k
        if {$uneven} {
            set t [expr {$t + (0.25 + 1.5 * rand()) * $step}]
        } else {
            set t [expr {$k * $step}]
        }
    }
    return [list $times $values]
}

# Amplitudes of 0.2 V with a 1 ns time constant after an edge at 2 ns
set edge 2e-9
set tau 1e-9
proc Rising {t} {
    expr {$t < $::edge ? 0.0 : 0.2 * (1.0 - exp(-($t - $::edge) / $::tau))}
}
proc Falling {t} {
    expr {$t < $::edge ? 0.2 : 0.2 * (1.0 + exp(-($t - $::edge) / $::tau))}
}
proc Growing {t} {
    expr {0.1 * exp($t / 4e-9)}
}
proc Step {t} {
    expr {$t < 1e-9 ? 0.1 : 0.3}
}

# Mean of Rising over A to B, for a window after the edge
proc RisingMean {a b} {
    set a [expr {$a - $::edge}]
    set b [expr {$b - $::edge}]
    expr {0.2 * (1.0 - $::tau / ($b - $a) * (exp(-$a / $::tau) - exp(-$b / $::tau)))}
}

# Settling within BAND_DB of a decay k exp(-t/tau) around the reference
proc SettlingTime {band_db k} {
    if {$k < 0} {
        return [expr {$::tau * log(-$k / (1.0 - pow(10.0, -$band_db / 20.0)))}]
    }
    expr {$::tau * log($k / (pow(10.0, $band_db / 20.0) - 1.0))}
}

# Envelope

test envelope-1.1 {a steady sine reads its amplitude in every window} -body {
    lassign [Sine {apply {t {expr {0.37}}}} 2e-12 3e-9] times values
    dict get [measure::envelope $times $values 4e9 1 0 3e-9] amplitude
} -match near3 -result [lrepeat 12 0.37]

test envelope-1.2 {windows of two periods from 0.1 ns, as many as fit before 2 ns} -body {
    lassign [Sine {apply {t {expr {0.37}}}} 2e-12 3e-9] times values
    dict get [measure::envelope $times $values 4e9 2 0.1e-9 2e-9] time
} -match near15 -result {0.35e-9 0.85e-9 1.35e-9}

test envelope-1.3 {an amplitude step at a window boundary reads each level in its own windows} -body {
    lassign [Sine Step 2e-12 2e-9 1] times values
    dict get [measure::envelope $times $values 4e9 1 0 2e-9] amplitude
} -match near3 -result {0.1 0.1 0.1 0.1 0.3 0.3 0.3 0.3}

test envelope-1.4 {a rising amplitude reads the mean of each window} -body {
    lassign [Sine Rising 2e-12 6e-9] times values
    set envelope [measure::envelope $times $values 4e9 2 2e-9 6e-9]
    set expected {}
    foreach centre [dict get $envelope time] {
        lappend expected [RisingMean [expr {$centre - 0.25e-9}] [expr {$centre + 0.25e-9}]]
    }
    puts "amplitudes [lmap value [dict get $envelope amplitude] {format %.4f $value}]"
    Near 2e-3 $expected [dict get $envelope amplitude]
} -result 1

test envelope-1.5 {an ngspice source on its own uneven grid reads 0.25 V} -body {
    set data [measure::wrdata [file join $cases sine_tran.txt] {v(in) v(out)}]
    set envelope [measure::envelope [dict get $data scale] [dict get $data v(in)] 4e9 1 0 3e-9]
    list [llength [dict get $envelope time]] [tcl::mathfunc::min {*}[dict get $envelope amplitude]] \
        [tcl::mathfunc::max {*}[dict get $envelope amplitude]]
} -match near3 -result {12 0.25 0.25}

test envelope-1.6 {a window longer than START to STOP is refused} -body {
    lassign [Sine {apply {t {expr {0.37}}}} 2e-12 3e-9] times values
    measure::envelope $times $values 4e9 4 0 0.9e-9
} -returnCodes error -match glob -result {*no window of 4 period(s)*}

test envelope-1.7 {a window past the data is refused} -body {
    lassign [Sine {apply {t {expr {0.37}}}} 2e-12 3e-9] times values
    measure::envelope $times $values 4e9 1 1e-9 4e-9
} -returnCodes error -match glob -result {*outside the data*}

test envelope-1.8 {STOP before START is refused} -body {
    lassign [Sine {apply {t {expr {0.37}}}} 2e-12 3e-9] times values
    measure::envelope $times $values 4e9 1 2e-9 1e-9
} -returnCodes error -match glob -result {*is not before STOP*}

test envelope-1.9 {a part of a period is refused} -body {
    measure::envelope {0 1e-9 2e-9} {0 1 0} 4e9 1.5 0 2e-9
} -returnCodes error -match glob -result {*CYCLES "1.5" is not a whole number*}

test envelope-1.10 {no periods are refused} -body {
    measure::envelope {0 1e-9 2e-9} {0 1 0} 4e9 0 0 2e-9
} -returnCodes error -match glob -result {*CYCLES "0" is not a whole number*}

test envelope-1.11 {a garbled value is refused} -body {
    measure::envelope {0 1e-9 2e-9} {0 1,5 0} 4e9 1 0 2e-9
} -returnCodes error -match glob -result {*VALUES element 1 "1,5" is not a number}

test envelope-1.12 {lists of unequal length are refused} -body {
    measure::envelope {0 1e-9 2e-9} {0 1} 4e9 1 0 2e-9
} -returnCodes error -match glob -result {*VALUES has 2 values, TIMES has 3}

test envelope-1.13 {times that do not rise are refused} -body {
    measure::envelope {0 1e-9 1e-9 2e-9} {0 1 0 1} 4e9 1 0 2e-9
} -returnCodes error -match glob -result {*TIMES element 2 (1e-9) does not increase*}

test envelope-1.14 {a frequency of zero is refused} -body {
    measure::envelope {0 1e-9 2e-9} {0 1 0} 0 1 0 2e-9
} -returnCodes error -match glob -result {*FREQ is 0, must be positive}

# Settling of synthetic envelopes, windows of 1 s centred on the half seconds

test settling-2.1 {the last window outside the band ends the settling, above the band then below} -body {
    measure::settling {0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5} {0 0.5 1.2 1.0 0.8 1.0 1.05 0.95} 1.0 1 1.0
} -match near9 -result {time 4.0 settled 1 length 7.0}

test settling-2.2 {the same, below the band then above} -body {
    measure::settling {0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5} {0 0.5 0.8 1.0 1.2 1.0 1.05 0.95} 1.0 1 1.0
} -match near9 -result {time 4.0 settled 1 length 7.0}

test settling-2.3 {a window inside the band between two outside does not end the settling} -body {
    measure::settling {0.5 1.5 2.5 3.5 4.5 5.5} {1.0 0.5 1.0 0.5 1.0 1.0} 1.0 1 1.0
} -match near9 -result {time 3.0 settled 1 length 5.0}

test settling-2.4 {a window that starts before the edge does not count} -body {
    measure::settling {0.5 1.5 2.5 3.5 4.5} {1.0 0.5 1.0 1.0 1.0} 1.0 1 1.2
} -match near9 -result {time 0.0 settled 1 length 3.8}

test settling-2.5 {a window that starts on the edge counts} -body {
    measure::settling {0.5 1.5 2.5 3.5 4.5} {1.0 0.5 1.0 1.0 1.0} 1.0 1 1.0
} -match near9 -result {time 1.0 settled 1 length 4.0}

test settling-2.6 {an envelope inside the band throughout settles at once} -body {
    measure::settling {0.5 1.5 2.5 3.5} {1.1 0.9 1.0 1.12} 1.0 1 0
} -match near9 -result {time 0.0 settled 1 length 4.0}

test settling-2.7 {an envelope still outside at its end has not settled, and reports its length} -body {
    measure::settling {0.5 1.5 2.5 3.5 4.5} {1.0 1.0 1.0 1.0 0.5} 1.0 1 0.5
} -match near9 -result {time 4.5 settled 0 length 4.5}

test settling-2.8 {the band is in dB about the reference, not a fraction of it} -body {
    list [dict get [measure::settling {0.5 1.5 2.5} {1.3 1.4 1.0} 1.0 3 0] time] \
        [dict get [measure::settling {0.5 1.5 2.5} {1.3 1.42 1.0} 1.0 3 0] time]
} -match near9 -result {0.0 2.0}

test settling-2.9 {a reference of zero is refused} -body {
    measure::settling {0.5 1.5 2.5} {1.0 1.0 1.0} 0 1 0
} -returnCodes error -match glob -result {*REFERENCE is 0, must be positive}

test settling-2.10 {a band of zero is refused} -body {
    measure::settling {0.5 1.5 2.5} {1.0 1.0 1.0} 1.0 0 0
} -returnCodes error -match glob -result {*BAND_DB is 0, must be positive}

test settling-2.11 {one window after the edge is refused} -body {
    measure::settling {0.5 1.5 2.5} {1.0 1.0 1.0} 1.0 1 1.5
} -returnCodes error -match glob -result {*1 window(s) start after EDGE*}

test settling-2.12 {an edge after the data is refused} -body {
    measure::settling {0.5 1.5 2.5} {1.0 1.0 1.0} 1.0 1 3.5
} -returnCodes error -match glob -result {*EDGE 3.5 s is outside the data*}

test settling-2.13 {an edge before the data is refused} -body {
    measure::settling {0.5 1.5 2.5} {1.0 1.0 1.0} 1.0 1 -1.0
} -returnCodes error -match glob -result {*EDGE -1.0 s is outside the data*}

test settling-2.14 {unevenly spaced windows are refused} -body {
    measure::settling {0.5 1.5 3.5} {1.0 1.0 1.0} 1.0 1 0
} -returnCodes error -match glob -result {*are not * s apart*}

test settling-2.15 {a garbled amplitude is refused} -body {
    measure::settling {0.5 1.5 2.5} {1.0 one 1.0} 1.0 1 0
} -returnCodes error -match glob -result {*AMPLITUDES element 1 "one" is not a number}

test settling-2.16 {a negative amplitude is refused} -body {
    measure::settling {0.5 1.5 2.5} {1.0 -1.0 1.0} 1.0 1 0
} -returnCodes error -match glob -result {*amplitude -1.0 at 1.5 s is negative}

test settling-2.17 {lists of unequal length are refused} -body {
    measure::settling {0.5 1.5 2.5} {1.0 1.0} 1.0 1 0
} -returnCodes error -match glob -result {*AMPLITUDES has 2 values, TIMES has 3}

test settling-2.18 {times that do not rise are refused} -body {
    measure::settling {0.5 1.5 1.5} {1.0 1.0 1.0} 1.0 1 0
} -returnCodes error -match glob -result {*does not increase*}

test settling-2.19 {no envelope is refused} -body {
    measure::settling {} {} 1.0 1 0
} -returnCodes error -match glob -result {*0 window(s), at least 2 are needed}

# Settling of sines through the envelope, windows of one period (0.25 ns)

test settling-3.1 {a rising amplitude settles within 1 dB after 2.219 tau, to within one window} -body {
    lassign [Sine Rising 2e-12 12e-9 1] times values
    set envelope [measure::envelope $times $values 4e9 1 0 12e-9]
    set result [measure::settling [dict get $envelope time] [dict get $envelope amplitude] 0.2 1 $edge]
    set expected [SettlingTime 1 -1.0]
    puts [format "settled after %.3f ns, %.3f ns expected" [expr {[dict get $result time] * 1e9}] [expr {$expected * 1e9}]]
    list [expr {abs([dict get $result time] - $expected) <= 0.25e-9}] [dict get $result settled]
} -result {1 1}

test settling-3.2 {a falling amplitude settles within 1 dB after 2.104 tau, to within one window} -body {
    lassign [Sine Falling 2e-12 12e-9 1] times values
    set envelope [measure::envelope $times $values 4e9 1 0 12e-9]
    set result [measure::settling [dict get $envelope time] [dict get $envelope amplitude] 0.2 1 $edge]
    set expected [SettlingTime 1 1.0]
    puts [format "settled after %.3f ns, %.3f ns expected" [expr {[dict get $result time] * 1e9}] [expr {$expected * 1e9}]]
    list [expr {abs([dict get $result time] - $expected) <= 0.25e-9}] [dict get $result settled]
} -result {1 1}

test settling-3.3 {a tighter band of 0.1 dB takes 4.47 tau} -body {
    lassign [Sine Rising 2e-12 12e-9] times values
    set envelope [measure::envelope $times $values 4e9 1 0 12e-9]
    set result [measure::settling [dict get $envelope time] [dict get $envelope amplitude] 0.2 0.1 $edge]
    set expected [SettlingTime 0.1 -1.0]
    puts [format "settled after %.3f ns, %.3f ns expected" [expr {[dict get $result time] * 1e9}] [expr {$expected * 1e9}]]
    expr {abs([dict get $result time] - $expected) <= 0.25e-9}
} -result 1

test settling-3.4 {a growing amplitude never settles and reports the 10 ns after the edge} -body {
    lassign [Sine Growing 2e-12 12e-9] times values
    set envelope [measure::envelope $times $values 4e9 1 0 12e-9]
    measure::settling [dict get $envelope time] [dict get $envelope amplitude] 0.2 1 $edge
} -match near15 -result {time 10e-9 settled 0 length 10e-9}

# Window mean

test window_mean-4.1 {a window across three segments, interpolated at both ends} -body {
    measure::window_mean {0 1 2 4} {0 2 2 6} 0.5 3
} -match near9 -result 2.3

test window_mean-4.2 {a window inside one segment} -body {
    measure::window_mean {0 1 2 4} {0 2 2 6} 2.5 3.5
} -match near9 -result 4.0

test window_mean-4.3 {the whole data} -body {
    measure::window_mean {0 1 2 4} {0 2 2 6} 0 4
} -match near9 -result 2.75

test window_mean-4.4 {a whole number of periods of a sine with an offset reads the offset} -body {
    lassign [Sine {apply {t {expr {0.37}}}} 1e-12 3e-9 1] times values
    set values [lmap value $values {expr {$value + 0.9}}]
    measure::window_mean $times $values 0.5e-9 2.5e-9
} -match near6 -result 0.9

test window_mean-4.5 {a reversed window is refused} -body {
    measure::window_mean {0 1 2 4} {0 2 2 6} 3 1
} -returnCodes error -match glob -result {*T0 3.0 s is not before T1 1.0 s}

test window_mean-4.6 {an empty window is refused} -body {
    measure::window_mean {0 1 2 4} {0 2 2 6} 2 2
} -returnCodes error -match glob -result {*T0 2.0 s is not before T1 2.0 s}

test window_mean-4.7 {a window past the data is refused} -body {
    measure::window_mean {0 1 2 4} {0 2 2 6} 1 5
} -returnCodes error -match glob -result {*outside the data*}

test window_mean-4.8 {a window before the data is refused} -body {
    measure::window_mean {0 1 2 4} {0 2 2 6} -1 2
} -returnCodes error -match glob -result {*outside the data*}

test window_mean-4.9 {a garbled time is refused} -body {
    measure::window_mean {0 1 2n 4} {0 2 2 6} 0 4
} -returnCodes error -match glob -result {*TIMES element 2 "2n" is not a number}

test window_mean-4.10 {lists of unequal length are refused} -body {
    measure::window_mean {0 1 2 4} {0 2 2} 0 4
} -returnCodes error -match glob -result {*VALUES has 3 values, TIMES has 4}

test window_mean-4.11 {times that do not rise are refused} -body {
    measure::window_mean {0 2 1 4} {0 2 2 6} 0 4
} -returnCodes error -match glob -result {*does not increase*}

test window_mean-4.12 {a single point is refused} -body {
    measure::window_mean {0} {1} 0 1
} -returnCodes error -match glob -result {*1 time point(s)*}

# Window peak

# Level of 1 V from 0 to 20 ns with a pulse of HEIGHT from START for 1 ns, on 0.1 ns steps
proc Pulses {args} {
    set times {}
    set values {}
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set level 1.0
        foreach {height start} $args {
            if {$t >= $start - 1e-15 && $t <= $start + 1e-9 + 1e-15} {
                set level $height
            }
        }
        lappend times $t
        lappend values $level
    }
    return [list $times $values]
}

test window_peak-5.1 {a pulse that fills one window reads its height} -body {
    lassign [Pulses 3.0 10e-9] times values
    measure::window_peak $times $values 1e-9 0 20e-9
} -match near6 -result 3.0

# The pulse rises over the 0.1 ns before 10.5 ns, which adds 0.1 to the half's mean of 2.0
test window_peak-5.2 {a pulse split across two windows reads the mean of its half} -body {
    lassign [Pulses 3.0 10.5e-9] times values
    measure::window_peak $times $values 1e-9 0 20e-9
} -match near6 -result 2.1

test window_peak-5.3 {the higher of two pulses, higher first} -body {
    lassign [Pulses 3.0 4e-9 2.0 12e-9] times values
    measure::window_peak $times $values 1e-9 0 20e-9
} -match near6 -result 3.0

test window_peak-5.4 {the higher of two pulses, higher second} -body {
    lassign [Pulses 2.0 4e-9 3.0 12e-9] times values
    measure::window_peak $times $values 1e-9 0 20e-9
} -match near6 -result 3.0

test window_peak-5.5 {a dip reads the level, never a value below it} -body {
    lassign [Pulses -1.0 8e-9] times values
    measure::window_peak $times $values 1e-9 0 20e-9
} -match near6 -result 1.0

test window_peak-5.6 {a ripple of whole periods averages out, its crest is not the peak} -body {
    lassign [Sine {apply {t {expr {0.5}}}} 5e-12 20e-9] times ripple
    set values [lmap value $ripple {expr {1.0 + $value}}]
    measure::window_peak $times $values 1e-9 0 20e-9
} -match near3 -result 1.0

test window_peak-5.7 {only windows from START count} -body {
    lassign [Pulses 3.0 4e-9 2.0 12e-9] times values
    measure::window_peak $times $values 1e-9 10e-9 20e-9
} -match near6 -result 2.0

test window_peak-5.8 {a non-positive width is refused} -body {
    lassign [Pulses 3.0 4e-9] times values
    measure::window_peak $times $values 0 0 20e-9
} -returnCodes error -match glob -result {*WIDTH*}

test window_peak-5.9 {a window outside the data is refused} -body {
    lassign [Pulses 3.0 4e-9] times values
    measure::window_peak $times $values 1e-9 0 30e-9
} -returnCodes error -match glob -result {*outside the data*}

test window_peak-5.10 {no whole window is refused} -body {
    lassign [Pulses 3.0 4e-9] times values
    measure::window_peak $times $values 5e-9 0 4e-9
} -returnCodes error -match glob -result {*no whole window*}

test window_peak-5.11 {a garbled value is refused} -body {
    measure::window_peak {0 1e-9 2e-9} {1 x 1} 1e-9 0 2e-9
} -returnCodes error -result {*} -match glob

# Mean power

# Linear supply current and pin voltage, with spikes outside the window
set power_times {0 1.0e-9 2.0e-9 2.6e-9 3.3e-9 4.1e-9 5.5e-9 6.0e-9 7.0e-9 7.6e-9 8.5e-9 10.0e-9}
set power_ivdd {}
set power_vpin {}
foreach t $power_times {
    lappend power_ivdd [expr {2e6 * $t}]
    lappend power_vpin [expr {0.5 + 2e7 * $t}]
}
lset power_ivdd 1 1.0
lset power_ivdd 10 1.0

test mean_power-10.1 {constant currents on an uneven grid} -body {
    set count [llength $power_times]
    measure::mean_power $power_times [lrepeat $count 10e-3] 1.8 [lrepeat $count 100e-6] 0.7 0.5e-9 4.1e-9
} -match near9 -result 18.07

test mean_power-10.2 {linear waveforms between grid points, spikes outside} -body {
    set count [llength $power_times]
    measure::mean_power $power_times $power_ivdd 1.8 [lrepeat $count 100e-6] $power_vpin 2.5e-9 7.3e-9
} -match near9 -result 17.6998

test mean_power-10.3 {window over the whole data} -body {
    set count [llength $power_times]
    measure::mean_power $power_times [lrepeat $count 5e-3] 1.8 [lrepeat $count 0] 0.7 0 10e-9
} -match near9 -result 9

test mean_power-10.4 {T0 after T1 is refused} -body {
    measure::mean_power $power_times $power_ivdd 1.8 0 0.7 5e-9 4e-9
} -returnCodes error -match glob -result {*T0 * s is not before T1 * s}

test mean_power-10.5 {window past the data is refused} -body {
    measure::mean_power $power_times $power_ivdd 1.8 0 0.7 5e-9 11e-9
} -returnCodes error -match glob -result {*window * s is outside the data*}

test mean_power-10.6 {supply current with the simulator's sign is refused} -body {
    set negative {}
    foreach current $power_ivdd {
        lappend negative [expr {-$current}]
    }
    measure::mean_power $power_times $negative 1.8 0 0.7 2.5e-9 7.3e-9
} -returnCodes error -match glob -result {*mean VDD*IVDD * is negative*}

test mean_power-10.7 {pin current with the simulator's sign is refused} -body {
    measure::mean_power $power_times $power_ivdd 1.8 -100e-6 0.7 2.5e-9 7.3e-9
} -returnCodes error -match glob -result {*mean VPIN*IPIN * is negative*}

test mean_power-10.8 {current list of the wrong length is refused} -body {
    measure::mean_power $power_times [lrange $power_ivdd 1 end] 1.8 0 0.7 2.5e-9 7.3e-9
} -returnCodes error -match glob -result {*IVDD has 11 values, TIMES has 12}

test mean_power-10.9 {garbled time is refused} -body {
    measure::mean_power [lreplace $power_times 4 4 3.3n] $power_ivdd 1.8 0 0.7 2.5e-9 7.3e-9
} -returnCodes error -match glob -result {*TIMES element 4 "3.3n" is not a number}

# Step response

# Sample a step response from 0 to 200 ns, step at 50 ns, 0.1 ns apart
proc Wave {body} {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

# First order, tau 5 ns, 0.4 V to 0.5 V: no overshoot, 2% after tau ln 50
proc FirstOrder {from to} {
    return [Wave [string map [list FROM $from TO $to] {
        expr {$t < 50e-9 ? FROM : TO + (FROM - TO) * exp(-($t - 50e-9) / 5e-9)}
    }]]
}

# Second order, zeta 0.5, wn 1 rad/ns: overshoot exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3%
proc SecondOrder {from to} {
    return [Wave [string map [list FROM $from TO $to] {
        expr {$t < 50e-9 ? FROM : TO + (FROM - TO) * exp(-0.5e9 * ($t - 50e-9))
            * (cos(0.8660254e9 * ($t - 50e-9)) + 0.5 / 0.8660254 * sin(0.8660254e9 * ($t - 50e-9)))}
    }]]
}

test step-1.1 {a first-order rise has no overshoot} -body {
    lassign [FirstOrder 0.4 0.5] times values
    expr {[dict get [measure::step_response $times $values 50e-9 10e-9] overshoot_pct] < 1e-6}
} -result 1

test step-1.2 {a first-order rise settles to 2% after tau ln 50} -body {
    lassign [FirstOrder 0.4 0.5] times values
    dict get [measure::step_response $times $values 50e-9 10e-9] settling
} -match percent -result [expr {5e-9 * log(50.0)}]

test step-1.3 {a first-order fall settles the same} -body {
    lassign [FirstOrder 0.5 0.4] times values
    dict get [measure::step_response $times $values 50e-9 10e-9] settling
} -match percent -result [expr {5e-9 * log(50.0)}]

test step-1.4 {the step keeps its sign} -body {
    lassign [FirstOrder 0.5 0.4] times values
    dict get [measure::step_response $times $values 50e-9 10e-9] step
} -match percent -result -0.1

test step-2.1 {a second-order rise at zeta 0.5 overshoots 16.3%} -body {
    lassign [SecondOrder 0.4 0.5] times values
    dict get [measure::step_response $times $values 50e-9 10e-9] overshoot_pct
} -match percent -result [expr {100.0 * exp(-acos(-1.0) * 0.5 / sqrt(0.75))}]

test step-2.2 {a second-order fall overshoots below, by the same share} -body {
    lassign [SecondOrder 0.5 0.4] times values
    dict get [measure::step_response $times $values 50e-9 10e-9] overshoot_pct
} -match percent -result [expr {100.0 * exp(-acos(-1.0) * 0.5 / sqrt(0.75))}]

test step-2.3 {a ringing response settles later than its first crossing} -body {
    lassign [SecondOrder 0.4 0.5] times values
    set settling [dict get [measure::step_response $times $values 50e-9 10e-9] settling]
    expr {$settling > 6e-9 && $settling < 9e-9}
} -result 1

test step-3.1 {a response still moving at the end fails} -body {
    lassign [Wave {expr {$t < 50e-9 ? 0.4 : 0.5 - 0.1 * exp(-($t - 50e-9) / 100e-9)}}] times values
    measure::step_response $times $values 50e-9 10e-9
} -returnCodes error -match glob -result {*has not settled*}

test step-3.2 {no step fails} -body {
    lassign [Wave {expr {0.4}}] times values
    measure::step_response $times $values 50e-9 10e-9
} -returnCodes error -match glob -result {*no step*}

test step-3.3 {a NaN fails} -body {
    lassign [FirstOrder 0.4 0.5] times values
    lset values 700 nan
    measure::step_response $times $values 50e-9 10e-9
} -returnCodes error -match glob -result {*not a finite number*}

test step-3.4 {unsorted times fail} -body {
    lassign [FirstOrder 0.4 0.5] times values
    lset times 700 [lindex $times 698]
    measure::step_response $times $values 50e-9 10e-9
} -returnCodes error -match glob -result {*does not increase*}

test step-3.5 {a step outside the data fails} -body {
    lassign [FirstOrder 0.4 0.5] times values
    measure::step_response $times $values 250e-9 10e-9
} -returnCodes error -match glob -result {*does not fit the data*}

test step-3.6 {empty data fail} -body {
    measure::step_response {} {} 50e-9 10e-9
} -returnCodes error -match glob -result {*at least 10*}

cleanupTests
