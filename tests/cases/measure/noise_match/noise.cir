* Matched 100 ohm differential source at 290 K into a noiseless 100 ohm load
* The circuit runs at 27 C, so dtemp=-10.15 puts the source resistors at 290 K.
.temp 27
vsrc source 0 dc 0 ac 1
rsource_p source in_p 50 dtemp=-10.15
rsource_n 0 in_n 50 dtemp=-10.15
rload in_p in_n 100 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(in_p,in_n) vsrc lin 5 5.0e9 5.4e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
