* Initra trim DAC ratio

* DAC of the core loaded by the bias network, the pair ports grounded, currents read
* through 0 V sources
Xcore 0 0 0 0 0 0 0 0 0 0 0 0 iref trim3 trim2 trim1 trim0 en_buf en_n itrim_pin ifix_pin vdd 0 initra_core
Xbias itrim ifix gp gn g2p g2n vb3 s2 s2 en en_buf en_n vdd 0 initra_bias
Vitrim itrim itrim_pin dc 0
Vifix ifix ifix_pin dc 0
Vdd vdd 0 dc {vdd}

* enabled through 1 kohm, as the code pins are driven
Ven en_drive 0 dc {vdd}
Ren en_drive en 1k

* the bleed sinks' drains held where the core holds s2
Vs2 s2 0 dc 0.6

* reference current with its source's leakage beside the pin
Iref 0 iref_source 50u
Riref iref_source 0 1meg
Ciref iref_source 0 1p
Viref iref_source iref dc 0

* code pins driven through 1 kohm from a swept code
Vcode code 0 dc 0
Btrim3 trim3_drive 0 v = {vdd} * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
Btrim2 trim2_drive 0 v = {vdd} * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
Btrim1 trim1_drive 0 v = {vdd} * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
Btrim0 trim0_drive 0 v = {vdd} * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k

.control
set wr_singlescale
set wr_vecnames
dc Vcode 0 15 1
wrdata dac.txt i(Vitrim) i(Viref) i(Vifix) v(itrim)
.endc
.end
