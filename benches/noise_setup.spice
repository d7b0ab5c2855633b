* LNA on a 100 ohm differential source at 290 K into a noiseless load, for the noise benches
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.include ../spice/lna_top.spice
.param vdd=1.2 ibias=100e-6

vdd vdd 0 {vdd}
iib vdd ibias {ibias}
rib vdd ibias 1meg noisy=0
cpad1 rfin_p 0 150f
cpad2 rfin_n 0 150f
* logic inputs held low, gain_step set by low_gain
.param low_gain=0
vlow logic_lo 0 0
vstep gain_step 0 {low_gain*vdd}
xdut rfin_p rfin_n rfout_p rfout_n tone ibias logic_lo logic_lo gain_step logic_lo logic_lo logic_lo cmp level pass done vb_cg vdd 0 lna_top

* differential source, its two 50 ohm halves at 290 K
* ngspice 45 reads a resistor's temp as an offset from TNOM (27 C), so
* temp=-10.15 puts the source at 290 K whatever the corner's temperature.
vin drive 0 dc 0 ac 1
esrc_p src_p 0 drive 0 0.5
esrc_n src_n 0 drive 0 -0.5
rsrc_p src_p feed_p 50 temp=-10.15
rsrc_n src_n feed_n 50 temp=-10.15
cblk1 feed_p rfin_p 100p
cblk2 feed_n rfin_n 100p

* mixer load, noiseless
rload rfout_p rfout_n 100 noisy=0
rdc1 rfout_p 0 100k noisy=0
