* Initra trim DAC

.subckt initra_trim_dac iref trim3 trim2 trim1 trim0 itrim ifix vdd vss

* Mirror iref into the 16 reference units
Xref_mir0 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96 $ 22.7 um2 keeps unit sigma near 1%, W/L 1.3 puts iref near 0.7 V
Xref_mir1 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir2 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir3 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir4 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir5 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir6 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir7 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir8 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir9 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir10 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir11 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir12 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir13 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir14 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir15 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_cas0 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16 $ 20.3 um2, wide and short so it stays saturated with under 0.1 V across it at 0.3 V out
Xref_cas1 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas2 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas3 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas4 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas5 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas6 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas7 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas8 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas9 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas10 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas11 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas12 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas13 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas14 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas15 iref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Sink the 8 base units into itrim
Xbase_mir0 base_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir1 base_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir2 base_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir3 base_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir4 base_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir5 base_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir6 base_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir7 base_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_cas0 itrim vcas base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas1 itrim vcas base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas2 itrim vcas base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas3 itrim vcas base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas4 itrim vcas base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas5 itrim vcas base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas6 itrim vcas base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas7 itrim vcas base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Switch bank 0 (1 unit) through its cascode gate
Xbank0_mir0 bank0_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank0_cas0 itrim bank0_gate bank0_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Switch bank 1 (2 units) through its cascode gate
Xbank1_mir0 bank1_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank1_mir1 bank1_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank1_cas0 itrim bank1_gate bank1_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank1_cas1 itrim bank1_gate bank1_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Switch bank 2 (4 units) through its cascode gate
Xbank2_mir0 bank2_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank2_mir1 bank2_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank2_mir2 bank2_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank2_mir3 bank2_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank2_cas0 itrim bank2_gate bank2_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank2_cas1 itrim bank2_gate bank2_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank2_cas2 itrim bank2_gate bank2_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank2_cas3 itrim bank2_gate bank2_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Switch bank 3 (8 units) through its cascode gate
Xbank3_mir0 bank3_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir1 bank3_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir2 bank3_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir3 bank3_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir4 bank3_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir5 bank3_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir6 bank3_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir7 bank3_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_cas0 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas1 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas2 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas3 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas4 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas5 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas6 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas7 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Sink 16 units into ifix
Xfix_mir0 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir1 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir2 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir3 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir4 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir5 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir6 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir7 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir8 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir9 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir10 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir11 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir12 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir13 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir14 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir15 fix_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_cas0 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas1 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas2 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas3 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas4 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas5 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas6 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas7 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas8 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas9 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas10 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas11 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas12 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas13 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas14 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas15 ifix vcas fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Bias the cascodes from a replica unit
* The replica branch is mirrored from iref and supplied from vdd. None of the pin current feeds it,
* so the 16 reference units carry all of iref and the ratios count the branch as zero.
* bias_res holds every unit mirror drain at one unit current times its resistance.
* Leave the replica mirror uncascoded. A cascode here would let vcas and the branch both rest at zero.
Xbias_mir bias_p iref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96 $ same unit as the reference
Xbias_pdiode bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ lvt, 20 um2, keeps bias_p near 0.78 V at ss_cold
Xbias_pmir vcas bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches bias_pdiode
Xbias_cas vcas vcas bias_res vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16 $ same unit cascode, so vcas tracks its vgs
Xbias_res bias_res vss vss sky130_fd_pr__res_high_po w=0.35 l=69 $ about 64 kohm, 0.2 to 0.25 V at one unit current

* Steer vcas or vss onto bank 0
Xinv0_n trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 $ static logic, minimum size
Xinv0_p trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xpass0_n bank0_gate trim0 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 $ carries no DC, only leakage
Xpass0_p bank0_gate trim0_n vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 $ lvt stays well on at vcas near 0.94 V, ss_cold
Xoff0 bank0_gate trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2

* Steer vcas or vss onto bank 1
Xinv1_n trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xinv1_p trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xpass1_n bank1_gate trim1 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xpass1_p bank1_gate trim1_n vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xoff1 bank1_gate trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2

* Steer vcas or vss onto bank 2
Xinv2_n trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xinv2_p trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xpass2_n bank2_gate trim2 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xpass2_p bank2_gate trim2_n vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xoff2 bank2_gate trim2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2

* Steer vcas or vss onto bank 3
Xinv3_n trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xinv3_p trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xpass3_n bank3_gate trim3 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xpass3_p bank3_gate trim3_n vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xoff3 bank3_gate trim3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2

.ends initra_trim_dac
