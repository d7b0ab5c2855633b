* lna_comparator offset, decision, enable, ff
* run in a folder holding the kit .spiceinit and both cells from build/netlist
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include lna_detector.spice
.include lna_comparator.spice
.temp -40
.option method=gear reltol=1e-4
.param vdd=1.32 ib=1.1
.param rep=0.18

* enable at 10 ns and off again at 5 us
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 10n 0 10.1n {vdd} 5u {vdd} 5.0001u 0)
Venb enb 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 5u 0 5.0001u {vdd})
Icmp ib_cmp 0 pwl(0 0 10n 0 10.1n {10u*ib} 5u {10u*ib} 5.0001u 0)

* det at rep+5 mV for start-up, slow ramps of 5 mV/us both ways, then rep-5 mV and rep+5 mV
Vrep rep 0 {rep}
Vdet det 0 pwl(0 {rep+5m} 300n {rep+5m} 310n {rep-5m} 1.3u {rep+5m} 3.3u {rep-5m} 3.31u {rep-5m} 3.9u {rep-5m} 3.91u {rep+5m} 5.2u {rep+5m})

X2 det rep en enb ib_cmp cmp vdd 0 lna_comparator

.control
set num_threads=1
tran 0.1n 5.2u 0 1n
meas tran start when v(cmp)=0.66 rise=1
meas tran det_up find v(det) when v(cmp)=0.66 rise=2
meas tran det_down find v(det) when v(cmp)=0.66 fall=2
meas tran cmp_minus find v(cmp) at=3.89u
meas tran cmp_plus find v(cmp) at=4.9u
meas tran cmp_disabled find v(cmp) at=5.15u
meas tran supply avg i(vdd) from=3.5u to=3.8u
meas tran leakage avg i(vdd) from=5.1u to=5.2u
meas tran node_cmp avg v(ib_cmp) from=3.5u to=3.8u
let start_ns = 1e9*(start-10.1n)
let offset_up_mv = 1000*(det_up-0.18)
let offset_down_mv = 1000*(det_down-0.18)
let offset_mv = 0.5*(offset_up_mv+offset_down_mv)
let current_ua = -1e6*supply
let leakage_na = -1e9*leakage
print start_ns offset_up_mv offset_down_mv offset_mv cmp_minus cmp_plus cmp_disabled current_ua leakage_na node_cmp
.endc
.end
