v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_loopback: tone termination, injector and switches} -480 -420 0 0 0.3 0.3 {}
T {Rterm: 50 ohm for the tester} -300 40 0 0 0.2 0.2 {}
T {Rinj: sets the injected current} -100 -190 0 0 0.2 0.2 {}
T {Msw: about 25 ohm on, 20 fF off} 160 -10 0 0 0.2 0.2 {}
T {Msh: grounds the injector when off} 160 170 0 0 0.2 0.2 {}
T {Mswd, Rinjd, Mshd: dummies so rfin_n sees what rfin_p sees} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=Rterm w=10e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=p1 lab=tone}
C {devices/lab_pin.sym} -200 30 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=Rinj w=4e-6 l=1.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -180 0 0 {name=p3 lab=tone}
C {devices/lab_pin.sym} 0 -120 0 0 {name=p4 lab=inj_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=Msw l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=p5 lab=rfin_p}
C {devices/lab_pin.sym} 80 0 0 0 {name=p6 lab=loop_on}
C {devices/lab_pin.sym} 120 30 0 1 {name=p7 lab=inj_p}
C {devices/lab_pin.sym} 120 0 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=Msh l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 1 {name=p9 lab=inj_p}
C {devices/lab_pin.sym} 80 150 0 0 {name=p10 lab=loop_off}
C {devices/lab_pin.sym} 120 180 0 1 {name=p11 lab=vss}
C {devices/lab_pin.sym} 120 150 0 1 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=Rinjd w=4e-6 l=1.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -180 0 0 {name=p13 lab=tone}
C {devices/lab_pin.sym} 400 -120 0 0 {name=p14 lab=inj_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mswd l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=p15 lab=rfin_n}
C {devices/lab_pin.sym} 480 0 0 0 {name=p16 lab=vss}
C {devices/lab_pin.sym} 520 30 0 1 {name=p17 lab=inj_n}
C {devices/lab_pin.sym} 520 0 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=Mshd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 1 {name=p19 lab=inj_n}
C {devices/lab_pin.sym} 480 150 0 0 {name=p20 lab=loop_off}
C {devices/lab_pin.sym} 520 180 0 1 {name=p21 lab=vss}
C {devices/lab_pin.sym} 520 150 0 1 {name=p22 lab=vss}
C {devices/iopin.sym} -480 -360 0 0 {name=p30 lab=tone}
C {devices/iopin.sym} -480 -340 0 0 {name=p31 lab=loop_on}
C {devices/iopin.sym} -480 -320 0 0 {name=p32 lab=loop_off}
C {devices/iopin.sym} -480 -300 0 0 {name=p33 lab=rfin_p}
C {devices/iopin.sym} -480 -280 0 0 {name=p34 lab=rfin_n}
C {devices/iopin.sym} -480 -260 0 0 {name=p35 lab=vss}
