* a series chain a to b: 1 + 2 + 3 ohm, and a 20 kohm substrate join that is left out
.subckt chain a b
R0 a a.n0 1
R1 a.n0 a.n1 2
R2 a.n1 b 3
R3 a b 20000
.ends
