Sequencer co-simulation smoke test, comparator stuck high
* Run from a folder that holds lna_sequencer.spice with $ROOT replaced by the project root.

.param vdd=1.2
.include lna_sequencer.spice

* tester pins
* Every pin comes through 1 kohm with 200 ps edges. clk rises at 5 ns + 20 ns * k.
vclk  clk_s  0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
vrst  rst_s  0 pwl(0 0 50n 0 50.2n {vdd})
vtest test_s 0 pwl(0 0 20n 0 20.2n {vdd})
rclk  clk_s  clk     1k
rrst  rst_s  rst_n   1k
rtest test_s test_en 1k

* comparator
* High at both captures, as with a detector that reads above the threshold
* without the tone.
vcmp  cmp_s  0 dc {vdd}
rcmp  cmp_s  cmp     1k

xseq clk rst_n test_en cmp loop_d level_d pass_d done_d 0 lna_sequencer_cosim

.tran 20p 560n

.meas tran t_loop      when v(loop_d)={vdd/2} rise=1
.meas tran t_level     when v(level_d)={vdd/2} rise=1
.meas tran t_done      when v(done_d)={vdd/2} rise=1
.meas tran pass_v      find v(pass_d) at=550n
.meas tran done_v      find v(done_d) at=550n
.meas tran loop_v      find v(loop_d) at=550n
.meas tran loop_ns     param='t_loop*1e9'
.meas tran level_ns    param='t_level*1e9'
.meas tran done_ns     param='t_done*1e9'
.meas tran pass        param='t_done > 0 && pass_v > vdd/2 ? 1 : 0'
.meas tran done        param='t_done > 0 && done_v > vdd/2 ? 1 : 0'
.meas tran loop_after  param='t_loop > 0 && loop_v > vdd/2 ? 1 : 0'

* One analysis only. The Icarus simulation can't restart, so a second run in
* the same process finds it spent and hangs.
.control
set num_threads=1
.endc

.end
