# Initra whole-circuit transient bench

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] .. scripts measure columns.tcl]
source [file join [file dirname [info script]] .. scripts measure transient.tcl]

fixture::setup $argv
set code [fixture::trim_pick]

# Power-up and tone timing
# The supply current settles within 1% by 480 ns at every corner, so the tone waits
# 300 ns after the ramp. Twenty steps a cycle (12.5 ps at 4 GHz) read the gain 0.12 dB
# below a 4 ps step at tt, because the trapezoidal rule reads the tanks as at 4.03 GHz,
# and take a third of the time.
set ramp 200e-9
set tone_start 500e-9
set window_start 510e-9
set stop 520e-9
set frequency [fixture::setting tone]
set step [expr {1.0 / (20 * $frequency)}]

# A -40 dBm available tone from the 100-ohm source: emf of 8.94 mV peak
set emf [expr {2 * sqrt(2 * 100 * 1e-7)}]
set waves [file join $fixture::dir waves.txt]
set supply [file join $fixture::dir supply.txt]
set m1 [fixture::m1_current]
set replica [fixture::replica_current]

# The reference current ramps with the supply, as its source would, because a
# current forced into the iref pin before the DAC's cascodes are biased charges it far above vdd
set log [fixture::simulate function [join [list \
    [fixture::dut $code "pwl(0 0 $ramp {vdd})" "pwl(0 0 $ramp 50u)"] \
    [fixture::replica_copies] \
    "Vsource source_p source_n dc 0 sin(0 $emf $frequency $tone_start)" \
    "Rsource_p source_p rf_inp 50" \
    "Rsource_n source_n rf_inn 50" \
    "Rload rf_outp rf_outn 100" \
    ".save v(rf_outp) v(rf_outn) v(source_p) v(source_n) v(vdd) v(iref) i(Vdd) i(Viref) $m1 $replica [fixture::headroom_saves]" \
    ".control" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "option klu" \
    "tran $step $stop 0 $step" \
    "wrdata [file tail $waves] v(rf_outp)-v(rf_outn) v(source_p)-v(source_n)" \
    "wrdata [file tail $supply] -i(Vdd) v(vdd) i(Viref) v(iref)" \
    "let last = length(time) - 1" \
    "let m1_id = $m1\[last\]" \
    "let replica_id = $replica\[last\]" \
    "print m1_id replica_id" \
    [fixture::headroom_lines last] \
    ".endc"] \n]]

# Gain from the differential amplitudes
set table [measure::wrdata $waves {out emf}]
set time [dict get $table scale]
set out [measure::amplitude $time [dict get $table out] $frequency $window_start]
set in [measure::amplitude $time [dict get $table emf] $frequency $window_start]
fixture::figure gain_db [measure::gain_db $out $in]

# Power over the same settled window
set rails [measure::wrdata $supply {idd vdd iref viref}]
set power [measure::mean_power [dict get $rails scale] [dict get $rails idd] [dict get $rails vdd] \
    [dict get $rails iref] [dict get $rails viref] $window_start $stop]
fixture::figure power_mw $power
# Mean supply current in mA, as the power that it would draw at 1 V
fixture::figure idd_ma [measure::mean_power [dict get $rails scale] [dict get $rails idd] 1.0 0.0 0.0 $window_start $stop]
fixture::figure code $code %d

# M1 against its replica: every M1 finger against the copy of one replica finger
set m1_current [fixture::printed $log m1_id]
fixture::figure m1_ma [expr {1e3 * $m1_current}]
fixture::figure m1_replica_ratio [expr {$m1_current / ([fixture::setting m1_fingers] * [fixture::printed $log replica_id])}]
foreach name {m1 m2} {
    fixture::figure headroom_${name}_v [fixture::printed $log headroom_$name]
}
