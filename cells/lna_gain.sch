v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_gain: degenerated cascoded common-source pair with interstage and output match} -480 -520 0 0 0.3 0.3 {}
T {Rp: 1.8 kohm across Ld, loaded Q near 6 so the MIM corners barely detune it} -300 -390 0 0 0.2 0.2 {}
T {Ck: about 490 fF, 5 x Cgs of M3} -300 -190 0 0 0.2 0.2 {}
T {Rb: 10 kohm gate feed} -300 10 0 0 0.2 0.2 {}
T {M3, M4: 1.6 mA, gm about 17 mS} 60 40 0 0 0.2 0.2 {}
T {Rs: four 380 ohm units in parallel, 95 ohm, sets the gain} 60 240 0 0 0.2 0.2 {}
T {M5, M6: gates at vdd, same density as the bias replica} 60 -160 0 0 0.2 0.2 {}
T {Co: 155 fF series match, Lo of 3.65 nH centres its reactance} 60 -390 0 0 0.2 0.2 {}
T {Rst: 260 ohm gain-step leg, same rppd as Rp so the 10 dB step tracks it} 660 -560 0 0 0.2 0.2 {}
T {Mst: on with step_b low, 65 ohm at ss_hot, 14% of Rst1 plus Rst2} 660 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 -400 0 0 {name=Rp1 w=1e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -150 -430 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -150 -370 0 0 {name=p2 lab=o1_p}
C {sg13g2_pr/rppd.sym} 250 -400 0 0 {name=Rp2 w=1e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 -430 0 0 {name=p3 lab=vdd}
C {devices/lab_pin.sym} 250 -370 0 0 {name=p4 lab=o1_n}
C {sg13g2_pr/cap_cmim.sym} -150 -200 0 0 {name=Ck1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 -230 0 0 {name=p5 lab=o1_p}
C {devices/lab_pin.sym} -150 -170 0 0 {name=p6 lab=g3_p}
C {sg13g2_pr/cap_cmim.sym} 250 -200 0 0 {name=Ck2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -230 0 0 {name=p7 lab=o1_n}
C {devices/lab_pin.sym} 250 -170 0 0 {name=p8 lab=g3_n}
C {sg13g2_pr/rppd.sym} -150 0 0 0 {name=Rb3 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -150 -30 0 0 {name=p9 lab=vb_cs}
C {devices/lab_pin.sym} -150 30 0 0 {name=p10 lab=g3_p}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=Rb4 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 -30 0 0 {name=p11 lab=vb_cs}
C {devices/lab_pin.sym} 250 30 0 0 {name=p12 lab=g3_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p13 lab=d3_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=p14 lab=g3_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=p15 lab=s3_p}
C {devices/lab_pin.sym} 20 0 0 1 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M4 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p17 lab=d3_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=p18 lab=g3_n}
C {devices/lab_pin.sym} 420 30 0 1 {name=p19 lab=s3_n}
C {devices/lab_pin.sym} 420 0 0 1 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M5 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p21 lab=o2_p}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p22 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p23 lab=d3_p}
C {devices/lab_pin.sym} 20 -200 0 1 {name=p24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M6 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=p25 lab=o2_n}
C {devices/lab_pin.sym} 380 -200 0 0 {name=p26 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 1 {name=p27 lab=d3_n}
C {devices/lab_pin.sym} 420 -200 0 1 {name=p28 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rs1a w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=p29 lab=s3_p}
C {devices/lab_pin.sym} 0 230 0 0 {name=p30 lab=vss}
C {sg13g2_pr/rppd.sym} 60 200 0 0 {name=Rs1b w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 170 0 0 {name=p31 lab=s3_p}
C {devices/lab_pin.sym} 60 230 0 0 {name=p32 lab=vss}
C {sg13g2_pr/rppd.sym} 120 200 0 0 {name=Rs1c w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 170 0 0 {name=p33 lab=s3_p}
C {devices/lab_pin.sym} 120 230 0 0 {name=p34 lab=vss}
C {sg13g2_pr/rppd.sym} 180 200 0 0 {name=Rs1d w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 180 170 0 0 {name=p35 lab=s3_p}
C {devices/lab_pin.sym} 180 230 0 0 {name=p36 lab=vss}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=Rs2a w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=p37 lab=s3_n}
C {devices/lab_pin.sym} 400 230 0 0 {name=p38 lab=vss}
C {sg13g2_pr/rppd.sym} 460 200 0 0 {name=Rs2b w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 460 170 0 0 {name=p39 lab=s3_n}
C {devices/lab_pin.sym} 460 230 0 0 {name=p40 lab=vss}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=Rs2c w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 170 0 0 {name=p41 lab=s3_n}
C {devices/lab_pin.sym} 520 230 0 0 {name=p42 lab=vss}
C {sg13g2_pr/rppd.sym} 580 200 0 0 {name=Rs2d w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 170 0 0 {name=p43 lab=s3_n}
C {devices/lab_pin.sym} 580 230 0 0 {name=p44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -150 -300 0 0 {name=Co1 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 -330 0 0 {name=p45 lab=o2_p}
C {devices/lab_pin.sym} -150 -270 0 0 {name=p46 lab=rfout_p}
C {sg13g2_pr/cap_cmim.sym} 250 -300 0 0 {name=Co2 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -330 0 0 {name=p47 lab=o2_n}
C {devices/lab_pin.sym} 250 -270 0 0 {name=p48 lab=rfout_n}
C {sg13g2_pr/rppd.sym} 700 -400 0 0 {name=Rst1 w=1e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -430 0 0 {name=p60 lab=o1_p}
C {devices/lab_pin.sym} 700 -370 0 0 {name=p61 lab=st_p}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=Rst2 w=1e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -430 0 0 {name=p62 lab=o1_n}
C {devices/lab_pin.sym} 900 -370 0 0 {name=p63 lab=st_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=Mst l=0.13u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 1 {name=p64 lab=st_p}
C {devices/lab_pin.sym} 780 -250 0 0 {name=p65 lab=step_b}
C {devices/lab_pin.sym} 820 -220 0 1 {name=p66 lab=st_n}
C {devices/lab_pin.sym} 820 -250 0 1 {name=p67 lab=vdd}
C {devices/iopin.sym} -480 -460 0 0 {name=p50 lab=o1_p}
C {devices/iopin.sym} -480 -440 0 0 {name=p51 lab=o1_n}
C {devices/iopin.sym} -480 -420 0 0 {name=p52 lab=vb_cs}
C {devices/iopin.sym} -480 -400 0 0 {name=p53 lab=o2_p}
C {devices/iopin.sym} -480 -380 0 0 {name=p54 lab=o2_n}
C {devices/iopin.sym} -480 -360 0 0 {name=p55 lab=rfout_p}
C {devices/iopin.sym} -480 -340 0 0 {name=p56 lab=rfout_n}
C {devices/iopin.sym} -480 -320 0 0 {name=p57 lab=vdd}
C {devices/iopin.sym} -480 -300 0 0 {name=p58 lab=vss}
C {devices/iopin.sym} -480 -280 0 0 {name=p59 lab=step_b}
