* Initra drawn buffer gain

* Buffer alone
Xbuf inp inn outp outn vb3 vdd 0 initra_buffer
Vdd vdd 0 dc {vdd}

* Drive at the d2 level through the tank's 150 ohm a side
Vcm cm 0 dc {vdd - 0.075}
Vdrive_p drive_p cm dc 0 ac 0.5
Vdrive_n drive_n cm dc 0 ac 0.5 180
Rdrive_p drive_p inp 150
Rdrive_n drive_n inn 150

* Take vb3 from one sink finger as a diode, as the bias network does
Ib3 vdd vb3 50u
XMB3 vb3 vb3 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load with the mixer's 100 ohm and 150 fF a side
Rload outp outn 100
Cload_p outp 0 150f
Cload_n outn 0 150f

.control
set num_threads=1
ac lin 171 3.1e9 4.8e9
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_min_db min gain
meas ac gain_max_db max gain
.endc
.end
