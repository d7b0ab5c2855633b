* bogfern-lna comparator trip point, det swept slowly through rep both ways
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/lna_comparator.spice
.param vdd=1.2 ibias=100e-6

* rep where the offset bench finds it at the trip (0.33 to 0.37 V over the corners)
.param rep_level=0.35
.csparam rep_level={rep_level}

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
von en 0 {vdd}
voff enb 0 0
* the bias block's test-mode sink on ib_cmp is a tenth of ibias
iib ib_cmp 0 {ibias/10}
vrep rep 0 {rep_level}
* 20 mV either side of rep at 1 mV/us, slow against the comparator's delay
vdet det 0 pwl(0 {rep_level-20m} 2u {rep_level-20m} 42u {rep_level+20m} 82u {rep_level-20m})
xcmp det rep en enb ib_cmp cmp vdd 0 lna_comparator
* sequencer's input buffer
ccmp cmp 0 2.3f

.control
set num_threads=1
save v(det) v(cmp) v(half)
tran 10n 82u 0 20n
meas tran det_rise find v(det) when v(cmp)=v(half) rise=1
meas tran det_fall find v(det) when v(cmp)=v(half) fall=1

* the mean of the two crossings cancels the sweep's lag
let trip_mv = ((det_rise + det_fall)/2 - rep_level)*1e3
let lag_mv = (det_rise - det_fall)/2*1e3
echo "trip_mv = $&trip_mv"
echo "lag_mv = $&lag_mv"
.endc
.end
