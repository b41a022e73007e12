# Initra bench fixture

namespace eval fixture {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable variant ""
    variable corner ""
    variable dir ""
    variable pad 100e-15
    variable mixer 150e-15
}

source [file join $fixture::root scripts variants.tcl]

# Read the variant from the command line and the corner that signoff hands to a command bench
proc fixture::setup {arguments} {
    variable variant
    variable corner
    variable dir
    if {[llength $arguments] != 1} {
        error "usage: tclsh BENCH.tcl VARIANT, one of [join [variants::names] {, }]"
    }
    variants::get [lindex $arguments 0]
    set variant [lindex $arguments 0]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "fixture: $name is not set; run this bench through signoff"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set dir $::env(SIGNOFF_DIR)
    puts "variant $variant ([variants::get $variant top]), corner $corner, vdd $::env(SIGNOFF_VDD) V, [expr {$::env(SIGNOFF_TEMP)}] C, seed [fixture::seed]"
}

proc fixture::seed {} {
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        return $::env(SIGNOFF_SEED)
    }
    return nominal
}

# One field of the variant's row in scripts/variants.tcl
proc fixture::setting {field} {
    variable variant
    return [variants::get $variant $field]
}

# Models, the listed blocks (drawn ones extracted from their layouts) and the top level
proc fixture::includes {} {
    variable root
    return [join [list \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"[file join $root circuit [setting top].spice]\""] \n]
}

# Trim pins of one code, each driven through 1 kohm
proc fixture::code_sources {code} {
    set lines {}
    foreach bit {3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
        lappend lines "Vtrim$bit trim${bit}_drive 0 dc $level" "Rtrim$bit trim${bit}_drive trim$bit 1k"
    }
    return [join $lines \n]
}

# Control lines that move the trim pins to another code within one run
proc fixture::code_alters {code} {
    return [lmap bit {3 2 1 0} {
        string cat "alter Vtrim$bit dc = " [expr {($code >> $bit) & 1 ? $::env(SIGNOFF_VDD) : 0}]
    }]
}

# The amplifier with its pads, reference current and mixer load
#   supply, reference and enable: source texts, for example "dc {vdd}" or PWL ramps;
#   en follows the supply unless told otherwise, through 1 kohm as the code pins are
proc fixture::dut {code {supply "dc {vdd}"} {reference "dc 50u"} {enable ""}} {
    if {$enable eq ""} {
        set enable $supply
    }
    return [join [list \
        "Xdut rf_inp rf_inn rf_outp rf_outn en trim3 trim2 trim1 trim0 iref vdd 0 [setting top]" \
        "Vdd vdd 0 $supply" \
        "Ven en_drive 0 $enable" \
        "Ren en_drive en 1k" \
        "Iref 0 iref_source $reference" \
        "Riref iref_source 0 1meg" \
        "Ciref iref_source 0 1p" \
        "Viref iref_source iref dc 0" \
        [code_sources $code] \
        [loads]] \n]
}

# Pads at the input and the mixer at the output, each pin to ground
proc fixture::loads {} {
    variable pad
    variable mixer
    return [join [list \
        "Cpadp rf_inp 0 $pad" \
        "Cpadn rf_inn 0 $pad" \
        "Cmixp rf_outp 0 $mixer" \
        "Cmixn rf_outn 0 $mixer"] \n]
}

# The same loads as the model fit sees them, differential: two pins in series halve each
proc fixture::differential_loads {} {
    variable pad
    variable mixer
    return [dict create z0 100.0 c_pad [expr {0.5 * $pad}] c_load [expr {0.5 * $mixer}]]
}

# Noise source and load of the noise-figure runs
# Source resistors make their noise at 290 K whatever the circuit's temperature, and
# the load is noiseless.
proc fixture::noise_ports {{temp ""}} {
    if {$temp eq ""} {
        set temp $::env(SIGNOFF_TEMP)
    }
    set offset [expr {16.85 - $temp}]
    return [join [list \
        "Vsource source_p source_n dc 0 ac 1" \
        "Rsource_p source_p rf_inp 50 dtemp=$offset" \
        "Rsource_n source_n rf_inn 50 dtemp=$offset" \
        "Rload rf_outp rf_outn 100 noisy=0"] \n]
}

# Headroom probes
# Vds comes from nets of initra_lna and Vdsat from the copies of the replica fingers
# below. The M1 replica runs at M1's current density. The M2 replica runs below M2's
# density, which the bleed sink raises, and M2's Vds includes its 20 ohm degeneration,
# so the M2 figure reads a little high.
proc fixture::headroom_terms {} {
    set m1 "@m.xm1_copy.msky130_fd_pr__nfet_01v8"
    set m2 "@m.xm2_copy.msky130_fd_pr__nfet_01v8_lvt"
    return [list \
        m1 "v(xdut.d1p) - v(rf_inp)" "${m1}\[vdsat\]" \
        m2 "v(xdut.d2p) - v(xdut.s2p)" "${m2}\[vdsat\]"]
}

# Copies of one M1 replica finger and one M2 replica finger, outside the amplifier
# A device inside an extracted bias network is renumbered and cannot be probed, so each
# copy repeats one finger of XMR1 or XMR2 (same model, size and junctions) and its
# terminals follow the labelled replica nets through controlled sources, which load
# nothing. A copy has its own mismatch draw, so in a mismatch sample it reads a finger
# like the replica's at the replica's voltages, not one of the replica's own fingers.
proc fixture::replica_copies {} {
    return [join [list \
        "Em1_copy_drain m1_copy_drain 0 xdut.xbias.rd1 0 1" \
        "Em1_copy_gate m1_copy_gate 0 xdut.xbias.vg1 0 1" \
        "Em1_copy_source m1_copy_source 0 xdut.xbias.rs1 0 1" \
        "Xm1_copy m1_copy_drain m1_copy_gate m1_copy_source 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "Em2_copy_drain m2_copy_drain 0 xdut.xbias.vg1 0 1" \
        "Em2_copy_gate m2_copy_gate 0 xdut.xbias.vg2 0 1" \
        "Em2_copy_source m2_copy_source 0 xdut.xbias.rm2 0 1" \
        "Xm2_copy m2_copy_drain m2_copy_gate m2_copy_source m2_copy_source sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78"] \n]
}

# Drain current of the M1 replica finger's copy
proc fixture::replica_current {} {
    return "@m.xm1_copy.msky130_fd_pr__nfet_01v8\[id\]"
}

# A net of the trim DAC inside the core, by the name that the netlist gives it
# Extraction flattens the core and keeps the DAC's nets as xdac_NAME.
proc fixture::dac_net {name} {
    set handle [open $::env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    if {[regexp -nocase -line {^\.subckt\s+initra_trim_dac\s} $text]} {
        return "xdut.xcore.xdac.$name"
    }
    if {![regexp -nocase "\\sxdac_$name\\s" $text]} {
        error "fixture: the extracted core has no net xdac_$name"
    }
    return "xdut.xcore.xdac_$name"
}

# Nodes that set a current, each with the rail or node that standby holds it at
# The DAC's mirror gates stay biased, because the reference keeps sinking iref. The
# flips' source floats just below vdd behind the open header.
proc fixture::standby_nodes {} {
    return [list \
        vdd_bias v(xdut.xbias.vdd_bias) floating \
        itrim v(xdut.itrim) vdd \
        ifix v(xdut.ifix) vdd \
        vg1 v(xdut.xbias.vg1) vss \
        gp v(xdut.gp) vss \
        vg2 v(xdut.xbias.vg2) vdd \
        g2p v(xdut.g2p) vdd \
        vb3 v(xdut.vb3) vss \
        cas_on v([dac_net cas_on]) vss \
        ref_gate v([dac_net ref_gate]) biased]
}

# M1's current, from the Ls branch outside the core
proc fixture::m1_current {} {
    return "i(l.xdut.xlsa.l1)"
}

# Vectors that a transient must save for the headroom probes
proc fixture::headroom_saves {} {
    set vectors {}
    foreach {name vds vdsat} [headroom_terms] {
        lappend vectors {*}[regexp -all -inline {v\([^)]+\)|@[^\]]+\]} "$vds $vdsat"]
    }
    return [join [lsort -unique $vectors]]
}

# Control lines that print Vds - Vdsat of each probe, after an op or at a transient's index
proc fixture::headroom_lines {{index ""}} {
    set lines {}
    foreach {name vds vdsat} [headroom_terms] {
        if {$index ne ""} {
            set vds "($vds)\[$index\]"
            set vdsat "($vdsat)\[$index\]"
        }
        lappend lines "let headroom_$name = $vds - ($vdsat)" "print headroom_$name"
    }
    return [join $lines \n]
}

# Run one deck in the bench's folder; any ngspice error fails the bench
#   heading: the lines above the body, by default the models and the amplifier
proc fixture::simulate {name body {heading ""}} {
    variable dir
    if {$heading eq ""} {
        set heading [includes]
    }
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set handle [open $deck w]
    puts $handle "* initra $name at $fixture::corner\n$heading\n$body\n.end"
    close $handle
    puts "running $name"

    # Run in the bench's folder and name files there by their tails, because
    # ngspice lowercases the path that wrs2p is given
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b [file tail $deck] >& [file tail $log]} message]
    cd $here
    set handle [open $log]
    set text [read $handle]
    close $handle
    set bad [regexp -all -line -inline -nocase {^.*(\yerror\y|simulation\(s\) aborted|timestep too small|no such command|singular matrix|unable to open|could not find|undefined parameter|unrecognized parameter|not a valid).*$} $text]
    if {$status || [llength $bad]} {
        error "ngspice failed in $name: [lrange $bad 0 2] $message (see $log)"
    }
    return $text
}

# Values that a log printed as "name = number"
proc fixture::printed {text name} {
    if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "fixture: the log printed no number for $name"
    }
    return $value
}

# Print a figure for signoff
proc fixture::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# Trim pick: a 16-code S-parameter run over the variant's band, then the trim procedure
# on its files
# The codes are stepped with alter in one run, because the mismatch draw of a
# sample holds across the run; the grid is coarse, the figures come later at the pick.
proc fixture::trim_pick {} {
    variable root
    variable dir
    variable variant
    # Load the procedure at the global level, so that its measurements land in ::measure
    uplevel #0 [list source [file join $root scripts trim.tcl]]
    set lines [list [dut 0] \
        "Vport1 rf_inp rf_inn dc 0 ac 1 portnum 1 z0 100" \
        "Vport2 rf_outp rf_outn dc 0 ac 0 portnum 2 z0 100" \
        ".control" "let Rbase = 100"]
    for {set code 0} {$code < 16} {incr code} {
        lappend lines {*}[code_alters $code] \
            "sp [band_grid 18]" [format "wrs2p code%02d.s2p" $code] "destroy all"
    }
    lappend lines ".endc"
    simulate pick [join $lines \n]
    set pick [trim::pick $variant $dir]
    puts "trim pick: code [dict get $pick code], worst S11 [format %.2f [dict get $pick s11_worst_db]] dB, range end [dict get $pick range_end]"
    return [dict get $pick code]
}

# A linear grid of POINTS over the variant's band, as sp, ac and noise take it
#   on: a frequency that must be a point of the grid, found by adding points up to a
#   second POINTS
proc fixture::band_grid {points {on ""}} {
    lassign [setting band] low high
    if {$on ne ""} {
        set least $points
        while {abs(fmod(($on - $low) / ($high - $low) * ($points - 1) + 0.5, 1.0) - 0.5) > 1e-6} {
            if {[incr points] > 2 * $least} {
                error "fixture: no grid of $least to [expr {2 * $least}] points over the band holds $on Hz"
            }
        }
    }
    return "lin $points $low $high"
}

# Tones at FREQS, available from 100 ohm, into a circuit whose input is rf_inp, rf_inn
# and whose output is loaded by 100 ohm; returns the wrdata table of the source and
# each probe
#   circuit: its lines, with any mixer and pad loads; probes: name and expression pairs
#   levels: one {pin_dbm start stop} a power, each tone of pin_dbm and read from start
#   to stop
# Each level ramps in over RAMP from the end of the window before it, or from time 0,
# and settles until its own window, because tones switched on at full amplitude leave
# a slow differential tail at d1 (38 uV at 10 ns, halving every 5 ns) that leaks into
# its IM3 bins.
proc fixture::tone_run {name circuit freqs levels step probes {heading ""} {ramp 5e-9}} {
    variable dir
    set sines [join [lmap freq $freqs {
        string cat "sin(" [expr {2.0 * acos(-1.0) * $freq}] " * time)"
    }] " + "]
    set probes [linsert $probes 0 source "v(source_p)-v(source_n)"]
    set saves [lsort -unique [regexp -all -inline {v\([^)]+\)} [dict values $probes]]]

    # Build the envelope of emf steps, one tone's emf peak and differential
    set envelope {}
    set previous_emf 0.0
    set previous_stop 0.0
    foreach level $levels {
        lassign $level pin_dbm start stop
        if {$start < $previous_stop + $ramp - 1e-15 || $stop <= $start} {
            error "fixture::tone_run: level $level leaves no ramp after the window before it, or is empty"
        }
        set emf [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $pin_dbm / 10.0))}]
        lappend envelope "[expr {$emf - $previous_emf}] * min(max((time - $previous_stop) / $ramp, 0), 1)"
        set previous_emf $emf
        set previous_stop $stop
    }

    # Run from the operating point, saving from just before the first window
    set first [lindex $levels 0 1]
    simulate $name [join [list \
        $circuit \
        "Btones source_p source_n v = ([join $envelope { + }]) * ($sines)" \
        "Rsource_p source_p rf_inp 50" \
        "Rsource_n source_n rf_inn 50" \
        "Rload rf_outp rf_outn 100" \
        ".save [join $saves]" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran $step $previous_stop [expr {$first - 100 * $step}] $step" \
        "wrdata $name.txt [join [dict values $probes]]" \
        ".endc"] \n] $heading
    return [measure::wrdata [file join $dir $name.txt] [dict keys $probes]]
}

# Two tones at F1 and F2 through tone_run, then the tone amplitudes of the source and
# each probe, one dict of probes a level
proc fixture::two_tone {name circuit f1 f2 levels step probes {heading ""}} {
    set table [tone_run $name $circuit [list $f1 $f2] $levels $step $probes $heading]
    set result {}
    foreach level $levels {
        lassign $level pin_dbm start stop
        set tones [dict create]
        foreach probe [lrange [dict keys $table] 1 end] {
            dict set tones $probe [measure::two_tone [dict get $table scale] [dict get $table $probe] $f1 $f2 $start $stop]
        }
        lappend result $tones
    }
    return $result
}
