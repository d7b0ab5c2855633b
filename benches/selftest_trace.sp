* bogfern-lna self-test transient, det, rep and the sequencer pins
.include selftest_setup.spice

* trap at 8 ps and KLU, as in the selftest bench
.options method=trap klu

.control
set num_threads=1
save v(xdut.xtop.det) v(xdut.xtop.rep) v(level) v(pass) v(done)
tran 8p 450n 0 8p
let det = v(xdut.xtop.det)
let rep = v(xdut.xtop.rep)
set wr_singlescale
set wr_vecnames
wrdata selftest_trace.txt det rep v(level) v(pass) v(done)

* printed last, so that a figure means the file was written
let points = length(time)
print points
.endc
.end
