* lna_core: input stage, gain stage and bias, the drawn core
.subckt lna_core rfin_p rfin_n rfout_p rfout_n o1_p o1_n o2_p o2_n ibias test_on step_b vb_cg ib_det ib_off ib_cmp vdd vss
xinput rfin_p rfin_n vb_cg vb_c1 o1_p o1_n vss lna_input
xgain o1_p o1_n vb_cs o2_p o2_n rfout_p rfout_n vdd vss step_b lna_gain
xbias ibias test_on vb_cg vb_cs vb_c1 ib_det ib_off ib_cmp vdd vss lna_bias
.ends
