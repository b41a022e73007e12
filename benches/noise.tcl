# Initra noise-figure bench

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] .. scripts measure columns.tcl]
source [file join [file dirname [info script]] .. scripts measure noise.tcl]
source [file join [file dirname [info script]] .. scripts measure sweeps.tcl]

fixture::setup $argv
set code [fixture::trim_pick]
lassign [fixture::setting band] low high

set spectrum [file join $fixture::dir noise.txt]
set log [fixture::simulate noise [join [list \
    [fixture::dut $code] \
    [fixture::replica_copies] \
    [fixture::noise_ports] \
    ".control" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "op" \
    [fixture::headroom_lines] \
    "noise v(rf_outp,rf_outn) Vsource [fixture::band_grid 69] 1" \
    "setplot noise1" \
    "wrdata [file tail $spectrum] inoise_spectrum" \
    "noise v(rf_outp,rf_outn) Vsource lin 1 $low $low 1" \
    "setplot noise3" \
    "print all > terms_low.txt" \
    "noise v(rf_outp,rf_outn) Vsource lin 1 $high $high 1" \
    "setplot noise4" \
    "print all > terms_high.txt" \
    ".endc"] \n]]

# Figures
set table [measure::wrdata $spectrum inoise]
set figures [measure::noise_figure [dict get $table scale] [dict get $table inoise] 100]
set band [measure::extremes [dict get $table scale] $figures $low $high]
fixture::figure nf_max_db [dict get $band max]
fixture::figure nf_min_db [dict get $band min]
fixture::figure code $code %d
foreach frequency [fixture::setting listed] {
    fixture::figure nf_[variants::label $frequency]_db [measure::value_at [dict get $table scale] $figures $frequency]
}
foreach name {m1 m2} {
    fixture::figure headroom_${name}_v [fixture::printed $log headroom_$name]
}

# Noise-factor terms at both ends of the band, because the later stages count most at
# the top and the input's loss at the bottom
# An extracted block is flat and its devices renumbered, so its terms are grouped by
# device type: the core's only low-Vt nfets are M2, its nfets are M1 and the DAC (whose
# noise does not reach the output at RF), its generic poly resistors are Rdeg, and its
# high-resistance poly holds Rq1, Rq2 and the DAC's bias resistor.
set groups {
    source {onoise_rsource_p onoise_rsource_n}
    "M1 pair and DAC" {onoise.m.xdut.xcore.*.msky130_fd_pr__nfet_01v8}
    "M2 pair" {onoise.m.xdut.xcore.*.msky130_fd_pr__nfet_01v8_lvt}
    "M2 degeneration" {onoise_r.xdut.xcore.*.rsky130_fd_pr__res_generic_po}
    "Rq1 and Rq2" {onoise_r.xdut.xcore.*.rbody onoise_r.xdut.xcore.*.rhead}
    "Ls loss" {onoise_r.xdut.xls*.r1}
    "L1 loss" {onoise_r.xdut.xl1*.r1}
    "L2 loss" {onoise_r.xdut.xl2*.r1}
}

# Add the buffer's and bias network's groups
# Where one device type of a block holds two groups, they differ in finger size, so the
# instances of each group are found by size in the netlist that the bench simulates,
# which names them the same way whether a block is schematic or extracted. The bleed
# sinks' fingers have the size of XMB3, their reference, which joins their group.
set sized {
    follower {xbuf initra_buffer sky130_fd_pr__nfet_01v8 {l 0.15}}
    "follower sinks" {xbuf initra_buffer sky130_fd_pr__nfet_01v8 {l 1}}
    "follower gate resistors" {xbuf initra_buffer sky130_fd_pr__res_high_po {}}
    "bleed sinks and XMB3" {xbias initra_bias sky130_fd_pr__nfet_01v8 {w 2 l 1}}
    "gate feeds" {xbias initra_bias sky130_fd_pr__res_high_po {l 51}}
}
dict for {group spec} $sized {
    lassign $spec instance cell type size
    set patterns {}
    foreach name [measure::netlist_devices $::env(SIGNOFF_NETLIST) $cell $type $size] {
        if {[string match *fet* $type]} {
            lappend patterns onoise.m.xdut.$instance.$name.m$type
        } else {
            lappend patterns onoise_r.xdut.$instance.$name.*rbody onoise_r.xdut.$instance.$name.*rhead
        }
    }
    dict set groups $group $patterns
}

# Print each group against the source
foreach edge {low high} frequency [list $low $high] {
    set totals [measure::noise_groups [file join $fixture::dir terms_$edge.txt] $groups]
    set source [dict get $totals source]
    puts "noise-factor terms at [format %g [expr {$frequency / 1e9}]] GHz:"
    dict for {group total} $totals {
        if {$group ne "source"} {
            puts [format "  %-30s %.4f" $group [expr {$total / $source}]]
        }
    }
}
