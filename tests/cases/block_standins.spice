* Stand-in blocks for the block decks' tests

* A kit nfet as a plain resistor, for decks that bias with one
.subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
Rchannel d s 10k
.ends

* Bias network whose g2p sits at the global parameter g2p_ratio of vdd
.subckt initra_bias itrim ifix gp gn g2p g2n vb3 s2p s2n en en_buf en_n vdd vss
Eg2p g2p vss vdd vss {g2p_ratio}
Rg2n g2n vss 1k
.ends

* Buffer of flat differential gain GAIN
.subckt initra_buffer_flat inp inn outp outn vb3 vdd vss gain=0.5
Eoutp outp vss inp inn {gain / 2}
Eoutn outn vss inn inp {gain / 2}
.ends

* Buffer of unit gain through one pole at 4 GHz (1 kohm, 39.79 fF)
.subckt initra_buffer_lowpass inp inn outp outn vb3 vdd vss
Edrive drive vss inp inn 1
Rpole drive pole 1k
Cpole pole vss 39.7887f
Eoutp outp vss pole vss 0.5
Eoutn outn vss pole vss -0.5
.ends

* Buffer of unit gain through one zero pole pair that rises across the band
.subckt initra_buffer_highpass inp inn outp outn vb3 vdd vss
Edrive drive vss inp inn 1
Czero drive rise 39.7887f
Rzero rise vss 1k
Eoutp outp vss rise vss 0.5
Eoutn outn vss rise vss -0.5
.ends
