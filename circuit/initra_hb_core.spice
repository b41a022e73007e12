* Initra HB core

* Children, for LVS once the core is drawn
.include initra_hb_cg_pair.spice
.include initra_hb_cs_pair.spice
.include initra_trim_dac.spice
.include initra_hb_wires.spice

.subckt initra_hb_core sp sn d1p d1n s2p s2n d2p d2n gp gn g2p g2n
+ iref trim3 trim2 trim1 trim0 en en_n itrim ifix vdd vss
Xcg sp sn d1p d1n gp gn vss initra_hb_cg_pair
Xcs d1p d1n s2p s2n g2p g2n d2p d2n vss initra_hb_cs_pair
Xdac iref trim3 trim2 trim1 trim0 en en_n itrim ifix vdd vss initra_trim_dac

* wiring of the band-group-1 core as extracted, until this core is drawn in its placement
Xwires sp sn d1p d1n s2p s2n d2p d2n gp gn g2p g2n
+ iref trim3 trim2 trim1 trim0 en en_n itrim ifix vdd vss initra_hb_wires
.ends initra_hb_core
