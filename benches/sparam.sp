* bogfern-lna four-port S-parameters, test mode off
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.include ../spice/lna_top.spice
.param vdd=1.2 ibias=100e-6

vdd vdd 0 {vdd}
iib vdd ibias {ibias}
rib vdd ibias 1meg

* pad and ESD on each antenna pin
cpad1 rfin_p 0 150f
cpad2 rfin_n 0 150f

* logic inputs held low, gain_step set by low_gain
.param low_gain=0
vlow logic_lo 0 0
vstep gain_step 0 {low_gain*vdd}
xdut rfin_p rfin_n rfout_p rfout_n tone ibias logic_lo logic_lo gain_step logic_lo logic_lo logic_lo cmp level pass done vb_cg vdd 0 lna_top

* four 50 ohm ports, AC coupled
v1 port1 0 dc 0 portnum 1 z0 50
v2 port2 0 dc 0 portnum 2 z0 50
v3 port3 0 dc 0 portnum 3 z0 50
v4 port4 0 dc 0 portnum 4 z0 50
cblk1 port1 rfin_p 10n
cblk2 port2 rfin_n 10n
cblk3 port3 rfout_p 10n
cblk4 port4 rfout_n 10n
rdc1 rfout_p 0 100k
rdc2 rfout_n 0 100k

.control
set num_threads=1
sp lin 800 0.1e9 20e9
set wr_singlescale
set wr_vecnames
wrdata sparam.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* low-gain mode
alterparam low_gain=1
reset
sp lin 800 0.1e9 20e9
wrdata sparam_low.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
