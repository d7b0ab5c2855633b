* Matched 100 ohm source and a 6.02 dB pad (loss 4), all at 290 K, into a noiseless 100 ohm load
* The circuit runs at 27 C, so dtemp=-10.15 puts every resistor at 290 K.
.temp 27
vsrc source 0 dc 0 ac 1
rsource_p source in_p 50 dtemp=-10.15
rsource_n 0 in_n 50 dtemp=-10.15
rin in_p in_n 300 dtemp=-10.15
rseries_p in_p out_p 37.5 dtemp=-10.15
rseries_n in_n out_n 37.5 dtemp=-10.15
rout out_p out_n 300 dtemp=-10.15
rload out_p out_n 100 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out_p,out_n) vsrc lin 5 5.0e9 5.4e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
