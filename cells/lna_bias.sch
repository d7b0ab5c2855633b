v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: mirrors from ibias into replica stacks, and the gated test-mode sinks} -480 -620 0 0 0.3 0.3 {}
T {Mb0, Mb1: 25 uA a finger, long L against Vds error} -300 140 0 0 0.2 0.2 {}
T {Mp: 12.5 uA a finger, Vsd,sat low enough for vb_c1 near 0.9 V at 1.08 V} 60 -560 0 0 0.2 0.2 {}
T {M1r, M1cr: M1 over 17.6 and M1c over 18, near their density} 460 -340 0 0 0.2 0.2 {}
T {R1r: 16 x the Ls loss, 11 mV against its 12 mV drop} 460 -60 0 0 0.2 0.2 {}
T {M3r, M5r, R3: M3, M5 and Rs scaled by 16, cascode gate at vdd like M5} 860 -340 0 0 0.2 0.2 {}
T {Mc1: L = 2 um, Vt about 0.22 V under that of M1c, which holds M1 Vds near 0.25 V at full and half ibias} 1260 -340 0 0 0.2 0.2 {}
T {Mc1: 3 um wide, so vb_c1 stays low enough for Mp3 at ss_hot with the array below} 1260 -320 0 0 0.2 0.2 {}
T {Mt, Ms: test-mode sinks of 20 uA (detector) and 10 uA (offset, comparator), off with test_on low} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=Mb0 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 1 {name=p1 lab=ibias}
C {devices/lab_pin.sym} -220 100 0 0 {name=p2 lab=ibias}
C {devices/lab_pin.sym} -180 130 0 1 {name=p3 lab=vss}
C {devices/lab_pin.sym} -180 100 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mb1 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=p5 lab=pg}
C {devices/lab_pin.sym} -20 100 0 0 {name=p6 lab=ibias}
C {devices/lab_pin.sym} 20 130 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=Mp0 l=2u w=192u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=p10 lab=pg}
C {devices/lab_pin.sym} 20 -470 0 1 {name=p11 lab=pg}
C {devices/lab_pin.sym} 20 -500 0 1 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=Mp1 l=2u w=144u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=p13 lab=vdd}
C {devices/lab_pin.sym} 380 -500 0 0 {name=p14 lab=pg}
C {devices/lab_pin.sym} 420 -470 0 1 {name=p15 lab=vb_cg}
C {devices/lab_pin.sym} 420 -500 0 1 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=Mp2 l=2u w=192u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 780 -500 0 0 {name=p18 lab=pg}
C {devices/lab_pin.sym} 820 -470 0 1 {name=p19 lab=vb_cs}
C {devices/lab_pin.sym} 820 -500 0 1 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=Mp3 l=2u w=48u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=p21 lab=vdd}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=p22 lab=pg}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=p23 lab=vb_c1}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M1cr l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=p25 lab=vb_cg}
C {devices/lab_pin.sym} 380 -300 0 0 {name=p26 lab=vb_c1}
C {devices/lab_pin.sym} 420 -270 0 1 {name=p27 lab=d1r}
C {devices/lab_pin.sym} 420 -300 0 1 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M1r l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=p29 lab=d1r}
C {devices/lab_pin.sym} 380 -150 0 0 {name=p30 lab=vb_cg}
C {devices/lab_pin.sym} 420 -120 0 1 {name=p31 lab=s1r}
C {devices/lab_pin.sym} 420 -150 0 1 {name=p32 lab=vss}
C {sg13g2_pr/rppd.sym} 420 -20 0 0 {name=R1r w=2e-6 l=0.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -50 0 0 {name=p33 lab=s1r}
C {devices/lab_pin.sym} 420 10 0 0 {name=p34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=M5r l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=p35 lab=vb_cs}
C {devices/lab_pin.sym} 780 -300 0 0 {name=p36 lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 1 {name=p37 lab=d3r}
C {devices/lab_pin.sym} 820 -300 0 1 {name=p38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M3r l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=p39 lab=d3r}
C {devices/lab_pin.sym} 780 -150 0 0 {name=p40 lab=vb_cs}
C {devices/lab_pin.sym} 820 -120 0 1 {name=p41 lab=s3r}
C {devices/lab_pin.sym} 820 -150 0 1 {name=p42 lab=vss}
C {sg13g2_pr/rppd.sym} 820 -20 0 0 {name=R3a w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 -50 0 0 {name=p43 lab=s3r}
C {devices/lab_pin.sym} 820 10 0 0 {name=p44 lab=r3a}
C {sg13g2_pr/rppd.sym} 880 -20 0 0 {name=R3b w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 880 -50 0 0 {name=p45 lab=r3a}
C {devices/lab_pin.sym} 880 10 0 0 {name=p46 lab=r3b}
C {sg13g2_pr/rppd.sym} 940 -20 0 0 {name=R3c w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 -50 0 0 {name=p47 lab=r3b}
C {devices/lab_pin.sym} 940 10 0 0 {name=p48 lab=r3c}
C {sg13g2_pr/rppd.sym} 1000 -20 0 0 {name=R3d w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -50 0 0 {name=p49 lab=r3c}
C {devices/lab_pin.sym} 1000 10 0 0 {name=p50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=Mc1 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=p51 lab=vb_c1}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=p52 lab=vb_c1}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=p53 lab=sc1}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=p54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=Mc2a1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=p200 lab=sc1}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=p201 lab=vb_c1}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=p202 lab=sc2}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=p203 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -150 0 0 {name=Mc2a2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -180 0 1 {name=p204 lab=sc1}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=p205 lab=vb_c1}
C {devices/lab_pin.sym} 1360 -120 0 1 {name=p206 lab=sc2}
C {devices/lab_pin.sym} 1360 -150 0 1 {name=p207 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -150 0 0 {name=Mc2a3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 -180 0 1 {name=p208 lab=sc1}
C {devices/lab_pin.sym} 1460 -150 0 0 {name=p209 lab=vb_c1}
C {devices/lab_pin.sym} 1500 -120 0 1 {name=p210 lab=sc2}
C {devices/lab_pin.sym} 1500 -150 0 1 {name=p211 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -150 0 0 {name=Mc2a4 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 -180 0 1 {name=p212 lab=sc1}
C {devices/lab_pin.sym} 1600 -150 0 0 {name=p213 lab=vb_c1}
C {devices/lab_pin.sym} 1640 -120 0 1 {name=p214 lab=sc2}
C {devices/lab_pin.sym} 1640 -150 0 1 {name=p215 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -30 0 0 {name=Mc2b1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=p216 lab=sc2}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=p217 lab=vb_c1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p218 lab=sc3}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p219 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -30 0 0 {name=Mc2b2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -60 0 1 {name=p220 lab=sc2}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=p221 lab=vb_c1}
C {devices/lab_pin.sym} 1360 0 0 1 {name=p222 lab=sc3}
C {devices/lab_pin.sym} 1360 -30 0 1 {name=p223 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -30 0 0 {name=Mc2b3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 -60 0 1 {name=p224 lab=sc2}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=p225 lab=vb_c1}
C {devices/lab_pin.sym} 1500 0 0 1 {name=p226 lab=sc3}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=p227 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -30 0 0 {name=Mc2b4 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 -60 0 1 {name=p228 lab=sc2}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=p229 lab=vb_c1}
C {devices/lab_pin.sym} 1640 0 0 1 {name=p230 lab=sc3}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=p231 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 90 0 0 {name=Mc2c1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 60 0 1 {name=p232 lab=sc3}
C {devices/lab_pin.sym} 1180 90 0 0 {name=p233 lab=vb_c1}
C {devices/lab_pin.sym} 1220 120 0 1 {name=p234 lab=sc4}
C {devices/lab_pin.sym} 1220 90 0 1 {name=p235 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 90 0 0 {name=Mc2c2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 60 0 1 {name=p236 lab=sc3}
C {devices/lab_pin.sym} 1320 90 0 0 {name=p237 lab=vb_c1}
C {devices/lab_pin.sym} 1360 120 0 1 {name=p238 lab=sc4}
C {devices/lab_pin.sym} 1360 90 0 1 {name=p239 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 90 0 0 {name=Mc2c3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 60 0 1 {name=p240 lab=sc3}
C {devices/lab_pin.sym} 1460 90 0 0 {name=p241 lab=vb_c1}
C {devices/lab_pin.sym} 1500 120 0 1 {name=p242 lab=sc4}
C {devices/lab_pin.sym} 1500 90 0 1 {name=p243 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 90 0 0 {name=Mc2c4 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 60 0 1 {name=p244 lab=sc3}
C {devices/lab_pin.sym} 1600 90 0 0 {name=p245 lab=vb_c1}
C {devices/lab_pin.sym} 1640 120 0 1 {name=p246 lab=sc4}
C {devices/lab_pin.sym} 1640 90 0 1 {name=p247 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 210 0 0 {name=Mc2d1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 180 0 1 {name=p248 lab=sc4}
C {devices/lab_pin.sym} 1180 210 0 0 {name=p249 lab=vb_c1}
C {devices/lab_pin.sym} 1220 240 0 1 {name=p250 lab=vss}
C {devices/lab_pin.sym} 1220 210 0 1 {name=p251 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 210 0 0 {name=Mc2d2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 180 0 1 {name=p252 lab=sc4}
C {devices/lab_pin.sym} 1320 210 0 0 {name=p253 lab=vb_c1}
C {devices/lab_pin.sym} 1360 240 0 1 {name=p254 lab=vss}
C {devices/lab_pin.sym} 1360 210 0 1 {name=p255 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 210 0 0 {name=Mc2d3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 180 0 1 {name=p256 lab=sc4}
C {devices/lab_pin.sym} 1460 210 0 0 {name=p257 lab=vb_c1}
C {devices/lab_pin.sym} 1500 240 0 1 {name=p258 lab=vss}
C {devices/lab_pin.sym} 1500 210 0 1 {name=p259 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 210 0 0 {name=Mc2d4 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 180 0 1 {name=p260 lab=sc4}
C {devices/lab_pin.sym} 1600 210 0 0 {name=p261 lab=vb_c1}
C {devices/lab_pin.sym} 1640 240 0 1 {name=p262 lab=vss}
C {devices/lab_pin.sym} 1640 210 0 1 {name=p263 lab=vss}
T {Mc2a1 to Mc2d4: four levels of four minimum-L units in triode, Vt that of M1c, 16 times the area of one against mismatch} 1200 330 0 0 0.2 0.2 {}
T {Units 0.25 um wide: a quarter of the Vds each means less velocity saturation and DIBL, so the stack conducts more than one device of its W/L} 1200 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=Cd1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=p57 lab=vb_cg}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=p58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=Cd2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -330 0 0 {name=p59 lab=vb_cs}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=p60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 -300 0 0 {name=Cd3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -330 0 0 {name=p61 lab=vb_c1}
C {devices/lab_pin.sym} 1700 -270 0 0 {name=p62 lab=vss}
T {Cd: 1.35 pF, RF ground for the gate feeds and cascode gates} 1500 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mt1 l=4u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=p63 lab=t1}
C {devices/lab_pin.sym} -20 500 0 0 {name=p64 lab=ibias}
C {devices/lab_pin.sym} 20 530 0 1 {name=p65 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=p66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Ms1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=p67 lab=ib_det}
C {devices/lab_pin.sym} -20 400 0 0 {name=p68 lab=test_on}
C {devices/lab_pin.sym} 20 430 0 1 {name=p69 lab=t1}
C {devices/lab_pin.sym} 20 400 0 1 {name=p70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=Mt2 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=p71 lab=t2}
C {devices/lab_pin.sym} 380 500 0 0 {name=p72 lab=ibias}
C {devices/lab_pin.sym} 420 530 0 1 {name=p73 lab=vss}
C {devices/lab_pin.sym} 420 500 0 1 {name=p74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Ms2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=p75 lab=ib_off}
C {devices/lab_pin.sym} 380 400 0 0 {name=p76 lab=test_on}
C {devices/lab_pin.sym} 420 430 0 1 {name=p77 lab=t2}
C {devices/lab_pin.sym} 420 400 0 1 {name=p78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=Mt3 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=p79 lab=t3}
C {devices/lab_pin.sym} 780 500 0 0 {name=p80 lab=ibias}
C {devices/lab_pin.sym} 820 530 0 1 {name=p81 lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=p82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Ms3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=p83 lab=ib_cmp}
C {devices/lab_pin.sym} 780 400 0 0 {name=p84 lab=test_on}
C {devices/lab_pin.sym} 820 430 0 1 {name=p85 lab=t3}
C {devices/lab_pin.sym} 820 400 0 1 {name=p86 lab=vss}
C {devices/iopin.sym} -480 -560 0 0 {name=p90 lab=ibias}
C {devices/iopin.sym} -480 -540 0 0 {name=p91 lab=test_on}
C {devices/iopin.sym} -480 -520 0 0 {name=p92 lab=vb_cg}
C {devices/iopin.sym} -480 -500 0 0 {name=p93 lab=vb_cs}
C {devices/iopin.sym} -480 -480 0 0 {name=p94 lab=vb_c1}
C {devices/iopin.sym} -480 -460 0 0 {name=p95 lab=ib_det}
C {devices/iopin.sym} -480 -440 0 0 {name=p96 lab=ib_off}
C {devices/iopin.sym} -480 -420 0 0 {name=p97 lab=ib_cmp}
C {devices/iopin.sym} -480 -400 0 0 {name=p98 lab=vdd}
C {devices/iopin.sym} -480 -380 0 0 {name=p99 lab=vss}
