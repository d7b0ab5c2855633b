* lna_top: core, lumped inductors, loopback, detector, comparator and buffers
.include lna_inductor.spice
.include lna_core.spice

.subckt lna_top rfin_p rfin_n rfout_p rfout_n tone ibias loop_d test_en gain_step level_d pass_d done_d cmp level pass done vb_cg vdd vss
xcore rfin_p rfin_n rfout_p rfout_n o1_p o1_n o2_p o2_n ibias test_on step_b vb_cg ib_det ib_off ib_cmp vdd vss lna_core

* inductors, outside the drawn core
xls1 rfin_p vss lna_inductor l=2.7n
xls2 rfin_n vss lna_inductor l=2.7n
xld1 vdd o1_p lna_inductor l=5.2n
xld2 vdd o1_n lna_inductor l=5.2n
xlo1 vdd o2_p lna_inductor l=3.65n
xlo2 vdd o2_n lna_inductor l=3.65n

* wires from the core to the pads, inductors and detector, estimated
cw1 rfin_p vss 15f
cw2 rfin_n vss 15f
cw3 o1_p vss 15f
cw4 o1_n vss 15f
cw5 o2_p vss 15f
cw6 o2_n vss 15f
cw7 rfout_p vss 15f
cw8 rfout_n vss 15f
cw9 vb_cg vss 10f

* self-test
xloop tone loop_on loop_off rfin_p rfin_n vss lna_loopback
xdet o2_p o2_n test_on test_off ib_det ib_off det rep vdd vss lna_detector
xcmp det rep test_on test_off ib_cmp cmp vdd vss lna_comparator
xctrl loop_d test_en level_d pass_d done_d loop_on loop_off test_on test_off level pass done vdd vss gain_step step_b lna_ctrl
.ends
