* Initra HB UWB LNA, channels 5 to 9

.subckt initra_hb_lna rf_inp rf_inn rf_outp rf_outn en trim3 trim2 trim1 trim0 iref vdd vss
Xcore rf_inp rf_inn d1p d1n s2p s2n d2p d2n gp gn g2p g2n
+ iref trim3 trim2 trim1 trim0 en_buf en_n itrim ifix vdd vss initra_hb_core
Xbias itrim ifix gp gn g2p g2n vb3 s2p s2n en en_buf en_n vdd vss initra_bias
Xbuf d2p d2n rf_outp rf_outn vb3 vdd vss initra_buffer

* Every inductor has Q of 8 at 7.2 GHz, the band's centre

* input match, resonates the input capacitance near 7.2 GHz
* 1.3 nH rather than 1.2 nH, because the 1.15 pF Cc adds to the input capacitance
XLsa rf_inp vss initra_inductor l=1.3n fq=7.2e9
XLsb rf_inn vss initra_inductor l=1.3n fq=7.2e9

* first tank, f_L at 6.5 to 6.75 GHz over the corners
* 3.0 nH, low in the band: f_L near 6.9 GHz would take 0.4 dB off NF at ss_hot but takes the
* S21 ripple past 3 dB at every corner
XL1a d1p s2p initra_inductor l=3.0n fq=7.2e9
XL1b d1n s2n initra_inductor l=3.0n fq=7.2e9

* second tank, f_H at 9.3 to 9.9 GHz, above the band
* 2.0 nH gives a rising slope through the band against the first tank's fall
XL2a d2p vcm initra_inductor l=2.0n fq=7.2e9
XL2b d2n vcm initra_inductor l=2.0n fq=7.2e9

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
.ends initra_hb_lna
