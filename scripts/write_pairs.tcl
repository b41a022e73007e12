# Initra pair netlists

# The kit shifts each instance's corner threshold by its own width, and Magic
# extracts one device a finger, so the matched devices are typed out one finger
# an instance. Edit this script and run `make pairs`, never the files it writes.

set folder [file normalize [file join [file dirname [info script]] .. circuit]]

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

proc write {file text} {
    global folder
    set path [file join $folder $file]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $path"
}

# Common-gate pair
set header "* Written by scripts/write_pairs.tcl from its size table; edit the script, not this file\n"
write initra_cg_pair.spice [join [list \
    "* Initra cross-coupled common-gate pair" \
    $header \
    ".subckt initra_cg_pair sp sn dp dn gp gn vss" \
    "" \
    "* input devices, 50 fingers of 1 um a side" \
    "* about 1.1 mA at the tt pick gives B gm1 near 20 mS, so the trim picks codes 7 to 9 at tt" \
    [fingers M1a 50 dp gp sp vss sky130_fd_pr__nfet_01v8 1 0.15] \
    [fingers M1b 50 dn gn sn vss sky130_fd_pr__nfet_01v8 1 0.15] \
    "" \
    "* gm-boost coupling, top plate on the gate" \
    "* 650 fF against about 40 fF of gate load gives a boost near 1.85" \
    [mim Cca gp sn 18] \
    [mim Ccb gn sp 18] \
    "" \
    "* neutralisation of Cgd1 from the opposite drain" \
    "* about 9 fF, the smallest square that matches Cgd1" \
    [mim Cna gp dn 2] \
    [mim Cnb gn dp 2] \
    ".ends initra_cg_pair" ""] \n]

# Common-source pair
write initra_cs_pair.spice [join [list \
    "* Initra current-reuse common-source pair" \
    $header \
    ".subckt initra_cs_pair d1p d1n s2p s2n g2p g2n d2p d2n vss" \
    "" \
    "* first tank capacitance at d1" \
    "* 10 fF MIM: the drawn core's wiring and M2's gate path give the rest, and 13 nH resonates" \
    "* near 3.3 GHz. A small capacitance and a large L1 raise Z1 at 4.8 GHz, where the M2 noise term peaks" \
    [mim C1a d1p vss 2] \
    [mim C1b d1n vss 2] \
    "" \
    "* first-tank de-Q" \
    "* 2.7 kohm to the bypassed s2 node holds the S21 ripple under 3 dB at ff_cold" \
    "XRq1a d1p s2p vss sky130_fd_pr__res_high_po w=0.69 l=4.5" \
    "XRq1b d1n s2n vss sky130_fd_pr__res_high_po w=0.69 l=4.5" \
    "" \
    "* coupling from d1 to the M2 gate, top plate on d1" \
    "* 1 pF, over 10 times the M2 gate load" \
    [mim Cba d1p g2p 22] \
    [mim Cbb d1n g2n 22] \
    "" \
    "* stacked common-source devices, 50 fingers of 1.6 um, body on the source in deep n-well" \
    "* low Vt keeps Vgs2 low for headroom at 1.62 V" \
    [fingers M2a 50 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt 1.6 0.15] \
    [fingers M2b 50 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt 1.6 0.15] \
    "" \
    "* M2 degeneration, 20 ohm" \
    "* About 3 mA flows here, the M1 current and the bleed sink in the bias block." \
    "* gm2 Rdeg near 1 buys 4 dB of stage IIP3 for 0.1 in noise factor" \
    "XRdega m2p s2p sky130_fd_pr__res_generic_po w=2.45 l=1" \
    "XRdegb m2n s2n sky130_fd_pr__res_generic_po w=2.45 l=1" \
    "" \
    "* neutralisation of Cgd2 from the opposite drain" \
    "* 19 fF: L2 is inductive below f_H, so Cgd2 alone would feed a negative conductance back to d1" \
    [mim Cn2a g2p d2n 3] \
    [mim Cn2b g2n d2p 3] \
    "" \
    "* second-tank de-Q across the pair" \
    "* 1.1 kohm differential flattens f_H and carries no DC" \
    "XRq2 d2p d2n vss sky130_fd_pr__res_high_po w=0.69 l=1.2" \
    "" \
    "* s2 bypass, four 25 um units a side" \
    "* 5 pF is 10 ohm at 3.1 GHz, drawn as units within the MIM generator's 30 um limit" \
    [mim C2a0 s2p vss 25] \
    [mim C2a1 s2p vss 25] \
    [mim C2a2 s2p vss 25] \
    [mim C2a3 s2p vss 25] \
    [mim C2b0 s2n vss 25] \
    [mim C2b1 s2n vss 25] \
    [mim C2b2 s2n vss 25] \
    [mim C2b3 s2n vss 25] \
    ".ends initra_cs_pair" ""] \n]
