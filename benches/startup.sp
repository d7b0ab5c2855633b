* bogfern-lna bias start-up from a supply ramp with ibias applied
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.include ../spice/lna_top.spice
.param vdd=1.2 ibias=100e-6

* 1 us supply ramp; the chip's bias current follows the supply
vdd vdd 0 pwl(0 0 1u {vdd})
vsense vdd ibias_src 0
bib ibias_src ibias i = {ibias}*min(v(vdd)/{vdd}, 1)
rib vdd ibias 1meg

cpad1 rfin_p 0 150f
cpad2 rfin_n 0 150f
rsrc_p rfin_p 0 50
rsrc_n rfin_n 0 50
rload rfout_p rfout_n 100
rdc1 rfout_p 0 100k
vlow logic_lo 0 0
xdut rfin_p rfin_n rfout_p rfout_n tone ibias logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo cmp level pass done vb_cg vdd 0 lna_top

.control
set num_threads=1
save @n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xinput.xm2.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xgain.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xgain.xm4.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xbias.xm1r.nsg13_lv_nmos[ids] @n.xdut.xcore.xbias.xm3r.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xbias.xmc1.nsg13_lv_nmos[ids] i(vsense)
tran 1n 4u 0 2n

* design ratios to ibias: M1, M2 12.5; M3, M4 16; replicas 0.75, 1 and 0.25
let ib = i(vsense) + 1e-12
let e1 = abs(@n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[ids]/(12.5*ib) - 1)
let e2 = abs(@n.xdut.xcore.xinput.xm2.nsg13_lv_nmos[ids]/(12.5*ib) - 1)
let e3 = abs(@n.xdut.xcore.xgain.xm3.nsg13_lv_nmos[ids]/(16*ib) - 1)
let e4 = abs(@n.xdut.xcore.xgain.xm4.nsg13_lv_nmos[ids]/(16*ib) - 1)
let e5 = abs(@n.xdut.xcore.xbias.xm1r.nsg13_lv_nmos[ids]/(0.75*ib) - 1)
let e6 = abs(@n.xdut.xcore.xbias.xm3r.nsg13_lv_nmos[ids]/ib - 1)
let e7 = abs(@n.xdut.xcore.xbias.xmc1.nsg13_lv_nmos[ids]/(0.25*ib) - 1)
let m12 = (e1 + e2 + abs(e1 - e2))/2
let m34 = (e3 + e4 + abs(e3 - e4))/2
let m56 = (e5 + e6 + abs(e5 - e6))/2
let m1234 = (m12 + m34 + abs(m12 - m34))/2
let m567 = (m56 + e7 + abs(m56 - e7))/2
let worst = (m1234 + m567 + abs(m1234 - m567))/2
meas tran worst_end find worst at=4u
meas tran settle_at when worst=0.1 fall=last
* settled before the ramp ends counts as zero
let after_ramp = settle_at - 1u
* still outside 10% at the end of the run reads as 1000 us
let settle_us = (after_ramp + abs(after_ramp))/2*1e6 + (worst_end ge 0.1)*1000
print worst_end settle_us
.endc
.end
