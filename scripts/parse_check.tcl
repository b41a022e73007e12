# Initra netlist build check

# Load every block with the kit's typical models and solve the top level once
if {![info exists ::env(PDK_ROOT)]} {
    error "parse_check: PDK_ROOT is not set"
}
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file exists $library]} {
    error "parse_check: no model library at $library"
}
set folder [file join build parse]
file mkdir $folder

# Read the kit as signoff does, in HSPICE compatibility mode
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $handle
set env(SPICE_USERINIT_DIR) [file normalize $folder]
set deck [file join $folder parse.sp]
set handle [open $deck w]
puts $handle "* initra netlist check\n.lib \"$library\" tt\n.param vdd=1.8"
foreach file $argv {
    puts "reading $file"
    puts $handle ".include \"[file normalize $file]\""
}
puts $handle {Xdut rf_inp rf_inn rf_outp rf_outn en trim3 trim2 trim1 trim0 iref vdd 0 initra_lna
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}
Iref 0 iref 50u
Vtrim3 trim3 0 dc {vdd}
Vtrim2 trim2 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim0 trim0 0 dc 0
Rload rf_outp rf_outn 100
.control
set num_threads=1
op
print i(Vdd)
.endc
.end}
close $handle
set log [file join $folder parse.log]

# Run in the build folder, because ngspice leaves model-check logs where it runs
set here [pwd]
cd $folder
set status [catch {exec ngspice -b [file tail $deck] >& [file tail $log]} message]
cd $here
set handle [open $log]
set text [read $handle]
close $handle
if {$status || [regexp -line -nocase {^.*(error|could not find|unknown subckt|singular).*$} $text bad]} {
    error "parse_check: ngspice failed: [expr {[info exists bad] ? $bad : $message}] (see $log)"
}
if {![regexp -line {i\(vdd\)\s*=\s*(\S+)} $text -> current] || $current >= 0} {
    error "parse_check: the top level drew no supply current (see $log)"
}
puts [format "every block loads, and the top level draws %.2f mA at code 8" [expr {-1e3 * $current}]]
