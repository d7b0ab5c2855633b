v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_input: capacitor cross-coupled common-gate pair with cascodes} -480 -420 0 0 0.3 0.3 {}
T {M1, M2: 1.38 mA for noise, gm 15.7 mS, Cgs 69 fF, Cgg 112 fF} 60 40 0 0 0.2 0.2 {}
T {M1c, M2c: same density as the bias replica} 60 -160 0 0 0.2 0.2 {}
T {Cc: about 390 fF, 5.6 x Cgs, Gm,eff about 1.5 gm} -300 160 0 0 0.2 0.2 {}
T {Rb: 10 kohm, kept well above the source so its noise stays small} -300 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=88u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p1 lab=d1_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=g1_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=p3 lab=rfin_p}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1c l=0.13u w=72u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p5 lab=o1_p}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p6 lab=vb_c1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p7 lab=d1_p}
C {devices/lab_pin.sym} 20 -200 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=88u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p9 lab=d1_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=p10 lab=g1_n}
C {devices/lab_pin.sym} 420 30 0 1 {name=p11 lab=rfin_n}
C {devices/lab_pin.sym} 420 0 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M2c l=0.13u w=72u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=p13 lab=o1_n}
C {devices/lab_pin.sym} 380 -200 0 0 {name=p14 lab=vb_c1}
C {devices/lab_pin.sym} 420 -170 0 1 {name=p15 lab=d1_n}
C {devices/lab_pin.sym} 420 -200 0 1 {name=p16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -150 150 0 0 {name=Cc1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 120 0 0 {name=p17 lab=g1_p}
C {devices/lab_pin.sym} -150 180 0 0 {name=p18 lab=rfin_n}
C {sg13g2_pr/cap_cmim.sym} 250 150 0 0 {name=Cc2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 120 0 0 {name=p19 lab=g1_n}
C {devices/lab_pin.sym} 250 180 0 0 {name=p20 lab=rfin_p}
C {sg13g2_pr/rppd.sym} -150 -100 0 0 {name=Rb1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -150 -130 0 0 {name=p21 lab=vb_cg}
C {devices/lab_pin.sym} -150 -70 0 0 {name=p22 lab=g1_p}
C {sg13g2_pr/rppd.sym} 250 -100 0 0 {name=Rb2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 -130 0 0 {name=p23 lab=vb_cg}
C {devices/lab_pin.sym} 250 -70 0 0 {name=p24 lab=g1_n}
C {devices/iopin.sym} -480 -340 0 0 {name=p30 lab=rfin_p}
C {devices/iopin.sym} -480 -320 0 0 {name=p31 lab=rfin_n}
C {devices/iopin.sym} -480 -300 0 0 {name=p32 lab=vb_cg}
C {devices/iopin.sym} -480 -280 0 0 {name=p33 lab=vb_c1}
C {devices/iopin.sym} -480 -260 0 0 {name=p34 lab=o1_p}
C {devices/iopin.sym} -480 -240 0 0 {name=p35 lab=o1_n}
C {devices/iopin.sym} -480 -220 0 0 {name=p36 lab=vss}
