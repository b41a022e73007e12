# Noise tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure noise.tcl]
source [file join $here .. scripts measure columns.tcl]
set cases [file join $here cases]
set listing [file join $here cases noise_listing.txt]
set netlist [file join $here cases devices.spice]

# Compare numbers within a tolerance, relative above 1 and absolute below
proc Near {tolerance expected actual} {
    set expected [regexp -all -inline {[^\s{}]+} $expected]
    set actual [regexp -all -inline {[^\s{}]+} $actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[string is double -strict $e] && [string is double -strict $a]} {
            if {abs($a - $e) > $tolerance * max(1.0, abs($e))} {
                return 0
            }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
foreach exponent {3 5 9} {
    customMatch near$exponent [list Near 1e-$exponent]
}

proc Close {expected actual} {
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-9 * abs($e)} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}
customMatch close Close

proc Case {name} {
    global cases
    return [file join $cases $name]
}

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

# Noise figure

proc SourceNoise {factor resistance} {
    return [expr {sqrt($factor * 4.0 * 1.380649e-23 * 290.0 * $resistance)}]
}

test noise_figure-7.1 {factors 4, 1 and 2 give 6.02, 0 and 3.01 dB} -body {
    measure::noise_figure {3e9 4e9 5e9} [list [SourceNoise 4 50] [SourceNoise 1 50] [SourceNoise 2 50]] 50
} -match near9 -result {6.0205999133 0 3.0102999566}

test noise_figure-7.2 {ngspice matched source and load at 290 K give 3.01 dB} -body {
    set data [measure::wrdata [Case noise_r100.txt] {inoise_spectrum onoise_spectrum}]
    measure::noise_figure [dict get $data scale] [dict get $data inoise_spectrum] 100
} -match near3 -result {3.0103 3.0103 3.0103}

test noise_figure-7.3 {factor within 1e-6 below 1 is accepted} -body {
    measure::noise_figure {4e9} [list [SourceNoise [expr {1 - 5e-7}] 50]] 50
} -match near5 -result 0

test noise_figure-7.4 {factor below 1 is refused} -body {
    measure::noise_figure {3e9 4e9} [list [SourceNoise 2 50] [SourceNoise 0.999 50]] 50
} -returnCodes error -match glob -result {*noise factor 0.999* at 4e9 Hz is below 1*}

test noise_figure-7.5 {RS of zero is refused} -body {
    measure::noise_figure {4e9} {1e-9} 0
} -returnCodes error -match glob -result {*RS is 0, must be positive}

test noise_figure-7.6 {lists of unequal length are refused} -body {
    measure::noise_figure {3e9 4e9} {1e-9} 50
} -returnCodes error -match glob -result {*INOISE has 1 values, FREQS has 2}

test noise_figure-7.7 {garbled density is refused} -body {
    measure::noise_figure {3e9 4e9} {2e-9 -} 50
} -returnCodes error -match glob -result {*INOISE element 1 "-" is not a number}

test noise_figure-7.8 {4kTR of 50 ohm at 290 K is 8.0077642e-19 V^2/Hz, and of 100 ohm twice that} -body {
    list [measure::SourceNoise 50.0] [measure::SourceNoise 100.0]
} -match close -result {8.0077642e-19 1.60155284e-18}

test noise_figure-7.9 {a resistance that is not a number fails} -body {
    list [catch {measure::SourceNoise 50x}] [catch {measure::SourceNoise {}}]
} -result {1 1}

# Noise listing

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

# Netlist devices

test devices-1.1 {the follower is the nfet at minimum length} -body {
    measure::netlist_devices $netlist sized sky130_fd_pr__nfet_01v8 {l 0.15}
} -result xmf

test devices-1.2 {lengths pick the same devices in either order} -body {
    list [measure::netlist_devices $netlist sized sky130_fd_pr__nfet_01v8 {l 1}] \
        [measure::netlist_devices $netlist extracted sky130_fd_pr__nfet_01v8 {l 1}] \
        [measure::netlist_devices $netlist extracted sky130_fd_pr__nfet_01v8 {l 0.15}]
} -result {{xms xmr} {x0 x1} x2}

test devices-1.3 {a finger is w over nf wide} -body {
    list [measure::netlist_devices $netlist sized sky130_fd_pr__nfet_01v8 {w 2 l 1}] \
        [measure::netlist_devices $netlist sized sky130_fd_pr__nfet_01v8 {w 2.5}] \
        [measure::netlist_devices $netlist extracted sky130_fd_pr__nfet_01v8 {w 2 l 1}]
} -result {{xms xmr} xmf {x0 x1}}

test devices-1.4 {a fixed-width resistor model is its device type at that width} -body {
    list [measure::netlist_devices $netlist extracted sky130_fd_pr__res_high_po {l 51}] \
        [measure::netlist_devices $netlist extracted sky130_fd_pr__res_high_po {w 0.35}] \
        [measure::netlist_devices $netlist sized sky130_fd_pr__res_high_po {w 0.35 l 51}]
} -result {x4 {x3 x4} xrf}

test devices-1.5 {an empty size takes every device of the type} -body {
    measure::netlist_devices $netlist extracted sky130_fd_pr__res_high_po {}
} -result {x3 x4 x5}

test devices-1.6 {other device types and inner subcircuits are left out} -body {
    list [measure::netlist_devices $netlist sized sky130_fd_pr__pfet_01v8 {}] \
        [measure::netlist_devices $netlist outer sky130_fd_pr__nfet_01v8 {}]
} -result {xmp xmo}

test devices-2.1 {no device that fits fails} -body {
    measure::netlist_devices $netlist sized sky130_fd_pr__nfet_01v8 {l 0.5}
} -returnCodes error -match glob -result {*no sky130_fd_pr__nfet_01v8 in sized*}

test devices-2.2 {a missing cell fails} -body {
    measure::netlist_devices $netlist initra_buffer sky130_fd_pr__nfet_01v8 {l 1}
} -returnCodes error -match glob -result {*no subcircuit initra_buffer*}

test devices-2.3 {a missing file fails} -body {
    measure::netlist_devices [file join $here cases no_such.spice] sized sky130_fd_pr__nfet_01v8 {l 1}
} -returnCodes error -match glob -result {*no such file*}

test devices-2.4 {a size given as an expression fails} -body {
    measure::netlist_devices $netlist garbled sky130_fd_pr__nfet_01v8 {l 1}
} -returnCodes error -match glob -result {*xmg l "{lmin}" is not a number*}

test devices-2.5 {a device without the size asked for fails} -body {
    measure::netlist_devices $netlist unsized sky130_fd_pr__nfet_01v8 {l 1}
} -returnCodes error -match glob -result {*xmn in unsized has no l*}

test devices-2.6 {a size other than w and l fails} -body {
    measure::netlist_devices $netlist sized sky130_fd_pr__nfet_01v8 {nf 9}
} -returnCodes error -match glob -result {*size key "nf" is not w or l*}

test devices-2.7 {a cell defined twice fails} -body {
    measure::netlist_devices [Listing ".subckt twice a\nX1 a a a a sky130_fd_pr__nfet_01v8 l=1 w=1\n.ends\n.subckt twice a\n.ends"] twice sky130_fd_pr__nfet_01v8 {}
} -returnCodes error -match glob -result {*defined twice*}

cleanupTests
