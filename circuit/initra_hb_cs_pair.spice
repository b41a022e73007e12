* Initra HB current-reuse common-source pair
* Written by scripts/write_pairs.tcl from its size table; edit the script, not this file

.subckt initra_hb_cs_pair d1p d1n s2p s2n g2p g2n d2p d2n vss

* no tank capacitor at d1
* The M1 drains, Cb's plate, M2's gate path and the wiring hold d1 at its floor, so
* Z1 stays high up to 8.24 GHz

* first-tank de-Q
* 1.9 kohm: with f_L at 6.5 to 6.75 GHz over the corners it holds the S21 ripple under 3 dB
* at ff_cold and ss_cold, where the first tank is sharpest
XRq1a d1p s2p vss sky130_fd_pr__res_high_po w=0.69 l=3
XRq1b d1n s2n vss sky130_fd_pr__res_high_po w=0.69 l=3

* coupling from d1 to the M2 gate, top plate on d1
* 1 pF, over 10 times the M2 gate load
XCba d1p g2p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCbb d1n g2n sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* stacked common-source devices, 50 fingers of 1.6 um, body on the source in deep n-well
* low Vt keeps Vgs2 low for headroom at 1.62 V
XM2a_0 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_1 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_2 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_3 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_4 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_5 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_6 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_7 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_8 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_9 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_10 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_11 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_12 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_13 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_14 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_15 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_16 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_17 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_18 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_19 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_20 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_21 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_22 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_23 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_24 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_25 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_26 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_27 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_28 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_29 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_30 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_31 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_32 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_33 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_34 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_35 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_36 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_37 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_38 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_39 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_40 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_41 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_42 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_43 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_44 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_45 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_46 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_47 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_48 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2a_49 d2p g2p m2p m2p sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_0 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_1 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_2 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_3 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_4 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_5 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_6 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_7 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_8 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_9 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_10 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_11 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_12 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_13 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_14 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_15 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_16 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_17 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_18 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_19 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_20 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_21 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_22 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_23 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_24 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_25 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_26 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_27 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_28 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_29 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_30 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_31 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_32 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_33 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_34 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_35 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_36 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_37 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_38 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_39 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_40 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_41 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_42 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_43 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_44 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_45 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_46 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_47 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_48 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM2b_49 d2n g2n m2n m2n sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* M2 degeneration, 5 ohm
* Less than band group 1's 20 ohm: at 8.24 GHz the first stage gives only 12 to 13 dB,
* so M2 counts more in the noise figure. IIP3 at 7.2 GHz stays above -11.3 dBm
XRdega m2p s2p sky130_fd_pr__res_generic_po w=9.8 l=1
XRdegb m2n s2n sky130_fd_pr__res_generic_po w=9.8 l=1

* neutralisation of Cgd2 from the opposite drain
* 19 fF: L2 is inductive below f_H, so Cgd2 alone would feed a negative conductance back to d1
XCn2a g2p d2n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCn2b g2n d2p sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* second-tank de-Q across the pair
* 2.3 kohm differential: f_H sits above the band, so less de-Q gives the rising slope
* that flattens the first tank's fall toward 8.24 GHz
XRq2 d2p d2n vss sky130_fd_pr__res_high_po w=0.69 l=3.6

* s2 bypass, four 25 um units a side
* 5 pF is 10 ohm at 3.1 GHz, drawn as units within the MIM generator's 30 um limit
XC2a0 s2p vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2a1 s2p vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2a2 s2p vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2a3 s2p vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2b0 s2n vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2b1 s2n vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2b2 s2n vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2b3 s2n vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends initra_hb_cs_pair
