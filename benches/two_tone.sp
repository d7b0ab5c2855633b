* bogfern-lna two-tone intermodulation, 5.15 and 5.25 GHz, for the IIP3 record
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.include ../spice/lna_top.spice
.param vdd=1.2 ibias=100e-6
* peak differential EMF of each tone for tone_dbm available from 100 ohm
.param tone_dbm=-35
.param level={tone_dbm}
.param emf={2*sqrt(2*100*1e-3*pow(10, level/10))}

vdd vdd 0 {vdd}
iib vdd ibias {ibias}
rib vdd ibias 1meg

* antenna through the balun, mixer 100 ohm differential
vlo_p emf_p hi_p sin(0 {emf/2} 5.15e9)
vhi_p hi_p 0 sin(0 {emf/2} 5.25e9)
vlo_n emf_n hi_n sin(0 {-emf/2} 5.15e9)
vhi_n hi_n 0 sin(0 {-emf/2} 5.25e9)
rsrc_p emf_p rfin_p 50
rsrc_n emf_n rfin_n 50
cpad1 rfin_p 0 150f
cpad2 rfin_n 0 150f
rload rfout_p rfout_n 100
rdc1 rfout_p 0 100k

vlow logic_lo 0 0
xdut rfin_p rfin_n rfout_p rfout_n tone ibias logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo cmp level pass done vb_cg vdd 0 lna_top

.control
set num_threads=1
save v(rfout_p) v(rfout_n)
* 20 ns window after 5 ns of settling, a whole number of periods of every tone
tran 2p 25n 0 2p
let vout = v(rfout_p) - v(rfout_n)
set wr_singlescale
set wr_vecnames
wrdata two_tone.txt vout
.endc
.end
