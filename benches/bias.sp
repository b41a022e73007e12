* Initra drawn bias network, M2 gate reference

* Bias network alone, enabled through 1 kohm from the supply
Xbias itrim ifix gp gn g2p g2n vb3 s2p s2n en en_buf en_n vdd 0 initra_bias
Vdd vdd 0 dc {vdd}
Ren vdd en 1k

* 50 uA drawn from each PMOS flip, as the trim DAC draws them at code 8
Iitrim itrim 0 dc 50u
Iifix ifix 0 dc 50u

* Bleed sinks' drains held where the core holds s2
Vs2p s2p 0 dc 0.7
Vs2n s2n 0 dc 0.7

* Outputs unloaded, each with a 1 Gohm path to ground
Rgp gp 0 1g
Rgn gn 0 1g
Rg2p g2p 0 1g
Rg2n g2n 0 1g
Rvb3 vb3 0 1g
Ren_buf en_buf 0 1g
Ren_n en_n 0 1g

.control
set num_threads=1
op
let vg2_v = v(g2p)
let vg2_offset_pct = 100 * (v(g2p) / (v(vdd) * 6 / 7) - 1)
let vg2_error_pct = abs(vg2_offset_pct)
print vg2_error_pct
print vg2_offset_pct
print vg2_v
.endc
.end
