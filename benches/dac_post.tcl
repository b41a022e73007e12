# Initra trim DAC figures

source [file join [file dirname [info script]] .. scripts measure columns.tcl]
source [file join [file dirname [info script]] .. scripts measure currents.tcl]

# Read the 16-code sweep that the deck wrote
if {![info exists ::env(SIGNOFF_DIR)]} {
    error "dac_post: SIGNOFF_DIR is not set; run this through signoff"
}
set table [measure::wrdata [file join $::env(SIGNOFF_DIR) dac.txt] {itrim iref ifix vout}]
set codes [lmap code [dict get $table scale] {expr {round($code)}}]

# Ratio of itrim and ifix to the current into the iref pin
set trim [measure::dac_error $codes [dict get $table itrim] [dict get $table iref]]
puts "ratio_error_pct = [format %.4g [dict get $trim error]]"
puts "worst code [dict get $trim code]"
set fixed [measure::ratio_error [dict get $table ifix] [dict get $table iref]]
puts "ifix_error_pct = [format %.4g [dict get $fixed error]]"
puts "itrim_pin_min_v = [format %.4g [tcl::mathfunc::min {*}[dict get $table vout]]]"
