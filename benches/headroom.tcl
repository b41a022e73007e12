# Initra headroom bench

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] .. scripts measure columns.tcl]
source [file join [file dirname [info script]] .. scripts measure transient.tcl]

fixture::setup $argv

# Power-up transient at both ends of the trim range
set ramp 200e-9
set m1 [fixture::m1_current]
foreach code {0 15} {
    set log [fixture::simulate headroom$code [join [list \
        [fixture::dut $code "pwl(0 0 $ramp {vdd})" "pwl(0 0 $ramp 50u)"] \
        [fixture::replica_copies] \
        "Rsource rf_inp rf_inn 100" \
        "Rload rf_outp rf_outn 100" \
        ".save $m1 v(vdd) v(xdut.xbias.vdd_bias) v(xdut.xbias.vg2_foot) [fixture::headroom_saves]" \
        ".control" \
        "tran 1n 800n" \
        "let last = length(time) - 1" \
        "let m1_id = $m1\[last\]" \
        "let divider_drop = v(xdut.xbias.vg2_foot)\[last\]" \
        "print m1_id" \
        "print divider_drop" \
        "let header_drop = v(vdd)\[last\] - v(xdut.xbias.vdd_bias)\[last\]" \
        "print header_drop" \
        [fixture::headroom_lines last] \
        ".endc"] \n]]
    fixture::figure m1_ma_code$code [expr {1e3 * [fixture::printed $log m1_id]}]
    fixture::figure divider_drop_mv_code$code [expr {1e3 * [fixture::printed $log divider_drop]}]
    fixture::figure header_drop_mv_code$code [expr {1e3 * [fixture::printed $log header_drop]}]
    foreach name {m1 m2} {
        fixture::figure headroom_${name}_code${code}_v [fixture::printed $log headroom_$name]
    }
}

# Step iref by 10% after settling and watch the M1 gate reference
# The replica stack and the cascoded iref input are local loops, so vg1 must settle
# without ringing at every corner.
set step_at 1e-6
set log [fixture::simulate iref_step [join [list \
    [fixture::dut 8 "pwl(0 0 $ramp {vdd})" "pwl(0 0 $ramp 50u $step_at 50u [expr {$step_at + 1e-9}] 55u)"] \
    "Rsource rf_inp rf_inn 100" \
    "Rload rf_outp rf_outn 100" \
    ".save v(xdut.xbias.vg1)" \
    ".control" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "tran 0.5n 2u 0 0.5n" \
    "wrdata vg1.txt v(xdut.xbias.vg1)" \
    ".endc"] \n]]
set table [measure::wrdata [file join $fixture::dir vg1.txt] vg1]
set response [measure::step_response [dict get $table scale] [dict get $table vg1] $step_at 100e-9]
fixture::figure vg1_step_mv [expr {1e3 * [dict get $response step]}]
fixture::figure vg1_overshoot_pct [dict get $response overshoot_pct]
fixture::figure vg1_settling_ns [expr {1e9 * [dict get $response settling]}]
