# Initra standby bench

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] .. scripts measure columns.tcl]
source [file join [file dirname [info script]] .. scripts measure transient.tcl]

fixture::setup $argv
set code [fixture::trim_pick]

# Power-up and standby timing
# The part enters standby from the on state, because a node left unclamped then decays
# with a 1/t tail that a start in standby never shows. The current is read over a fixed
# window after the edge, never until it settles.
set ramp 200e-9
set edge 1e-6
set fall 100e-12
set window_start [expr {$edge + 5e-6}]
set window_stop [expr {$edge + 10e-6}]
set on_start [expr {$edge - 100e-9}]

# Supply, pin, outputs and the current-setting nodes
set nodes [fixture::standby_nodes]
set probes [list -i(Vdd) v(iref) v(rf_outp) v(rf_outn) {*}[lmap {name probe rail} $nodes {set probe}]]

# Power up with en high, then drop en through its 1 kohm
set waves [file join $fixture::dir standby.txt]
fixture::simulate standby [join [list \
    [fixture::dut $code "pwl(0 0 $ramp {vdd})" "pwl(0 0 $ramp 50u)" \
        "pwl(0 0 $ramp {vdd} $edge {vdd} [expr {$edge + $fall}] 0)"] \
    "Rsource rf_inp rf_inn 100" \
    "Rload rf_outp rf_outn 100" \
    ".save i(Vdd) [lrange $probes 1 end]" \
    ".control" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "tran 1n $window_stop 0 20n" \
    "let idd = -i(Vdd)" \
    "wrdata [file tail $waves] idd [join [lrange $probes 1 end]]" \
    ".endc"] \n]

# Off current over the fixed window, on-state figures just before the edge
set names [list idd iref outp outn {*}[lmap {name probe rail} $nodes {set name}]]
set table [measure::wrdata $waves $names]
set time [dict get $table scale]
fixture::figure off_ua [expr {1e6 * [measure::window_mean $time [dict get $table idd] $window_start $window_stop]}]
fixture::figure on_ma [expr {1e3 * [measure::window_mean $time [dict get $table idd] $on_start $edge]}]
fixture::figure code $code %d
foreach state {on off} start [list $on_start [expr {$window_stop - 1e-6}]] stop [list $edge $window_stop] {
    fixture::figure iref_${state}_v [measure::window_mean $time [dict get $table iref] $start $stop]
    set outp [measure::window_mean $time [dict get $table outp] $start $stop]
    set outn [measure::window_mean $time [dict get $table outn] $start $stop]
    fixture::figure out_${state}_v [expr {($outp + $outn) / 2.0}]
}

# Each current-setting node at the end of the window
set last [expr {$window_stop - 100e-9}]
foreach {name probe rail} $nodes {
    fixture::figure node_${name}_v [measure::window_mean $time [dict get $table $name] $last $window_stop]
}
