* bogfern-lna noise figure, 100 ohm differential source at 290 K, noiseless load
.include noise_setup.spice

.control
set num_threads=1
noise v(rfout_p,rfout_n) vin lin 5 5.0e9 5.4e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
