* two transistors, the second extracted the other way round, and a capacitor
.subckt pair a b g1 g2 out vss
X0 a g1 vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.13u pre_layout=0
X1 vss g2 b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.13u pre_layout=0
X2 xcore_top out cap_cmim l=10u w=10u
Cw0 a g1 1e-15
.ends pair
