# Initra noise-figure bench

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]

fixture::setup
set code [fixture::trim_pick]

# Source resistors make their noise at 290 K whatever the corner's temperature
set source_offset [expr {16.85 - $::env(SIGNOFF_TEMP)}]
set spectrum [file join $fixture::dir noise.txt]
set terms [file join $fixture::dir terms.txt]
set feeds {xrf1a xrf1b xrf2a xrf2b}
set log [fixture::simulate noise [join [list \
    [fixture::dut $code] \
    "Vsource source_p source_n dc 0 ac 1" \
    "Rsource_p source_p rf_inp 50 dtemp=$source_offset" \
    "Rsource_n source_n rf_inn 50 dtemp=$source_offset" \
    "Rload rf_outp rf_outn 100 noisy=0" \
    ".control" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "op" \
    [fixture::headroom_lines] \
    "noise v(rf_outp,rf_outn) Vsource lin 69 3.1e9 4.8e9 1" \
    "setplot noise1" \
    "wrdata [file tail $spectrum] inoise_spectrum" \
    "wrdata [file tail $terms] onoise_rsource_p onoise_rsource_n [join [lmap feed $feeds {string cat onoise_r.xdut.xbias.$feed.rbody " " onoise_r.xdut.xbias.$feed.rhead}]]" \
    ".endc"] \n]]

# Figures
set table [measure::wrdata $spectrum inoise]
set figures [measure::noise_figure [dict get $table scale] [dict get $table inoise] 100]
set band [measure::extremes [dict get $table scale] $figures 3.1e9 4.8e9]
fixture::figure nf_max_db [dict get $band max]
fixture::figure nf_min_db [dict get $band min]
fixture::figure code $code %d
foreach frequency {3.1 3.5 3.95 4.4 4.8} {
    fixture::figure nf_[string map {. g} $frequency]_db [measure::value_at [dict get $table scale] $figures [expr {$frequency * 1e9}]]
}
foreach name {m1 m2} {
    fixture::figure headroom_${name}_v [fixture::printed $log headroom_$name]
}

# Gate-feed contributions as noise-factor terms at the top of the band
set labels {source_p source_n}
foreach feed $feeds {
    lappend labels $feed.body $feed.head
}
set table [measure::wrdata $terms $labels]
set sources [list [lindex [dict get $table source_p] end] [lindex [dict get $table source_n] end]]
puts "noise-factor terms at [format %.2f [expr {[lindex [dict get $table scale] end] / 1e9}]] GHz:"
foreach feed $feeds {
    set term [measure::noise_factor_term [list [lindex [dict get $table $feed.body] end] [lindex [dict get $table $feed.head] end]] $sources]
    puts [format "  gate feed %-5s %.4f" [string range $feed 1 end] $term]
}
