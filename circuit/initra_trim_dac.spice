* Initra trim DAC

.subckt initra_trim_dac iref trim3 trim2 trim1 trim0 en en_n itrim ifix vdd vss

* Mirror iref into the 16 reference units
Xref_mir0 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96 $ 22.7 um2 keeps unit sigma near 1%, W/L 1.3 puts the mirror gates near 0.7 V
Xref_mir1 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir2 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir3 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir4 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir5 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir6 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir7 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir8 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir9 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir10 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir11 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir12 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir13 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir14 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_mir15 ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xref_cas0 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16 $ 20.3 um2, wide and short so it stays saturated with under 0.1 V across it at 0.3 V out
Xref_cas1 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas2 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas3 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas4 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas5 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas6 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas7 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas8 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas9 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas10 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas11 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas12 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas13 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas14 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xref_cas15 ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Sink the 8 base units into itrim
Xbase_mir0 base_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir1 base_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir2 base_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir3 base_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir4 base_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir5 base_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir6 base_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_mir7 base_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbase_cas0 itrim cas_on base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas1 itrim cas_on base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas2 itrim cas_on base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas3 itrim cas_on base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas4 itrim cas_on base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas5 itrim cas_on base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas6 itrim cas_on base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbase_cas7 itrim cas_on base_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Switch bank 0 (1 unit) through its cascode gate
Xbank0_mir0 bank0_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank0_cas0 itrim bank0_gate bank0_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Switch bank 1 (2 units) through its cascode gate
Xbank1_mir0 bank1_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank1_mir1 bank1_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank1_cas0 itrim bank1_gate bank1_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank1_cas1 itrim bank1_gate bank1_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Switch bank 2 (4 units) through its cascode gate
Xbank2_mir0 bank2_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank2_mir1 bank2_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank2_mir2 bank2_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank2_mir3 bank2_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank2_cas0 itrim bank2_gate bank2_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank2_cas1 itrim bank2_gate bank2_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank2_cas2 itrim bank2_gate bank2_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank2_cas3 itrim bank2_gate bank2_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Switch bank 3 (8 units) through its cascode gate
Xbank3_mir0 bank3_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir1 bank3_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir2 bank3_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir3 bank3_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir4 bank3_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir5 bank3_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir6 bank3_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_mir7 bank3_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xbank3_cas0 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas1 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas2 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas3 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas4 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas5 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas6 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xbank3_cas7 itrim bank3_gate bank3_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Sink 16 units into ifix
Xfix_mir0 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir1 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir2 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir3 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir4 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir5 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir6 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir7 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir8 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir9 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir10 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir11 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir12 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir13 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir14 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_mir15 fix_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.2 nf=1 ad=1.566 as=1.566 pd=11.96 ps=11.96
Xfix_cas0 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas1 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas2 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas3 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas4 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas5 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas6 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas7 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas8 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas9 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas10 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas11 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas12 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas13 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas14 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16
Xfix_cas15 ifix cas_on fix_mid vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=1 ad=3.915 as=3.915 pd=28.16 ps=28.16

* Cascode gates on the pin, mirror gates one resistor below
* 4.4 kohm puts the cascode gates 0.22 V above the mirror gates, which holds every unit
* drain near 0.3 V. The reference stack needs nothing from vdd, so the pin keeps
* sinking iref below vdd in standby and before the supply is up.
Xref_res iref ref_gate vss sky130_fd_pr__res_high_po w=0.35 l=4.2

* Hand the cascode bias to every bank while en is high, clamp it to vss otherwise
Xpass_en_n cas_on en iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges about 6 pF of cascode gates in a few ns, no DC
Xpass_en_p cas_on en_n iref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, for the pin near 1 V at ss_cold
Xoff_en cas_on en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 $ minimum width: carries only leakage, holds cas_on at vss in standby

* Steer the cascode bias or vss onto bank 0
Xinv0_n trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 $ static logic, minimum size
Xinv0_p trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xpass0_n bank0_gate trim0 cas_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 $ carries no DC, only leakage
Xpass0_p bank0_gate trim0_n cas_on vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 $ lvt stays well on with the pin near 1 V, ss_cold
Xoff0 bank0_gate trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2

* Steer the cascode bias or vss onto bank 1
Xinv1_n trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xinv1_p trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xpass1_n bank1_gate trim1 cas_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xpass1_p bank1_gate trim1_n cas_on vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xoff1 bank1_gate trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2

* Steer the cascode bias or vss onto bank 2
Xinv2_n trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xinv2_p trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xpass2_n bank2_gate trim2 cas_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xpass2_p bank2_gate trim2_n cas_on vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xoff2 bank2_gate trim2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2

* Steer the cascode bias or vss onto bank 3
Xinv3_n trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xinv3_p trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xpass3_n bank3_gate trim3 cas_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xpass3_p bank3_gate trim3_n cas_on vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xoff3 bank3_gate trim3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2

.ends initra_trim_dac
