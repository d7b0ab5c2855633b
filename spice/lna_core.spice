* lna_core: input stage, gain stage, bias and their estimated wire loads
.subckt lna_core rfin_p rfin_n rfout_p rfout_n o1_p o1_n o2_p o2_n ibias test_on vb_cg ib_det ib_off ib_cmp vdd vss
xinput rfin_p rfin_n vb_cg vb_c1 o1_p o1_n vss lna_input
xgain o1_p o1_n vb_cs o2_p o2_n rfout_p rfout_n vdd vss lna_gain
xbias ibias test_on vb_cg vb_cs vb_c1 ib_det ib_off ib_cmp vdd vss lna_bias

* wire loads, estimated for the planned floorplan
cw1 rfin_p vss 15f
cw2 rfin_n vss 15f
cw3 o1_p vss 15f
cw4 o1_n vss 15f
cw5 o2_p vss 15f
cw6 o2_n vss 15f
cw7 rfout_p vss 15f
cw8 rfout_n vss 15f
cw9 vb_cg vss 10f
cw10 vb_cs vss 10f
cw11 vb_c1 vss 10f
.ends
