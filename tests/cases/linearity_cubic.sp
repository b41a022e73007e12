Two tones of -50 dBm available from 100 ohm through y = 10 x - 2000 x^3
* Emf of one tone: sqrt(8 * 100 * 1e-8) = 2.8284 mV peak
Vtone1 source middle dc 0 sin(0 2.8284271247461903m 3.98e9)
Vtone2 middle 0 dc 0 sin(0 2.8284271247461903m 4.02e9)
Bcubic out 0 v = 10 * v(source) - 2000 * v(source) * v(source) * v(source)
Rout out 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 55n 4.9n 1p
wrdata $wavefile v(out)
.endc
.end
