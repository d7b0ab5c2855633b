* three fingers of one transistor, one drawn the other way round, two dummy pairs and passives
.subckt pair d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=5u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.26u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=2p pd=3u as=2p ps=3u w=1u l=0.13u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=2p pd=3u as=2p ps=3u w=1u l=0.13u pre_layout=0
X8 x vss x vss sg13_lv_nmos ad=2p pd=3u as=2p ps=3u w=1u l=0.13u pre_layout=0
X9 x vss x vss sg13_lv_nmos ad=2p pd=3u as=2p ps=3u w=1u l=0.13u pre_layout=0
X6 d s vss rppd l=1.2u w=1u
X7 d s cap_cmim l=10u w=10u
Cw0 d g 1.5e-15
.ends pair
