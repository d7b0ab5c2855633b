* bogfern-lna loopback self-test with the input stage unbiased
.include selftest_setup.spice

* trap, because gear damps the 5.2 GHz swing; 8 ps keeps CI within its CPU
* budget at 1 to 2% of error, as the note Self-test integration step shows;
* KLU, because the extracted blocks' coupling fills in the default solver's matrix
.options method=trap klu

* input stage unbiased: vb_cg held at vss
vhold vb_cg 0 0

.control
set num_threads=1
save v(level) v(done) v(pass) v(vdd)
tran 8p 450n 0 8p
meas tran pass_end find v(pass) at=445n
meas tran done_end find v(done) at=445n
meas tran vdd_end find v(vdd) at=445n
let pass_bit = pass_end gt vdd_end/2
let done_bit = done_end gt vdd_end/2
echo "pass = $&pass_bit"
echo "done = $&done_bit"
.endc
.end
