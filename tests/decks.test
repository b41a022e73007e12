# Block deck tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set benches [file join $here .. benches]
set standins [file join $here cases block_standins.spice]
set work [makeDirectory decks_work]

# Run a block deck in ngspice with stand-ins for its block and the kit
# EXTRA holds cards placed ahead of the deck's own. Returns a dict of each printed
# "name = number", and fails where ngspice reports an error.
proc RunDeck {deck extra} {
    global benches standins work
    set channel [open [file join $benches $deck] r]
    set lines [split [read $channel] \n]
    close $channel
    set body [join [list [lindex $lines 0] ".param vdd=1.8" ".include \"$standins\"" {*}$extra {*}[lrange $lines 1 end]] \n]
    set path [file join $work $deck]
    set channel [open $path w]
    puts $channel $body
    close $channel
    set status [catch {exec ngspice -b $path 2>@1} output]
    if {$status || [regexp -nocase -line {^\s*error|could not find|unknown subckt} $output]} {
        error "ngspice failed on $deck: [string range $output end-400 end]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Name one stand-in buffer initra_buffer
proc Alias {standin} {
    return [list ".subckt initra_buffer inp inn outp outn vb3 vdd vss" \
        "Xstandin inp inn outp outn vb3 vdd vss $standin" ".ends"]
}

# Pick figures by name, three decimals, a rounded zero unsigned
proc Figures {figures names} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name printed"
        }
        lappend values [string map {-0.000 0.000} [format %.3f [dict get $figures $name]]]
    }
    return $values
}

# Bias deck

test bias-1.1 {g2p at exactly 6/7 of vdd reads no error} -body {
    Figures [RunDeck bias.sp {".param g2p_ratio = {6 / 7}"}] {vg2_error_pct vg2_offset_pct vg2_v}
} -result {0.000 0.000 1.543}

test bias-1.2 {g2p 1.5% high reads an error of 1.5% and an offset of +1.5%} -body {
    Figures [RunDeck bias.sp {".param g2p_ratio = {6 / 7 * 1.015}"}] {vg2_error_pct vg2_offset_pct}
} -result {1.500 1.500}

test bias-1.3 {g2p 2% low reads an error of 2% and an offset of -2%} -body {
    Figures [RunDeck bias.sp {".param g2p_ratio = {6 / 7 * 0.98}"}] {vg2_error_pct vg2_offset_pct}
} -result {2.000 -2.000}

test buffer-2.1 {a deck whose block is missing fails} -body {
    RunDeck buffer.sp {}
} -returnCodes error -match glob -result {ngspice failed on buffer.sp*}

# Buffer deck

test buffer-1.1 {a flat gain of 0.5 reads -6.02 dB at both ends} -body {
    Figures [RunDeck buffer.sp [Alias initra_buffer_flat]] {gain_min_db gain_max_db}
} -result {-6.021 -6.021}

test buffer-1.2 {a pole at 4 GHz puts the least gain at 4.8 GHz} -body {
    Figures [RunDeck buffer.sp [Alias initra_buffer_lowpass]] {gain_min_db gain_max_db}
} -result {-3.874 -2.043}

test buffer-1.3 {a rising response puts the least gain at 3.1 GHz} -body {
    Figures [RunDeck buffer.sp [Alias initra_buffer_highpass]] {gain_min_db gain_max_db}
} -result {-4.257 -2.290}

test buffer-2.2 {a figure that the deck does not print fails} -body {
    Figures [RunDeck buffer.sp [Alias initra_buffer_flat]] {gain_mean_db}
} -returnCodes error -result {no gain_mean_db printed}

removeDirectory decks_work
cleanupTests
