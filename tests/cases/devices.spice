* Netlist cases for measure::netlist_devices

* Schematic style: multi-finger instances, a continuation line, an inline comment
.subckt sized a b vss
XMF vss a b vss sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=9 ad=3.7 as=3.26 pd=29.4 ps=26.2
XMS b a vss vss sky130_fd_pr__nfet_01v8 l=1 w=120 nf=60
+ ad=17.4 as=17.69 pd=137.4 ps=138.3
XMR a a vss vss sky130_fd_pr__nfet_01v8 l = 1 w = 2 ; the reference
XMP a b vss vss sky130_fd_pr__pfet_01v8 l=1 w=2
XRF a b vss sky130_fd_pr__res_high_po w=0.35 l=51
XRD a b vss sky130_fd_pr__res_high_po w=0.35 l=13.6
.ends sized

* Extracted style: the same sizes in the other order, one finger a device, a fixed-width
* resistor model and upper case
.subckt extracted a b vss
X0 A A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 W=2 L=1
X1 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
X2 vss a b vss sky130_fd_pr__nfet_01v8 ad=0.67 pd=5.58 as=0.67 ps=5.58 w=2.5 l=0.15
X3 a b vss sky130_fd_pr__res_high_po_0p35 l=13.6
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=51
X5 a b vss sky130_fd_pr__res_high_po_5p73 l=0.5
.ends extracted

* A subcircuit defined inside another is left out
.subckt outer a vss
.subckt inner a vss
XMI a a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends inner
XMO a a vss vss sky130_fd_pr__nfet_01v8 l=1 w=1
.ends outer

* Sizes that cannot be read
.subckt garbled a vss
XMG a a vss vss sky130_fd_pr__nfet_01v8 l={lmin} w=1
.ends garbled

.subckt unsized a vss
XMN a a vss vss sky130_fd_pr__nfet_01v8 w=1
.ends unsized
