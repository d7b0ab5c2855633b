* MA in two 2.4/0.7 um fingers with drain a and gate g1, and CA from g1 to in
.subckt core a in vss
X0 a.t0 g1.t0 vss.t0 vss.t9 sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2.4u l=0.7u
X1 vss.t1 g1.t1 a.t1 vss.t9 sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2.4u l=0.7u
X2 g1.t2 in.t0 cap_cmim l=10u w=10u
X3 a.t2 vss.t2 vss.t9 rppd l=1.2u w=1u
R0 g1.t2 g1.n0 0.5
R1 g1.n0 g1.t0 1
R2 g1.n0 g1.t1 3
R3 a a.n0 0.2
R4 a.n0 a.t0 1
R5 a.n0 a.t1 1
R6 a.t2 a.n1 20
R7 a.n1 a.n0 0.4
R8 in in.t0 0.1
R9 vss vss.t0 0.1
R10 vss vss.t1 0.1
C0 a vss 1f $ **FLOATING
.ends
