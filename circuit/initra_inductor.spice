* Initra lumped inductor

* Series loss sets Q = 8 at fq, 4 GHz unless told, kept outside the drawn core
.subckt initra_inductor a b l=1n fq=4e9
L1 a mid {l}
R1 mid b {2*3.14159265*fq*l/8}
.ends initra_inductor
