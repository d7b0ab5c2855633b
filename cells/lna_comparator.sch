v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror diode, 10 uA} 140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP0 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=p2 lab=ib_cmp}
C {devices/lab_pin.sym} 120 30 0 1 {name=p3 lab=ib_cmp}
C {devices/lab_pin.sym} 120 0 0 1 {name=p4 lab=vdd}
T {mirror off with en low} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=p6 lab=en}
C {devices/lab_pin.sym} 540 30 0 1 {name=p7 lab=ib_cmp}
C {devices/lab_pin.sym} 540 0 0 1 {name=p8 lab=vdd}
T {tail, 20 uA} 980 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=p10 lab=ib_cmp}
C {devices/lab_pin.sym} 960 30 0 1 {name=p11 lab=tail}
C {devices/lab_pin.sym} 960 0 0 1 {name=p12 lab=vdd}
T {input pair, low common mode} 1400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MP2 l=1u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=p13 lab=tail}
C {devices/lab_pin.sym} 1340 0 0 0 {name=p14 lab=det}
C {devices/lab_pin.sym} 1380 30 0 1 {name=p15 lab=na}
C {devices/lab_pin.sym} 1380 0 0 1 {name=p16 lab=tail}
T {matches MP2} 1820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=MP3 l=1u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=p17 lab=tail}
C {devices/lab_pin.sym} 1760 0 0 0 {name=p18 lab=rep}
C {devices/lab_pin.sym} 1800 30 0 1 {name=p19 lab=nb}
C {devices/lab_pin.sym} 1800 0 0 1 {name=p20 lab=tail}
T {long load, low gm} 2240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=p21 lab=na}
C {devices/lab_pin.sym} 2180 0 0 0 {name=p22 lab=na}
C {devices/lab_pin.sym} 2220 30 0 1 {name=p23 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 1 {name=p24 lab=vss}
T {matches MN1} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=p25 lab=nb}
C {devices/lab_pin.sym} 80 200 0 0 {name=p26 lab=na}
C {devices/lab_pin.sym} 120 230 0 1 {name=p27 lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=p28 lab=vss}
T {second stage off with en low} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 1 {name=p29 lab=nb}
C {devices/lab_pin.sym} 500 200 0 0 {name=p30 lab=enb}
C {devices/lab_pin.sym} 540 230 0 1 {name=p31 lab=vss}
C {devices/lab_pin.sym} 540 200 0 1 {name=p32 lab=vss}
T {same density as MN1} 980 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 200 0 0 {name=MN3 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 1 {name=p33 lab=o1}
C {devices/lab_pin.sym} 920 200 0 0 {name=p34 lab=nb}
C {devices/lab_pin.sym} 960 230 0 1 {name=p35 lab=vss}
C {devices/lab_pin.sym} 960 200 0 1 {name=p36 lab=vss}
T {second stage load, 20 uA} 1400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 200 0 0 {name=MP4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 170 0 1 {name=p37 lab=vdd}
C {devices/lab_pin.sym} 1340 200 0 0 {name=p38 lab=ib_cmp}
C {devices/lab_pin.sym} 1380 230 0 1 {name=p39 lab=o1}
C {devices/lab_pin.sym} 1380 200 0 1 {name=p40 lab=vdd}
T {holds cmp low with en low} 1820 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 200 0 0 {name=MPS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 1760 200 0 0 {name=p42 lab=en}
C {devices/lab_pin.sym} 1800 230 0 1 {name=p43 lab=o1}
C {devices/lab_pin.sym} 1800 200 0 1 {name=p44 lab=vdd}
T {output inverter} 2240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=p45 lab=vdd}
C {devices/lab_pin.sym} 2180 200 0 0 {name=p46 lab=o1}
C {devices/lab_pin.sym} 2220 230 0 1 {name=p47 lab=cmp}
C {devices/lab_pin.sym} 2220 200 0 1 {name=p48 lab=vdd}
T {output inverter} 140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=p49 lab=cmp}
C {devices/lab_pin.sym} 80 400 0 0 {name=p50 lab=o1}
C {devices/lab_pin.sym} 120 430 0 1 {name=p51 lab=vss}
C {devices/lab_pin.sym} 120 400 0 1 {name=p52 lab=vss}
C {devices/iopin.sym} -200 -200 0 0 {name=p53 lab=det}
C {devices/iopin.sym} -200 -180 0 0 {name=p54 lab=rep}
C {devices/iopin.sym} -200 -160 0 0 {name=p55 lab=en}
C {devices/iopin.sym} -200 -140 0 0 {name=p56 lab=enb}
C {devices/iopin.sym} -200 -120 0 0 {name=p57 lab=ib_cmp}
C {devices/iopin.sym} -200 -100 0 0 {name=p58 lab=cmp}
C {devices/iopin.sym} -200 -80 0 0 {name=p59 lab=vdd}
C {devices/iopin.sym} -200 -60 0 0 {name=p60 lab=vss}
