# Initra trim pick

source [file join [file dirname [file normalize [info script]]] measure touchstone.tcl]
source [file join [file dirname [file normalize [info script]]] variants.tcl]

namespace eval trim {
    variable codes 16
    variable reference 100.0
    variable window_db 0.1

    # Widen the window by a hair, so that a step of exactly 0.1 dB, as printed in a file, still counts
    # as inside after the round trip through re, im and log10.
    variable slack_db 1e-6
}

proc trim::Fail {message} {
    return -code error -errorcode {TRIM pick} "trim::pick: $message"
}

# Worst in-band S11 of one code file
proc trim::Worst {path low high} {
    variable reference

    # Read the file
    if {![file isfile $path]} {
        Fail "$path: no such file"
    }
    if {[catch {measure::touchstone $path} data]} {
        Fail $data
    }

    # Check the reference
    set z0 [dict get $data z0]
    if {$z0 != $reference} {
        Fail "$path: reference is $z0 ohm, not [format %g $reference] ohm"
    }

    # Take the band
    if {[catch {measure::band $data $low $high} figures]} {
        Fail "$path: $figures"
    }
    return [dict get $figures s11_max_db]
}

proc trim::pick {variant dir} {
    variable codes
    variable window_db
    variable slack_db

    # Look up the band
    if {[catch {variants::get $variant band} band]} {
        Fail $band
    }
    lassign $band low high

    # Read every code before picking
    set worst {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend worst [Worst [file join $dir [format code%02d.s2p $code]] $low $high]
    }

    # Find the least worst case
    set least [tcl::mathfunc::min {*}$worst]

    # Take the lowest code within the window of it
    set pick {}
    for {set code 0} {$code < $codes} {incr code} {
        if {abs([lindex $worst $code] - $least) <= $window_db + $slack_db} {
            set pick $code
            break
        }
    }

    return [dict create \
        code $pick \
        s11_worst_db [lindex $worst $pick] \
        range_end [expr {$pick == 0 || $pick == $codes - 1}] \
        worst_db $worst]
}

# Command line
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh [info script] VARIANT DIR\
            (VARIANT is [join [variants::names] " or "], DIR holds code00.s2p to code15.s2p)"
        exit 2
    }
    if {[catch {trim::pick {*}$::argv} result]} {
        puts stderr $result
        exit 1
    }
    puts "code = [dict get $result code]"
    puts [format "s11_worst_db = %.3f" [dict get $result s11_worst_db]]
    puts "range_end = [dict get $result range_end]"
}
