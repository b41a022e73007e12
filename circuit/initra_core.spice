* Initra drawn core

* Children, for LVS of the drawn cell
.include initra_cg_pair.spice
.include initra_cs_pair.spice
.include initra_trim_dac.spice

.subckt initra_core sp sn d1p d1n s2p s2n d2p d2n gp gn g2p g2n
+ iref trim3 trim2 trim1 trim0 en en_n itrim ifix vdd vss
Xcg sp sn d1p d1n gp gn vss initra_cg_pair
Xcs d1p d1n s2p s2n g2p g2n d2p d2n vss initra_cs_pair
Xdac iref trim3 trim2 trim1 trim0 en en_n itrim ifix vdd vss initra_trim_dac
.ends initra_core
