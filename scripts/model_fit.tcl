# Initra model fit

source [file join [file dirname [file normalize [info script]]] measure noise.tcl]

namespace eval fit {
    # Model parameters in card order, with the ranges that initra_lna.va accepts
    variable ranges {
        g_in positive c_in nonnegative l_in positive a_0 positive
        f_l positive q_l positive f_h positive q_h positive
        v_ip3 positive r_out positive c_out nonnegative e_n nonnegative i_n nonnegative
    }

    # A fitted noise term below this share of the largest F - 1 is rounding, not noise
    variable noise_floor 1e-9

    # Tolerated shortfall of the output capacitance under the load, F
    variable c_out_slack 1e-15
}

# Errors

proc fit::Fail {caller message} {
    return -code error -errorcode [list FIT $caller] "fit::$caller: $message"
}

# Numbers

proc fit::Number {caller what text} {
    measure::Reported fit $caller {measure::Number $caller $what $text}
}

proc fit::Positive {caller what text} {
    measure::Reported fit $caller {measure::Positive $caller $what $text}
}

# Check that VALUES is a list of at least MINIMUM items
proc fit::Items {caller what values minimum} {
    if {[catch {llength $values} count]} {
        Fail $caller "$what is not a list"
    }
    if {$count < $minimum} {
        Fail $caller "$what has $count values, at least $minimum are needed"
    }
}

proc fit::Numbers {caller what values {minimum 1}} {
    Items $caller $what $values $minimum
    measure::Reported fit $caller {measure::Numbers $caller $what $values}
}

proc fit::Complex {caller what pair} {
    measure::Reported fit $caller {measure::Complex $caller $what $pair}
}

proc fit::Complexes {caller what values {minimum 1}} {
    Items $caller $what $values $minimum
    measure::Reported fit $caller {measure::Complexes $caller $what $values}
}

proc fit::Frequencies {caller values {minimum 1}} {
    set freqs [Numbers $caller FREQS $values $minimum]
    if {[lindex $freqs 0] <= 0} {
        Fail $caller "FREQS element 0 is [lindex $freqs 0] Hz, must be positive"
    }
    measure::Reported fit $caller {measure::Increasing $caller FREQS $freqs Hz}
    return $freqs
}

proc fit::SameLength {caller args} {
    measure::Reported fit $caller {measure::SameLength $caller {*}$args}
}

# Run one step of a larger fit, naming the data it was given
proc fit::Step {caller what script} {
    if {[catch {uplevel 1 $script} result]} {
        Fail $caller "$what: $result"
    }
    return $result
}

proc fit::Dict {caller what value} {
    measure::Reported fit $caller {measure::Dict $caller $what $value}
}

# Read the named parameters, each within the model's range
proc fit::Params {caller params keys} {
    variable ranges
    Dict $caller PARAMS $params
    set values {}
    foreach key $keys {
        if {![dict exists $params $key]} {
            Fail $caller "PARAMS have no \"$key\""
        }
        set value [Number $caller "PARAMS $key" [dict get $params $key]]
        if {[dict get $ranges $key] eq "positive" ? $value <= 0 : $value < 0} {
            Fail $caller "PARAMS $key is $value, must be [dict get $ranges $key]"
        }
        lappend values $value
    }
    return $values
}

# Read z0, c_pad and c_load
proc fit::Fixture {caller fixture} {
    Dict $caller FIXTURE $fixture
    foreach key {z0 c_pad c_load} {
        if {![dict exists $fixture $key]} {
            Fail $caller "FIXTURE has no \"$key\""
        }
    }
    set z0 [Positive $caller "FIXTURE z0" [dict get $fixture z0]]
    set values [list $z0]
    foreach key {c_pad c_load} {
        set value [Number $caller "FIXTURE $key" [dict get $fixture $key]]
        if {$value < 0} {
            Fail $caller "FIXTURE $key is $value, must not be negative"
        }
        lappend values $value
    }
    return $values
}

# Complex arithmetic

proc fit::Product {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fit::Quotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc fit::Magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# Linear algebra

# Gaussian elimination with partial pivoting on a square system
proc fit::Solve {caller matrix vector} {
    set size [llength $vector]
    set largest 0.0
    foreach row $matrix {
        foreach element $row {
            set largest [expr {max($largest, abs($element))}]
        }
    }
    if {$largest == 0} {
        Fail $caller "singular system, the data determine no parameter"
    }

    # Eliminate below each pivot
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $largest} {
            Fail $caller "singular system, the data cannot separate the parameters"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }

    # Substitute back
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Least squares through the normal equations. Each column is scaled to unit norm first, so the
# pivot test sees the angle between columns and not their units.
proc fit::LeastSquares {caller rows targets} {
    set size [llength [lindex $rows 0]]
    set norms {}
    for {set k 0} {$k < $size} {incr k} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $k] ** 2}]
        }
        if {$sum == 0} {
            Fail $caller "singular system, the data determine no parameter"
        }
        lappend norms [expr {sqrt($sum)}]
    }

    # Form the normal equations
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set k 0} {$k < $size} {incr k} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $k]}]
            }
            lappend line [expr {$sum / ([lindex $norms $i] * [lindex $norms $k])}]
        }
        lappend matrix $line
        set sum 0.0
        foreach row $rows target $targets {
            set sum [expr {$sum + [lindex $row $i] * $target}]
        }
        lappend vector [expr {$sum / [lindex $norms $i]}]
    }

    set solution {}
    foreach value [Solve $caller $matrix $vector] norm $norms {
        lappend solution [expr {$value / $norm}]
    }
    return $solution
}

# Fits

proc fit::resonator {freqs mags} {
    set caller resonator
    set freqs [Frequencies $caller $freqs 3]
    set mags [Numbers $caller MAGS $mags]
    SameLength $caller FREQS $freqs MAGS $mags

    # Fit 1/|H|^2 = alpha + beta f^2 + gamma / f^2 on relative error, f in GHz
    set rows {}
    set index 0
    foreach freq $freqs mag $mags {
        if {$mag <= 0} {
            Fail $caller "MAGS element $index is $mag, must be positive"
        }
        set power [expr {$mag * $mag}]
        set square [expr {($freq / 1e9) ** 2}]
        lappend rows [list $power [expr {$power * $square}] [expr {$power / $square}]]
        incr index
    }
    lassign [LeastSquares $caller $rows [lrepeat [llength $rows] 1.0]] alpha beta gamma

    # Convert to K, F0 and Q
    if {$beta <= 0 || $gamma <= 0} {
        Fail $caller "no resonance in the data (beta $beta, gamma $gamma)"
    }
    set root [expr {sqrt($beta * $gamma)}]
    set inverse [expr {$alpha + 2.0 * $root}]
    if {$inverse <= 0} {
        Fail $caller "no resonance in the data (1/K^2 is $inverse)"
    }
    set gain [expr {1.0 / sqrt($inverse)}]
    return [dict create \
        gain $gain \
        f0 [expr {1e9 * ($gamma / $beta) ** 0.25}] \
        q [expr {sqrt($root) * $gain}]]
}

# Mean conductance, and Im(Y) = w C or w C - (1/L) / w by least squares, w in Grad/s
proc fit::Shunt {caller freqs y inductive} {
    set freqs [Frequencies $caller $freqs [expr {$inductive ? 2 : 1}]]
    set y [Complexes $caller Y $y]
    SameLength $caller FREQS $freqs Y $y

    set sum 0.0
    set rows {}
    set targets {}
    foreach freq $freqs pair $y {
        lassign $pair re im
        set sum [expr {$sum + $re}]
        set omega [expr {2.0 * acos(-1.0) * $freq / 1e9}]
        lappend rows [expr {$inductive ? [list $omega [expr {-1.0 / $omega}]] : [list $omega]}]
        lappend targets $im
    }
    set conductance [expr {$sum / [llength $freqs]}]
    if {$conductance <= 0} {
        Fail $caller "mean conductance is $conductance S, must be positive"
    }
    return [list $conductance {*}[LeastSquares $caller $rows $targets]]
}

proc fit::admittance {freqs y} {
    set caller admittance
    lassign [Shunt $caller $freqs $y 1] conductance capacitance reciprocal
    if {$capacitance <= 0 || $reciprocal <= 0} {
        Fail $caller "not a parallel LC (C [expr {$capacitance * 1e-9}] F, 1/L [expr {$reciprocal * 1e9}] 1/H)"
    }
    return [dict create \
        g $conductance \
        c [expr {$capacitance * 1e-9}] \
        l [expr {1.0 / ($reciprocal * 1e9)}]]
}

proc fit::output {freqs y} {
    set caller output
    lassign [Shunt $caller $freqs $y 0] conductance capacitance
    set capacitance [expr {$capacitance * 1e-9}]
    if {$capacitance < 0} {
        Fail $caller "capacitance is $capacitance F, must not be negative"
    }
    return [dict create r [expr {1.0 / $conductance}] c $capacitance]
}

proc fit::reflection_admittance {s z0} {
    set caller reflection_admittance
    lassign [Complex $caller S $s] re im
    set z0 [Positive $caller Z0 $z0]
    if {hypot(1.0 + $re, $im) < 1e-12} {
        Fail $caller "S is $re $im, a short circuit has no finite admittance"
    }
    set y [Quotient [list [expr {1.0 - $re}] [expr {-$im}]] [list [expr {1.0 + $re}] $im]]
    return [list [expr {[lindex $y 0] / $z0}] [expr {[lindex $y 1] / $z0}]]
}

# Model in the fixture

proc fit::input_admittance {params fixture freq} {
    set caller input_admittance
    lassign [Params $caller $params {g_in c_in l_in}] g_in c_in l_in
    lassign [Fixture $caller $fixture] z0 c_pad c_load
    set freq [Positive $caller FREQ $freq]
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    return [list $g_in [expr {$omega * ($c_in + $c_pad) - 1.0 / ($omega * $l_in)}]]
}

proc fit::Tank {freq f0 q} {
    set detune [expr {$q * ($freq / $f0 - $f0 / $freq)}]
    set norm [expr {1.0 + $detune * $detune}]
    return [list [expr {1.0 / $norm}] [expr {-$detune / $norm}]]
}

proc fit::s21 {params fixture freq} {
    set caller s21
    lassign [Params $caller $params {a_0 f_l q_l f_h q_h r_out c_out}] a_0 f_l q_l f_h q_h r_out c_out
    lassign [Fixture $caller $fixture] z0 c_pad c_load
    set freq [Positive $caller FREQ $freq]
    lassign [input_admittance $params $fixture $freq] g b
    set omega [expr {2.0 * acos(-1.0) * $freq}]

    # Divide at the source, pass both tanks, then drive -a_0 v / r_out into r_out, c_out
    # and the load, as the model's inverting Norton output does
    set gain [Quotient [list [expr {-2.0 * $a_0}] 0.0] [list [expr {1.0 + $z0 * $g}] [expr {$z0 * $b}]]]
    set gain [Product $gain [Tank $freq $f_l $q_l]]
    set gain [Product $gain [Tank $freq $f_h $q_h]]
    set y_out [list [expr {1.0 / $r_out}] 0.0]
    set y_sum [list [expr {1.0 / $r_out + 1.0 / $z0}] [expr {$omega * ($c_out + $c_load)}]]
    return [Product $gain [Quotient $y_out $y_sum]]
}

proc fit::s11 {params fixture freq} {
    set caller s11
    lassign [Fixture $caller $fixture] z0 c_pad c_load
    lassign [input_admittance $params $fixture $freq] g b
    return [Quotient \
        [list [expr {1.0 - $z0 * $g}] [expr {-$z0 * $b}]] \
        [list [expr {1.0 + $z0 * $g}] [expr {$z0 * $b}]]]
}

proc fit::noise_factor {params fixture freq} {
    set caller noise_factor
    lassign [Params $caller $params {e_n i_n}] e_n i_n
    lassign [Fixture $caller $fixture] z0 c_pad c_load
    lassign [input_admittance $params $fixture $freq] g b
    set source [expr {(1.0 + $z0 * $g) ** 2 + ($z0 * $b) ** 2}]
    return [expr {1.0 + ($i_n ** 2 * $z0 ** 2 + $e_n ** 2 * $source) / [measure::SourceNoise $z0]}]
}

# Noise and cubic term

proc fit::noise {freqs factors yin z0} {
    variable noise_floor
    set caller noise
    set freqs [Frequencies $caller $freqs 2]
    set factors [Numbers $caller FACTORS $factors]
    set yin [Complexes $caller YIN $yin]
    SameLength $caller FREQS $freqs FACTORS $factors YIN $yin
    set z0 [Positive $caller Z0 $z0]

    # Weight Si and Sv at each point
    set kt4 [measure::SourceNoise 1.0]
    set current [expr {$z0 / $kt4}]
    set rows {}
    set targets {}
    set largest 0.0
    set index 0
    foreach factor $factors pair $yin {
        if {$factor < 1} {
            Fail $caller "FACTORS element $index is $factor, a noise factor below 1"
        }
        lassign $pair g b
        set voltage [expr {((1.0 + $z0 * $g) ** 2 + ($z0 * $b) ** 2) / ($kt4 * $z0)}]
        lappend rows [list $current $voltage]
        lappend targets [expr {$factor - 1.0}]
        set largest [expr {max($largest, $factor - 1.0)}]
        incr index
    }

    # Fit both, then refit without a term that comes out negative or at rounding level
    lassign [LeastSquares $caller $rows $targets] si sv
    set keep {}
    foreach column {0 1} density [list $si $sv] {
        set share 0.0
        foreach row $rows {
            set share [expr {max($share, [lindex $row $column] * $density)}]
        }
        if {$share > $noise_floor * $largest} {
            lappend keep $column
        }
    }
    switch -- [llength $keep] {
        0 {
            Fail $caller "neither the noise current nor the noise voltage fits positive"
        }
        1 {
            set column [lindex $keep 0]
            set single [LeastSquares $caller [lmap row $rows {lrange $row $column $column}] $targets]
            if {[lindex $single 0] <= 0} {
                Fail $caller "neither the noise current nor the noise voltage fits positive"
            }
            if {$column == 0} {
                set si [lindex $single 0]
                set sv 0.0
            } else {
                set si 0.0
                set sv [lindex $single 0]
            }
        }
    }
    return [dict create e_n [expr {sqrt($sv)}] i_n [expr {sqrt($si)}]]
}

proc fit::v_ip3 {iip3_dbm yin z0} {
    set caller v_ip3
    set iip3_dbm [Number $caller IIP3_DBM $iip3_dbm]
    lassign [Complex $caller YIN $yin] g b
    set z0 [Positive $caller Z0 $z0]
    set divider [expr {hypot(1.0 + $z0 * $g, $z0 * $b)}]
    if {$divider == 0} {
        Fail $caller "YIN shorts the source, 1 + Z0 Y is zero"
    }
    set power [expr {1e-3 * 10.0 ** ($iip3_dbm / 10.0)}]
    return [expr {sqrt(8.0 * $z0 * $power) / $divider}]
}

# Whole model

proc fit::model {data fixture} {
    variable c_out_slack
    set caller model

    # Check the data
    Dict $caller DATA $data
    foreach key {freq s2p stage1 stage2 nf iip3_dbm f_ref} {
        if {![dict exists $data $key]} {
            Fail $caller "DATA have no \"$key\""
        }
    }
    lassign [Fixture $caller $fixture] z0 c_pad c_load
    set freqs [Frequencies $caller [dict get $data freq] 3]
    set s2p [dict get $data s2p]
    Dict $caller "DATA s2p" $s2p
    foreach key {freq s11 s21 s12 s22 z0} {
        if {![dict exists $s2p $key]} {
            Fail $caller "DATA s2p has no \"$key\""
        }
    }
    set s2p_freqs [Numbers $caller "s2p freq" [dict get $s2p freq]]
    SameLength $caller freq $freqs "s2p freq" $s2p_freqs
    foreach freq $freqs other $s2p_freqs {
        if {abs($other - $freq) > 1e-9 * $freq} {
            Fail $caller "s2p frequency $other Hz differs from the band frequency $freq Hz"
        }
    }
    set s2p_z0 [Positive $caller "s2p z0" [dict get $s2p z0]]
    if {abs($s2p_z0 - $z0) > 1e-9 * $z0} {
        Fail $caller "s2p reference is $s2p_z0 ohm, the fixture's is $z0 ohm"
    }
    foreach key {s11 s21 s22} {
        set $key [Complexes $caller "s2p $key" [dict get $s2p $key]]
        SameLength $caller freq $freqs "s2p $key" [set $key]
    }
    foreach key {stage1 stage2 nf} {
        SameLength $caller freq $freqs $key [dict get $data $key]
    }
    set iip3_dbm [Number $caller iip3_dbm [dict get $data iip3_dbm]]
    set f_ref [Positive $caller f_ref [dict get $data f_ref]]

    # Fit the input from S11
    set y [Step $caller S11 {lmap s $s11 {reflection_admittance $s $z0}}]
    set input [Step $caller S11 {admittance $freqs $y}]
    set c_in [expr {[dict get $input c] - $c_pad}]
    if {$c_in < 0} {
        Fail $caller "input capacitance [dict get $input c] F is less than c_pad $c_pad F"
    }

    # Fit the output from S22
    set y [Step $caller S22 {lmap s $s22 {reflection_admittance $s $z0}}]
    set output [Step $caller S22 {output $freqs $y}]
    set c_out [expr {[dict get $output c] - $c_load}]
    if {$c_out < -$c_out_slack} {
        Fail $caller "output capacitance [dict get $output c] F is less than c_load $c_load F"
    }
    set c_out [expr {max($c_out, 0.0)}]

    # Fit each tank to its own stage
    set low [Step $caller stage1 {resonator $freqs [dict get $data stage1]}]
    set high [Step $caller stage2 {resonator $freqs [dict get $data stage2]}]
    set params [dict create \
        g_in [dict get $input g] c_in $c_in l_in [dict get $input l] a_0 1.0 \
        f_l [dict get $low f0] q_l [dict get $low q] f_h [dict get $high f0] q_h [dict get $high q] \
        v_ip3 1.0 r_out [dict get $output r] c_out $c_out e_n 0.0 i_n 0.0]

    # Scale a_0 to the mean S21 in dB over the band
    set offset 0.0
    foreach freq $freqs s $s21 {
        set model [Magnitude [s21 $params $fixture $freq]]
        set transistor [Magnitude $s]
        if {$model == 0 || $transistor == 0} {
            Fail $caller "S21 of the model or the transistors is zero at $freq Hz"
        }
        set offset [expr {$offset + 20.0 * log10($transistor / $model)}]
    }
    dict set params a_0 [expr {10.0 ** ($offset / [llength $freqs] / 20.0)}]

    # Check the polarity at the band point nearest f_ref
    set nearest 0
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        if {abs([lindex $freqs $index] - $f_ref) < abs([lindex $freqs $nearest] - $f_ref)} {
            set nearest $index
        }
    }
    set freq [lindex $freqs $nearest]
    set phase [phase [lindex $s21 $nearest] [s21 $params $fixture $freq]]
    if {abs($phase) > 90.0} {
        Fail $caller "S21 of the transistors is [format %.1f $phase] degrees from the model's at $freq Hz, so its polarity differs"
    }

    # Fit the noise against the model's own input
    set yin [lmap freq $freqs {input_admittance $params $fixture $freq}]
    set noise [Step $caller nf {noise $freqs [dict get $data nf] $yin $z0}]
    dict set params e_n [dict get $noise e_n]
    dict set params i_n [dict get $noise i_n]

    # Refer the cubic term to the sensed input at f_ref
    dict set params v_ip3 [v_ip3 $iip3_dbm [input_admittance $params $fixture $f_ref] $z0]
    return $params
}

# Phase of A against B in degrees, from -180 to 180
proc fit::phase {a b} {
    lassign [Product $a [list [lindex $b 0] [expr {-[lindex $b 1]}]]] re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
}

# Reports

proc fit::worst {freqs model_db transistor_db} {
    set caller worst
    set freqs [Frequencies $caller $freqs]
    set model_db [Numbers $caller MODEL_DB $model_db]
    set transistor_db [Numbers $caller TRANSISTOR_DB $transistor_db]
    SameLength $caller FREQS $freqs MODEL_DB $model_db TRANSISTOR_DB $transistor_db

    set differences [lmap model $model_db transistor $transistor_db {expr {abs($model - $transistor)}}]
    lassign [measure::Reported fit $caller {measure::Largest $caller $differences}] error index
    return [dict create error_db $error at [lindex $freqs $index]]
}

proc fit::model_card {params name} {
    variable ranges
    set caller model_card
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        Fail $caller "NAME \"$name\" is not a model name"
    }
    set keys [dict keys $ranges]
    set values [Params $caller $params $keys]
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            Fail $caller "PARAMS key \"$key\" is not a parameter of initra_lna"
        }
    }
    set card ".model $name initra_lna"
    foreach key $keys value $values {
        append card " $key=[format %.6g $value]"
    }
    return $card
}
