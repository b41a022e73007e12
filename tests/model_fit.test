# Model fit tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_fit.tcl]

# Print what a test checks, then run it
proc Check {name description args} {
    puts "$name: $description"
    uplevel 1 [list test $name $description {*}$args]
}

# Match each number of a list within 1e-6 relative
proc Relative {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-6 * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch relative Relative

# Match a complex value within 1e-6 of its magnitude
proc Phasor {expected actual} {
    lassign $expected re im
    if {[llength $actual] != 2 || ![string is double -strict [lindex $actual 0]]
            || ![string is double -strict [lindex $actual 1]]} {
        return 0
    }
    expr {hypot([lindex $actual 0] - $re, [lindex $actual 1] - $im) <= 1e-6 * hypot($re, $im)}
}
customMatch phasor Phasor

# Match a parameter dict, its keys exactly and each value within 1e-6 relative
proc SameParams {expected actual} {
    if {[catch {dict keys $actual} keys] || [lsort $keys] ne [lsort [dict keys $expected]]} {
        return 0
    }
    foreach key $keys {
        if {![Relative [dict get $expected $key] [dict get $actual $key]]} {
            return 0
        }
    }
    return 1
}
customMatch params SameParams

# Band grid, 18 points from 3.1 to 4.8 GHz
proc Band {} {
    set freqs {}
    for {set index 0} {$index < 18} {incr index} {
        lappend freqs [expr {3.1e9 + $index * 1.7e9 / 17}]
    }
    return $freqs
}

proc Resonance {freqs gain f0 q} {
    lmap freq $freqs {expr {$gain / sqrt(1.0 + $q ** 2 * ($freq / $f0 - $f0 / $freq) ** 2)}}
}

# Parallel G, C and L, or G and C alone when L is 0
proc Shunt {freqs g c l} {
    lmap freq $freqs {
        set omega [expr {2.0 * acos(-1.0) * $freq}]
        list $g [expr {$omega * $c - ($l == 0 ? 0.0 : 1.0 / ($omega * $l))}]
    }
}

proc Reflection {y z0} {
    lassign $y g b
    set re [expr {1.0 + $z0 * $g}]
    set norm [expr {$re ** 2 + ($z0 * $b) ** 2}]
    list [expr {(1.0 - ($z0 * $g) ** 2 - ($z0 * $b) ** 2) / $norm}] [expr {-2.0 * $z0 * $b / $norm}]
}

# Noise factor typed in from its definition, source at 290 K
proc Factors {yin z0 e_n i_n} {
    set kt4 [expr {4.0 * 1.380649e-23 * 290.0}]
    lmap y $yin {
        lassign $y g b
        expr {1.0 + ($i_n ** 2 * $z0 ** 2 + $e_n ** 2 * ((1.0 + $z0 * $g) ** 2 + ($z0 * $b) ** 2)) / ($kt4 * $z0)}
    }
}

set fixture {z0 100.0 c_pad 50e-15 c_load 75e-15}
set known {
    g_in 9.2e-3 c_in 240e-15 l_in 6.3e-9 a_0 5.5 f_l 3.3e9 q_l 2.2 f_h 4.7e9 q_h 1.8
    v_ip3 0.15 r_out 160.0 c_out 40e-15 e_n 0.5e-9 i_n 10e-12
}

# Build the bench's data from PARAMS, the output capacitance off by C_EXTRA
proc Data {params fixture {c_extra 0.0}} {
    set z0 [dict get $fixture z0]
    set freqs [Band]
    set output [Shunt $freqs [expr {1.0 / [dict get $params r_out]}] \
        [expr {[dict get $params c_out] + [dict get $fixture c_load] + $c_extra}] 0]
    set s2p [dict create freq $freqs \
        s11 [lmap freq $freqs {fit::s11 $params $fixture $freq}] \
        s21 [lmap freq $freqs {fit::s21 $params $fixture $freq}] \
        s12 [lrepeat [llength $freqs] {0.0 0.0}] \
        s22 [lmap y $output {Reflection $y $z0}] \
        z0 $z0]
    set f_ref 4e9
    set y [fit::input_admittance $params $fixture $f_ref]
    set divider [expr {hypot(1.0 + $z0 * [lindex $y 0], $z0 * [lindex $y 1])}]
    set power [expr {([dict get $params v_ip3] * $divider) ** 2 / (8.0 * $z0)}]
    dict create \
        freq $freqs \
        s2p $s2p \
        stage1 [Resonance $freqs 12.0 [dict get $params f_l] [dict get $params q_l]] \
        stage2 [Resonance $freqs 3.5 [dict get $params f_h] [dict get $params q_h]] \
        nf [lmap freq $freqs {fit::noise_factor $params $fixture $freq}] \
        iip3_dbm [expr {10.0 * log10($power / 1e-3)}] \
        f_ref $f_ref
}

# Resonator
Check resonator-1.1 {K 5.1, F0 7.0 GHz, Q 1.6 above the band are recovered} -body {
    set fit [fit::resonator [Band] [Resonance [Band] 5.1 7.0e9 1.6]]
    list [dict get $fit gain] [dict get $fit f0] [dict get $fit q]
} -match relative -result {5.1 7.0e9 1.6}

Check resonator-1.2 {K 10.5, F0 3.36 GHz, Q 2.0 with the peak in the band are recovered} -body {
    set fit [fit::resonator [Band] [Resonance [Band] 10.5 3.36e9 2.0]]
    list [dict get $fit gain] [dict get $fit f0] [dict get $fit q]
} -match relative -result {10.5 3.36e9 2.0}

Check resonator-1.3 {twice the gain does not pass for K 5.1} -body {
    set fit [fit::resonator [Band] [Resonance [Band] 10.2 7.0e9 1.6]]
    list [Relative 5.1 [dict get $fit gain]] [Relative 1.6 [dict get $fit q]]
} -result {0 1}

Check resonator-1.4 {twice the Q does not pass for Q 1.6} -body {
    set fit [fit::resonator [Band] [Resonance [Band] 5.1 7.0e9 3.2]]
    list [Relative 5.1 [dict get $fit gain]] [Relative 1.6 [dict get $fit q]]
} -result {1 0}

Check resonator-1.5 {a response that falls below its flat part has no resonance} -body {
    set mags [lmap freq [Band] {
        set square [expr {($freq / 1e9) ** 2}]
        expr {1.0 / sqrt(2.0 + 0.05 * $square - 5.0 / $square)}
    }]
    fit::resonator [Band] $mags
} -returnCodes error -match glob -result {fit::resonator: no resonance*}

Check resonator-1.6 {two points are too few} -body {
    fit::resonator {3e9 4e9} {1.0 2.0}
} -returnCodes error -match glob -result {fit::resonator: FREQS has 2 values, at least 3*}

Check resonator-1.7 {an empty list is refused} -body {
    fit::resonator {} {}
} -returnCodes error -match glob -result {fit::resonator: FREQS has 0 values*}

Check resonator-1.8 {a zero magnitude is refused} -body {
    fit::resonator {3e9 4e9 5e9} {1.0 0.0 2.0}
} -returnCodes error -match glob -result {*MAGS element 1 is 0.0, must be positive}

Check resonator-1.9 {"abc" is refused} -body {
    fit::resonator {3e9 4e9 5e9} {1.0 abc 2.0}
} -returnCodes error -match glob -result {fit::resonator: MAGS element 1 "abc" is not a number}

Check resonator-1.10 {"nan" is refused} -body {
    fit::resonator {3e9 nan 5e9} {1.0 1.5 2.0}
} -returnCodes error -match glob -result {fit::resonator: FREQS element 1 is "nan", not a finite number}

Check resonator-1.11 {"1e999" is refused} -body {
    fit::resonator {3e9 4e9 5e9} {1.0 1e999 2.0}
} -returnCodes error -match glob -result {*MAGS element 1 "1e999" is out of range}

Check resonator-1.12 {unequal lengths are refused} -body {
    fit::resonator {3e9 4e9 5e9} {1.0 1.5}
} -returnCodes error -match glob -result {fit::resonator: MAGS has 2 values, FREQS has 3}

Check resonator-1.13 {falling frequencies are refused} -body {
    fit::resonator {3e9 5e9 4e9} {1.0 1.5 2.0}
} -returnCodes error -match glob -result {fit::resonator: FREQS element 2 (4000000000.0 Hz) does not increase*}

Check resonator-1.14 {a zero or negative first frequency is refused} -body {
    list [catch {fit::resonator {0 4e9 5e9} {1.0 1.5 2.0}} zero] $zero \
        [catch {fit::resonator {-3e9 4e9 5e9} {1.0 1.5 2.0}} negative] $negative
} -result {1 {fit::resonator: FREQS element 0 is 0.0 Hz, must be positive} 1 {fit::resonator: FREQS element 0 is -3000000000.0 Hz, must be positive}}

# Admittance
Check admittance-2.1 {G 8.5 mS, C 290 fF, L 6.3 nH are recovered} -body {
    set fit [fit::admittance [Band] [Shunt [Band] 8.5e-3 290e-15 6.3e-9]]
    list [dict get $fit g] [dict get $fit c] [dict get $fit l]
} -match relative -result {8.5e-3 290e-15 6.3e-9}

Check admittance-2.2 {an inductive term of the wrong sign is not a parallel LC} -body {
    fit::admittance [Band] [Shunt [Band] 8.5e-3 290e-15 -6.3e-9]
} -returnCodes error -match glob -result {fit::admittance: not a parallel LC*}

Check admittance-2.3 {a negative capacitance is not a parallel LC} -body {
    fit::admittance [Band] [Shunt [Band] 8.5e-3 -290e-15 6.3e-9]
} -returnCodes error -match glob -result {fit::admittance: not a parallel LC*}

Check admittance-2.4 {a negative conductance is refused} -body {
    fit::admittance [Band] [Shunt [Band] -8.5e-3 290e-15 6.3e-9]
} -returnCodes error -match glob -result {fit::admittance: mean conductance*must be positive}

Check admittance-2.5 {a real number where a complex one belongs is refused} -body {
    fit::admittance {3e9 4e9} {{0.01 0.002} 0.01}
} -returnCodes error -match glob -result {fit::admittance: Y element 1 is "0.01", not one complex value*}

Check admittance-2.6 {one point is too few} -body {
    fit::admittance {4e9} {{0.01 0.002}}
} -returnCodes error -match glob -result {fit::admittance: FREQS has 1 values, at least 2*}

# Output
Check output-3.1 {R 160 ohm and C 115 fF are recovered} -body {
    set fit [fit::output [Band] [Shunt [Band] [expr {1.0 / 160}] 115e-15 0]]
    list [dict get $fit r] [dict get $fit c]
} -match relative -result {160.0 115e-15}

Check output-3.2 {a negative conductance is refused} -body {
    fit::output [Band] [Shunt [Band] -0.01 115e-15 0]
} -returnCodes error -match glob -result {fit::output: mean conductance*must be positive}

Check output-3.3 {a negative capacitance is refused} -body {
    fit::output [Band] [Shunt [Band] 0.01 -115e-15 0]
} -returnCodes error -match glob -result {fit::output: capacitance*must not be negative}

Check output-3.4 {unequal lengths are refused} -body {
    fit::output {3e9 4e9} {{0.01 0.002}}
} -returnCodes error -match glob -result {fit::output: Y has 1 values, FREQS has 2}

# Reflection to admittance
Check reflection-4.1 {S 1/3 on 100 ohm is 5 mS} -body {
    fit::reflection_admittance [list [expr {1.0 / 3}] 0.0] 100.0
} -match phasor -result {0.005 0.0}

Check reflection-4.2 {S +j is an inductive -10 mS} -body {
    lindex [fit::reflection_admittance {0.0 1.0} 100.0] 1
} -match relative -result -0.01

Check reflection-4.3 {S -1 is a short and is refused} -body {
    fit::reflection_admittance {-1.0 0.0} 100.0
} -returnCodes error -match glob -result {fit::reflection_admittance: S is -1.0 0.0, a short circuit*}

Check reflection-4.4 {a zero Z0 is refused} -body {
    fit::reflection_admittance {0.2 0.1} 0
} -returnCodes error -match glob -result {fit::reflection_admittance: Z0 is 0, must be positive}

# Model in the fixture, tuned with c_pad to 4 GHz and matched
set omega [expr {2.0 * acos(-1.0) * 4e9}]
set matched [dict create g_in 0.01 c_in 250e-15 l_in [expr {1.0 / ($omega ** 2 * 300e-15)}] \
    a_0 4.0 f_l 4e9 q_l 2.0 f_h 4e9 q_h 1.5 r_out 100.0 c_out 0.0 e_n 0.0 i_n 0.0 v_ip3 0.1]
set bare {z0 100.0 c_pad 50e-15 c_load 0.0}

Check fixture-5.1 {the input resonates only with c_pad added} -body {
    fit::input_admittance $matched $bare 4e9
} -match phasor -result {0.01 0.0}

Check fixture-5.2 {S11 of the matched input is zero} -body {
    lmap value [fit::s11 $matched $bare 4e9] {expr {abs($value) < 1e-12}}
} -result {1 1}

Check fixture-5.3 {S11 of 30 mS is -0.5} -body {
    fit::s11 [dict replace $matched g_in 0.03] $bare 4e9
} -match phasor -result {-0.5 0.0}

Check fixture-5.4 {S21 at both tank peaks with r_out equal to Z0 is -a_0 / 2, inverted} -body {
    fit::s21 $matched $bare 4e9
} -match phasor -result {-2.0 0.0}

Check fixture-5.5 {r_out of 300 ohm into 100 ohm quarters a_0} -body {
    fit::s21 [dict replace $matched r_out 300.0] $bare 4e9
} -match phasor -result {-1.0 0.0}

Check fixture-5.6 {a tank below the frequency, one unit off, lags by 45 degrees} -body {
    set f_l [expr {4e9 * (sqrt(5.0) - 1.0) / 2.0}]
    fit::s21 [dict replace $matched f_l $f_l q_l 1.0] $bare 4e9
} -match phasor -result {-1.0 1.0}

Check fixture-5.7 {c_load across the output, 1.885 mS at 4 GHz, divides with r_out} -body {
    fit::s21 $matched {z0 100.0 c_pad 50e-15 c_load 75e-15} 4e9
} -match phasor -result [list \
    [expr {-0.04 * 0.02 / (0.02 ** 2 + ($omega * 75e-15) ** 2)}] \
    [expr {0.04 * $omega * 75e-15 / (0.02 ** 2 + ($omega * 75e-15) ** 2)}]]

Check fixture-5.8 {e_n of sqrt(k T0 Z0) on a matched input gives F = 2} -body {
    fit::noise_factor [dict replace $matched e_n [expr {sqrt(1.380649e-23 * 290.0 * 100.0)}]] $bare 4e9
} -match relative -result 2.0

Check fixture-5.9 {i_n of sqrt(4 k T0 / Z0) gives F = 2} -body {
    fit::noise_factor [dict replace $matched i_n [expr {sqrt(4.0 * 1.380649e-23 * 290.0 / 100.0)}]] $bare 4e9
} -match relative -result 2.0

Check fixture-5.10 {a fixture without c_load is refused} -body {
    fit::s21 $matched {z0 100.0 c_pad 50e-15} 4e9
} -returnCodes error -match glob -result {fit::s21: FIXTURE has no "c_load"}

Check fixture-5.11 {a negative l_in is refused} -body {
    fit::input_admittance [dict replace $matched l_in -1e-9] $bare 4e9
} -returnCodes error -match glob -result {fit::input_admittance: PARAMS l_in is -1e-9, must be positive}

# Noise
set yin [Shunt [Band] 8.5e-3 340e-15 6.3e-9]

Check noise-6.1 {e_n 0.2 nV/rtHz and i_n 14 pA/rtHz are recovered} -body {
    set fit [fit::noise [Band] [Factors $yin 100.0 0.2e-9 14e-12] $yin 100.0]
    list [dict get $fit e_n] [dict get $fit i_n]
} -match relative -result {0.2e-9 14e-12}

Check noise-6.2 {no noise current gives i_n of exactly 0} -body {
    set fit [fit::noise [Band] [Factors $yin 100.0 0.2e-9 0.0] $yin 100.0]
    list [expr {[dict get $fit i_n] == 0}] [Relative 0.2e-9 [dict get $fit e_n]]
} -result {1 1}

Check noise-6.3 {no noise voltage gives e_n of exactly 0} -body {
    set fit [fit::noise [Band] [Factors $yin 100.0 0.0 14e-12] $yin 100.0]
    list [expr {[dict get $fit e_n] == 0}] [Relative 14e-12 [dict get $fit i_n]]
} -result {1 1}

Check noise-6.4 {a noise factor below 1 is refused} -body {
    fit::noise {3e9 4e9} {1.2 0.9} {{0.01 0.0} {0.01 0.001}} 100.0
} -returnCodes error -match glob -result {fit::noise: FACTORS element 1 is 0.9, a noise factor below 1}

Check noise-6.5 {a noiseless amplifier fits neither term} -body {
    fit::noise {3e9 4e9} {1.0 1.0} {{0.01 0.0} {0.01 0.001}} 100.0
} -returnCodes error -match glob -result {fit::noise: neither*}

Check noise-6.6 {one point is too few} -body {
    fit::noise {4e9} {1.5} {{0.01 0.0}} 100.0
} -returnCodes error -match glob -result {fit::noise: FREQS has 1 values, at least 2*}

Check noise-6.7 {an input admittance that does not change cannot separate the terms} -body {
    fit::noise {3e9 4e9} {1.5 1.6} {{0.01 0.0} {0.01 0.0}} 100.0
} -returnCodes error -match glob -result {fit::noise: singular system*}

# Cubic term
Check vip3-7.1 {a matched input at -13.0103 dBm is 0.1 V} -body {
    fit::v_ip3 -13.0103 {0.01 0.0} 100.0
} -match relative -result 0.1

Check vip3-7.2 {6.0206 dB more is twice the voltage} -body {
    fit::v_ip3 [expr {-13.0103 + 6.0206}] {0.01 0.0} 100.0
} -match relative -result 0.2

Check vip3-7.3 {a mismatched input divides by |1 + Z0 Y|} -body {
    fit::v_ip3 -13.0103 {0.01 0.01} 100.0
} -match relative -result [expr {0.2 / hypot(2.0, 1.0)}]

Check vip3-7.4 {an IIP3 that is not a number is refused} -body {
    fit::v_ip3 abc {0.01 0.0} 100.0
} -returnCodes error -match glob -result {fit::v_ip3: IIP3_DBM "abc" is not a number}

# Whole model
Check model-8.1 {every parameter is recovered from synthetic data} -body {
    set fit [fit::model [Data $known $fixture] $fixture]
    dict for {key value} $known {
        if {[dict exists $fit $key]} {
            puts [format "  %-6s %-12.6g relative error %.1e" $key [dict get $fit $key] \
                [expr {abs([dict get $fit $key] - $value) / $value}]]
        }
    }
    set fit
} -match params -result $known

Check model-8.2 {the keys are exactly the model's, in card order} -body {
    dict keys [fit::model [Data $known $fixture] $fixture]
} -result {g_in c_in l_in a_0 f_l q_l f_h q_h v_ip3 r_out c_out e_n i_n}

Check model-8.3 {c_out 0.5 fF under the load is clamped to 0} -body {
    dict get [fit::model [Data [dict replace $known c_out 0.0] $fixture -0.5e-15] $fixture] c_out
} -result 0.0

Check model-8.4 {c_out 2 fF under the load is refused} -body {
    fit::model [Data [dict replace $known c_out 0.0] $fixture -2e-15] $fixture
} -returnCodes error -match glob -result {fit::model: output capacitance*less than c_load*}

Check model-8.5 {an input capacitance under c_pad is refused} -body {
    fit::model [Data $known $fixture] [dict replace $fixture c_pad 400e-15]
} -returnCodes error -match glob -result {fit::model: input capacitance*less than c_pad*}

Check model-8.6 {data without nf are refused} -body {
    fit::model [dict remove [Data $known $fixture] nf] $fixture
} -returnCodes error -match glob -result {fit::model: DATA have no "nf"}

Check model-8.14 {data and an s2p entry that are not dicts are refused} -body {
    set data [Data $known $fixture]
    list [catch {fit::model {freq} $fixture} odd] $odd [catch {fit::model [dict replace $data s2p {z0}] $fixture} entry] $entry
} -result {1 {fit::model: DATA is not a dict} 1 {fit::model: DATA s2p is not a dict}}

Check model-8.7 {s2p without s22 is refused} -body {
    set data [Data $known $fixture]
    dict set data s2p [dict remove [dict get $data s2p] s22]
    fit::model $data $fixture
} -returnCodes error -match glob -result {fit::model: DATA s2p has no "s22"}

Check model-8.8 {an iip3_dbm that is not a number is refused} -body {
    fit::model [dict replace [Data $known $fixture] iip3_dbm -9..5] $fixture
} -returnCodes error -match glob -result {fit::model: iip3_dbm "-9..5" is not a number}

Check model-8.9 {S-parameters on a 50-ohm reference are refused} -body {
    set data [Data $known $fixture]
    dict set data s2p z0 50.0
    fit::model $data $fixture
} -returnCodes error -match glob -result {fit::model: s2p reference is 50.0 ohm*}

Check model-8.10 {S-parameters at other frequencies are refused} -body {
    set data [Data $known $fixture]
    dict set data s2p freq [lmap freq [Band] {expr {$freq + 1e6}}]
    fit::model $data $fixture
} -returnCodes error -match glob -result {fit::model: s2p frequency*differs*}

Check model-8.11 {a garbled stage gain names its list} -body {
    set data [Data $known $fixture]
    dict set data stage1 [lreplace [dict get $data stage1] 3 3 nan]
    fit::model $data $fixture
} -returnCodes error -match glob -result {fit::model: stage1: fit::resonator: MAGS element 3 is "nan"*}

Check model-8.13 {transistors that do not invert are refused, since the model does} -body {
    set data [Data $known $fixture]
    set s2p [dict get $data s2p]
    dict set s2p s21 [lmap pair [dict get $s2p s21] {
        lassign $pair re im
        list [expr {-$re}] [expr {-$im}]
    }]
    dict set data s2p $s2p
    fit::model $data $fixture
} -returnCodes error -match glob -result {fit::model: S21 of the transistors is *180.0 degrees from the model's*polarity differs}

Check model-8.12 {a short nf list is refused} -body {
    set data [Data $known $fixture]
    dict set data nf [lrange [dict get $data nf] 1 end]
    fit::model $data $fixture
} -returnCodes error -match glob -result {fit::model: nf has 17 values, freq has 18}

# Worst point
Check worst-9.1 {model below, worst point first} -body {
    set worst [fit::worst {3.1e9 3.5e9 4e9 4.8e9} {10.0 11.0 12.0 13.5} {12.0 11.2 12.1 13.4}]
    format "%.6f %.6g" [dict get $worst error_db] [dict get $worst at]
} -result {2.000000 3.1e+09}

Check worst-9.2 {model above, worst point first} -body {
    set worst [fit::worst {3.1e9 3.5e9 4e9 4.8e9} {12.0 11.2 12.1 13.4} {10.0 11.0 12.0 13.5}]
    format "%.6f %.6g" [dict get $worst error_db] [dict get $worst at]
} -result {2.000000 3.1e+09}

Check worst-9.3 {model above, worst point last} -body {
    set worst [fit::worst {3.1e9 3.5e9 4e9 4.8e9} {12.0 11.0 12.0 15.5} {12.1 11.2 12.1 13.5}]
    format "%.6f %.6g" [dict get $worst error_db] [dict get $worst at]
} -result {2.000000 4.8e+09}

Check worst-9.4 {model below, worst point last} -body {
    set worst [fit::worst {3.1e9 3.5e9 4e9 4.8e9} {12.1 11.2 12.1 13.5} {12.0 11.0 12.0 15.5}]
    format "%.6f %.6g" [dict get $worst error_db] [dict get $worst at]
} -result {2.000000 4.8e+09}

Check worst-9.5 {an empty list is refused} -body {
    fit::worst {} {} {}
} -returnCodes error -match glob -result {fit::worst: FREQS has 0 values*}

Check worst-9.6 {unequal lengths are refused} -body {
    fit::worst {3e9 4e9} {1.0 2.0} {1.0}
} -returnCodes error -match glob -result {fit::worst: TRANSISTOR_DB has 1 values, FREQS has 2}

# Model card
Check card-10.1 {the card lists every parameter in a fixed order} -body {
    fit::model_card [dict create i_n 1e-11 e_n 5e-10 {*}[dict remove $known e_n i_n]] initra_tt
} -result {.model initra_tt initra_lna g_in=0.0092 c_in=2.4e-13 l_in=6.3e-09 a_0=5.5 f_l=3.3e+09 q_l=2.2 f_h=4.7e+09 q_h=1.8 v_ip3=0.15 r_out=160 c_out=4e-14 e_n=5e-10 i_n=1e-11}

Check card-10.2 {a missing parameter is refused} -body {
    fit::model_card [dict remove $known v_ip3] initra_tt
} -returnCodes error -match glob -result {fit::model_card: PARAMS have no "v_ip3"}

Check card-10.3 {an unknown parameter is refused} -body {
    fit::model_card [dict replace $known r_cm 1e6] initra_tt
} -returnCodes error -match glob -result {fit::model_card: PARAMS key "r_cm" is not a parameter*}

cleanupTests
