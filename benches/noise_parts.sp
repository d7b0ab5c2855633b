* bogfern-lna output noise of each device at 5.2 GHz, for make noise-parts
.include noise_setup.spice

.control
set num_threads=1
noise v(rfout_p,rfout_n) vin lin 1 5.2e9 5.2e9 1
setplot noise1
* one line a vector, name = value; device names may hold spaces
print all > noise_parts.txt
let onoise_total = onoise_spectrum
print onoise_total
.endc
.end
