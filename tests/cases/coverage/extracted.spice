* a merged extraction with one device drawn the other way round, a dangling series resistor and two caps of one net
.subckt lna_core rfin_p rfin_n vss
X1 xinput_d1_p xinput_g1_p rfin_p vss sg13_lv_nmos w=88u l=0.13u ng=16 pre_layout=0
X2 rfin_n__s xinput_g1_n xinput_d1_n vss sg13_lv_nmos w=88u l=0.13u ng=16 pre_layout=0
Rser_1 rfin_n rfin_n__s 0.7
X3 xinput_g1_p rfin_n cap_cmim l=20u w=20u
X4 xinput_g1_n rfin_p cap_cmim l=20u w=20u
X5 xinput_g1_n vss cap_cmim l=2u w=2u
X6 xinput_g1_n vss cap_cmim l=2u w=2u
.ends lna_core
