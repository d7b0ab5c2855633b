* bogfern-lna detector rise at the high tone, the drains driven directly
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.param vdd=1.2 ibias=100e-6
* a fixed drive: the drain swing a side at the high tone in an AC run of lna_top at tt
* with the detector from its schematic and Lo at 3.85 nH (274 mV differential)
.param swing=137e-3

vdd vdd 0 {vdd}
* test mode: MS off, MD and MDR off
von en 0 {vdd}
voff enb 0 0
* lna_bias sinks a fifth and a tenth of ibias in test mode
iib_det ib_det 0 {ibias/5}
iib_off ib_off 0 {ibias/10}
* the tone reaches the drains at 20 ns
vgd_p gd_p 0 sin({vdd} {swing} 5.2e9 20n)
vgd_n gd_n 0 sin({vdd} {-swing} 5.2e9 20n)
xdet gd_p gd_n en enb ib_det ib_off det rep vdd 0 lna_detector

* trap, because gear damps the swing at the gates
.options method=trap
.control
set num_threads=1
save v(det) v(rep)
tran 4p 110n 0 4p
meas tran det_idle avg v(det) from=10n to=20n
meas tran rep_idle avg v(rep) from=10n to=20n
* ten filter time constants after the tone starts
meas tran det_driven avg v(det) from=100n to=110n
let rise_mv = (det_driven - det_idle)*1e3
let threshold_mv = (rep_idle - det_idle)*1e3
echo "rise_mv = $&rise_mv"
echo "threshold_mv = $&threshold_mv"
.endc
.end
