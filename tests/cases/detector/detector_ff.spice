* lna_detector tone steps, ff
* run in a folder holding the kit .spiceinit and both cells from build/netlist
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include lna_detector.spice
.include lna_comparator.spice
.temp -40
.option method=gear reltol=1e-4
.param vdd=1.32 ib=1.1
.param amp=0.125

* supply, enable at 2 ns, bias sinks
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 2n 0 2.1n {vdd})
Venb enb 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Idet ib_det 0 pwl(0 0 2n 0 2.1n {10u*ib})
Ioff ib_off 0 pwl(0 0 2n 0 2.1n {10u*ib})
Icmp ib_cmp 0 pwl(0 0 2n 0 2.1n {10u*ib})

* drain swing: off until 100 ns, low step until 200 ns, then high step
Bp gd_p 0 v = vdd + amp*sin(2*pi*5.2e9*time)*((time>100n)*0.31623 + (time>200n)*0.68377)
Bn gd_n 0 v = vdd - amp*sin(2*pi*5.2e9*time)*((time>100n)*0.31623 + (time>200n)*0.68377)

X1 gd_p gd_n en enb ib_det ib_off det rep vdd 0 lna_detector
X2 det rep en enb ib_cmp cmp vdd 0 lna_comparator
.save v(det) v(rep) v(cmp) v(ib_det) v(ib_off) i(vdd)

.control
set num_threads=1
foreach drive 0.05 0.125 0.2
  alterparam amp=$drive
  reset
  tran 3p 300n 0 3p

  meas tran det_idle avg v(det) from=80n to=100n
  meas tran rep_idle avg v(rep) from=80n to=100n
  meas tran det_low avg v(det) from=180n to=200n
  meas tran rep_low avg v(rep) from=180n to=200n
  meas tran det_high avg v(det) from=280n to=300n
  meas tran rep_high avg v(rep) from=280n to=300n
  meas tran cmp_low find v(cmp) at=199n
  meas tran cmp_high find v(cmp) at=299n
  meas tran supply avg i(vdd) from=80n to=100n
  meas tran node_det avg v(ib_det) from=80n to=100n
  meas tran node_off avg v(ib_off) from=80n to=100n
  meas tran det_band when v(det)=det_idle-1m rise=1
  meas tran high_band when v(det)=det_high-1m rise=1 from=200n

  let drive_mv = 2000*$drive
  let threshold_mv = 1000*(rep_idle-det_idle)
  let rise_high_mv = 1000*(det_high-det_idle)
  let rise_low_mv = 1000*(det_low-det_idle)
  let ratio_ht = rise_high_mv/threshold_mv
  let low_margin_mv = 1000*(rep_low-det_low)
  let high_margin_mv = 1000*(det_high-rep_high)
  let current_ua = -1e6*supply
  let settle_en_ns = 1e9*(det_band-2.1n)
  let settle_step_ns = 1e9*(high_band-200n)
  print drive_mv det_idle rep_idle threshold_mv rise_high_mv rise_low_mv ratio_ht low_margin_mv high_margin_mv cmp_low cmp_high current_ua node_det node_off settle_en_ns settle_step_ns
end
.endc
.end
