* Initra output buffer

.subckt initra_buffer inp inn outp outn vb3 vdd vss

* Gate resistors
* Two 5.73 x 0.51 um segments make about 50 ohm, above the -29 ohm that the
* gate shows into the port and mixer load even with low poly at ff_cold.
* Keep it no larger, because it is already the largest noise source here.
* 0.51 rather than 0.5 um long, because Magic's DRC flags a 0.5 um body (P+poly.1a).
XRGa1 inp ga vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRGa2 inp ga vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRGb1 inn gb vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRGb2 inn gb vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* Followers
* nine 2.5 um fingers at minimum length: at 3 mA the high overdrive keeps gm flat over the
* output swing, which puts the follower's IIP3 share above -5 dBm, for a loss near 9 dB
* into 50 ohm and 170 fF
XM3a vdd ga outp vss sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=9 ad=3.7 as=3.26 pd=29.4 ps=26.2
XM3b vdd gb outn vss sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=9 ad=3.7 as=3.26 pd=29.4 ps=26.2

* Current sinks
* 60 fingers of the 2 x 1 um vb3 reference for 3 mA from 50 uA. The 1 um length keeps
* gm4 low for noise and still leaves 0.15 V above Vdsat at ss_hot
XM4a outp vb3 vss vss sky130_fd_pr__nfet_01v8 l=1 w=120 nf=60 ad=17.4 as=17.69 pd=137.4 ps=138.3
XM4b outn vb3 vss vss sky130_fd_pr__nfet_01v8 l=1 w=120 nf=60 ad=17.4 as=17.69 pd=137.4 ps=138.3

.ends initra_buffer
