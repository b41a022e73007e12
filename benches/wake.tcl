# Initra wake bench

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] .. scripts measure columns.tcl]
source [file join [file dirname [info script]] .. scripts measure transient.tcl]

fixture::setup $argv
set code [fixture::trim_pick]

# Standby and wake timing
# The run starts from the operating point with en high, the settled on state, because
# a power-up at this step would take a quarter of the bench's time. Eight points a
# cycle read the envelope well, and the gain after the wake is judged against the gain
# before standby in the same run, so the step's own error cancels. KLU takes 14% off
# the matrix time here. 250 ns of standby put every clamped node within a millivolt
# of its rail at the sign-off corners, and the M1 gates within 11 mV of vss.
set tone_start 0.0
set before_start 20e-9
set sleep 50e-9
set wake 300e-9
set stop 1360e-9
set edge 100e-12
set frequency [fixture::setting tone]
set step [expr {1.0 / (8 * $frequency)}]
set window_cycles 4
set band_db 1.0
set tracking_db 0.2

# A -40 dBm available tone from the 100-ohm source: emf of 8.94 mV peak
set emf [expr {2 * sqrt(2 * 100 * 1e-7)}]
set omega [expr {2 * acos(-1) * $frequency}]
set enable "pwl(0 {vdd} $sleep {vdd} [expr {$sleep + $edge}] 0 $wake 0 [expr {$wake + $edge}] {vdd})"

# Outputs, supply and the figures of the wake, then the current-setting nodes
set m1 [fixture::m1_current]
set nodes [fixture::standby_nodes]
set probes [list v(rf_outp)-v(rf_outn) -i(Vdd) v(iref) $m1 {*}[lmap {name probe rail} $nodes {set probe}]]
set names [list out idd iref m1 {*}[lmap {name probe rail} $nodes {string cat node_ $name}]]
set saves [lsort -unique [regexp -all -inline {v\([^)]+\)|i\([^)]+\)} [join $probes]]]

# Settle with en high, sleep, then wake with the tone running
set waves [file join $fixture::dir wake.txt]
fixture::simulate wake [join [list \
    [fixture::dut $code "dc {vdd}" "dc 50u" $enable] \
    "Btone source_p source_n v = $emf * min(max((time - $tone_start) / 5n, 0), 1) * sin($omega * time)" \
    "Rsource_p source_p rf_inp 50" \
    "Rsource_n source_n rf_inn 50" \
    "Rload rf_outp rf_outn 100" \
    ".save [join $saves]" \
    ".control" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "option klu" \
    "tran $step $stop 0 $step" \
    "let out = v(rf_outp) - v(rf_outn)" \
    "let idd = -i(Vdd)" \
    "wrdata [file tail $waves] out idd [join [lrange $probes 2 end]]" \
    ".endc"] \n]
set table [measure::wrdata $waves $names]
set time [dict get $table scale]
set out [dict get $table out]

# Gain before standby and at the end of the run
set cycles [expr {int(round(($sleep - $before_start) * $frequency))}]
set before [lindex [dict get [measure::envelope $time $out $frequency $cycles $before_start $sleep] amplitude] 0]
set tail_start [expr {$stop - 30e-9}]
set cycles [expr {int(round(($stop - $tail_start) * $frequency))}]
set after [lindex [dict get [measure::envelope $time $out $frequency $cycles $tail_start $stop] amplitude] 0]
set gain_before [measure::gain_db $before $emf]
set gain_after [measure::gain_db $after $emf]
fixture::figure gain_before_db $gain_before
fixture::figure gain_after_db $gain_after
fixture::figure code $code %d

# Hold standby until every clamped node sits at its rail
# The M2 gates and the M1 gates park through their feeds and are printed only.
set rails [dict create vdd $::env(SIGNOFF_VDD) vss 0.0]
set clamped {itrim ifix vg1 vb3 cas_on}
foreach {name probe rail} $nodes {
    set level [measure::window_mean $time [dict get $table node_$name] [expr {$wake - 10e-9}] $wake]
    fixture::figure node_${name}_v $level
    dict set rails $name $level
}
foreach {name probe rail} $nodes {
    set level [dict get $rails $name]
    if {$name in $clamped && abs($level - [dict get $rails $rail]) > 0.02} {
        error "wake: $name sits at $level V before the wake, more than 20 mV from $rail"
    }
}

# Wake time from the envelope, in windows of a few cycles from the edge at vdd/2
# The edge crosses half of vdd halfway through its rise, and the 1 kohm and the en
# input delay it by a few picoseconds only.
set crossing [expr {$wake + $edge / 2.0}]
set envelope [measure::envelope $time $out $frequency $window_cycles $crossing $stop]
set settling [measure::settling [dict get $envelope time] [dict get $envelope amplitude] $before $band_db $crossing]
set wake_ns [expr {1e9 * [dict get $settling time]}]
if {![dict get $settling settled]} {
    puts "the output never settles within $band_db dB of its gain before standby"
} elseif {abs($gain_after - $gain_before) > $tracking_db} {
    puts "the gain at the end differs from the gain before standby by more than $tracking_db dB"
    set wake_ns [expr {1e9 * [dict get $settling length]}]
}
fixture::figure wake_ns $wake_ns
set handle [open [file join $fixture::dir envelope.txt] w]
puts $handle "time_after_edge relative_db"
foreach t [dict get $envelope time] amplitude [dict get $envelope amplitude] {
    puts $handle "[format %.4e [expr {$t - $crossing}]] [format %.4e [expr {20 * log10(max($amplitude, 1e-12) / $before)}]]"
}
close $handle

# Peaks at the wake against their settled levels, each a mean over a window of the tone
set period [expr {$window_cycles / $frequency}]
foreach name {iref node_vg1 m1 idd} unit {v v ma ma} scale {1 1 1e3 1e3} {
    set values [dict get $table $name]
    set peak [measure::window_peak $time $values $period $crossing $stop]
    set settled [measure::window_mean $time $values $tail_start $stop]
    set name [string map {node_ {}} $name]
    fixture::figure ${name}_peak_$unit [expr {$scale * $peak}]
    fixture::figure ${name}_overshoot_pct [expr {100.0 * ($peak - $settled) / abs($settled)}]
}
