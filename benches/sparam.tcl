# Initra S-parameter bench

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] .. scripts measure columns.tcl]
source [file join [file dirname [info script]] .. scripts measure touchstone.tcl]
source [file join [file dirname [info script]] .. scripts measure wideband.tcl]
source [file join [file dirname [info script]] .. scripts measure sweeps.tcl]

fixture::setup
set code [fixture::trim_pick]

# Two-port in band and from 1 to 12 GHz, then the realised boost at 4 GHz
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
    "sp lin 69 3.1e9 4.8e9" \
    "let Rbase = 100" \
    "wrs2p [file tail $touchstone]" \
    "sp lin 221 1e9 12e9" \
    "let Rbase = 100" \
    "wrs2p [file tail $wideband]" \
    "ac lin 1 4e9 4e9" \
    "wrdata [file tail $boost] v(xdut.gp) v(rf_inp)" \
    "ac lin 141 1e9 8e9" \
    "let stage1 = mag((v(xdut.d1p) - v(xdut.d1n)) / (v(rf_inp) - v(rf_inn)))" \
    "let stage2 = mag((v(xdut.d2p) - v(xdut.d2n)) / (v(xdut.d1p) - v(xdut.d1n)))" \
    "wrdata [file tail $stages] stage1 stage2" \
    ".endc"] \n]]

# Figures
set data [measure::touchstone $touchstone]
set band [measure::band $data 3.1e9 4.8e9]
fixture::figure s21_min_db [dict get $band s21_min_db]
fixture::figure s21_ripple_db [dict get $band s21_ripple_db]
fixture::figure s11_max_db [dict get $band s11_max_db]
fixture::figure s21_4g_db [measure::s21_db_at $data 4e9]
set probe [measure::wrdata $boost {gate source}]
fixture::figure boost_4g [measure::boost [lindex [dict get $probe gate] 0] [lindex [dict get $probe source] 0]]
fixture::figure code $code %d

# S21 through the band, and the stagger read from each stage's own peak
foreach frequency {3.1 3.5 3.95 4.4 4.8} {
    fixture::figure s21_[string map {. g} $frequency]_db [measure::s21_db_at $data [expr {$frequency * 1e9}]]
}
set tanks [measure::wrdata $stages {stage1 stage2}]
foreach name {stage1 stage2} figure {f_l_ghz f_h_ghz} {
    set peak [measure::extremes [dict get $tanks scale] [dict get $tanks $name] 1e9 8e9]
    fixture::figure $figure [expr {[dict get $peak fmax_at] / 1e9}]
}
# Out of band and group delay, from the wideband sweep at the pick
# The 50 MHz grid turns the phase by about 0.1 rad a point in band.
set wide [measure::touchstone $wideband]
fixture::figure s21_2g4_db [measure::s21_db_at $wide 2.4e9]
set wlan [measure::band $wide 5.15e9 5.85e9]
fixture::figure s21_wlan_min_db [dict get $wlan s21_min_db]
fixture::figure s21_wlan_max_db [dict get $wlan s21_max_db]
set edges [measure::band_edges $wide 3.0]
fixture::figure band_lower_ghz [expr {[dict get $edges lower] / 1e9}]
fixture::figure band_upper_ghz [expr {[dict get $edges upper] / 1e9}]
set delay [measure::group_delay $wide 3.1e9 4.8e9]
fixture::figure delay_min_ps [expr {1e12 * [dict get $delay min]}]
fixture::figure delay_max_ps [expr {1e12 * [dict get $delay max]}]

foreach name {m1 m2} {
    fixture::figure headroom_${name}_v [fixture::printed $log headroom_$name]
}
