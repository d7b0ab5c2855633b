* bogfern-lna headroom of the input pair and its cascodes
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/lna_cells.spice
.include ../spice/lna_top.spice
.param vdd=1.2 ibias=100e-6

vdd vdd 0 {vdd}
iib vdd ibias {ibias}
rib vdd ibias 1meg

* macro as in the sparam bench, test mode off
cpad1 rfin_p 0 150f
cpad2 rfin_n 0 150f
rdc1 rfout_p 0 100k
rdc2 rfout_n 0 100k
vlow logic_lo 0 0
xdut rfin_p rfin_n rfout_p rfout_n tone ibias logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo cmp level pass done vb_cg vdd 0 lna_top

* Schematic copy of the input stage and its bias, with the same inductors and
* its own ibias. The extraction renumbers its devices, so Vdsat is read here
* by name and paired with the drain voltages of the drawn core.
iib_sch vdd sch_ibias {ibias}
rib_sch vdd sch_ibias 1meg
cpad_sch1 sch_rfin_p 0 150f
cpad_sch2 sch_rfin_n 0 150f
xls_sch1 sch_rfin_p 0 lna_inductor l=2.7n
xls_sch2 sch_rfin_n 0 lna_inductor l=2.7n
xld_sch1 vdd sch_o1_p lna_inductor l=5.2n
xld_sch2 vdd sch_o1_n lna_inductor l=5.2n
xsch_input sch_rfin_p sch_rfin_n sch_vb_cg sch_vb_c1 sch_o1_p sch_o1_n 0 lna_input
xsch_bias sch_ibias 0 sch_vb_cg sch_vb_cs sch_vb_c1 vdd vdd vdd vdd 0 lna_bias

.control
set num_threads=1
save v(rfin_p) v(rfin_n) v(xdut.o1_p) v(xdut.o1_n)
save v(xdut.xcore.xinput_d1_p) v(xdut.xcore.xinput_d1_n)
save @n.xsch_input.xm1.nsg13_lv_nmos[vdss] @n.xsch_input.xm2.nsg13_lv_nmos[vdss]
save @n.xsch_input.xm1c.nsg13_lv_nmos[vdss] @n.xsch_input.xm2c.nsg13_lv_nmos[vdss]
tran 1n 300n 0 2n

* drawn core's Vds against the copy's Vdsat
let vds1 = v(xdut.xcore.xinput_d1_p) - v(rfin_p)
let vds2 = v(xdut.xcore.xinput_d1_n) - v(rfin_n)
let vds1c = v(xdut.o1_p) - v(xdut.xcore.xinput_d1_p)
let vds2c = v(xdut.o1_n) - v(xdut.xcore.xinput_d1_n)
let vdsat1 = @n.xsch_input.xm1.nsg13_lv_nmos[vdss]
let vdsat2 = @n.xsch_input.xm2.nsg13_lv_nmos[vdss]
let vdsat1c = @n.xsch_input.xm1c.nsg13_lv_nmos[vdss]
let vdsat2c = @n.xsch_input.xm2c.nsg13_lv_nmos[vdss]
meas tran vds1_end find vds1 at=300n
meas tran vds2_end find vds2 at=300n
meas tran vdsat1_end find vdsat1 at=300n
meas tran vdsat2_end find vdsat2 at=300n
meas tran vds1c_end find vds1c at=300n
meas tran vds2c_end find vds2c at=300n
meas tran vdsat1c_end find vdsat1c at=300n
meas tran vdsat2c_end find vdsat2c at=300n

* worse side of the pair
let margin1 = vds1_end - vdsat1_end
let margin2 = vds2_end - vdsat2_end
let low1 = margin1 le margin2
let m1_margin_mv = (low1*margin1 + (1 - low1)*margin2)*1e3
let m1_vds_mv = (low1*vds1_end + (1 - low1)*vds2_end)*1e3
let m1_vdsat_mv = (low1*vdsat1_end + (1 - low1)*vdsat2_end)*1e3
let margin1c = vds1c_end - vdsat1c_end
let margin2c = vds2c_end - vdsat2c_end
let m1c_margin_mv = ((margin1c + margin2c - abs(margin1c - margin2c))/2)*1e3
print m1_margin_mv m1_vds_mv m1_vdsat_mv m1c_margin_mv
.endc
.end
