* bogfern-lna loopback self-test of the whole macro
.include selftest_setup.spice

* trap, because gear damps the 5.2 GHz swing; 8 ps keeps CI within its CPU
* budget at 1 to 2% of error, as the note Self-test integration step shows;
* KLU, because the extracted blocks' coupling fills in the default solver's matrix
.options method=trap klu

.csparam clk_period={clk_period}
.control
set num_threads=1
save v(xdut.xtop.det) v(xdut.xtop.rep) v(level) v(done) v(pass) v(vdd) v(rfout_p) v(rfout_n)
* the sequence in clk edges: low capture on the 11th, high on the 19th, pass read on the 22nd
let t_low = 10n + 11*clk_period
let t_high = 10n + 19*clk_period
let t_end = 10n + 21.75*clk_period
let t_stop = 10n + 22*clk_period
tran 8p $&t_stop 0 8p
meas tran pass_end find v(pass) at=$&t_end
meas tran done_end find v(done) at=$&t_end
meas tran vdd_end find v(vdd) at=$&t_end
let pass_bit = pass_end gt vdd_end/2
let done_bit = done_end gt vdd_end/2
echo "pass = $&pass_bit"
echo "done = $&done_bit"

* comparator margins over the 38 ns before each capture
* The sequencer takes cmp into its synchronizer on the clk edge that raises
* level (230 ns at 50 MHz) and on the eighth edge after it (390 ns), so each
* window ends 2 ns before that edge.
let low_from = t_low - 40n
let low_to = t_low - 2n
let high_from = t_high - 40n
let high_to = t_high - 2n
meas tran det_low avg v(xdut.xtop.det) from=$&low_from to=$&low_to
meas tran rep_low avg v(xdut.xtop.rep) from=$&low_from to=$&low_to
meas tran det_high avg v(xdut.xtop.det) from=$&high_from to=$&high_to
meas tran rep_high avg v(xdut.xtop.rep) from=$&high_from to=$&high_to
let low_margin_mv = (rep_low - det_low)*1e3
let high_margin_mv = (det_high - rep_high)*1e3
print low_margin_mv high_margin_mv

* output level in the high wait, half the peak to peak into 100 ohm
let rfout = v(rfout_p) - v(rfout_n)
meas tran rfout_high_pp pp rfout from=$&high_from to=$&high_to
let rfout_high_dbm = 10*log10((rfout_high_pp/2)^2/2/100/1e-3)
print rfout_high_dbm
let det = v(xdut.xtop.det)
set wr_singlescale
set wr_vecnames
wrdata selftest.txt det v(level) v(done)
.endc
.end
