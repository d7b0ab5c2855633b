* Lumped inductor with Q = 10 at 5.2 GHz; the series loss also carries the DC current
.subckt lna_inductor a b l=1n
.param rloss={2*3.14159265*5.2e9*l/10}
l1 a mid {l}
r1 mid b {rloss}
.ends
