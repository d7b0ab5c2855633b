* bogfern-lna bias start-up from a supply ramp with ibias applied
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.include ../spice/lna_top.spice
.param vdd=1.2 ibias=100e-6

* 1 us supply ramp; the chip's bias current follows the supply
vdd vdd 0 pwl(0 0 1u {vdd})
vsense vdd ibias_src 0
bib ibias_src ibias i = {ibias}*min(v(vdd)/{vdd}, 1)
rib vdd ibias 1meg

cpad1 rfin_p 0 150f
cpad2 rfin_n 0 150f
rsrc_p rfin_p 0 50
rsrc_n rfin_n 0 50
rload rfout_p rfout_n 100
rdc1 rfout_p 0 100k
vlow logic_lo 0 0
xdut rfin_p rfin_n rfout_p rfout_n tone ibias logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo cmp level pass done vb_cg vdd 0 lna_top

* The replicas inside the drawn core are read through the drop on their
* source resistors. Each reference below is the same rppd as that resistor in
* lna_bias, fed with the replica's design share of the bias current, so the
* two drops are equal when the replica is at its ratio. The nets carry the
* extraction's flat names (xbias_s1r), so the bench runs on the drawn core only.
bref1 0 ref1 i = 0.75*i(vsense)
xref1 ref1 0 0 rppd w=2e-6 l=0.82e-6 b=0
bref3 0 ref3 i = i(vsense)
xref3a ref3 ref3a 0 rppd w=1e-6 l=1.2e-6 b=0
xref3b ref3a ref3b 0 rppd w=1e-6 l=1.2e-6 b=0
xref3c ref3b ref3c 0 rppd w=1e-6 l=1.2e-6 b=0
xref3d ref3c 0 0 rppd w=1e-6 l=1.2e-6 b=0

* The vb_c1 branch has no resistor, so vb_c1 is compared with copies of its
* generator (Mc1 on the Mc2 array, sizes as in lna_bias) fed with ibias/4 and
* with 10% more and less. The spread of the outer two turns the voltage error
* into the branch's current error.
.subckt vb_c1_copy top vss
xmc1 top top sc1 vss sg13_lv_nmos w=3u l=2u ng=1
xa1 sc1 top sc2 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xa2 sc1 top sc2 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xa3 sc1 top sc2 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xa4 sc1 top sc2 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xb1 sc2 top sc3 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xb2 sc2 top sc3 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xb3 sc2 top sc3 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xb4 sc2 top sc3 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xc1 sc3 top sc4 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xc2 sc3 top sc4 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xc3 sc3 top sc4 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xc4 sc3 top sc4 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xd1 sc4 top vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xd2 sc4 top vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xd3 sc4 top vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xd4 sc4 top vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1
.ends
brefc 0 refc i = 0.25*i(vsense)
xrefc refc 0 vb_c1_copy
brefc_hi 0 refc_hi i = 0.275*i(vsense)
xrefc_hi refc_hi 0 vb_c1_copy
brefc_lo 0 refc_lo i = 0.225*i(vsense)
xrefc_lo refc_lo 0 vb_c1_copy

.control
set num_threads=1
* M1 to M4 through the inductors outside the core; the balun's 50 ohm takes
* part of the M1 and M2 current in parallel with Ls
save @l.xdut.xls1.l1[i] @l.xdut.xls2.l1[i] @l.xdut.xlo1.l1[i] @l.xdut.xlo2.l1[i] i(vsense)
save v(rfin_p) v(rfin_n)
save v(xdut.xcore.xbias_s1r) v(xdut.xcore.xbias_s3r) v(xdut.xcore.vb_c1) v(ref1) v(ref3) v(refc) v(refc_hi) v(refc_lo)
tran 1n 4u 0 2n

* design ratios to ibias: M1, M2 13.75; M3, M4 16; replicas 0.75, 1 and 0.25
let ib = i(vsense) + 1e-12
let e1 = abs((@l.xdut.xls1.l1[i] + v(rfin_p)/50)/(13.75*ib) - 1)
let e2 = abs((@l.xdut.xls2.l1[i] + v(rfin_n)/50)/(13.75*ib) - 1)
let e3 = abs(@l.xdut.xlo1.l1[i]/(16*ib) - 1)
let e4 = abs(@l.xdut.xlo2.l1[i]/(16*ib) - 1)
let e5 = abs(v(xdut.xcore.xbias_s1r)/(v(ref1) + 1e-12) - 1)
let e6 = abs(v(xdut.xcore.xbias_s3r)/(v(ref3) + 1e-12) - 1)
let e7 = 0.1*abs(v(xdut.xcore.vb_c1) - v(refc))/(abs(v(refc_hi) - v(refc_lo))/2 + 1e-6)
let m12 = (e1 + e2 + abs(e1 - e2))/2
let m34 = (e3 + e4 + abs(e3 - e4))/2
let m56 = (e5 + e6 + abs(e5 - e6))/2
let m1234 = (m12 + m34 + abs(m12 - m34))/2
let m567 = (m56 + e7 + abs(m56 - e7))/2
let worst = (m1234 + m567 + abs(m1234 - m567))/2
meas tran worst_end find worst at=4u
meas tran settle_at when worst=0.1 fall=last
* settled before the ramp ends counts as zero
let after_ramp = settle_at - 1u
* still outside 10% at the end of the run reads as 1000 us
let settle_us = (after_ramp + abs(after_ramp))/2*1e6 + (worst_end ge 0.1)*1000
print worst_end settle_us
.endc
.end
