# Trim pick tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts trim.tcl]
source $script

proc Case {name} {
    global here
    return [file join $here cases trim $name]
}

# Summarise a pick as code, worst S11 and range flag
proc Pick {variant name} {
    set pick [trim::pick $variant [Case $name]]
    return [format "%d %.3f %d" [dict get $pick code] [dict get $pick s11_worst_db] [dict get $pick range_end]]
}

# Run the command line, returning its exit status and everything it printed
proc Command {args} {
    global script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# DR-10: -12.05, -12.13, -12.21 dB at codes 6, 7, 8, the rest at -9 dB.
# The least is -12.21 (code 8). Code 7 is 0.08 dB from it and code 6 is 0.16 dB, so the pick is 7.
test trim-1.1 {DR-10 case in DB with Hz picks code 7} -body {
    Pick bg1 dr10_db_hz
} -result {7 -12.130 0}

test trim-1.2 {DR-10 case in MA with GHz picks code 7} -body {
    Pick bg1 dr10_ma_ghz
} -result {7 -12.130 0}

test trim-1.3 {DR-10 case in RI with GHz picks code 7} -body {
    Pick bg1 dr10_ri_ghz
} -result {7 -12.130 0}

# Reversed, the least is -12.21 at code 6 and nothing lower lies within 0.1 dB
test trim-1.4 {DR-10 case reversed picks code 6} -body {
    Pick bg1 dr10_reversed
} -result {6 -12.210 0}

test trim-1.5 {worst S11 of all 16 codes in code order} -body {
    lmap value [dict get [trim::pick bg1 [Case dr10_ri_ghz]] worst_db] {format %.3f $value}
} -result [list {*}[lrepeat 6 -9.000] -12.050 -12.130 -12.210 {*}[lrepeat 7 -9.000]]

# Chain: -11.00, -11.06, -11.12, -11.18, -11.24 at codes 3 to 7.
# Only code 6 (0.06 dB) lies within 0.1 dB of -11.24; code 5 is 0.12 dB away.
test trim-2.1 {a chain of small steps counts only against the least} -body {
    Pick bg1 chain
} -result {6 -11.180 0}

# Boundary: -12.20 at code 9, -12.10 at code 4 (exactly 0.1 dB), -12.09 at code 3 (0.11 dB)
test trim-2.2 {exactly 0.1 dB is inside the window, 0.11 dB is not} -body {
    Pick bg1 boundary
} -result {4 -12.100 0}

# Single: -14 + 0.8 |code - 11| dB, so code 10 and 12 are 0.8 dB above code 11
test trim-2.3 {a clear single minimum} -body {
    Pick bg1 single
} -result {11 -14.000 0}

# Slope -15 + 0.5 code dB
test trim-2.4 {least at code 0 is picked and flagged} -body {
    Pick bg1 end_low
} -result {0 -15.000 1}

# Slope -7.5 - 0.5 code dB, in DB with Hz
test trim-2.5 {least at code 15 is picked and flagged} -body {
    Pick bg1 end_high
} -result {15 -15.000 1}

# Band edge: code 9 is -14 dB at 4.8 GHz, the rest -10 dB at 3.1 or 4.8 GHz.
# Points at 3.09 and 4.81 GHz (-4 dB on code 9) would make the pick code 0 if they were read.
test trim-2.6 {worst point on a band edge, worse points just outside ignored} -body {
    Pick bg1 band_edge
} -result {9 -14.000 0}

test trim-2.7 {band edge worst values of codes 8 and 9} -body {
    set worst [dict get [trim::pick bg1 [Case band_edge]] worst_db]
    format "%.3f %.3f" [lindex $worst 8] [lindex $worst 9]
} -result {-10.000 -14.000}

# Bad inputs, each with one spoiled file
test trim-3.1 {a missing code file is refused and named} -body {
    trim::pick bg1 [Case bad_missing]
} -returnCodes error -match glob -result {*bad_missing/code05.s2p: no such file}

test trim-3.2 {a NaN is refused and its file named} -body {
    trim::pick bg1 [Case bad_nan]
} -returnCodes error -match glob -result {*bad_nan/code09.s2p:5:*not a finite number}

test trim-3.3 {an unparsed line is refused and its file named} -body {
    trim::pick bg1 [Case bad_unparsed]
} -returnCodes error -match glob -result {*bad_unparsed/code12.s2p:6: cannot parse*}

test trim-3.4 {unsorted frequencies are refused and their file named} -body {
    trim::pick bg1 [Case bad_unsorted]
} -returnCodes error -match glob -result {*bad_unsorted/code03.s2p:6:*does not increase*}

test trim-3.5 {a file ending below 4.8 GHz is refused and named} -body {
    trim::pick bg1 [Case bad_short]
} -returnCodes error -match glob -result {*bad_short/code14.s2p:*below FMAX*}

test trim-3.6 {a 50 ohm reference is refused and its file named} -body {
    trim::pick bg1 [Case bad_reference]
} -returnCodes error -match glob -result {*bad_reference/code07.s2p: reference is 50.0 ohm, not 100 ohm}

test trim-3.7 {a missing folder is refused and its first file named} -body {
    trim::pick bg1 [Case nowhere]
} -returnCodes error -match glob -result {*nowhere/code00.s2p: no such file}

# Command line
test trim-4.1 {command line prints the pick} -body {
    Command bg1 [Case dr10_ma_ghz]
} -result [list 0 "code = 7\ns11_worst_db = -12.130\nrange_end = 0"]

test trim-4.2 {command line prints the range flag} -body {
    Command bg1 [Case end_high]
} -result [list 0 "code = 15\ns11_worst_db = -15.000\nrange_end = 1"]

test trim-4.3 {command line fails on a bad file, names it and picks nothing} -body {
    lassign [Command bg1 [Case bad_reference]] status output
    list $status [string match *bad_reference/code07.s2p* $output] [regexp -line {^code = } $output]
} -result {1 1 0}

test trim-4.4 {command line without arguments fails} -body {
    lassign [Command] status output
    list $status [string match usage:* $output]
} -result {2 1}

test trim-4.5 {sourcing the script does not run the command line} -body {
    exec [info nameofexecutable] << [list apply {{script dir} {
        set ::argv [list bg1 $dir]
        source $script
        puts [dict get [trim::pick bg1 $dir] code]
    }} $script [Case single]]
} -result 11

test trim-4.6 {command line without the variant fails with the usage line} -body {
    lassign [Command [Case single]] status output
    list $status [string match "usage: * VARIANT DIR *" $output] [regexp -line {^code = } $output]
} -result {2 1 0}

test trim-4.7 {command line with three arguments fails with the usage line} -body {
    lassign [Command bg1 [Case single] extra] status output
    list $status [string match "usage: * VARIANT DIR *" $output]
} -result {2 1}

test trim-4.8 {command line with an unknown variant fails and names it} -body {
    lassign [Command nokit [Case single]] status output
    list $status [string match "*no variant 'nokit'*" $output] [regexp -line {^code = } $output]
} -result {1 1 0}

test trim-4.9 {command line with the folder first fails} -body {
    lassign [Command [Case single] bg1] status output
    list $status [string match "*no variant '*single'*" $output] [regexp -line {^code = } $output]
} -result {1 1 0}

test trim-4.10 {command line prints a high band pick} -body {
    Command hb [Case hb_tie]
} -result [list 0 "code = 11\ns11_worst_db = -13.330\nrange_end = 0"]

test trim-4.11 {command line refuses low band files for the high band and picks nothing} -body {
    lassign [Command hb [Case bg1_only]] status output
    list $status [string match *bg1_only/code00.s2p*below* $output] [regexp -line {^code = } $output]
} -result {1 1 0}

# High band near tie: -13.28, -13.33, -13.40 dB at codes 10, 11, 12 (7.24 GHz), the rest at -9 dB.
# The least is -13.40 (code 12). Code 11 is 0.07 dB from it and code 10 is 0.12 dB, so the pick is 11.
test trim-5.1 {high band near tie picks code 11} -body {
    Pick hb hb_tie
} -result {11 -13.330 0}

test trim-5.2 {high band worst values of codes 10 to 12} -body {
    set worst [dict get [trim::pick hb [Case hb_tie]] worst_db]
    lmap value [lrange $worst 10 12] {format %.3f $value}
} -result {-13.280 -13.330 -13.400}

# High band edge: code 5 is -14 dB at 8.24 GHz, the rest -10 dB at 6.24 or 8.24 GHz, so the pick is 5.
# Points at 6.23 and 8.25 GHz (-4 dB on code 5) would make it code 0 if they were read. Over
# 3.1 to 4.8 GHz code 12 is -16 dB, code 5 -3 dB and the rest -8 dB, so that band picks code 12.
test trim-5.3 {high band worst point on a band edge picks code 5} -body {
    Pick hb hb_edge
} -result {5 -14.000 0}

test trim-5.4 {high band edge worst values of codes 4 and 5} -body {
    set worst [dict get [trim::pick hb [Case hb_edge]] worst_db]
    format "%.3f %.3f" [lindex $worst 4] [lindex $worst 5]
} -result {-10.000 -14.000}

test trim-5.5 {the same files judged over band group 1 pick code 12} -body {
    Pick bg1 hb_edge
} -result {12 -16.000 0}

# Low band only: -12.40 and -12.48 dB at codes 4 and 5, the rest at -9 dB, swept 3.0 to 7.0 GHz.
# Code 4 is 0.08 dB from the least, so the pick is 4.
test trim-5.6 {a set covering only band group 1 picks code 4 over band group 1} -body {
    Pick bg1 bg1_only
} -result {4 -12.400 0}

test trim-5.7 {a set covering only band group 1 is refused for the high band and named} -body {
    trim::pick hb [Case bg1_only]
} -returnCodes error -match glob -result {*bg1_only/code00.s2p: *data end at 7000000000.0 Hz, below FMAX 8240000000.0 Hz}

test trim-5.8 {a high band set is refused for band group 1 and named} -body {
    trim::pick bg1 [Case hb_tie]
} -returnCodes error -match glob -result {*hb_tie/code00.s2p: *data start at 6000000000.0 Hz, above FMIN 3100000000.0 Hz}

test trim-5.9 {an unknown variant is refused and named} -body {
    trim::pick nokit [Case single]
} -returnCodes error -match glob -result {trim::pick: *no variant 'nokit'*}

cleanupTests
