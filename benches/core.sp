* lna_core alone at 5.2 GHz: input resistance, Gm,eff and the gain of each stage
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.include ../spice/lna_inductor.spice
.include ../spice/lna_core.spice
.param vdd=1.2 ibias=100e-6

vdd vdd 0 {vdd}
iib1 vdd ibias1 {ibias}
iib2 vdd ibias2 {ibias}

* Two copies of the core, each driven differentially from 100 ohm. The first
* works into its tanks and the 100 ohm mixer load. The second has o1 shorted
* to vdd for AC through 0 V sensors, so their currents are the input stage's
* drain currents.
.subckt core_fixture src_p in_p rfin_p rfin_n o1_p o1_n rfout_p rfout_n ibias vdd
vin_p src_p 0 dc 0 ac 0.5
vin_n src_n 0 dc 0 ac -0.5
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
cblk_p in_p rfin_p 10n
cblk_n in_n rfin_n 10n
xls1 rfin_p 0 lna_inductor l=2.7n
xls2 rfin_n 0 lna_inductor l=2.7n
* inductors as in lna_top
xld1 vdd o1_p lna_inductor l=5.2n
xld2 vdd o1_n lna_inductor l=5.2n
xlo1 vdd o2_p lna_inductor l=3.65n
xlo2 vdd o2_n lna_inductor l=3.65n
cpad1 rfin_p 0 150f
cpad2 rfin_n 0 150f
rload rfout_p rfout_n 100
rdc1 rfout_p 0 100k
xcore rfin_p rfin_n rfout_p rfout_n o1_p o1_n o2_p o2_n ibias 0 vdd vb_cg vdd vdd vdd vdd 0 lna_core
.ends

xtank src_p in_p rfin_p rfin_n o1_p o1_n rfout_p rfout_n ibias1 vdd core_fixture

vsense_p o1s_p sink_p 0
vsense_n o1s_n sink_n 0
csink_p sink_p vdd 1
csink_n sink_n vdd 1
xshort src2_p in2_p rfin2_p rfin2_n o1s_p o1s_n rfout2_p rfout2_n ibias2 vdd core_fixture

.control
set num_threads=1
ac lin 1 5.2e9 5.2e9
let vin = v(rfin_p) - v(rfin_n)
let zin = vin/((v(src_p) - v(in_p))/50)
let rin_ohm = real(zin)
let core_gain_db = db((v(rfout_p) - v(rfout_n))/vin)
let input_gain_db = db((v(o1_p) - v(o1_n))/vin)
let gain_stage_db = db((v(rfout_p) - v(rfout_n))/(v(o1_p) - v(o1_n)))
let gm_eff_ms = 1e3*abs(i(vsense_p) - i(vsense_n))/abs(v(rfin2_p) - v(rfin2_n))
print rin_ohm core_gain_db input_gain_db gain_stage_db gm_eff_ms
.endc
.end
