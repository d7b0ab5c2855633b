* every RF pair of lna_core with equal capacitance, the inner nets prefixed as the extraction does
.subckt lna_core rfin_p rfin_n o1_p o1_n o2_p o2_n rfout_p rfout_n vss
Cw0 rfin_p vss 10f
Cw1 rfin_n vss 10f
Cw2 xinput_g1_p vss 10f
Cw3 xinput_g1_n vss 10f
Cw4 xinput_d1_p vss 10f
Cw5 xinput_d1_n vss 10f
Cw6 o1_p vss 10f
Cw7 o1_n vss 10f
Cw8 xgain_st_p vss 10f
Cw9 xgain_st_n vss 10f
Cw10 xgain_g3_p vss 10f
Cw11 xgain_g3_n vss 10f
Cw12 xgain_s3_p vss 10f
Cw13 xgain_s3_n vss 10f
Cw14 xgain_d3_p vss 10f
Cw15 xgain_d3_n vss 10f
Cw16 o2_p vss 10f
Cw17 o2_n vss 10f
Cw18 rfout_p vss 10f
Cw19 rfout_n vss 10f
.ends lna_core
