* bogfern-lna supply power with test mode off
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.include ../spice/lna_macro.spice
.param vdd=1.2 ibias=100e-6

vdd vdd 0 {vdd}
iib vdd ibias {ibias}
rib vdd ibias 1meg

* antenna from a quiet 100 ohm balun, mixer 100 ohm differential
cpad1 rfin_p 0 150f
cpad2 rfin_n 0 150f
rsrc_p rfin_p 0 50
rsrc_n rfin_n 0 50
rload rfout_p rfout_n 100
rdc1 rfout_p 0 100k

* tester pins idle: test_en, rst_n and clk low
vtest test_drive 0 0
rtest test_drive test_en 50
vstep step_drive 0 0
rstep step_drive gain_step 50
vrst rst_drive 0 0
rrst rst_drive rst_n 50
vclk clk_drive 0 0
rclk clk_drive clk 50
xdut rfin_p rfin_n rfout_p rfout_n tone ibias test_en gain_step rst_n clk level pass done vb_cg vdd 0 lna_macro

.control
set num_threads=1
tran 50p 200n 0 100p
let supply_w = -i(vdd)*v(vdd)
meas tran supply_avg avg supply_w from=100n to=200n
let p_mw = supply_avg*1e3
print p_mw
.endc
.end
