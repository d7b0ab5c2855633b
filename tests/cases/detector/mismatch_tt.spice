* lna_detector and lna_comparator mismatch, tt
* run in a folder holding the kit .spiceinit and both cells from build/netlist
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.include lna_detector.spice
.include lna_comparator.spice
.temp 27

* detector at idle: threshold is rep minus det
Vdd vdd 0 1.2
Ven en 0 1.2
Venb enb 0 0
Vdrain gd 0 1.2
Idet ib_det 0 10u
Ioff ib_off 0 10u
X1 gd gd en enb ib_det ib_off det rep vdd 0 lna_detector

* comparator alone: det input swept about a fixed rep
Icmp ib_cmp 0 10u
Vrep crep 0 0.16
Vdet cdet 0 0.16
X2 cdet crep en enb ib_cmp cmp vdd 0 lna_comparator

.control
set num_threads=1
let samples = 32
let threshold = vector(samples)
let offset = vector(samples)
let index = 0
while index < samples
  setseed $&index
  mc_source
  op
  let threshold[index] = 1000*(v(rep)-v(det))
  dc Vdet 0.14 0.18 0.05m
  meas dc trip when v(cmp)=0.6
  let offset[index] = 1000*(trip-0.16)
  let index = index + 1
end
let t_mean = mean(threshold)
let t_sigma = sqrt(mean((threshold-t_mean)^2))
let o_mean = mean(offset)
let o_sigma = sqrt(mean((offset-o_mean)^2))
let total_sigma = sqrt(t_sigma^2 + o_sigma^2)
let ratio = t_mean/total_sigma
print t_mean t_sigma o_mean o_sigma total_sigma ratio
print threshold offset
.endc
.end
