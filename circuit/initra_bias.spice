* Initra bias network

.subckt initra_bias itrim ifix gp gn g2p g2n vb3 s2p s2n en en_buf en_n vdd vss

* en buffer, one inverter for each polarity
* Near minimum size, as they carry only the switches' gate charge: the first drives
* the header's gate, the second, twice as wide, the en_buf gates here and in the DAC.
XIN1n en_n en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
XIN1p en_n en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2n en_buf en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2p en_buf en_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Standby header of the PMOS flips
* With the copies' drains clamped, the whole supply would sit across the lvt copies,
* whose leakage reached 0.85 uA at ff and 85 C. Off, the header leaves the flips'
* source to float just below vdd, and the copies, their gates at vdd, turn off
* harder. It feeds the diodes and their copies alike, so its drop (under 10 mV at
* code 15) enters no ratio. hvt, to keep its own leakage down at this width.
* Nine fingers of 40 um: it matches nothing, so it is drawn with the fewest.
XSH vdd_bias en_n vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=360 nf=9 ad=65.2 as=65.2 pd=403.26 ps=403.26

* Standby pull-ups on the flips' gates
* With the DAC off both diodes would drift up by leakage and leave their copies
* half on. Held at vdd, the copies start off at the wake and come on as the DAC
* pulls their gates down. 1 um: they carry only leakage, and hold both gates at vdd
* after the 250 ns of standby that the wake bench holds.
XSP1 itrim en_buf vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 ifix en_buf vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS flips of the DAC currents
* low Vt and W/L of 80 (160 on the ifix side): the DAC outputs sit near 0.8 V at ss_cold,
* where a standard pfet leaves 50 mV
* 1 um length so the copies track with 0.3 V less across them
* 10 um fingers, as drawn in one array with their copies, to keep the extracted count down
XMP1 itrim itrim vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=80 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMP3 ifix ifix vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=160 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64

* replica current, 4.5 times itrim
* sets M1 near 1.1 mA at code 8, so the match's best current falls at codes 7 to 9 at tt
* 36 fingers of 10 um, interdigitated with XMP1's
XMP2 vg1 itrim vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=360 nf=36 ad=52.2 as=52.2 pd=370.44 ps=370.44

* replica of the half's DC path, 1/5
* Ten fingers rather than five halve the spread that mismatch gives the trim pick.
* ten M2 fingers over five times Rdeg hold the ten M1 fingers' drain where the core holds d1
XMR2_0 vg1 vg2 rm2 rm2 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMR2_1 vg1 vg2 rm2 rm2 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMR2_2 vg1 vg2 rm2 rm2 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMR2_3 vg1 vg2 rm2 rm2 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMR2_4 vg1 vg2 rm2 rm2 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMR2_5 vg1 vg2 rm2 rm2 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMR2_6 vg1 vg2 rm2 rm2 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMR2_7 vg1 vg2 rm2 rm2 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMR2_8 vg1 vg2 rm2 rm2 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMR2_9 vg1 vg2 rm2 rm2 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 5 times Rdeg, 100 ohm
XRdeg rm2 rs2 sky130_fd_pr__res_generic_po w=1 l=2.04
* 5 times the L1 series loss, 204 ohm
XRL1 rs2 rd1 vss sky130_fd_pr__res_high_po w=5.73 l=2.33
* ten M1 fingers, gate on its cascoded drain
XMR1_0 rd1 vg1 rs1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1_1 rd1 vg1 rs1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1_2 rd1 vg1 rs1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1_3 rd1 vg1 rs1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1_4 rd1 vg1 rs1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1_5 rd1 vg1 rs1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1_6 rd1 vg1 rs1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1_7 rd1 vg1 rs1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1_8 rd1 vg1 rs1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1_9 rd1 vg1 rs1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 times the Ls series loss, 63 ohm
* Two 5.73 um units in parallel, as 5.73 um is the widest unit that the kit draws.
XRLs_0 rs1 vss vss sky130_fd_pr__res_high_po w=5.73 l=0.95
XRLs_1 rs1 vss vss sky130_fd_pr__res_high_po w=5.73 l=0.95

* M2 gate reference, 6/7 of vdd from seven equal res_high_po units
* M2 keeps 0.9 V above Vdsat at every corner, so its gate follows the supply and leaves no
* saturated feed to lose headroom at 1.62 V. The ratio puts s2 where M1 keeps 0.15 V above
* Vdsat at ss_hot and code 15. 18 uA at 1.8 V.
XRG2t vdd vg2 vss sky130_fd_pr__res_high_po w=0.35 l=13.6
XRG2b0 vg2 vg2_1 vss sky130_fd_pr__res_high_po w=0.35 l=13.6
XRG2b1 vg2_1 vg2_2 vss sky130_fd_pr__res_high_po w=0.35 l=13.6
XRG2b2 vg2_2 vg2_3 vss sky130_fd_pr__res_high_po w=0.35 l=13.6
XRG2b3 vg2_3 vg2_4 vss sky130_fd_pr__res_high_po w=0.35 l=13.6
XRG2b4 vg2_4 vg2_5 vss sky130_fd_pr__res_high_po w=0.35 l=13.6
XRG2b5 vg2_5 vg2_foot vss sky130_fd_pr__res_high_po w=0.35 l=13.6
* Divider switch at its ground end
* W/L of 20 drops at most 5.3 mV (ss_hot), and moves vg2 by a seventh of that. With the
* switch off the whole chain, and so every M2 gate, parks at vdd.
XSG2 vg2_foot en_buf vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* buffer and bleed sink reference
* 16 fingers of 10 um, interdigitated with XMP3's
XMP5 vb3 ifix vdd_bias vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=160 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64
* one finger of the sinks, which are 60 (buffer) and 40 (bleed) of these
XMB3 vb3 vb3 vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Standby clamps on the core and sink references
* Unclamped, vb3 would decay through XMB3 in subthreshold and its 200 copies would
* leave a 1/t tail of microamps for tens of microseconds.
* 1 um: they carry only leakage, and hold vg1 and vb3 within 0.5 mV of vss after the
* 250 ns of standby that the wake bench holds.
XSN1 vg1 en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 vb3 en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M2 bleed sinks, 2 mA a side
* M2 carries the M1 current and this one, so its IM3 and noise need no more M1 current,
* which the match fixes. The noise current goes mostly into C2, which bypasses s2.
XMXa s2p vb3 vss vss sky130_fd_pr__nfet_01v8 l=1 w=80 nf=40 ad=11.6 as=11.6 pd=103.2 ps=103.2
XMXb s2n vb3 vss vss sky130_fd_pr__nfet_01v8 l=1 w=80 nf=40 ad=11.6 as=11.6 pd=103.2 ps=103.2

* gate feeds of 52 kohm
XRF1a gp vg1 vss sky130_fd_pr__res_high_po w=0.35 l=51
XRF1b gn vg1 vss sky130_fd_pr__res_high_po w=0.35 l=51
XRF2a g2p vg2 vss sky130_fd_pr__res_high_po w=0.35 l=51
XRF2b g2n vg2 vss sky130_fd_pr__res_high_po w=0.35 l=51

* decoupling
XCD1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 vb3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends initra_bias
