* Initra HB core wire loads
* Written by scripts/wire_loads.tcl from the 273 capacitors of the extracted band-group-1 core
* (signoff extract signoff/initra_core.toml initra_core); edit the script, not this file

.subckt initra_hb_wires sp sn d1p d1n s2p s2n d2p d2n gp gn g2p g2n iref trim3 trim2 trim1 trim0 en en_n itrim ifix vdd vss
cw0 d1n d1p 0.7784f
cw1 d1n g2n 43.43f
cw2 d1n gn 4.03f
cw3 d1n gp 0.7656f
cw4 d1n s2n 0.1775f
cw5 d1n sn 4.657f
cw6 d1n vdd 0.1624f
cw7 d1n vss 7.363f
cw8 d1p g2n 0.1271f
cw9 d1p g2p 43.47f
cw10 d1p gn 0.8563f
cw11 d1p gp 4.27f
cw12 d1p s2p 0.1775f
cw13 d1p sp 4.692f
cw14 d1p vdd 0.1624f
cw15 d1p vss 9.755f
cw16 d2n d2p 0.6433f
cw17 d2n g2n 3.505f
cw18 d2n g2p 1.262f
cw19 d2n s2n 7.714f
cw20 d2n vdd 0.8138f
cw21 d2n vss 3.053f
cw22 d2p g2n 1.262f
cw23 d2p g2p 3.507f
cw24 d2p s2p 7.713f
cw25 d2p vdd 1.06f
cw26 d2p vss 2.779f
cw27 en iref 0.815f
cw28 en vss 1.343f
cw29 en_n iref 0.8295f
cw30 en_n vdd 1.442f
cw31 en_n vss 3.462f
cw32 g2n s2n 11.62f
cw33 g2n vdd 1.106f
cw34 g2n vss 11.65f
cw35 g2p s2p 11.62f
cw36 g2p vdd 1.134f
cw37 g2p vss 11.66f
cw38 gn gp 0.6641f
cw39 gn sn 4.182f
cw40 gn sp 30.07f
cw41 gn vss 10.49f
cw42 gp sn 29.98f
cw43 gp sp 5.202f
cw44 gp vss 12.21f
cw45 ifix iref 1.81f
cw46 ifix itrim 26.31f
cw47 ifix vss 82.03f
cw48 iref itrim 26.95f
cw49 iref vdd 0.2456f
cw50 iref vss 87.41f
cw51 itrim vss 73.44f
cw52 s2n vdd 20.29f
cw53 s2n vss 233.7f
cw54 s2p vdd 20.45f
cw55 s2p vss 233.6f
cw56 sn sp 1.02f
cw57 sn vss 10.22f
cw58 sp vss 13.62f
cw59 trim0 vdd 3.043f
cw60 trim0 vss 5.318f
cw61 trim1 vdd 1.929f
cw62 trim1 vss 5.165f
cw63 trim2 vdd 1.529f
cw64 trim2 vss 4.957f
cw65 trim3 vdd 0.7827f
cw66 trim3 vss 5.203f
cw67 vdd vss 138.3f
.ends initra_hb_wires
