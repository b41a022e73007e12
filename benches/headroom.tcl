# Initra headroom bench

source [file join [file dirname [info script]] fixture.tcl]

fixture::setup

# Power-up transient at both ends of the trim range
set ramp 200e-9
set m1 [fixture::m1_current]
foreach code {0 15} {
    set log [fixture::simulate headroom$code [join [list \
        [fixture::dut $code "pwl(0 0 $ramp {vdd})" "pwl(0 0 $ramp 50u)"] \
        "Rsource rf_inp rf_inn 100" \
        "Rload rf_outp rf_outn 100" \
        ".save $m1 [fixture::headroom_saves]" \
        ".control" \
        "tran 1n 800n" \
        "let last = length(time) - 1" \
        "let m1_id = $m1\[last\]" \
        "print m1_id" \
        [fixture::headroom_lines last] \
        ".endc"] \n]]
    fixture::figure m1_ma_code$code [expr {1e3 * [fixture::printed $log m1_id]}]
    foreach name {m1 m2} {
        fixture::figure headroom_${name}_code${code}_v [fixture::printed $log headroom_$name]
    }
}
