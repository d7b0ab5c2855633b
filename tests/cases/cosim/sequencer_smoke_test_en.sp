Sequencer co-simulation smoke test, test_en dropped and raised with clk stopped
* Run from a folder that holds lna_sequencer.spice with $ROOT replaced by the project root.

.param vdd=1.2
.include lna_sequencer.spice

* tester pins
* clk gives 30 rising edges (5 ns + 20 ns * k), stops low after 595 ns and
* starts again at 850 ns. test_en is low from 650 ns to 750 ns and rst_n
* is never pulsed again.
vclk1  clk_1  0      pulse(0 {vdd} 5n 200p 200p 9.8n 20n 30)
vclk2  clk_s  clk_1  pulse(0 {vdd} 850n 200p 200p 9.8n 20n)
vrst   rst_s  0      pwl(0 0 50n 0 50.2n {vdd})
vtest  test_s 0      pwl(0 0 20n 0 20.2n {vdd} 650n {vdd} 650.2n 0 750n 0 750.2n {vdd})
rclk   clk_s  clk     1k
rrst   rst_s  rst_n   1k
rtest  test_s test_en 1k

* comparator
* First test captures at 265 ns (low) and 425 ns (high), the second at
* 1050 ns (low) and 1210 ns (high).
vcmp   cmp_s  0 pwl(0 0 300n 0 300.2n {vdd} 640n {vdd} 640.2n 0 1100n 0 1100.2n {vdd})
rcmp   cmp_s  cmp     1k

xseq clk rst_n test_en cmp loop_d level_d pass_d done_d 0 lna_sequencer_cosim

.tran 20p 1300n

* first test
.meas tran t_done1       when v(done_d)={vdd/2} rise=1
.meas tran first_pass_v  find v(pass_d) at=640n
.meas tran first_done_v  find v(done_d) at=640n
.meas tran first_pass    param='t_done1 > 0 && first_pass_v > vdd/2 ? 1 : 0'
.meas tran first_done    param='t_done1 > 0 && first_done_v > vdd/2 ? 1 : 0'

* clear with clk stopped
.meas tran t_pass_clear  trig v(test_en) val={vdd/2} fall=1 targ v(pass_d) val={vdd/2} fall=1
.meas tran t_done_clear  trig v(test_en) val={vdd/2} fall=1 targ v(done_d) val={vdd/2} fall=1
.meas tran pass_clear_ps param='t_pass_clear*1e12'
.meas tran done_clear_ps param='t_done_clear*1e12'
.meas tran idle_pass_v   find v(pass_d) at=840n
.meas tran idle_done_v   find v(done_d) at=840n
.meas tran idle_loop_v   find v(loop_d) at=840n
.meas tran idle_level_v  find v(level_d) at=840n
.meas tran idle_high     param='t_pass_clear > 0 && t_done_clear > 0 ? (idle_pass_v > vdd/2) + (idle_done_v > vdd/2) + (idle_loop_v > vdd/2) + (idle_level_v > vdd/2) : 4'

* second test
* With the release synchronized, loop_en comes on the third edge after clk
* restarts (890 ns) and level 8 edges later (1050 ns).
.meas tran t_loop2       when v(loop_d)={vdd/2} rise=2
.meas tran t_level2      when v(level_d)={vdd/2} rise=2
.meas tran t_done2       when v(done_d)={vdd/2} rise=2
.meas tran loop2_ns      param='t_loop2*1e9'
.meas tran level2_ns     param='t_level2*1e9'
.meas tran done2_ns      param='t_done2*1e9'
.meas tran second_pass_v find v(pass_d) at=1290n
.meas tran second_done_v find v(done_d) at=1290n
.meas tran second_pass   param='t_done2 > 0 && second_pass_v > vdd/2 ? 1 : 0'
.meas tran second_done   param='t_done2 > 0 && second_done_v > vdd/2 ? 1 : 0'

* One analysis only. The Icarus simulation can't restart, so a second run in
* the same process finds it spent and hangs.
.control
set num_threads=1
.endc

.end
