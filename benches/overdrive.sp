* bogfern-lna comparator decision in the transient, bias, detector and comparator in test mode
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.param vdd=1.2 ibias=100e-6
* KLU, because the extracted blocks' coupling fills in the default solver's matrix
.options klu

* det at the opposite tone, as distances from the trip in mV, from the selftest
* bench at the corner
.param low_reading_mv=160 high_reading_mv=47
.csparam low_reading_mv={low_reading_mv} high_reading_mv={high_reading_mv}

* injected current before and after the tone step, set by the search
.param inject_start=0 inject_final=0

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
iib vdd ibias {ibias}
von test_on 0 {vdd}
voff test_off 0 0

xbias ibias test_on vb_cg vb_cs vb_c1 ib_det ib_off ib_cmp vdd 0 lna_bias
xdet vdd vdd test_on test_off ib_det ib_off det rep vdd 0 lna_detector
xcmp det rep test_on test_off ib_cmp cmp vdd 0 lna_comparator
* sequencer's input buffer
ccmp cmp 0 2.3f

* Tone stand-in: a current into dsum, where the pair's rectified current
* goes. det then settles through RL, RF, CF and the comparator's gates as it
* does with the tone, whose 10.4 GHz ripple is far below the step after the
* filter, and a trial needs no 8 ps step. The divider tops sit at vdd as the
* tank-fed drains do. dsum is an inner net, so the detector's layout must
* keep it labelled.
idc vdd xdet.dsum dc 0
* t = 0 is the clk edge that raises level, which follows it by 0.5 ns. The tone
* is settled 40 ns after level, the latest that the sequencer allows at 50 MHz,
* and cmp is captured on the eighth edge, at 160 ns.
istep vdd xdet.dsum pwl(0 {inject_start} 40.5n {inject_start} 41n {inject_final})

.control
set num_threads=1
save v(det) v(rep) v(cmp) v(half)

* own trip, swept on the injected current
dc idc 0 12u 20n
meas dc inject_coarse when v(cmp)=v(half) rise=1
let fine = inject_coarse - 100n
set from = "$&fine"
let fine = inject_coarse + 100n
set to = "$&fine"
dc idc $from $to 0.5n
meas dc inject_trip when v(cmp)=v(half) rise=1
meas dc det_trip find v(det) at=$&inject_trip
meas dc rep_trip find v(rep) at=$&inject_trip
let fine = inject_trip - 50n
set from = "$&fine"
let fine = inject_trip + 50n
set to = "$&fine"
meas dc det_from find v(det) at=$from
meas dc det_to find v(det) at=$to
let ohms = (det_to - det_from)/($to - $from)
let dc_offset_mv = (det_trip - rep_trip)*1e3
let trip_det_mv = det_trip*1e3
echo "dc_offset_mv = $&dc_offset_mv"
echo "trip_det_mv = $&trip_det_mv"
set trip = "$&inject_trip"
set ohms = "$&ohms"

* settled starts, never below no tone
let start = $trip - low_reading_mv*1e-3/$ohms
let start = start*(start gt 0)
set start_low = "$&start"
let start = $trip + high_reading_mv*1e-3/$ohms
set start_high = "$&start"

* Each direction is 7 halvings of 0 to 64 mV after a trial at 64 mV, so the
* figure is at most 0.5 mV above the least overdrive that decides right.
foreach sign 1 -1
  if $sign gt 0
    set direction = high
    set start = $start_low
  else
    set direction = low
    set start = $start_high
  end
  set od_fail = 0
  set od_pass = 64e-3
  set trial = 0
  repeat 8
    if $trial eq 0
      let od = $od_pass
    else
      let od = ($od_fail + $od_pass)/2
    end
    let final = $trip + ($sign)*od/$ohms
    set od_try = "$&od"
    alterparam inject_start = $start
    alterparam inject_final = $&final
    reset
    tran 0.1n 160n 0 0.5n
    meas tran cmp_capture find v(cmp) at=160n
    meas tran half_capture find v(half) at=160n
    let right = ($sign)*(cmp_capture - half_capture) gt 0
    if right
      set od_pass = $od_try
    else
      if $trial eq 0
        echo "no $direction decision at 64 mV of overdrive"
      end
      set od_fail = $od_try
    end
    let next = $trial + 1
    set trial = "$&next"
  end
  let overdrive_mv = $od_pass*1e3
  echo "overdrive_{$direction}_mv = $&overdrive_mv"
end
.endc
.end
