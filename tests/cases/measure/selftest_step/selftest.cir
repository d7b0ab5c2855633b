* Detector step of 45 mV between the level edge and done, with settling early in each window
vlevel level 0 pwl(0 0 200n 0 201n 1.2)
vdone done 0 pwl(0 0 400n 0 401n 1.2)
vdet det 0 pwl(0 0 50n 0.3 210n 0.3 260n 0.345 410n 0.345 420n 0.2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 450n
wrdata selftest.txt v(det) v(level) v(done)
.endc
.end
