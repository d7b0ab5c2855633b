* two branches from a to b, 1 + 1 ohm and 6 ohm, 1.5 ohm in parallel
.subckt branches a b
R0 a a.n0 1
R1 a.n0 b 1
R2 a b 6
.ends
