* bogfern-lna self-test threshold and comparator offset, test mode on, no tone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.param vdd=1.2 ibias=100e-6

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
iib vdd ibias {ibias}
von test_on 0 {vdd}
voff test_off 0 0

* no tone, so the divider tops sit at vdd as the tank-fed drains do
xbias ibias test_on vb_cg vb_cs vb_c1 ib_det ib_off ib_cmp vdd 0 lna_bias
xdet vdd vdd test_on test_off ib_det ib_off det rep vdd 0 lna_detector
xcmp det_in rep test_on test_off ib_cmp cmp vdd 0 lna_comparator

* the comparator sees det + vos
vos det_in det 0

.control
set num_threads=1
save v(det) v(rep) v(cmp) v(half)

* coarse sweep, then a fine one around the crossing
dc vos -0.2 0.6 2m
meas dc trip_coarse when v(cmp)=v(half) rise=1
let fine_from = trip_coarse - 4m
let fine_to = trip_coarse + 4m
dc vos $&fine_from $&fine_to 20u
meas dc trip_fine when v(cmp)=v(half) rise=1
meas dc det_at_trip find v(det) at=$&trip_fine
meas dc rep_at_trip find v(rep) at=$&trip_fine

let trip_mv = trip_fine*1e3
let threshold_mv = (rep_at_trip - det_at_trip)*1e3
let cmp_offset_mv = trip_mv - threshold_mv
echo "trip_mv = $&trip_mv"
echo "threshold_mv = $&threshold_mv"
echo "cmp_offset_mv = $&cmp_offset_mv"
.endc
.end
