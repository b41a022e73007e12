* Initra UWB LNA

.subckt initra_lna rf_inp rf_inn rf_outp rf_outn en trim3 trim2 trim1 trim0 iref vdd vss
Xcore rf_inp rf_inn d1p d1n s2p s2n d2p d2n gp gn g2p g2n
+ iref trim3 trim2 trim1 trim0 en_buf en_n itrim ifix vdd vss initra_core
Xbias itrim ifix gp gn g2p g2n vb3 s2p s2n en en_buf en_n vdd vss initra_bias
Xbuf d2p d2n rf_outp rf_outn vb3 vdd vss initra_buffer

* input match, resonates the input capacitance near 3.9 GHz
XLsa rf_inp vss initra_inductor l=4n
XLsb rf_inn vss initra_inductor l=4n

* first tank, f_L
XL1a d1p s2p initra_inductor l=13n
XL1b d1n s2n initra_inductor l=13n

* second tank, f_H
XL2a d2p vcm initra_inductor l=4.5n
XL2b d2n vcm initra_inductor l=4.5n

* common-mode damping of d2, 5 ohm
XRcm vdd vcm sky130_fd_pr__res_generic_po w=10 l=1

* wire loads between blocks and to the inductors
cw_rf_inp rf_inp vss 20f
cw_rf_inn rf_inn vss 20f
cw_d1p d1p vss 20f
cw_d1n d1n vss 20f
cw_s2p s2p vss 20f
cw_s2n s2n vss 20f
cw_d2p d2p vss 20f
cw_d2n d2n vss 20f
cw_vcm vcm vss 20f
cw_rf_outp rf_outp vss 20f
cw_rf_outn rf_outn vss 20f
cw_gp gp vss 5f
cw_gn gn vss 5f
cw_g2p g2p vss 5f
cw_g2n g2n vss 5f
cw_itrim itrim vss 5f
cw_ifix ifix vss 5f
cw_vb3 vb3 vss 5f
cw_iref iref vss 5f
cw_en en vss 5f
cw_en_buf en_buf vss 5f
cw_en_n en_n vss 5f
cw_trim3 trim3 vss 5f
cw_trim2 trim2 vss 5f
cw_trim1 trim1 vss 5f
cw_trim0 trim0 vss 5f
.ends initra_lna
