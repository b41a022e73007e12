# Initra model sweeps

set sweeps_root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $sweeps_root benches fixture.tcl]
source [file join $sweeps_root scripts measure columns.tcl]
source [file join $sweeps_root scripts measure transient.tcl]
source [file join $sweeps_root scripts measure intermodulation.tcl]
source [file join $sweeps_root scripts model_fit.tcl]

namespace eval sweeps {
    variable root $::sweeps_root
    variable corners {tt ss_hot ss_cold ff_cold}
    variable workers 2
    variable config signoff/initra.toml
    variable output build/model_sweeps
    variable document doc/model_sweeps.rst
    variable osdi build/model/initra_lna.osdi

    # Band points and the second tone's offset
    variable freqs {3.1e9 3.5e9 4.0e9 4.4e9 4.8e9}
    variable spacing 10e6

    # Two tones: a 5 ns ramp, then whole periods of the tones and of the IM3 and IM5
    # products from 10 to 110 ns
    variable tone_dbm -40.0
    variable tone_ramp 5e-9
    variable tone_start 10e-9
    variable tone_stop 110e-9
    variable step 1e-12

    # One tone: a 2 ns ramp, then 10 ns of whole periods of every band point from 5 ns
    variable ramp 2e-9
    variable single_start 5e-9
    variable single_stop 15e-9

    # Compression search
    variable reference_dbm -40.0
    variable coarse_dbm -30.0
    variable coarse_step_db 1.0
    variable ceiling_dbm 5.0
    variable tolerance_db 0.05
    variable most_steps 60

    # Spectrum at 4.00 and 4.01 GHz
    variable spectrum_f1 4.00e9
    variable spectrum_powers {-40.0 -30.0 -20.0}
    variable floor_margin_db 6.0

    # V_IP3 of the floor reference, which leaves the model linear at every level swept
    variable linear_v_ip3 1e3
}

proc sweeps::Fail {caller message} {
    return -code error -errorcode [list SWEEPS $caller] "sweeps::$caller: $message"
}

# Compression search

# Input power in dBm where the gain falls 1 dB below its value at -40 dBm. GAIN is a
# command prefix that takes an available input power in dBm and returns a gain in dB.
# The power is stepped from -30 dBm in 1 dB steps up to +5 dBm, then the last step is
# bisected to 0.05 dB.
proc sweeps::p1db {gain} {
    variable reference_dbm
    variable coarse_dbm
    variable coarse_step_db
    variable ceiling_dbm
    variable tolerance_db
    set caller p1db
    if {[llength $gain] == 0} {
        Fail $caller "no gain command"
    }
    set count 0

    # Take the small-signal reference
    set reference [Gain $caller $gain $reference_dbm count]
    set target [expr {$reference - 1.0}]

    # Step up until the gain is 1 dB down
    set low $reference_dbm
    set low_gain $reference
    set high {}
    set steps [expr {int(floor(($ceiling_dbm - $coarse_dbm) / $coarse_step_db + 1e-9))}]
    for {set index 0} {$index <= $steps} {incr index} {
        set pin [expr {$coarse_dbm + $index * $coarse_step_db}]
        set value [Gain $caller $gain $pin count]
        if {$value <= $target} {
            set high $pin
            set high_gain $value
            break
        }
        set low $pin
        set low_gain $value
    }
    if {$high eq {}} {
        Fail $caller "the gain stays within 1 dB of [format %.3f $reference] dB (at [format %g $reference_dbm] dBm) up to [format %+g $ceiling_dbm] dBm, so there is no 1 dB compression point below it"
    }

    # Bisect the last step, then interpolate across what is left of it
    while {$high - $low > $tolerance_db} {
        set middle [expr {0.5 * ($low + $high)}]
        set value [Gain $caller $gain $middle count]
        if {$value <= $target} {
            set high $middle
            set high_gain $value
        } else {
            set low $middle
            set low_gain $value
        }
    }
    set p1db [expr {$low + ($high - $low) * ($low_gain - $target) / ($low_gain - $high_gain)}]
    return [dict create p1db_dbm $p1db reference_db $reference steps $count]
}

# Call the gain command once, within the step count, and check its answer
proc sweeps::Gain {caller gain pin countName} {
    variable most_steps
    upvar 1 $countName count
    incr count
    if {$count > $most_steps} {
        Fail $caller "no answer within $most_steps gain evaluations"
    }
    set text [uplevel #0 [list {*}$gain $pin]]
    return [measure::Reported sweeps $caller {measure::Number $caller "gain at [format %g $pin] dBm" $text}]
}

# Levels

# Power in dBm of a sine of AMPLITUDE volts across RESISTANCE ohm
proc sweeps::dbm {amplitude {resistance 100.0}} {
    set caller dbm
    set amplitude [measure::Reported sweeps $caller {measure::Number $caller AMPLITUDE $amplitude}]
    set resistance [measure::Reported sweeps $caller {measure::Positive $caller RESISTANCE $resistance}]
    if {$amplitude <= 0} {
        Fail $caller "amplitude $amplitude V has no level in dBm"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}]
}

# Model cards

# The card of a file that holds one ".model NAME initra_lna key=value ..." line
proc sweeps::read_card {path} {
    set caller read_card
    set lines [measure::Reported sweeps $caller {measure::Lines $caller $path}]

    set found {}
    set comment {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "*"} {
            lappend comment $line
            continue
        }
        if {![string match -nocase .model* $line]} {
            Fail $caller "$path:$number: cannot parse \"$line\""
        }
        if {$found ne {}} {
            Fail $caller "$path:$number: a second .model line"
        }
        set found [list $number $line]
    }
    if {$found eq {}} {
        Fail $caller "$path: no .model line"
    }

    # Split the line into its name and parameters
    lassign $found number line
    set fields [regexp -all -inline {\S+} $line]
    lassign $fields keyword name module
    if {$module ne "initra_lna"} {
        Fail $caller "$path:$number: the card is for \"$module\", not initra_lna"
    }
    set parameters [dict create]
    foreach field [lrange $fields 3 end] {
        if {![regexp {^([a-z_0-9]+)=(.*)$} $field -> key text]} {
            Fail $caller "$path:$number: \"$field\" is not key=value"
        }
        if {[dict exists $parameters $key]} {
            Fail $caller "$path:$number: $key is given twice"
        }
        dict set parameters $key [measure::Reported sweeps $caller {measure::Number $caller "$path:$number: $key" $text}]
    }
    if {[catch {fit::model_card $parameters $name} card]} {
        regsub {^fit::\S+: } $card {} card
        Fail $caller "$path:$number: $card"
    }

    # Read the trim code that the model bench writes in its comment
    set code {}
    regexp {code (\d+)} [join $comment] -> code
    return [dict create name $name parameters $parameters line $line code $code]
}

# The card made linear, for the numerical floor
proc sweeps::linear_card {card} {
    variable linear_v_ip3
    set parameters [dict get $card parameters]
    dict set parameters v_ip3 $linear_v_ip3
    return [fit::model_card $parameters [dict get $card name]]
}

# The fitted model in the model bench's fixture
proc sweeps::circuit {card} {
    return [join [list "Nlna rf_inp rf_inn rf_outp rf_outn [dict get $card name]" [fixture::loads]] \n]
}

# Runs

# Label of a frequency for file names, 3.1e9 as 3g1
proc sweeps::label {freq} {
    return [string map {. g} [format %.1f [expr {$freq / 1e9}]]]
}

# Tones of PIN_DBM each at FREQS into the card in the model bench's fixture, ramped
# in over RAMP, then the source and output waveforms from just before START to STOP
proc sweeps::run_tones {name card freqs pin_dbm ramp start stop} {
    variable step
    return [fixture::tone_run $name [circuit $card] $freqs [list [list $pin_dbm $start $stop]] $step \
        {out "v(rf_outp)-v(rf_outn)"} [dict get $card line] $ramp]
}

# Gain in dB of one tone of PIN_DBM at FREQ
proc sweeps::tone_gain {name card freq pin_dbm} {
    variable ramp
    variable single_start
    variable single_stop
    set table [run_tones $name $card [list $freq] $pin_dbm $ramp $single_start $single_stop]
    set times [dict get $table scale]
    set out [measure::amplitude $times [dict get $table out] $freq $single_start]
    set source [measure::amplitude $times [dict get $table source] $freq $single_start]
    return [measure::gain_db $out $source]
}

# Output amplitudes of two tones at F1 and F1 + 10 MHz: the tones, IM3 and IM5
proc sweeps::two_tones {name card f1 pin_dbm} {
    variable spacing
    variable tone_ramp
    variable tone_start
    variable tone_stop
    set f2 [expr {$f1 + $spacing}]
    set table [run_tones $name $card [list $f1 $f2] $pin_dbm $tone_ramp $tone_start $tone_stop]
    set times [dict get $table scale]
    set out [dict get $table out]
    set third [measure::two_tone $times $out $f1 $f2 $tone_start $tone_stop]

    # Ask measure::two_tone for the IM5 bins as its two tones, because it reads any
    # two bins whose periods fit the window whole.
    set fifth [measure::two_tone $times $out [expr {3.0 * $f1 - 2.0 * $f2}] [expr {3.0 * $f2 - 2.0 * $f1}] \
        $tone_start $tone_stop]
    return [dict create third $third im5_low [dict get $fifth f1] im5_high [dict get $fifth f2]]
}

# IIP3 in dBm from two tones at FREQ and FREQ + 10 MHz
proc sweeps::iip3 {card freq} {
    variable tone_dbm
    set tones [two_tones tones_[label $freq] $card $freq $tone_dbm]
    return [measure::iip3_dbm [dict get $tones third] $tone_dbm]
}

# P1dB search at FREQ, one run a step
proc sweeps::compression {card freq} {
    return [p1db [list sweeps::Logged tone_[label $freq] $card $freq]]
}

proc sweeps::Logged {name card freq pin_dbm} {
    set gain [tone_gain $name $card $freq $pin_dbm]
    puts [format "  %.2f GHz, %7.3f dBm in: gain %.3f dB" [expr {$freq / 1e9}] $pin_dbm $gain]
    return $gain
}

# Output levels in dBm of the tones, IM3 and IM5 of two tones at 4.00 and 4.01 GHz
proc sweeps::spectrum {name card pin_dbm} {
    variable spectrum_f1
    set tones [two_tones $name $card $spectrum_f1 $pin_dbm]
    set third [dict get $tones third]
    set levels [dict create]
    foreach key {f1 f2 im3_low im3_high} bin {f1 f2 2f1-f2 2f2-f1} {
        dict set levels $key [Level [dict get $third $bin]]
    }
    foreach key {im5_low im5_high} {
        dict set levels $key [Level [dict get $tones $key]]
    }
    return $levels
}

# A bin at exactly zero has no level in dBm; it is shown as -Inf and lies below any floor
proc sweeps::Level {amplitude} {
    if {$amplitude == 0} {
        return -Inf
    }
    return [dbm $amplitude]
}

# Highest product bin of a run, in dBm
proc sweeps::floor_level {levels} {
    return [tcl::mathfunc::max {*}[lmap key {im3_low im3_high im5_low im5_high} {dict get $levels $key}]]
}

# Tables

# An RST list table; ROWS is a list of rows, each as long as HEADER
proc sweeps::table {title header rows} {
    set caller table
    if {[llength $header] == 0} {
        Fail $caller "no columns"
    }
    if {[llength $rows] == 0} {
        Fail $caller "no rows"
    }
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    set index 0
    foreach row [list $header {*}$rows] {
        if {[llength $row] != [llength $header]} {
            Fail $caller "row $index has [llength $row] cells, the header has [llength $header]"
        }
        set first 1
        foreach cell $row {
            if {[string trim $cell] eq "" || [string first \n $cell] >= 0} {
                Fail $caller "row $index holds an empty or broken cell \"$cell\""
            }
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
        incr index
    }
    return [join $lines \n]
}

# A figure of a result dict, or the word for what stopped it
proc sweeps::Cell {result key item {format %.2f}} {
    if {![dict exists $result $key $item]} {
        return [expr {[dict exists $result card] ? "failed" : "no card"}]
    }
    return [format $format [dict get $result $key $item]]
}

# Worker: one corner

proc sweeps::worker {corner} {
    variable root
    variable config
    variable output
    variable freqs
    variable spectrum_powers
    set folder [file join $root $output $corner]
    set fit [file join $folder fit]
    set results [dict create corner $corner failures {}]
    file mkdir $folder

    # Fit the model through the sign-off's model bench
    file delete -force $fit
    set log [file join $folder fit.log]
    puts "fitting the model at $corner: signoff sim $config model --corner $corner --out $output/$corner/fit"
    set status [catch {exec signoff sim $config model --corner $corner --out $output/$corner/fit >& $log} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^(row |model )} $line]} {
            puts "  $line"
        }
    }
    if {[regexp {iip3_dbm=([^,\s]+)} $text -> figure] && [string is double -strict $figure]} {
        dict set results bench_iip3 $figure
    }
    if {$status} {
        dict lappend results failures "signoff sim of the model bench failed at $corner: [lindex [split [string trim $text] \n] end] (see $output/$corner/fit.log)"
    }

    # Read its card
    set path [file join $fit spec model $corner initra_lna_fit.mod]
    if {[catch {read_card $path} card]} {
        dict lappend results failures "no model card at $corner: $card"
        Save $folder $results
        return 1
    }
    dict set results card [dict get $card line]
    dict set results code [dict get $card code]
    dict set results v_ip3 [dict get $card parameters v_ip3]
    dict set results a_0 [dict get $card parameters a_0]
    puts "card: [dict get $card line]"

    # Load the model in this corner's run folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nosdi '[file join $root $output initra_lna.osdi]'"
    close $handle
    set ::env(SPICE_USERINIT_DIR) $folder
    set fixture::dir $folder
    set fixture::corner $corner

    # Sweep IIP3 and P1dB across the band
    foreach freq $freqs {
        set at [format %.1f [expr {$freq / 1e9}]]
        if {[catch {iip3 $card $freq} value]} {
            dict lappend results failures "IIP3 at $at GHz, $corner: $value"
        } else {
            dict set results iip3 $freq $value
            puts [format "IIP3 at %s GHz: %.2f dBm" $at $value]
        }
        if {[catch {compression $card $freq} value]} {
            dict lappend results failures "P1dB at $at GHz, $corner: $value"
        } else {
            dict set results p1db $freq [dict get $value p1db_dbm]
            dict set results gain $freq [dict get $value reference_db]
            puts [format "P1dB at %s GHz: %.2f dBm, small-signal gain %.2f dB, %d runs" \
                $at [dict get $value p1db_dbm] [dict get $value reference_db] [dict get $value steps]]
        }
    }

    # Take the two-tone spectrum and its floor at each power
    set linear [dict replace $card line [linear_card $card]]
    foreach pin $spectrum_powers {
        set label [string map {- m . p} [format %.0f $pin]]
        if {[catch {
            set levels [spectrum spectrum_$label $card $pin]
            set floor [floor_level [spectrum floor_$label $linear $pin]]
        } message]} {
            dict lappend results failures "spectrum at $pin dBm, $corner: $message"
            continue
        }
        dict set levels floor $floor
        dict set results spectrum $pin $levels
        puts [format "spectrum at %.0f dBm: tones %.2f and %.2f dBm, IM3 %.2f and %.2f dBm, IM5 %.2f and %.2f dBm, floor %.2f dBm" \
            $pin {*}[lmap key {f1 f2 im3_low im3_high im5_low im5_high floor} {dict get $levels $key}]]
    }

    Save $folder $results
    return [expr {[llength [dict get $results failures]] > 0}]
}

proc sweeps::Save {folder results} {
    set handle [open [file join $folder results.txt] w]
    puts $handle $results
    close $handle
    foreach failure [dict get $results failures] {
        puts "FAILED: $failure"
    }
}

# Main: every corner, then the document

proc sweeps::main {corners} {
    variable root
    variable output
    variable osdi
    variable workers
    variable document
    set started [clock milliseconds]
    if {![file isfile [file join $root $osdi]]} {
        puts "FAILED: $osdi is missing; run make build/model/initra_lna.osdi"
        return 1
    }

    # Copy the compiled model, so that a rebuild during the run cannot pull it away
    file mkdir [file join $root $output]
    file copy -force [file join $root $osdi] [file join $root $output initra_lna.osdi]

    # Run the corners, two at a time
    variable running [dict create]
    variable done [dict create]
    set queue $corners
    foreach corner $corners {
        file delete [file join $root $output $corner results.txt]
    }
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $workers} {
            set queue [lassign $queue corner]
            Start $corner
        }
        vwait [namespace current]::done
    }

    # Collect what each corner left
    set results [dict create]
    set failures {}
    foreach corner $corners {
        set path [file join $root $output $corner results.txt]
        set status [dict get $done $corner]
        if {![file isfile $path]} {
            set result [dict create corner $corner failures \
                [list "the sweep at $corner stopped with exit status $status and left no results"]]
        } else {
            set handle [open $path r]
            set result [read $handle]
            close $handle
            if {$status != 0 && [llength [dict get $result failures]] == 0} {
                dict lappend result failures "the sweep at $corner ended with exit status $status"
            }
        }
        dict set results $corner $result
        lappend failures {*}[dict get $result failures]
    }

    # Write the document
    set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
    set text [Document $corners $results]
    set handle [open [file join $root $document] w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $document"
    puts [format "run time %.1f min" $minutes]
    foreach failure $failures {
        puts "FAILED: $failure"
    }
    if {[llength $failures]} {
        puts "[llength $failures] failure(s)"
        return 1
    }
    puts "every corner swept"
    return 0
}

proc sweeps::Start {corner} {
    variable running
    variable root
    set channel [open |[list [info nameofexecutable] [file join $root scripts model_sweeps.tcl] --worker $corner 2>@1] r]
    fconfigure $channel -buffering line -blocking 0
    fileevent $channel readable [list sweeps::Echo $corner $channel]
    dict set running $corner $channel
}

proc sweeps::Echo {corner channel} {
    variable running
    variable done
    while {[gets $channel line] >= 0} {
        puts "\[$corner\] $line"
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    dict unset running $corner
    dict set done $corner $status
}

# Document

# Write the page one section after another
proc sweeps::Document {corners results} {
    set text {}
    lappend text {*}[IntroductionText]
    lappend text {*}[RunningText]
    lappend text {*}[CardsText $corners $results]
    lappend text {*}[BandText $corners $results]
    lappend text {*}[SpectrumText $results]
    lappend text {*}[FailuresText $corners $results]
    return "[join $text \n]\n"
}

# Give the title and the scope
proc sweeps::IntroductionText {} {
    return [list \
        ".. Generated by scripts/model_sweeps.tcl (make model-sweeps); edit the script, not this file." \
        "" \
        "Model sweeps" \
        "============" \
        "" \
        "The sign-off reads the amplifier's IIP3 at 4 GHz only. The figures below cover the" \
        "band from 3.1 to 4.8 GHz, the input 1 dB compression point and the two-tone output" \
        "spectrum, sweeps too long for CI. They come from the Verilog-A model" \
        "(model/initra_lna.va), fitted at each corner to the amplifier's transistors at that" \
        "corner's trim pick, with the core extracted from its layout and the other blocks as" \
        "schematics. No figure here is a transistor figure. The model's cubic term is" \
        "fitted at 4.0 GHz and sits before its tanks, while the transistors' distortion" \
        "arises mostly behind the first tank, so away from 4.0 GHz these figures describe" \
        "the model rather than the amplifier." \
        ""]
}

# Tell how the sweeps are run and read
proc sweeps::RunningText {} {
    variable tone_dbm
    variable reference_dbm
    variable coarse_dbm
    variable ceiling_dbm
    variable tolerance_db
    return [list \
        "Running the sweeps" \
        "------------------" \
        "" \
        "You start the sweeps with ``make model-sweeps``, which runs" \
        "``tclsh scripts/model_sweeps.tcl``. For each corner the script runs the sign-off's" \
        "model bench (``signoff sim signoff/initra.toml model --corner CORNER --out" \
        "build/model_sweeps/CORNER/fit``), two corners at a time, and reads the fitted card" \
        "initra_lna_fit.mod from its run folder. It then simulates that card in" \
        "build/model_sweeps/CORNER/ in the model bench's fixture: a 100 ohm differential source" \
        "and load, the input pads and the mixer load. Every transient uses a 1 ps step. The" \
        "script fails if a fit, a card or a measurement fails, after every corner has been" \
        "tried, and this page then lists the failure." \
        "" \
        "IIP3 is taken from two tones of [format %.0f $tone_dbm] dBm each at f and f + 10 MHz, ramped in over" \
        "5 ns, with the tones and both IM3 products read by one-bin DFTs over the whole" \
        "periods from 10 to 110 ns." \
        "The 1 dB compression point is the available input power of one tone at which the" \
        "gain is 1 dB below its value at [format %.0f $reference_dbm] dBm. The search steps the power from" \
        "[format %.0f $coarse_dbm] dBm up in 1 dB steps, bisects the last step to [format %.2f $tolerance_db] dB and gives up" \
        "at [format %+.0f $ceiling_dbm] dBm. Each step is a run of 15 ns, with the tone ramped in over 2 ns," \
        "whose last 10 ns are read by a one-bin DFT." \
        ""]
}

# List the fitted card of each corner
proc sweeps::CardsText {corners results} {
    set rows {}
    foreach corner $corners {
        set result [dict get $results $corner]
        set bench "not printed"
        if {[dict exists $result bench_iip3]} {
            set bench [format %.2f [dict get $result bench_iip3]]
        }
        if {[dict exists $result card]} {
            set code [dict get $result code]
            if {$code eq ""} {
                set code "not given"
            }
            lappend rows [list $corner $code [format %.1f [expr {1e3 * [dict get $result v_ip3]}]] \
                [format %.2f [dict get $result a_0]] $bench]
        } else {
            lappend rows [list $corner "no card" "no card" "no card" $bench]
        }
    }
    return [list \
        "Fitted cards" \
        "------------" \
        "" \
        "The model bench prints the fitted card's IIP3 at 4.00 and 4.01 GHz, the sign-off's" \
        "iip3 row. The sweeps repeat that run at 4.0 GHz, so the two figures must agree." \
        "" \
        [table "Fitted model cards" {Corner "Trim code" "V_IP3 (mV)" a_0 "Model bench IIP3 (dBm)"} $rows] \
        ""]
}

# Tabulate IIP3 and P1dB by frequency and corner
proc sweeps::BandText {corners results} {
    variable freqs
    set text [list "Across the band" "---------------" ""]
    foreach {key title} {iip3 "IIP3 (dBm) by frequency and corner" p1db "Input 1 dB compression point (dBm) by frequency and corner"} {
        set rows {}
        foreach freq $freqs {
            set row [list [format %.1f [expr {$freq / 1e9}]]]
            foreach corner $corners {
                lappend row [Cell [dict get $results $corner] $key $freq]
            }
            lappend rows $row
        }
        lappend text [table $title [list "Frequency (GHz)" {*}$corners] $rows] ""
    }

    # Compare P1dB with IIP3 where both are there
    set gaps {}
    foreach corner $corners {
        set result [dict get $results $corner]
        foreach freq $freqs {
            if {[dict exists $result iip3 $freq] && [dict exists $result p1db $freq]} {
                lappend gaps [expr {[dict get $result iip3 $freq] - [dict get $result p1db $freq]}]
            }
        }
    }
    if {[llength $gaps]} {
        lappend text \
            "In these runs IIP3 lies [format %.2f [tcl::mathfunc::min {*}$gaps]] to [format %.2f [tcl::mathfunc::max {*}$gaps]] dB above the 1 dB compression point" \
            "(a pure cubic would give 9.6 dB). The model's nonlinearity is memoryless and acts on" \
            "the sensed input, so this gap is set by its form alone. The compression table" \
            "therefore follows the IIP3 table and does not show the transistors' own compression." \
            ""
    }
    return $text
}

# Tabulate the two-tone spectrum at tt
proc sweeps::SpectrumText {results} {
    variable spectrum_powers
    variable floor_margin_db
    variable linear_v_ip3
    set text [list "Two-tone spectrum at tt" "-----------------------" ""]
    set tt {}
    if {[dict exists $results tt]} {
        set tt [dict get $results tt]
    }
    if {![dict exists $tt spectrum]} {
        lappend text "No spectrum was taken at tt." ""
        return $text
    }
    lappend text \
        "The output spectrum of two tones at 4.00 and 4.01 GHz is given in dBm into the" \
        "100 ohm load, over the same window as IIP3. The numerical floor is the highest IM3 or" \
        "IM5 bin of the same run with the card made linear (V_IP3 set to" \
        "[format %g $linear_v_ip3] V). A product less than [format %.0f $floor_margin_db] dB above the floor is shown as \"floor\"." \
        ""

    # Mark products near the floor, counting the IM5 bins among them
    set header [list "Output" {*}[lmap pin $spectrum_powers {format "%.0f dBm in" $pin}]]
    set rows {}
    set quiet_im5 0
    foreach {key name} {
        f1 "Tone at 4.00 GHz" f2 "Tone at 4.01 GHz"
        im3_low "IM3 at 3.99 GHz" im3_high "IM3 at 4.02 GHz"
        im5_low "IM5 at 3.98 GHz" im5_high "IM5 at 4.03 GHz"
        floor "Numerical floor"
    } {
        set row [list $name]
        foreach pin $spectrum_powers {
            if {![dict exists $tt spectrum $pin]} {
                lappend row failed
                continue
            }
            set level [dict get $tt spectrum $pin $key]
            set floor [dict get $tt spectrum $pin floor]
            if {$key ni {f1 f2 floor} && $level < $floor + $floor_margin_db} {
                lappend row floor
                if {[string match im5_* $key]} {
                    incr quiet_im5
                }
            } elseif {$level == -Inf} {
                lappend row zero
            } else {
                lappend row [format %.2f $level]
            }
        }
        lappend rows $row
    }
    lappend text [table "Output spectrum at tt (dBm into 100 ohm)" $header $rows] ""
    if {$quiet_im5 == 2 * [llength $spectrum_powers]} {
        lappend text \
            "Both IM5 bins stay at the floor at every power, so the model shows no fifth-order" \
            "products." \
            ""
    }
    return $text
}

# List the failures of every corner
proc sweeps::FailuresText {corners results} {
    set text [list "Failures" "--------" ""]
    set failures {}
    foreach corner $corners {
        lappend failures {*}[dict get $results $corner failures]
    }
    if {[llength $failures] == 0} {
        lappend text "Every fit, card and measurement of this run succeeded."
        return $text
    }
    lappend text "The following parts of this run failed, and their cells above say so:" ""
    foreach failure $failures {
        lappend text "- [string map {\n { }} $failure]"
    }
    return $text
}

# Run as a script, not when sourced by a test
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cd $sweeps_root
    if {[lindex $::argv 0] eq "--worker"} {
        exit [sweeps::worker [lindex $::argv 1]]
    }
    set corners [expr {[llength $::argv] ? $::argv : $sweeps::corners}]
    foreach corner $corners {
        if {$corner ni $sweeps::corners} {
            puts "FAILED: unknown corner \"$corner\"; the corners are $sweeps::corners"
            exit 1
        }
    }
    exit [sweeps::main $corners]
}
