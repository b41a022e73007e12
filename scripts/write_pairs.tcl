# Initra pair netlists

# The kit shifts each instance's corner threshold by its own width, and Magic
# extracts one device a finger, so the matched devices are typed out one finger
# an instance. Edit this script and run `make pairs`, never the files it writes.

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root circuit]
source [file join $root scripts variants.tcl]

# Size table, one column a variant
# Each entry holds the value and the comment lines printed above the devices. An HB
# entry of "same" takes the band-group-1 value and its reason. M1's finger count is the
# variant table's, because the bench that compares M1 with its replica reads it there.
set sizes {
    m1_reason {
        bg1 {{} {"* about 1.1 mA at the tt pick gives B gm1 near 20 mS, so the trim picks codes 7 to 9 at tt"}}
        hb {{} {"* fewer fingers than band group 1 centre the trim pick. At 50 the HB input matches at codes 0"
                "* to 8, because the HB inductors lose less at DC and M1 runs above its band-group-1 ratio"}}
    }
    cc {
        bg1 {18 {"* gm-boost coupling, top plate on the gate"
                 "* 650 fF against about 40 fF of gate load gives a boost near 1.85"}}
        hb {24 {"* gm-boost coupling, top plate on the gate"
                "* 1.15 pF, larger than band group 1's, takes the boost from 1.76 to about 1.88 at 7.2 GHz"}}
    }
    cn {
        bg1 {2 {"* neutralisation of Cgd1 from the opposite drain"
                "* about 9 fF, the smallest square that matches Cgd1"}}
        hb same
    }
    c1 {
        bg1 {2 {"* first tank capacitance at d1"
                "* 10 fF MIM: the drawn core's wiring and M2's gate path give the rest, and 13 nH resonates"
                "* near 3.3 GHz. A small capacitance and a large L1 raise Z1 at 4.8 GHz, where the M2 noise term peaks"}}
        hb {0 {"* no tank capacitor at d1"
               "* The M1 drains, Cb's plate, M2's gate path and the wiring hold d1 at its floor, so"
               "* Z1 stays high up to 8.24 GHz"}}
    }
    rq1 {
        bg1 {4.5 {"* first-tank de-Q"
                  "* 2.7 kohm to the bypassed s2 node holds the S21 ripple under 3 dB at ff_cold"}}
        hb {3 {"* first-tank de-Q"
               "* 1.9 kohm: with f_L at 6.5 to 6.75 GHz over the corners it holds the S21 ripple under 3 dB"
               "* at ff_cold and ss_cold, where the first tank is sharpest"}}
    }
    cb {
        bg1 {22 {"* coupling from d1 to the M2 gate, top plate on d1"
                 "* 1 pF, over 10 times the M2 gate load"}}
        hb same
    }
    m2 {
        bg1 {50 {"* stacked common-source devices, 50 fingers of 1.6 um, body on the source in deep n-well"
                 "* low Vt keeps Vgs2 low for headroom at 1.62 V"}}
        hb same
    }
    rdeg {
        bg1 {2.45 {"* M2 degeneration, 20 ohm"
                   "* About 3 mA flows here, the M1 current and the bleed sink in the bias block."
                   "* gm2 Rdeg near 1 buys 4 dB of stage IIP3 for 0.1 in noise factor"}}
        hb {9.8 {"* M2 degeneration, 5 ohm"
                 "* Less than band group 1's 20 ohm: at 8.24 GHz the first stage gives only 12 to 13 dB,"
                 "* so M2 counts more in the noise figure. IIP3 at 7.2 GHz stays above -11.3 dBm"}}
    }
    cn2 {
        bg1 {3 {"* neutralisation of Cgd2 from the opposite drain"
                "* 19 fF: L2 is inductive below f_H, so Cgd2 alone would feed a negative conductance back to d1"}}
        hb same
    }
    rq2 {
        bg1 {1.2 {"* second-tank de-Q across the pair"
                  "* 1.1 kohm differential flattens f_H and carries no DC"}}
        hb {3.6 {"* second-tank de-Q across the pair"
                 "* 2.3 kohm differential: f_H sits above the band, so less de-Q gives the rising slope"
                 "* that flattens the first tank's fall toward 8.24 GHz"}}
    }
    c2 {
        bg1 {4 {"* s2 bypass, four 25 um units a side"
                "* 5 pF is 10 ohm at 3.1 GHz, drawn as units within the MIM generator's 30 um limit"}}
        hb same
    }
}

# Value and comment lines of one size of a variant
proc size {variant key} {
    global sizes
    set entry [dict get $sizes $key $variant]
    if {$entry eq "same"} {
        set entry [dict get $sizes $key bg1]
    }
    return $entry
}

# Write N single-finger instances NAME_0 to NAME_N-1
proc fingers {name count drain gate source body model width length} {
    set area [format %.4g [expr {0.29 * $width}]]
    set perimeter [format %.4g [expr {2.0 * ($width + 0.29)}]]
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "X${name}_$index $drain $gate $source $body $model l=$length w=$width nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
    }
    return [join $lines \n]
}

proc mim {name top bottom side} {
    return "X$name $top $bottom sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
}

# A group of devices under its comment lines
proc group {variant key body} {
    lassign [size $variant $key] value comments
    set devices [apply [list value $body] $value]
    if {$devices eq ""} {
        return [join $comments \n]
    }
    return [join [list {*}$comments $devices] \n]
}

proc write {file text} {
    global folder
    set path [file join $folder $file]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $path"
}

set header "* Written by scripts/write_pairs.tcl from its size table; edit the script, not this file\n"

# Common-gate pair of one variant
proc cg_pair {variant prefix title} {
    global header
    set m1 [variants::get $variant m1_fingers]
    return [join [list \
        "* Initra ${title}cross-coupled common-gate pair" \
        $header \
        ".subckt ${prefix}cg_pair sp sn dp dn gp gn vss" \
        "" \
        "* input devices, $m1 fingers of 1 um a side" \
        {*}[lindex [size $variant m1_reason] 1] \
        [fingers M1a $m1 dp gp sp vss sky130_fd_pr__nfet_01v8 1 0.15] \
        [fingers M1b $m1 dn gn sn vss sky130_fd_pr__nfet_01v8 1 0.15] \
        "" \
        [group $variant cc {join [list [mim Cca gp sn $value] [mim Ccb gn sp $value]] \n}] \
        "" \
        [group $variant cn {join [list [mim Cna gp dn $value] [mim Cnb gn dp $value]] \n}] \
        ".ends ${prefix}cg_pair" ""] \n]
}

# Common-source pair of one variant; a tank capacitor of side 0 is left out
proc cs_pair {variant prefix title} {
    global header
    return [join [list \
        "* Initra ${title}current-reuse common-source pair" \
        $header \
        ".subckt ${prefix}cs_pair d1p d1n s2p s2n g2p g2n d2p d2n vss" \
        "" \
        [group $variant c1 {
            if {$value == 0} {
                return ""
            }
            join [list [mim C1a d1p vss $value] [mim C1b d1n vss $value]] \n
        }] \
        "" \
        [group $variant rq1 {
            join [list \
                "XRq1a d1p s2p vss sky130_fd_pr__res_high_po w=0.69 l=$value" \
                "XRq1b d1n s2n vss sky130_fd_pr__res_high_po w=0.69 l=$value"] \n
        }] \
        "" \
        [group $variant cb {join [list [mim Cba d1p g2p $value] [mim Cbb d1n g2n $value]] \n}] \
        "" \
        [group $variant m2 {
            join [list \
                [fingers M2a $value d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt 1.6 0.15] \
                [fingers M2b $value d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt 1.6 0.15]] \n
        }] \
        "" \
        [group $variant rdeg {
            join [list \
                "XRdega m2p s2p sky130_fd_pr__res_generic_po w=$value l=1" \
                "XRdegb m2n s2n sky130_fd_pr__res_generic_po w=$value l=1"] \n
        }] \
        "" \
        [group $variant cn2 {join [list [mim Cn2a g2p d2n $value] [mim Cn2b g2n d2p $value]] \n}] \
        "" \
        [group $variant rq2 {return "XRq2 d2p d2n vss sky130_fd_pr__res_high_po w=0.69 l=$value"}] \
        "" \
        [group $variant c2 {
            set lines {}
            foreach side {a b} node {s2p s2n} {
                for {set unit 0} {$unit < $value} {incr unit} {
                    lappend lines [mim C2$side$unit $node vss 25]
                }
            }
            join $lines \n
        }] \
        ".ends ${prefix}cs_pair" ""] \n]
}

# Both variants
foreach variant {bg1 hb} prefix {initra_ initra_hb_} title {"" "HB "} {
    write ${prefix}cg_pair.spice [cg_pair $variant $prefix $title]
    write ${prefix}cs_pair.spice [cs_pair $variant $prefix $title]
}
