* Whole macro on the tester for the self-test benches: antenna open, tone stepped by level
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.include ../spice/lna_macro.spice
.param vdd=1.2 ibias=100e-6
* tester tone EMF into 50 ohm: -25 dBm and -15 dBm available
.param tone_low=35.57e-3 tone_high=112.5e-3
* gain_step pin, low unless a row sets low_gain=1
.param low_gain=0

vdd vdd 0 {vdd}
iib vdd ibias {ibias}
rib vdd ibias 1meg

* antenna open on the tester (pads only) unless antenna_ohm terminates each pin,
* as a balun left on the board would; mixer 100 ohm differential
.param antenna_ohm=1e12
cpad1 rfin_p 0 150f
cpad2 rfin_n 0 150f
rant1 rfin_p 0 {antenna_ohm}
rant2 rfin_n 0 {antenna_ohm}
rload rfout_p rfout_n 100
rdc1 rfout_p 0 100k

* tester: CW tone whose level follows the level pin, 50 ohm source
btone tone_emf 0 v = ({tone_low} + ({tone_high} - {tone_low})*(0.5 + 0.5*tanh((v(level) - {vdd}/2)/0.05)))*sin(2*3.14159265*5.2e9*time)
rtone tone_emf tone 50
vtest test_drive 0 pwl(0 0 5n 0 5.2n {vdd})
rtest test_drive test_en 50
vstep step_drive 0 {low_gain*vdd}
rstep step_drive gain_step 50
vrst rst_drive 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_drive rst_n 50
* clk at 50 MHz unless a record sets clk_period
.param clk_period=20n
vclk clk_drive 0 pulse(0 {vdd} 10n 200p 200p {clk_period/2-200p} {clk_period})
rclk clk_drive clk 50
xdut rfin_p rfin_n rfout_p rfout_n tone ibias test_en gain_step rst_n clk level pass done vb_cg vdd 0 lna_macro
