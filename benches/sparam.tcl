# Initra S-parameter bench

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] .. scripts measure columns.tcl]
source [file join [file dirname [info script]] .. scripts measure touchstone.tcl]
source [file join [file dirname [info script]] .. scripts measure wideband.tcl]
source [file join [file dirname [info script]] .. scripts measure sweeps.tcl]

# Points of a 50 MHz grid from LOW to HIGH
proc Points {low high} {
    return [expr {int(round(($high - $low) / 50e6)) + 1}]
}

fixture::setup $argv
set code [fixture::trim_pick]
lassign [fixture::setting band] low high
set tone [fixture::setting tone]
lassign [fixture::setting wideband] wide_low wide_high
lassign [fixture::setting stages] stages_low stages_high

# Two-port in band and over the wideband sweep on a 50 MHz grid, then the realised
# boost at the tone
set touchstone [file join $fixture::dir pick.s2p]
set wideband [file join $fixture::dir wide.s2p]
set boost [file join $fixture::dir boost.txt]
set stages [file join $fixture::dir stages.txt]
set log [fixture::simulate sparam [join [list \
    [fixture::dut $code] \
    [fixture::replica_copies] \
    "Vport1 rf_inp rf_inn dc 0 ac 1 portnum 1 z0 100" \
    "Vport2 rf_outp rf_outn dc 0 ac 0 portnum 2 z0 100" \
    ".control" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "op" \
    [fixture::headroom_lines] \
    "sp [fixture::band_grid 69]" \
    "let Rbase = 100" \
    "wrs2p [file tail $touchstone]" \
    "sp lin [Points $wide_low $wide_high] $wide_low $wide_high" \
    "let Rbase = 100" \
    "wrs2p [file tail $wideband]" \
    "ac lin 1 $tone $tone" \
    "wrdata [file tail $boost] v(xdut.gp) v(rf_inp)" \
    "ac lin [Points $stages_low $stages_high] $stages_low $stages_high" \
    "let stage1 = mag((v(xdut.d1p) - v(xdut.d1n)) / (v(rf_inp) - v(rf_inn)))" \
    "let stage2 = mag((v(xdut.d2p) - v(xdut.d2n)) / (v(xdut.d1p) - v(xdut.d1n)))" \
    "wrdata [file tail $stages] stage1 stage2" \
    ".endc"] \n]]

# Figures
set data [measure::touchstone $touchstone]
set band [measure::band $data $low $high]
fixture::figure s21_min_db [dict get $band s21_min_db]
fixture::figure s21_ripple_db [dict get $band s21_ripple_db]
fixture::figure s11_max_db [dict get $band s11_max_db]
fixture::figure s21_[variants::label $tone]_db [measure::s21_db_at $data $tone]
set probe [measure::wrdata $boost {gate source}]
fixture::figure boost_[variants::label $tone] [measure::boost [lindex [dict get $probe gate] 0] [lindex [dict get $probe source] 0]]
fixture::figure code $code %d

# S21 through the band, and the stagger read from each stage's own peak over the
# whole stage sweep, with the first stage's gain at the top of the band
foreach frequency [fixture::setting listed] {
    fixture::figure s21_[variants::label $frequency]_db [measure::s21_db_at $data $frequency]
}
set tanks [measure::wrdata $stages {stage1 stage2}]
foreach name {stage1 stage2} figure {f_l f_h} {
    set peak [measure::extremes [dict get $tanks scale] [dict get $tanks $name] $stages_low $stages_high]
    fixture::figure ${figure}_ghz [expr {[dict get $peak fmax_at] / 1e9}]
    fixture::figure ${name}_peak_db [expr {20 * log10([dict get $peak max])}]
}
fixture::figure stage1_top_db [expr {20 * log10([measure::value_at [dict get $tanks scale] [dict get $tanks stage1] $high])}]
# Out of band and group delay, from the wideband sweep at the pick
# The 50 MHz grid turns the phase by about 0.1 rad a point in band at 3 to 5 GHz.
set wide [measure::touchstone $wideband]
set ism [fixture::setting ism]
fixture::figure s21_[variants::label $ism]_db [measure::s21_db_at $wide $ism]
set wlan [measure::band $wide {*}[fixture::setting wlan]]
fixture::figure s21_wlan_min_db [dict get $wlan s21_min_db]
fixture::figure s21_wlan_max_db [dict get $wlan s21_max_db]
set edges [measure::band_edges $wide 3.0]
fixture::figure band_lower_ghz [expr {[dict get $edges lower] / 1e9}]
fixture::figure band_upper_ghz [expr {[dict get $edges upper] / 1e9}]
set delay [measure::group_delay $wide $low $high]
fixture::figure delay_min_ps [expr {1e12 * [dict get $delay min]}]
fixture::figure delay_max_ps [expr {1e12 * [dict get $delay max]}]

foreach name {m1 m2} {
    fixture::figure headroom_${name}_v [fixture::printed $log headroom_$name]
}
