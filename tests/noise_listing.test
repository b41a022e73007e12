# Noise listing tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set listing [file join $here cases noise_listing.txt]

proc Close {expected actual} {
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-9 * abs($e)} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}
customMatch close Close

# Write a listing into the build folder
proc Listing {text} {
    global here
    set folder [file join $here .. build tests noise]
    file mkdir $folder
    set path [file join $folder listing.txt]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test groups-1.1 {a group adds the squares of its device totals, not their parts} -body {
    dict get [measure::noise_groups $listing {follower {onoise.m.xdut.xbuf.xm3?.msky130_fd_pr__nfet_01v8}}] follower
} -match close -result [expr {3.0e-10 ** 2 + 4.0e-10 ** 2}]

test groups-1.2 {a resistor's body and head add} -body {
    dict get [measure::noise_groups $listing {rq2 {onoise_r.xdut.xcore.xcs.xrq2.rbody onoise_r.xdut.xcore.xcs.xrq2.rhead}}] rq2
} -match close -result [expr {6.0e-10 ** 2 + 8.0e-10 ** 2}]

test groups-1.3 {the source group takes both unequal halves} -body {
    dict get [measure::noise_groups $listing {source {onoise_rsource_p onoise_rsource_n}}] source
} -match close -result 2.5e-17

test groups-1.4 {a term against the source is their ratio} -body {
    set groups [measure::noise_groups $listing {source {onoise_rsource_?} rq2 {onoise_r.xdut.xcore.xcs.xrq2.r*}}]
    expr {[dict get $groups rq2] / [dict get $groups source]}
} -match close -result [expr {1.0e-18 / 2.5e-17}]

test groups-2.1 {a group that matches nothing fails} -body {
    measure::noise_groups $listing {missing {onoise.m.xdut.xcore.xcg.xm1a*}}
} -returnCodes error -match glob -result {*no vector of group missing*}

test groups-2.2 {a garbled line fails} -body {
    measure::noise_groups [Listing "frequency = 4e9\nonoise_rsource_p 3e-9"] {source onoise_rsource_p}
} -returnCodes error -match glob -result {*cannot parse*}

test groups-2.3 {a NaN fails} -body {
    measure::noise_groups [Listing "frequency = 4e9\nonoise_rsource_p = nan"] {source onoise_rsource_p}
} -returnCodes error -match glob -result {*not a finite number*}

test groups-2.4 {a listing without frequency fails} -body {
    measure::noise_groups [Listing "onoise_rsource_p = 3e-9"] {source onoise_rsource_p}
} -returnCodes error -match glob -result {*no frequency*}

test groups-2.5 {a missing file fails} -body {
    measure::noise_groups [file join $here cases no_such_listing.txt] {source onoise_rsource_p}
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
