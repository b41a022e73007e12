# Initra model bench

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] .. scripts measure columns.tcl]
source [file join [file dirname [info script]] .. scripts measure touchstone.tcl]
source [file join [file dirname [info script]] .. scripts measure intermodulation.tcl]
source [file join [file dirname [info script]] .. scripts measure noise.tcl]
source [file join [file dirname [info script]] .. scripts measure sweeps.tcl]
source [file join [file dirname [info script]] .. scripts model_fit.tcl]

fixture::setup $argv
set code [fixture::trim_pick]
set loads [fixture::differential_loads]
set f_ref [fixture::setting tone]
set points [fixture::band_grid 69 $f_ref]
lassign [fixture::setting band] low high

# Two-port, stage responses and noise over the band, for a circuit on rf_in and rf_out
proc band_runs {prefix circuit stages heading} {
    global points
    set lines [list $circuit \
        "Vport1 rf_inp rf_inn dc 0 ac 1 portnum 1 z0 100" \
        "Vport2 rf_outp rf_outn dc 0 ac 0 portnum 2 z0 100" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "sp $points" \
        "let Rbase = 100" \
        "wrs2p ${prefix}.s2p"]
    if {$stages} {
        lappend lines \
            "ac $points" \
            "let stage1 = mag((v(xdut.d1p) - v(xdut.d1n)) / (v(rf_inp) - v(rf_inn)))" \
            "let stage2 = mag((v(xdut.d2p) - v(xdut.d2n)) / (v(xdut.d1p) - v(xdut.d1n)))" \
            "wrdata ${prefix}_stages.txt stage1 stage2"
    }
    lappend lines ".endc"
    fixture::simulate ${prefix}_sp [join $lines \n] $heading

    fixture::simulate ${prefix}_noise [join [list $circuit \
        [fixture::noise_ports] \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "noise v(rf_outp,rf_outn) Vsource $points 1" \
        "setplot noise1" \
        "wrdata ${prefix}_noise.txt inoise_spectrum" \
        ".endc"] \n] $heading

    # Read the results
    set dir $fixture::dir
    set result [dict create s2p [measure::touchstone [file join $dir ${prefix}.s2p]]]
    set noise [measure::wrdata [file join $dir ${prefix}_noise.txt] inoise]
    dict set result noise_freq [dict get $noise scale]
    dict set result nf_db [measure::noise_figure [dict get $noise scale] [dict get $noise inoise] 100]
    if {$stages} {
        set table [measure::wrdata [file join $dir ${prefix}_stages.txt] {stage1 stage2}]
        same_grid "$prefix stage and S-parameter runs" [dict get $table scale] [dict get $result s2p freq]
        dict set result stage1 [dict get $table stage1]
        dict set result stage2 [dict get $table stage2]
    }
    return $result
}

# Fail unless two runs share one frequency grid, within printing precision
proc same_grid {what first second} {
    if {[llength $first] != [llength $second]} {
        error "$what: [llength $first] against [llength $second] frequencies"
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-6 * abs($a)} {
            error "$what: $a Hz against $b Hz"
        }
    }
}

# S11 in dB at one frequency of a touchstone dict
proc s11_db_at {data freq} {
    set s11 [lmap pair [dict get $data s11] {
        lassign $pair re im
        expr {10.0 * log10($re * $re + $im * $im)}
    }]
    return [measure::value_at [dict get $data freq] $s11 $freq]
}

# Phase of S21 of one touchstone dict against another's, in degrees, at a point of both
proc s21_phase_at {data reference freq} {
    set index [lsearch -exact -real [dict get $data freq] $freq]
    if {$index < 0 || [lindex [dict get $reference freq] $index] != $freq} {
        error "no S21 point at $freq Hz in both runs"
    }
    return [fit::phase [lindex [dict get $data s21] $index] [lindex [dict get $reference s21] $index]]
}

# Transistors at the pick
set transistors [band_runs transistors [fixture::dut $code] 1 ""]

# Two tones at the pick for the cubic term, at two powers 10 dB apart
# The tones are the variant's tone and 80 MHz above it. Each 12.5 ns window holds
# whole periods of both and of both products (50, 51, 49 and 52 at 4 GHz). The first
# window starts 10 ns after the ramp, because at 5 ns the start-up tail moved IIP3 by
# 0.4 dB at -45 dBm. IM3 must rise 3 dB a dB between the powers, or the cubic term
# cannot stand for the transistors.
set powers {-42.0 -32.0}
set measured [fixture::two_tone transistors_tones [fixture::dut $code] $f_ref [expr {$f_ref + 80e6}] [list \
    [list [lindex $powers 0] 15e-9 27.5e-9] \
    [list [lindex $powers 1] 37.5e-9 50e-9]] 1e-12 {out "v(rf_outp)-v(rf_outn)"}]
set iip3 [lmap tones $measured pin_dbm $powers {measure::iip3_dbm [dict get $tones out] $pin_dbm}]
set slope [measure::im3_slope [dict get [lindex $measured 0] out] [lindex $powers 0] \
    [dict get [lindex $measured 1] out] [lindex $powers 1]]
puts "transistor IIP3 [join [lmap value $iip3 pin_dbm $powers {format "%.3f dBm at %.0f dBm" $value $pin_dbm}] {, }], IM3 slope [format %.3f $slope]"
if {abs($slope - 3.0) > 0.3} {
    error "IM3 of the transistors rises [format %.2f $slope] dB a dB, not 3, so no cubic term fits"
}
set transistor_iip3 [expr {0.5 * ([lindex $iip3 0] + [lindex $iip3 1])}]

# Fit the model
set s2p [dict get $transistors s2p]
set data [dict create \
    freq [dict get $s2p freq] \
    s2p $s2p \
    stage1 [dict get $transistors stage1] \
    stage2 [dict get $transistors stage2] \
    nf [lmap db [dict get $transistors nf_db] {expr {pow(10.0, $db / 10.0)}}] \
    iip3_dbm $transistor_iip3 \
    f_ref $f_ref]
same_grid "noise and S-parameter runs" [dict get $transistors noise_freq] [dict get $s2p freq]
set parameters [fit::model $data $loads]
set card [fit::model_card $parameters initra_lna_fit]
set heading "$card\n.temp $::env(SIGNOFF_TEMP)"
set handle [open [file join $fixture::dir initra_lna_fit.mod] w]
puts $handle "* Initra model card fitted at $fixture::corner, code $code, by benches/model.tcl\n$card"
close $handle
puts "fitted: $card"

# Model in the same fixture
set circuit [join [list "Nlna rf_inp rf_inn rf_outp rf_outn initra_lna_fit" [fixture::loads]] \n]
set model [band_runs model $circuit 0 $heading]

# Two tones into the model, the tone and 10 MHz above it, over 100 ns of whole periods
set model_pin_dbm -40.0
set model_tones [lindex [fixture::two_tone model_tones $circuit $f_ref [expr {$f_ref + 10e6}] [list [list $model_pin_dbm 10e-9 110e-9]] 1e-12 {
    out "v(rf_outp)-v(rf_outn)"
} $heading] 0]

# Print the rows' figures
set transistor_s21 [measure::s21_db_at $s2p $f_ref]
set model_s21 [measure::s21_db_at [dict get $model s2p] $f_ref]
fixture::figure iip3_dbm [measure::iip3_dbm [dict get $model_tones out] $model_pin_dbm]
fixture::figure s21_error_db [expr {abs($model_s21 - $transistor_s21)}]
fixture::figure model_s21_db $model_s21
fixture::figure transistor_s21_db $transistor_s21
fixture::figure transistor_iip3_dbm $transistor_iip3
fixture::figure transistor_im3_slope $slope
fixture::figure s21_phase_error_deg [s21_phase_at $s2p [dict get $model s2p] $f_ref]
fixture::figure code $code %d

# Print the band's worst S21 error, then S11 and NF beside the transistors'
set s21_db {}
foreach touchstone [list [dict get $model s2p] $s2p] {
    lappend s21_db [lmap freq [dict get $s2p freq] {measure::s21_db_at $touchstone $freq}]
}
set worst [fit::worst [dict get $s2p freq] {*}$s21_db]
fixture::figure s21_band_error_db [dict get $worst error_db]
puts "worst S21 error at [format %.3f [expr {[dict get $worst at] / 1e9}]] GHz"
foreach freq [list $low $f_ref $high] {
    set label [variants::label $freq]
    foreach name {transistor model} result [list $transistors $model] {
        fixture::figure ${name}_s11_${label}_db [s11_db_at [dict get $result s2p] $freq]
        fixture::figure ${name}_nf_${label}_db [measure::value_at [dict get $result noise_freq] [dict get $result nf_db] $freq]
    }
}

# Print the fitted parameters in customary units
foreach {name scale unit} {
    g_in 1e3 ms c_in 1e15 ff l_in 1e9 nh a_0 1 {} f_l 1e-9 ghz q_l 1 {} f_h 1e-9 ghz q_h 1 {}
    v_ip3 1e3 mv r_out 1 ohm c_out 1e15 ff e_n 1e9 nv i_n 1e12 pa
} {
    set figure [expr {$unit eq "" ? $name : "${name}_$unit"}]
    fixture::figure $figure [expr {$scale * [dict get $parameters $name]}]
}
