# Initra two-tone linearity bench

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]

fixture::setup
set code [fixture::trim_pick]

# Tones and timing
# The window holds whole periods of both tones and both IM3 products (199, 201, 197
# and 203). A 1 ps step puts iip3_dbm within 0.02 dB of a 0.5 ps run.
set f1 3.98e9
set f2 4.02e9
set pin_dbm -45.0
set ramp 5e-9
set window_start 10e-9
set stop 60e-9
set step 1e-12

# Emf of one tone, peak and differential, for its available power from 100 ohm
set emf [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $pin_dbm / 10.0))}]
set omega1 [expr {2.0 * acos(-1.0) * $f1}]
set omega2 [expr {2.0 * acos(-1.0) * $f2}]
set waves [file join $fixture::dir waves.txt]

# Run both tones from the operating point
# The tones ramp up over 5 ns, because switched on at full amplitude they leave a
# slow differential tail at d1 (38 uV at 10 ns, halving every 5 ns) that leaks into
# its IM3 bins
fixture::simulate linearity [join [list \
    [fixture::dut $code] \
    "Btones source_p source_n v = $emf * min(time / $ramp, 1) * (sin($omega1 * time) + sin($omega2 * time))" \
    "Rsource_p source_p rf_inp 50" \
    "Rsource_n source_n rf_inn 50" \
    "Rload rf_outp rf_outn 100" \
    ".save v(source_p) v(source_n) v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n) v(rf_outp) v(rf_outn)" \
    ".control" \
    "set num_threads=1" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "tran $step $stop [expr {$window_start - 100 * $step}] $step" \
    "wrdata [file tail $waves] v(source_p)-v(source_n) v(xdut.d1p)-v(xdut.d1n) v(xdut.d2p)-v(xdut.d2n) v(rf_outp)-v(rf_outn)" \
    ".endc"] \n]

# Measure the tones at each node
set nodes {source d1 d2 out}
set table [measure::wrdata $waves $nodes]
set time [dict get $table scale]
foreach node $nodes {
    set tones($node) [measure::two_tone $time [dict get $table $node] $f1 $f2 $window_start $stop]
    set fundamental($node) [expr {0.5 * ([dict get $tones($node) f1] + [dict get $tones($node) f2])}]
    puts "$node: [join [lmap {name value} $tones($node) {format "%s %.4g V" $name $value}] {, }]"
}

# Print the output and node figures
fixture::figure iip3_dbm [measure::iip3_dbm $tones(out) $pin_dbm]
foreach node {d1 d2 out} {
    set im3($node) [measure::im3_dbc $tones($node)]
    fixture::figure im3_${node}_dbc $im3($node)
    fixture::figure fundamental_${node}_mv [expr {1e3 * $fundamental($node)}]
}
fixture::figure gain_db [measure::gain_db $fundamental(out) $fundamental(source)]
fixture::figure code $code %d

# Refer each stage's own IM3 to the input
# Each stage raises the ratio of IM3 to fundamental amplitude by its own product. Taken
# in phase with the products before it, a rise of r gives the stage a share of
# Pin - 10 log10(r) dBm, and the shares add as 1/P in mW to iip3_dbm. The CG stage
# is counted from the source, which carries no IM3. Where the ratio falls across a stage,
# its products cancel those before it and no share is printed.
foreach {stage to from} {cg d1 {} cs d2 d1 follower out d2} {
    set before [expr {$from eq {} ? {} : $im3($from)}]
    if {[catch {measure::stage_iip3_dbm $pin_dbm $im3($to) $before} share]} {
        if {![string match {*does not rise*} $share]} {
            error $share
        }
        puts "IM3 falls across the $stage stage, so it has no share"
    } else {
        fixture::figure iip3_${stage}_dbm $share
    }
}
