* lna_loopback alone: injected tone current into 50 ohm, and the off-state load on each input
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.param vdd=1.2
* tester tone EMF at the high level, as in selftest_setup.spice
.param tone_high=112.5e-3
* test mode first; the off-state runs drive one input at a time with 1 V
.param on=1 drive_p=0 drive_n=0

vtone emf 0 dc 0 ac {on*tone_high}
rtone emf tone 50
von loop_on 0 {on*vdd}
voff loop_off 0 {(1 - on)*vdd}

* rfin_p into 50 ohm through a 0 V sensor, rfin_n held at ground by its own sensor
vsense_p rfin_p load_p 0 ac {drive_p}
rload load_p 0 {on*50 + 1e-3}
vsense_n rfin_n 0 0 ac {drive_n}
xdut tone loop_on loop_off rfin_p rfin_n 0 lna_loopback

.control
set num_threads=1
ac lin 1 5.2e9 5.2e9
let inject_ua = 1e6*abs(i(vsense_p))
print inject_ua

alterparam on=0
alterparam drive_p=1
reset
ac lin 1 5.2e9 5.2e9
let cin_p_ff = 1e15*abs(imag(i(vsense_p)))/(2*pi*5.2e9)
set off_plot = $curplot
alterparam drive_p=0
alterparam drive_n=1
reset
ac lin 1 5.2e9 5.2e9
let cin_n_ff = 1e15*abs(imag(i(vsense_n)))/(2*pi*5.2e9)
let cin_p_ff = {$off_plot}.cin_p_ff
let cin_diff_ff = cin_p_ff - cin_n_ff
print cin_p_ff cin_n_ff cin_diff_ff
.endc
.end
