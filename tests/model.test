# Compiled model tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches fixture.tcl]
source [file join $root scripts measure columns.tcl]
source [file join $root scripts measure touchstone.tcl]
source [file join $root scripts measure transient.tcl]
source [file join $root scripts measure intermodulation.tcl]
source [file join $root scripts measure noise.tcl]
source [file join $root scripts model_fit.tcl]

proc Within {tolerance expected actual} {
    expr {abs($actual - $expected) <= $tolerance}
}
customMatch half_db [list Within 0.5]
customMatch tenth_db [list Within 0.1]

# Run folder with a start-up file that loads the model, as signoff's does
set osdi [file join $root build model initra_lna.osdi]
set work [file join $root build tests model]
file delete -force $work
file mkdir $work
set handle [open [file join $work .spiceinit] w]
puts $handle "set num_threads=1\nset ngbehavior=hsa\nosdi '$osdi'"
close $handle
set env(SPICE_USERINIT_DIR) $work
set fixture::dir $work
set fixture::corner test

# Card of a flat amplifier: matched input, both tanks at 4 GHz with Q of 0.01
proc FlatCard {v_ip3 {a_0 1.0} {extra ""}} {
    return ".model flat initra_lna g_in=10m c_in=0 l_in=1 a_0=$a_0 f_l=4g q_l=0.01 f_h=4g q_h=0.01 v_ip3=$v_ip3 r_out=100 c_out=0 $extra"
}

# Two tones of PIN_DBM into the flat amplifier, tones of the output and source
proc FlatTones {name v_ip3 pin_dbm {a_0 1.0} {extra ""}} {
    set levels [list [list $pin_dbm 10e-9 110e-9]]
    lindex [fixture::two_tone $name "Nlna rf_inp rf_inn rf_outp rf_outn flat" 4.00e9 4.01e9 $levels \
        1e-12 {out "v(rf_outp)-v(rf_outn)"} [FlatCard $v_ip3 $a_0 $extra]] 0
}

# IIP3 of a matched cubic: one tone's emf is twice V_IP3, available from 100 ohm
proc ExpectedIip3 {v_ip3} {
    expr {10.0 * log10(pow(2.0 * $v_ip3, 2) / (8.0 * 100.0) / 1e-3)}
}

test model-0.1 {the compiled model is there} -body {
    puts "model: $osdi"
    expr {[file isfile $osdi] && [file size $osdi] > 0}
} -result 1

test model-1.1 {V_IP3 of 0.1 V with no filtering gives -13.01 dBm} -body {
    puts "IIP3 [format %.3f [ExpectedIip3 0.1]] dBm expected"
    set tones [FlatTones iip3_100mv 0.1 -40.0]
    set iip3 [measure::iip3_dbm [dict get $tones out] -40.0]
    puts "IIP3 [format %.3f $iip3] dBm"
    set iip3
} -match half_db -result [ExpectedIip3 0.1]

test model-1.2 {V_IP3 of 0.2 V gives 6.02 dB more, at another input power} -body {
    set tones [FlatTones iip3_200mv 0.2 -35.0]
    set iip3 [measure::iip3_dbm [dict get $tones out] -35.0]
    puts "IIP3 [format %.3f $iip3] dBm"
    set iip3
} -match half_db -result [ExpectedIip3 0.2]

test model-1.3 {two-tone gain is a_0 halved by the match and by r_out into 100 ohm} -body {
    set tones [FlatTones gain_3 0.2 -40.0 3.0]
    set out [dict get $tones out]
    set source [dict get $tones source]
    set gain [measure::gain_db [expr {0.5 * ([dict get $out f1] + [dict get $out f2])}] \
        [expr {0.5 * ([dict get $source f1] + [dict get $source f2])}]]
    puts "gain [format %.3f $gain] dB"
    set gain
} -match tenth_db -result [expr {20.0 * log10(2.0 * 3.0 * 0.5 * 0.5)}]

test model-1.5 {far above its IIP3 the output stays under the saturated current's square wave} -body {
    set tones [FlatTones saturated 0.1 0.0]
    set out [dict get [dict get $tones out] f1]
    set bound [expr {4.0 / acos(-1.0) * 0.5 * 0.1 * 0.5}]
    puts "fundamental [format %.4f $out] V, bound [format %.4f $bound] V"
    expr {$out < $bound}
} -result 1

test model-1.4 {a card with an unknown parameter fails the run} -body {
    FlatTones unknown 0.1 -40.0 1.0 "gain=2"
} -returnCodes error -match glob -result {*ngspice failed*}

# Band-shaped model in the bench's fixture, against the fit's own formulas
set shaped [dict create g_in 8.5e-3 c_in 240e-15 l_in 6.3e-9 a_0 18.0 f_l 3.36e9 q_l 2.0 \
    f_h 7.0e9 q_h 1.6 v_ip3 0.15 r_out 150.0 c_out 45e-15 e_n 0.2e-9 i_n 14e-12]
set loads [fixture::differential_loads]
set circuit [join [list "Nlna rf_inp rf_inn rf_outp rf_outn shaped" [fixture::loads]] \n]
set card [fit::model_card $shaped shaped]

# Complex S21 and S11 and the noise factor of the compiled model at 3.1, 4.0 and 4.8 GHz
proc Compiled {temp} {
    global circuit card
    set heading "$card\n.temp $temp"
    fixture::simulate shaped_sp [join [list $circuit \
        "Vport1 rf_inp rf_inn dc 0 ac 1 portnum 1 z0 100" \
        "Vport2 rf_outp rf_outn dc 0 ac 0 portnum 2 z0 100" \
        ".control" \
        "sp lin 18 3.1e9 4.8e9" \
        "let Rbase = 100" \
        "wrs2p shaped.s2p" \
        ".endc"] \n] $heading
    fixture::simulate shaped_noise [join [list $circuit \
        [fixture::noise_ports $temp] \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "noise v(rf_outp,rf_outn) Vsource lin 18 3.1e9 4.8e9 1" \
        "setplot noise1" \
        "wrdata shaped_noise.txt inoise_spectrum" \
        ".endc"] \n] $heading
    set data [measure::touchstone [file join $fixture::dir shaped.s2p]]
    set noise [measure::wrdata [file join $fixture::dir shaped_noise.txt] inoise]
    set factors [lmap db [measure::noise_figure [dict get $noise scale] [dict get $noise inoise] 100] {
        expr {pow(10.0, $db / 10.0)}
    }]
    return [list $data $factors]
}

# Largest distance between compiled and fitted complex values over the points
proc Distance {key formula} {
    global shaped loads compiled
    set data [lindex $compiled 0]
    set worst 0.0
    foreach freq [dict get $data freq] value [dict get $data $key] {
        lassign $value re im
        lassign [fit::$formula $shaped $loads $freq] fit_re fit_im
        set worst [expr {max($worst, hypot($re - $fit_re, $im - $fit_im) / hypot($fit_re, $fit_im))}]
    }
    puts "largest relative distance of $key: [format %.2e $worst]"
    return $worst
}

test model-2.1 {compiled S21 matches the fit's formula within 1e-3, tanks, pads and load in place} -body {
    set compiled [Compiled 27]
    expr {[Distance s21 s21] < 1e-3}
} -result 1

test model-2.2 {compiled S11 matches the fit's formula within 1e-3} -body {
    expr {[Distance s11 s11] < 1e-3}
} -result 1

# Largest relative error of the compiled noise factor against the fit's formula
proc NoiseError {} {
    global shaped loads compiled
    set worst 0.0
    foreach freq [dict get [lindex $compiled 0] freq] factor [lindex $compiled 1] {
        set expected [fit::noise_factor $shaped $loads $freq]
        set worst [expr {max($worst, abs($factor / $expected - 1.0))}]
    }
    puts "largest relative error of F: [format %.2e $worst]"
    return $worst
}

test model-2.3 {compiled noise factor matches the fit's formula within 1 percent} -body {
    expr {[NoiseError] < 0.01}
} -result 1

test model-2.4 {at 85 C the source still makes its noise at 290 K} -body {
    set compiled [Compiled 85]
    expr {[NoiseError] < 0.01}
} -result 1

cleanupTests
