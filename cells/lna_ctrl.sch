v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Buffers from the sequencer bridges and test_en to the switches, enables and output pins} -300 -200 0 0 0.3 0.3 {}
T {loop path} -200 -20 0 0 0.3 0.3 {}
T {test path} -200 280 0 0 0.3 0.3 {}
T {level} -200 580 0 0 0.3 0.3 {}
T {pass} -200 880 0 0 0.3 0.3 {}
T {done} -200 1180 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -140 0 0 {name=p101 lab=loop_d}
C {devices/iopin.sym} -300 -120 0 0 {name=p102 lab=test_en}
C {devices/iopin.sym} -300 -100 0 0 {name=p103 lab=level_d}
C {devices/iopin.sym} -300 -80 0 0 {name=p104 lab=pass_d}
C {devices/iopin.sym} -300 -60 0 0 {name=p105 lab=done_d}
C {devices/iopin.sym} -150 -140 0 0 {name=p106 lab=loop_on}
C {devices/iopin.sym} -150 -120 0 0 {name=p107 lab=loop_off}
C {devices/iopin.sym} -150 -100 0 0 {name=p108 lab=test_on}
C {devices/iopin.sym} -150 -80 0 0 {name=p109 lab=test_off}
C {devices/iopin.sym} -150 -60 0 0 {name=p110 lab=level}
C {devices/iopin.sym} 0 -140 0 0 {name=p111 lab=pass}
C {devices/iopin.sym} 0 -120 0 0 {name=p112 lab=done}
C {devices/iopin.sym} 0 -100 0 0 {name=p113 lab=vdd}
C {devices/iopin.sym} 0 -80 0 0 {name=p114 lab=vss}
C {devices/iopin.sym} -300 -40 0 0 {name=p115 lab=gain_step}
C {devices/iopin.sym} -150 -40 0 0 {name=p116 lab=step_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=loop_d}
C {devices/lab_pin.sym} 20 30 0 1 {name=p3 lab=loop_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=p5 lab=loop_b}
C {devices/lab_pin.sym} -20 100 0 0 {name=p6 lab=loop_d}
C {devices/lab_pin.sym} 20 130 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=p8 lab=vss}
T {twice the n width for even edges} 120 -10 0 0 0.2 0.2 {}
T {small, light load on the bridge} 120 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=p10 lab=loop_b}
C {devices/lab_pin.sym} 520 30 0 1 {name=p11 lab=loop_on}
C {devices/lab_pin.sym} 520 0 0 1 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=p13 lab=loop_on}
C {devices/lab_pin.sym} 480 100 0 0 {name=p14 lab=loop_b}
C {devices/lab_pin.sym} 520 130 0 1 {name=p15 lab=vss}
C {devices/lab_pin.sym} 520 100 0 1 {name=p16 lab=vss}
T {60 fF switch gates plus M5/M6, rise under 200 ps at ss} 620 -10 0 0 0.2 0.2 {}
T {same load, fall under 200 ps at ss} 620 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=p18 lab=loop_on}
C {devices/lab_pin.sym} 1020 30 0 1 {name=p19 lab=loop_off}
C {devices/lab_pin.sym} 1020 0 0 1 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=p21 lab=loop_off}
C {devices/lab_pin.sym} 980 100 0 0 {name=p22 lab=loop_on}
C {devices/lab_pin.sym} 1020 130 0 1 {name=p23 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=p24 lab=vss}
T {complement, 60 fF switch gates, rises after loop_on falls} 1120 -10 0 0 0.2 0.2 {}
T {60 fF, fall under 200 ps at ss} 1120 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=p25 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=p26 lab=test_en}
C {devices/lab_pin.sym} 20 330 0 1 {name=p27 lab=test_b}
C {devices/lab_pin.sym} 20 300 0 1 {name=p28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=p29 lab=test_b}
C {devices/lab_pin.sym} -20 400 0 0 {name=p30 lab=test_en}
C {devices/lab_pin.sym} 20 430 0 1 {name=p31 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=p32 lab=vss}
T {twice the n width for even edges} 120 290 0 0 0.2 0.2 {}
T {small, light load on the pin} 120 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M9 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=p33 lab=vdd}
C {devices/lab_pin.sym} 480 300 0 0 {name=p34 lab=test_b}
C {devices/lab_pin.sym} 520 330 0 1 {name=p35 lab=test_on}
C {devices/lab_pin.sym} 520 300 0 1 {name=p36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M10 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=p37 lab=test_on}
C {devices/lab_pin.sym} 480 400 0 0 {name=p38 lab=test_b}
C {devices/lab_pin.sym} 520 430 0 1 {name=p39 lab=vss}
C {devices/lab_pin.sym} 520 400 0 1 {name=p40 lab=vss}
T {50 fF enables plus M11/M12, as the loop driver} 620 290 0 0 0.2 0.2 {}
T {same load, fall under 200 ps at ss} 620 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M11 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 980 300 0 0 {name=p42 lab=test_on}
C {devices/lab_pin.sym} 1020 330 0 1 {name=p43 lab=test_off}
C {devices/lab_pin.sym} 1020 300 0 1 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M12 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=p45 lab=test_off}
C {devices/lab_pin.sym} 980 400 0 0 {name=p46 lab=test_on}
C {devices/lab_pin.sym} 1020 430 0 1 {name=p47 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 1 {name=p48 lab=vss}
T {complement, 50 fF enables} 1120 290 0 0 0.2 0.2 {}
T {50 fF, fall under 200 ps at ss} 1120 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=p49 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=p50 lab=level_d}
C {devices/lab_pin.sym} 20 630 0 1 {name=p51 lab=level_b}
C {devices/lab_pin.sym} 20 600 0 1 {name=p52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=p53 lab=level_b}
C {devices/lab_pin.sym} -20 700 0 0 {name=p54 lab=level_d}
C {devices/lab_pin.sym} 20 730 0 1 {name=p55 lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=p56 lab=vss}
T {twice the n width for even edges} 120 590 0 0 0.2 0.2 {}
T {small, light load on the bridge} 120 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M15 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=p57 lab=vdd}
C {devices/lab_pin.sym} 480 600 0 0 {name=p58 lab=level_b}
C {devices/lab_pin.sym} 520 630 0 1 {name=p59 lab=level}
C {devices/lab_pin.sym} 520 600 0 1 {name=p60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=M16 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 1 {name=p61 lab=level}
C {devices/lab_pin.sym} 480 700 0 0 {name=p62 lab=level_b}
C {devices/lab_pin.sym} 520 730 0 1 {name=p63 lab=vss}
C {devices/lab_pin.sym} 520 700 0 1 {name=p64 lab=vss}
T {100 fF tester load, rise under 200 ps at ss} 620 590 0 0 0.2 0.2 {}
T {100 fF tester load, fall under 200 ps at ss} 620 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=p65 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=p66 lab=pass_d}
C {devices/lab_pin.sym} 20 930 0 1 {name=p67 lab=pass_b}
C {devices/lab_pin.sym} 20 900 0 1 {name=p68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=p69 lab=pass_b}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p70 lab=pass_d}
C {devices/lab_pin.sym} 20 1030 0 1 {name=p71 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=p72 lab=vss}
T {twice the n width for even edges} 120 890 0 0 0.2 0.2 {}
T {small, light load on the bridge} 120 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=M19 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 1 {name=p73 lab=vdd}
C {devices/lab_pin.sym} 480 900 0 0 {name=p74 lab=pass_b}
C {devices/lab_pin.sym} 520 930 0 1 {name=p75 lab=pass}
C {devices/lab_pin.sym} 520 900 0 1 {name=p76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=M20 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=p77 lab=pass}
C {devices/lab_pin.sym} 480 1000 0 0 {name=p78 lab=pass_b}
C {devices/lab_pin.sym} 520 1030 0 1 {name=p79 lab=vss}
C {devices/lab_pin.sym} 520 1000 0 1 {name=p80 lab=vss}
T {100 fF tester load, rise under 200 ps at ss} 620 890 0 0 0.2 0.2 {}
T {100 fF tester load, fall under 200 ps at ss} 620 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=p81 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p82 lab=done_d}
C {devices/lab_pin.sym} 20 1230 0 1 {name=p83 lab=done_b}
C {devices/lab_pin.sym} 20 1200 0 1 {name=p84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=p85 lab=done_b}
C {devices/lab_pin.sym} -20 1300 0 0 {name=p86 lab=done_d}
C {devices/lab_pin.sym} 20 1330 0 1 {name=p87 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=p88 lab=vss}
T {twice the n width for even edges} 120 1190 0 0 0.2 0.2 {}
T {small, light load on the bridge} 120 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=M23 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 1 {name=p89 lab=vdd}
C {devices/lab_pin.sym} 480 1200 0 0 {name=p90 lab=done_b}
C {devices/lab_pin.sym} 520 1230 0 1 {name=p91 lab=done}
C {devices/lab_pin.sym} 520 1200 0 1 {name=p92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=M24 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 1 {name=p93 lab=done}
C {devices/lab_pin.sym} 480 1300 0 0 {name=p94 lab=done_b}
C {devices/lab_pin.sym} 520 1330 0 1 {name=p95 lab=vss}
C {devices/lab_pin.sym} 520 1300 0 1 {name=p96 lab=vss}
T {100 fF tester load, rise under 200 ps at ss} 620 1190 0 0 0.2 0.2 {}
T {100 fF tester load, fall under 200 ps at ss} 620 1290 0 0 0.2 0.2 {}
T {gain step} -200 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=p201 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=p202 lab=gain_step}
C {devices/lab_pin.sym} 20 1530 0 1 {name=p203 lab=gs_b}
C {devices/lab_pin.sym} 20 1500 0 1 {name=p204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=p205 lab=gs_b}
C {devices/lab_pin.sym} -20 1600 0 0 {name=p206 lab=gain_step}
C {devices/lab_pin.sym} 20 1630 0 1 {name=p207 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=p208 lab=vss}
T {small, light load on the pin} 120 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 1 {name=p209 lab=vdd}
C {devices/lab_pin.sym} 480 1500 0 0 {name=p210 lab=gs_b}
C {devices/lab_pin.sym} 520 1530 0 1 {name=p211 lab=gs}
C {devices/lab_pin.sym} 520 1500 0 1 {name=p212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1570 0 1 {name=p213 lab=gs}
C {devices/lab_pin.sym} 480 1600 0 0 {name=p214 lab=gs_b}
C {devices/lab_pin.sym} 520 1630 0 1 {name=p215 lab=vss}
C {devices/lab_pin.sym} 520 1600 0 1 {name=p216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=M29 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=p217 lab=vdd}
C {devices/lab_pin.sym} 980 1500 0 0 {name=p218 lab=gs}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=p219 lab=step_b}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=p220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=M30 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=p221 lab=vdd}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=p222 lab=test_off}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=p223 lab=step_b}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=p224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=M31 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=p225 lab=step_mid}
C {devices/lab_pin.sym} 980 1600 0 0 {name=p226 lab=gs}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=p227 lab=vss}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=p228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=M32 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=p229 lab=step_b}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=p230 lab=test_off}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=p231 lab=step_mid}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=p232 lab=vss}
T {NAND: switch held off while test_en is high} 1100 1440 0 0 0.2 0.2 {}
T {30 fF switch gate, edges under 200 ps} 1100 1700 0 0 0.2 0.2 {}
