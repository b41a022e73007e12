# Initra two-tone linearity bench

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] .. scripts measure columns.tcl]
source [file join [file dirname [info script]] .. scripts measure intermodulation.tcl]
source [file join [file dirname [info script]] .. scripts measure transient.tcl]

fixture::setup $argv
set code [fixture::trim_pick]

# Tones and timing
# Two tones 20 MHz either side of the variant's tone. The 50 ns window holds whole
# periods of both tones and both IM3 products (199, 201, 197 and 203 at 4 GHz). A 1 ps
# step puts iip3_dbm within 0.02 dB of a 0.5 ps run at 4 GHz.
set tone [fixture::setting tone]
set f1 [expr {$tone - 20e6}]
set f2 [expr {$tone + 20e6}]
set pin_dbm -45.0

# Run both tones from the operating point
set measured [fixture::two_tone linearity [fixture::dut $code] $f1 $f2 [list [list $pin_dbm 10e-9 60e-9]] 1e-12 {
    d1 "v(xdut.d1p)-v(xdut.d1n)"
    d2 "v(xdut.d2p)-v(xdut.d2n)"
    out "v(rf_outp)-v(rf_outn)"
}]
set measured [lindex $measured 0]
foreach node {source d1 d2 out} {
    set tones($node) [dict get $measured $node]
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
