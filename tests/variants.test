# Variant table and band grid tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches fixture.tcl]

# Run a bench's setup with ARGUMENTS and the signoff environment of a corner
proc Setup {arguments} {
    foreach {name value} {SIGNOFF_HEADER h SIGNOFF_NETLIST n SIGNOFF_DIR d SIGNOFF_CORNER tt
            SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27} {
        set ::env($name) $value
    }
    fixture::setup $arguments
    return $fixture::variant
}

test variants-1.1 {both variants, band group 1 first} -body {
    variants::names
} -result {bg1 hb}

test variants-1.2 {each band lies below the other's and holds its tone and listed frequencies} -body {
    set result {}
    foreach name {bg1 hb} {
        lassign [variants::get $name band] low high
        set tone [variants::get $name tone]
        set listed [variants::get $name listed]
        lappend result [expr {$low < $tone && $tone < $high && [lindex $listed 0] == $low && [lindex $listed end] == $high}]
    }
    lappend result [expr {[lindex [variants::get bg1 band] 1] < [lindex [variants::get hb band] 0]}]
} -result {1 1 1}

test variants-1.3 {the HB fields are its own} -body {
    list [variants::get hb top] [variants::get hb band] [variants::get hb tone] [variants::get hb stability]
} -result {initra_hb_lna {6.24e9 8.24e9} 7.2e9 30e9}

test variants-1.4 {an unknown variant fails and names the known ones} -body {
    variants::get nokit band
} -returnCodes error -result {variants: no variant 'nokit' (known: bg1, hb)}

test variants-1.5 {an unknown field fails} -body {
    variants::get hb colour
} -returnCodes error -result {variants: variant hb has no field 'colour'}

test label-2.1 {whole, one-decimal and two-decimal GHz} -body {
    lmap frequency {4e9 3.1e9 3.95e9 7.2e9 8.24e9 16e9} {variants::label $frequency}
} -result {4g 3g1 3g95 7g2 8g24 16g}

test grid-3.1 {the band with the number of points asked} -body {
    set fixture::variant bg1
    fixture::band_grid 69
} -result {lin 69 3.1e9 4.8e9}

test grid-3.2 {band group 1's tone already lies on 69 points} -body {
    set fixture::variant bg1
    fixture::band_grid 69 4e9
} -result {lin 69 3.1e9 4.8e9}

# 7.2 GHz lies 0.96 of 2.0 GHz into the HB band, so the grid needs a multiple of 25 steps
test grid-3.3 {the HB tone needs 75 steps, the first count from 69 points up} -body {
    set fixture::variant hb
    fixture::band_grid 69 7.2e9
} -result {lin 76 6.24e9 8.24e9}

test grid-3.4 {a frequency that no grid up to twice the points holds fails} -body {
    set fixture::variant hb
    fixture::band_grid 5 7.2001e9
} -returnCodes error -result {fixture: no grid of 5 to 10 points over the band holds 7.2001e9 Hz}

test setup-4.1 {a bench takes its variant from the command line} -body {
    Setup hb
} -output {variant hb (initra_hb_lna), corner tt, vdd 1.8 V, 27 C, seed nominal
} -result hb

test setup-4.2 {a bench without its variant stops} -body {
    Setup {}
} -returnCodes error -result {usage: tclsh BENCH.tcl VARIANT, one of bg1, hb}

test setup-4.3 {a bench with an unknown variant stops} -body {
    Setup nokit
} -returnCodes error -result {variants: no variant 'nokit' (known: bg1, hb)}

cleanupTests
