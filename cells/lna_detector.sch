v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias diode, 32 pair units} 140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MB l=0.25u w=576u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=p2 lab=ib_det}
C {devices/lab_pin.sym} 120 30 0 1 {name=p3 lab=ib_det}
C {devices/lab_pin.sym} 120 0 0 1 {name=p4 lab=vdd}
T {bias off with en low} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=p6 lab=en}
C {devices/lab_pin.sym} 540 30 0 1 {name=p7 lab=ib_det}
C {devices/lab_pin.sym} 540 0 0 1 {name=p8 lab=vdd}
T {threshold offset at ib_off} 980 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 0 0 0 {name=ROFF w=2e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 -30 0 0 {name=p9 lab=ib_det}
C {devices/lab_pin.sym} 940 30 0 0 {name=p10 lab=ib_off}
T {divider top, retune} 1400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=C1P model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=p11 lab=gd_p}
C {devices/lab_pin.sym} 1360 30 0 0 {name=p12 lab=gp}
T {divider bottom, retune} 1820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1780 0 0 0 {name=C2P model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=p13 lab=gp}
C {devices/lab_pin.sym} 1780 30 0 0 {name=p14 lab=vdd}
T {gate bias, 52k} 2240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RGP w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=p15 lab=ib_det}
C {devices/lab_pin.sym} 2200 30 0 0 {name=p16 lab=gp}
T {weak inversion at 0.6 uA} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M1 l=0.25u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 80 200 0 0 {name=p18 lab=gp}
C {devices/lab_pin.sym} 120 230 0 1 {name=p19 lab=dsum}
C {devices/lab_pin.sym} 120 200 0 1 {name=p20 lab=vdd}
T {divider top, retune} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=C1N model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=p21 lab=gd_n}
C {devices/lab_pin.sym} 520 230 0 0 {name=p22 lab=gn}
T {divider bottom, retune} 980 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 200 0 0 {name=C2N model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 0 {name=p23 lab=gn}
C {devices/lab_pin.sym} 940 230 0 0 {name=p24 lab=vdd}
T {gate bias, 52k} 1400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 200 0 0 {name=RGN w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 170 0 0 {name=p25 lab=ib_det}
C {devices/lab_pin.sym} 1360 230 0 0 {name=p26 lab=gn}
T {weak inversion at 0.6 uA} 1820 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 200 0 0 {name=M2 l=0.25u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 1 {name=p27 lab=vdd}
C {devices/lab_pin.sym} 1760 200 0 0 {name=p28 lab=gn}
C {devices/lab_pin.sym} 1800 230 0 1 {name=p29 lab=dsum}
C {devices/lab_pin.sym} 1800 200 0 1 {name=p30 lab=vdd}
T {load, 80k} 2240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 200 0 0 {name=RL w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 170 0 0 {name=p31 lab=dsum}
C {devices/lab_pin.sym} 2200 230 0 0 {name=p32 lab=vss}
T {filter, 10 ns with CF} 140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=RF w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 370 0 0 {name=p33 lab=dsum}
C {devices/lab_pin.sym} 100 430 0 0 {name=p34 lab=det}
T {filter, 84 fF} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 400 0 0 {name=CF model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=p35 lab=det}
C {devices/lab_pin.sym} 520 430 0 0 {name=p36 lab=vss}
T {det low with en low} 980 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 400 0 0 {name=MD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 1 {name=p37 lab=det}
C {devices/lab_pin.sym} 920 400 0 0 {name=p38 lab=enb}
C {devices/lab_pin.sym} 960 430 0 1 {name=p39 lab=vss}
C {devices/lab_pin.sym} 960 400 0 1 {name=p40 lab=vss}
T {matches C1P} 1400 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 400 0 0 {name=C1RP model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 370 0 0 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 1360 430 0 0 {name=p42 lab=grp}
T {matches C2P} 1820 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1780 400 0 0 {name=C2RP model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 370 0 0 {name=p43 lab=grp}
C {devices/lab_pin.sym} 1780 430 0 0 {name=p44 lab=vdd}
T {matches RGP} 2240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=RGRP w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 370 0 0 {name=p45 lab=ib_off}
C {devices/lab_pin.sym} 2200 430 0 0 {name=p46 lab=grp}
T {matches M1} 140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=M3 l=0.25u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=p47 lab=vdd}
C {devices/lab_pin.sym} 80 600 0 0 {name=p48 lab=grp}
C {devices/lab_pin.sym} 120 630 0 1 {name=p49 lab=rsum}
C {devices/lab_pin.sym} 120 600 0 1 {name=p50 lab=vdd}
T {matches C1N} 560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 600 0 0 {name=C1RN model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=p51 lab=vdd}
C {devices/lab_pin.sym} 520 630 0 0 {name=p52 lab=grn}
T {matches C2N} 980 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 600 0 0 {name=C2RN model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 570 0 0 {name=p53 lab=grn}
C {devices/lab_pin.sym} 940 630 0 0 {name=p54 lab=vdd}
T {matches RGN} 1400 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 600 0 0 {name=RGRN w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 570 0 0 {name=p55 lab=ib_off}
C {devices/lab_pin.sym} 1360 630 0 0 {name=p56 lab=grn}
T {matches M2} 1820 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 600 0 0 {name=M4 l=0.25u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 1 {name=p57 lab=vdd}
C {devices/lab_pin.sym} 1760 600 0 0 {name=p58 lab=grn}
C {devices/lab_pin.sym} 1800 630 0 1 {name=p59 lab=rsum}
C {devices/lab_pin.sym} 1800 600 0 1 {name=p60 lab=vdd}
T {matches RL} 2240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=RLR w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 570 0 0 {name=p61 lab=rsum}
C {devices/lab_pin.sym} 2200 630 0 0 {name=p62 lab=vss}
T {matches RF} 140 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=RFR w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 770 0 0 {name=p63 lab=rsum}
C {devices/lab_pin.sym} 100 830 0 0 {name=p64 lab=rep}
T {matches CF} 560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=CFR model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=p65 lab=rep}
C {devices/lab_pin.sym} 520 830 0 0 {name=p66 lab=vss}
T {matches MD} 980 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 800 0 0 {name=MDR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 770 0 1 {name=p67 lab=rep}
C {devices/lab_pin.sym} 920 800 0 0 {name=p68 lab=enb}
C {devices/lab_pin.sym} 960 830 0 1 {name=p69 lab=vss}
C {devices/lab_pin.sym} 960 800 0 1 {name=p70 lab=vss}
C {devices/iopin.sym} -200 -200 0 0 {name=p71 lab=gd_p}
C {devices/iopin.sym} -200 -180 0 0 {name=p72 lab=gd_n}
C {devices/iopin.sym} -200 -160 0 0 {name=p73 lab=en}
C {devices/iopin.sym} -200 -140 0 0 {name=p74 lab=enb}
C {devices/iopin.sym} -200 -120 0 0 {name=p75 lab=ib_det}
C {devices/iopin.sym} -200 -100 0 0 {name=p76 lab=ib_off}
C {devices/iopin.sym} -200 -80 0 0 {name=p77 lab=det}
C {devices/iopin.sym} -200 -60 0 0 {name=p78 lab=rep}
C {devices/iopin.sym} -200 -40 0 0 {name=p79 lab=vdd}
C {devices/iopin.sym} -200 -20 0 0 {name=p80 lab=vss}
