* bogfern-lna output power at one input power, for the 1 dB compression record
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.include ../spice/lna_top.spice
.param vdd=1.2 ibias=100e-6
.param pin_dbm=-30 low_gain=0
* peak differential EMF for pin_dbm available from 100 ohm
.param pin={pin_dbm}
.param emf={2*sqrt(2*100*1e-3*pow(10, pin/10))}

vdd vdd 0 {vdd}
iib vdd ibias {ibias}
rib vdd ibias 1meg

* antenna through the balun, mixer 100 ohm differential
vant_p emf_p 0 sin(0 {emf/2} 5.2e9 0.5n)
vant_n emf_n 0 sin(0 {-emf/2} 5.2e9 0.5n)
rsrc_p emf_p rfin_p 50
rsrc_n emf_n rfin_n 50
cpad1 rfin_p 0 150f
cpad2 rfin_n 0 150f
rload rfout_p rfout_n 100
rdc1 rfout_p 0 100k

vlow logic_lo 0 0
vstep gain_step 0 {low_gain*vdd}
xdut rfin_p rfin_n rfout_p rfout_n tone ibias logic_lo logic_lo gain_step logic_lo logic_lo logic_lo cmp level pass done vb_cg vdd 0 lna_top

.control
set num_threads=1
save v(rfout_p) v(rfout_n)
tran 2p 12n 0 2p
let vout = v(rfout_p) - v(rfout_n)
meas tran out_pp pp vout from=8n to=12n
* fundamental taken as half the peak to peak, into 100 ohm
let pout_dbm = 10*log10((out_pp/2)^2/2/100/1e-3)
print pout_dbm
.endc
.end
