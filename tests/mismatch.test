# Mismatch draw across trim steps

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set folder [file join $here .. build tests mismatch]
file mkdir $folder

# Read the kit as signoff does, in HSPICE compatibility mode
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $handle
set env(SPICE_USERINIT_DIR) $folder

# Threshold of one kit device after each of 16 alterparam and reset steps
proc Thresholds {seed} {
    global folder
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [file join $folder seed$seed.sp]
    set lines [list "* mismatch across reset" ".lib \"$library\" tt_mm" ".option seed=$seed" ".param code=0" \
        "X1 d g 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16" \
        "Vd d 0 0.5" "Vg g 0 {0.7 + 0 * code}" ".control" "set num_threads=1"]
    for {set code 0} {$code < 16} {incr code} {
        lappend lines "alterparam code=$code" "reset" "op" "echo threshold $code \$&@m.x1.msky130_fd_pr__nfet_01v8\[vth\]"
    }
    lappend lines ".endc" ".end"
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set start [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] 2>@1} text]
    cd $start
    if {$status} {
        error "ngspice failed: $text"
    }
    set values [regexp -all -inline -line {^threshold \d+ (\S+)$} $text]
    if {[llength $values] != 32} {
        error "expected 16 thresholds, the log has [expr {[llength $values] / 2}]"
    }
    return [lmap {line value} $values {set value}]
}

test mismatch-1.1 {one draw holds at all 16 codes} -body {
    llength [lsort -unique [Thresholds 3]]
} -result 1

test mismatch-1.2 {another seed draws another device} -body {
    expr {[lindex [Thresholds 3] 0] != [lindex [Thresholds 4] 0]}
} -result 1

cleanupTests
