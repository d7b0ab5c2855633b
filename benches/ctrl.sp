* lna_ctrl alone: the gain-step switch held off in test mode and on in normal mode
.lib cornerMOSlv.lib mos_tt
.include ../spice/lna_cells.spice
.param vdd=1.2

vdd vdd 0 {vdd}
vlow low 0 0
* test_en rises at 1 ns, gain_step at 3 ns, test_en falls again at 8 ns
vtest test_en 0 pwl(0 0 1n 0 1.1n {vdd} 8n {vdd} 8.1n 0)
vstep gain_step 0 pwl(0 0 3n 0 3.1n {vdd})
xdut low test_en low low low loop_on loop_off test_on test_off level pass done vdd 0 gain_step step_b lna_ctrl

* Mst's gate, the enables and the tester's pins
cstep step_b 0 30f
cloop1 loop_on 0 60f
cloop2 loop_off 0 60f
ctest1 test_on 0 50f
ctest2 test_off 0 50f
cpin1 level 0 100f
cpin2 pass 0 100f
cpin3 done 0 100f

.control
set num_threads=1
tran 10p 14n
meas tran hold_min min v(step_b) from=3n to=8n
meas tran on_max max v(step_b) from=11n to=14n
meas tran supply max v(vdd) from=3n to=8n
let hold_mv = 1e3*(supply - hold_min)
let on_mv = 1e3*on_max
let step_error_mv = max(hold_mv, on_mv)
print hold_mv on_mv step_error_mv
.endc
.end
