* bogfern-lna whole macro in normal mode, -30 dBm antenna tone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.include ../spice/lna_macro.spice
.param vdd=1.2 ibias=100e-6
* KLU, because the extracted blocks' coupling fills in the default solver's matrix
.options klu
* -30 dBm available from 100 ohm: 28.3 mV peak differential EMF, 14.1 mV a side
.param vsrc=14.14e-3

vdd vdd 0 {vdd}
iib vdd ibias {ibias}
rib vdd ibias 1meg

* antenna through the balun, 50 ohm each side, antiphase
vant_p emf_p 0 sin(0 {vsrc} 5.2e9 1n)
vant_n emf_n 0 sin(0 {-vsrc} 5.2e9 1n)
rsrc_p emf_p rfin_p 50
rsrc_n emf_n rfin_n 50
cpad1 rfin_p 0 150f
cpad2 rfin_n 0 150f

* mixer input, 100 ohm differential
rload rfout_p rfout_n 100
rdc1 rfout_p 0 100k

* tester pins idle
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
save v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)
tran 2p 30n 0 3p
let vout = v(rfout_p) - v(rfout_n)
let vemf = v(emf_p) - v(emf_n)
meas tran out_pp pp vout from=20n to=30n
meas tran emf_pp pp vemf from=20n to=30n
let gain_db = 20*log10(2*out_pp/emf_pp)
print gain_db
.endc
.end
