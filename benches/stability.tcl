# Initra stability bench

source [file join [file dirname [info script]] fixture.tcl]

fixture::setup $argv
set top [fixture::setting stability]

# Two-port from 10 MHz to the variant's top at every code, one ngspice run
set lines [list [fixture::dut 0] \
    "Vport1 rf_inp rf_inn dc 0 ac 1 portnum 1 z0 100" \
    "Vport2 rf_outp rf_outn dc 0 ac 0 portnum 2 z0 100" \
    ".control" "let Rbase = 100"]
set files {}
for {set code 0} {$code < 16} {incr code} {
    lappend lines {*}[fixture::code_alters $code]
    set file [file join $fixture::dir [format code%02d.s2p $code]]
    lappend lines "sp dec 25 1e7 $top" "wrs2p [file tail $file]" "destroy all"
    lappend files $file
}
lappend lines ".endc"
fixture::simulate sparam [join $lines \n]

# mu and mu' with scikit-rf
set result [exec python3 [file join $fixture::root scripts stability.py] {*}$files]
puts $result

# Common-mode step at every code
set lines [list [fixture::dut 0] \
    "Rsource_p rf_inp centre 50" \
    "Rsource_n rf_inn centre 50" \
    "Vstep centre 0 dc 0 pwl(0 0 1n 0 1.02n 10m)" \
    "Rload rf_outp rf_outn 100" \
    ".save v(xdut.d2p) v(xdut.d2n)" \
    ".control" \
    "option klu"]
set steps {}
for {set code 0} {$code < 16} {incr code} {
    lappend lines {*}[fixture::code_alters $code]
    set file [file join $fixture::dir [format step%02d.txt $code]]
    lappend lines "tran 5p 21n 0 5p" "wrdata [file tail $file] (v(xdut.d2p)+v(xdut.d2n))/2" "destroy all"
    lappend steps $file
}
lappend lines ".endc"
fixture::simulate step [join $lines \n]
puts [exec python3 [file join $fixture::root scripts cm_poles.py] --start 1.1e-9 {*}$steps]
