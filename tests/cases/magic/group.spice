* two terminals t1 and t2 of one group, 1 and 3 ohm to m, and 2 ohm from m to b; fed in equal
* shares they read 2 + (1 + 3) / 4 = 3 ohm, shorted 2 + 0.75 = 2.75 ohm
.subckt group b
R0 g.t1 g.n0 1
R1 g.t2 g.n0 3
R2 g.n0 b 2
.ends
