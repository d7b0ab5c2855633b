* bogfern-lna noise figure from 3 to 8 GHz, 100 ohm differential source at 290 K
.include noise_setup.spice

.control
set num_threads=1
noise v(rfout_p,rfout_n) vin lin 51 3e9 8e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_sweep.txt inoise_spectrum onoise_spectrum

* printed last, so that a figure means the file was written
let points = length(frequency)
print points
.endc
.end
