* lna_detector and lna_comparator with en low, ff at 1.32 V and 85 C
* run in a folder holding the kit .spiceinit and both cells from build/netlist
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include lna_detector.spice
.include lna_comparator.spice
.temp 85

* test mode off: sinks carry nothing, tone still on the drains
Vdd vdd 0 1.32
Ven en 0 0
Venb enb 0 1.32
Idet ib_det 0 0
Ioff ib_off 0 0
Icmp ib_cmp 0 0
Bp gd_p 0 v = 1.32 + 0.2*sin(2*pi*5.2e9*time)
Bn gd_n 0 v = 1.32 - 0.2*sin(2*pi*5.2e9*time)
X1 gd_p gd_n en enb ib_det ib_off det rep vdd 0 lna_detector
X2 det rep en enb ib_cmp cmp vdd 0 lna_comparator
.save v(det) v(rep) v(cmp) i(vdd)

.control
set num_threads=1
tran 3p 20n 0 3p
meas tran supply avg i(vdd) from=10n to=20n
meas tran det_off avg v(det) from=10n to=20n
meas tran rep_off avg v(rep) from=10n to=20n
meas tran cmp_off max v(cmp) from=10n to=20n
let leakage_na = -1e9*supply
print leakage_na det_off rep_off cmp_off
.endc
.end
