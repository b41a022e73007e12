* Initra drawn core trim DAC ratio

* Extracted core alone, the pair ports grounded
Xcore 0 0 0 0 0 0 0 0 0 0 0 0 iref trim3 trim2 trim1 trim0 en en_n itrim_pin ifix_pin vdd 0 initra_core
Vdd vdd 0 dc {vdd}

* enabled, both polarities as the bias network's en buffer gives them
Ven en 0 dc {vdd}
Ven_n en_n 0 dc 0

* Hold both outputs 0.6 V below the supply, where the PMOS flips of initra_bias put them
* at code 8 in benches/dac.sp (1.21 V at tt, 1.04 V at ss_hot, 1.36 V at ff_cold).
* ss_cold sits 0.18 V lower there, well inside the cascodes' compliance.
Vhold hold 0 dc {vdd - 0.6}
Vitrim hold itrim_pin dc 0
Vifix hold ifix_pin dc 0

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
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vcode 0 15 1
wrdata dac.txt i(Vitrim) i(Viref) i(Vifix) v(itrim_pin)
.endc
.end
