v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
clkgen.sch  --  two-phase non-overlapping clock with early phases
============================================================} -200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -160 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -240 0 0 {name=p3 lab=clk}
C {ipin.sym} -160 -210 0 0 {name=p4 lab=rst_n}
C {opin.sym} -160 -180 0 0 {name=p5 lab=p1}
C {opin.sym} -160 -150 0 0 {name=p6 lab=p1b}
C {opin.sym} -160 -120 0 0 {name=p7 lab=p2}
C {opin.sym} -160 -90 0 0 {name=p8 lab=p2b}
C {opin.sym} -160 -60 0 0 {name=p9 lab=p1e}
C {opin.sym} -160 -30 0 0 {name=p10 lab=p1eb}
C {opin.sym} -160 0 0 0 {name=p11 lab=p2e}
C {opin.sym} -160 30 0 0 {name=p12 lab=p2eb}
C {opin.sym} -160 60 0 0 {name=p13 lab=rst}
C {opin.sym} -160 90 0 0 {name=p14 lab=rstb}
T {The lead and hold delays are long-channel inverter pairs, each squared by a
minimum inverter before it drives a line or a latch input. The late phase waits
for the early line and each hold for its own late line, so the order holds
whatever the load.} -160 160 0 0 0.2 0.2 {}
T {Clock input
----------------------------------------} -160 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=MNCKB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l1 lab=clock_b}
C {lab_pin.sym} 180 340 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 340 0 1 {name=l4 lab=vss}
T {twice minimum for a sharp clock_b edge} 140 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 340 0 0 {name=MPCKB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 310 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 340 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 640 370 0 1 {name=l7 lab=clock_b}
C {lab_pin.sym} 640 340 0 1 {name=l8 lab=vdd}
T {twice the NMOS for a centred threshold} 560 390 0 0 0.18 0.18 {}
T {Phase 1 latch, enable1 = NOR(clock_b, hold2)
----------------------------------------} -160 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 690 0 0 {name=MNAG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 660 0 1 {name=l9 lab=enable1}
C {lab_pin.sym} 180 690 0 0 {name=l10 lab=clock_b}
C {lab_pin.sym} 220 720 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 690 0 1 {name=l12 lab=vss}
T {sized with the series PMOS for a sharp enable} 140 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 690 0 0 {name=MNBG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 660 0 1 {name=l13 lab=enable1}
C {lab_pin.sym} 600 690 0 0 {name=l14 lab=hold2}
C {lab_pin.sym} 640 720 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 640 690 0 1 {name=l16 lab=vss}
T {as MNAG1} 560 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 690 0 0 {name=MPAG1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 660 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 690 0 0 {name=l18 lab=clock_b}
C {lab_pin.sym} 1060 720 0 1 {name=l19 lab=pull_up1}
C {lab_pin.sym} 1060 690 0 1 {name=l20 lab=vdd}
T {series pair, four times the NMOS} 980 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 690 0 0 {name=MPBG1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 660 0 1 {name=l21 lab=pull_up1}
C {lab_pin.sym} 1440 690 0 0 {name=l22 lab=hold2}
C {lab_pin.sym} 1480 720 0 1 {name=l23 lab=enable1}
C {lab_pin.sym} 1480 690 0 1 {name=l24 lab=vdd}
T {as MPAG1} 1400 740 0 0 0.18 0.18 {}
T {Phase 1 early drivers
----------------------------------------} -160 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=MNE1DB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l25 lab=p1eb}
C {lab_pin.sym} 180 1040 0 0 {name=l26 lab=enable1}
C {lab_pin.sym} 220 1070 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 1040 0 1 {name=l28 lab=vss}
T {drives 200 fF in under 2 ns at ss_cold} 140 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1040 0 0 {name=MPE1DB l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 600 1040 0 0 {name=l30 lab=enable1}
C {lab_pin.sym} 640 1070 0 1 {name=l31 lab=p1eb}
C {lab_pin.sym} 640 1040 0 1 {name=l32 lab=vdd}
T {2.5 times the NMOS for equal edges} 560 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=MNE1D l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l33 lab=p1e}
C {lab_pin.sym} 1020 1040 0 0 {name=l34 lab=p1eb}
C {lab_pin.sym} 1060 1070 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1060 1040 0 1 {name=l36 lab=vss}
T {as MNE1DB} 980 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1040 0 0 {name=MPE1D l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1010 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1440 1040 0 0 {name=l38 lab=p1eb}
C {lab_pin.sym} 1480 1070 0 1 {name=l39 lab=p1e}
C {lab_pin.sym} 1480 1040 0 1 {name=l40 lab=vdd}
T {as MPE1DB} 1400 1090 0 0 0.18 0.18 {}
T {Phase 1 lead delay and late drivers
----------------------------------------} -160 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1390 0 0 {name=MNL1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1360 0 1 {name=l41 lab=lead1}
C {lab_pin.sym} 180 1390 0 0 {name=l42 lab=p1eb}
C {lab_pin.sym} 220 1420 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 1390 0 1 {name=l44 lab=vss}
T {4 um long: the pair gives the 5 ns lead at ff_hot} 140 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1390 0 0 {name=MPL1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1360 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 600 1390 0 0 {name=l46 lab=p1eb}
C {lab_pin.sym} 640 1420 0 1 {name=l47 lab=lead1}
C {lab_pin.sym} 640 1390 0 1 {name=l48 lab=vdd}
T {as MNL1} 560 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1390 0 0 {name=MNL1S l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1360 0 1 {name=l49 lab=lead1_b}
C {lab_pin.sym} 1020 1390 0 0 {name=l50 lab=lead1}
C {lab_pin.sym} 1060 1420 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1060 1390 0 1 {name=l52 lab=vss}
T {second delay stage} 980 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1390 0 0 {name=MPL1S l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1360 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1440 1390 0 0 {name=l54 lab=lead1}
C {lab_pin.sym} 1480 1420 0 1 {name=l55 lab=lead1_b}
C {lab_pin.sym} 1480 1390 0 1 {name=l56 lab=vdd}
T {as MNL1S} 1400 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1650 0 0 {name=MNL1I l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1620 0 1 {name=l57 lab=late1}
C {lab_pin.sym} 180 1650 0 0 {name=l58 lab=lead1_b}
C {lab_pin.sym} 220 1680 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 220 1650 0 1 {name=l60 lab=vss}
T {squares the slow delay edge} 140 1700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1650 0 0 {name=MPL1I l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1620 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 600 1650 0 0 {name=l62 lab=lead1_b}
C {lab_pin.sym} 640 1680 0 1 {name=l63 lab=late1}
C {lab_pin.sym} 640 1650 0 1 {name=l64 lab=vdd}
T {as MNL1I} 560 1700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1650 0 0 {name=MNL1DB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1620 0 1 {name=l65 lab=p1b}
C {lab_pin.sym} 1020 1650 0 0 {name=l66 lab=late1}
C {lab_pin.sym} 1060 1680 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1060 1650 0 1 {name=l68 lab=vss}
T {as MNE1DB} 980 1700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1650 0 0 {name=MPL1DB l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1620 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1440 1650 0 0 {name=l70 lab=late1}
C {lab_pin.sym} 1480 1680 0 1 {name=l71 lab=p1b}
C {lab_pin.sym} 1480 1650 0 1 {name=l72 lab=vdd}
T {as MPE1DB} 1400 1700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1910 0 0 {name=MNL1D l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1880 0 1 {name=l73 lab=p1}
C {lab_pin.sym} 180 1910 0 0 {name=l74 lab=p1b}
C {lab_pin.sym} 220 1940 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 220 1910 0 1 {name=l76 lab=vss}
T {as MNE1DB} 140 1960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1910 0 0 {name=MPL1D l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1880 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 600 1910 0 0 {name=l78 lab=p1b}
C {lab_pin.sym} 640 1940 0 1 {name=l79 lab=p1}
C {lab_pin.sym} 640 1910 0 1 {name=l80 lab=vdd}
T {as MPE1DB} 560 1960 0 0 0.18 0.18 {}
T {Phase 1 hold delay
----------------------------------------} -160 2170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2260 0 0 {name=MNH1 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2230 0 1 {name=l81 lab=hold1_d}
C {lab_pin.sym} 180 2260 0 0 {name=l82 lab=p1}
C {lab_pin.sym} 220 2290 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 220 2260 0 1 {name=l84 lab=vss}
T {6 um long: the pair gives the 10 ns gap at ff_hot} 140 2310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2260 0 0 {name=MPH1 l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2230 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 600 2260 0 0 {name=l86 lab=p1}
C {lab_pin.sym} 640 2290 0 1 {name=l87 lab=hold1_d}
C {lab_pin.sym} 640 2260 0 1 {name=l88 lab=vdd}
T {as MNH1} 560 2310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2260 0 0 {name=MNH1S l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2230 0 1 {name=l89 lab=hold1_s}
C {lab_pin.sym} 1020 2260 0 0 {name=l90 lab=hold1_d}
C {lab_pin.sym} 1060 2290 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1060 2260 0 1 {name=l92 lab=vss}
T {second delay stage} 980 2310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2260 0 0 {name=MPH1S l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2230 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1440 2260 0 0 {name=l94 lab=hold1_d}
C {lab_pin.sym} 1480 2290 0 1 {name=l95 lab=hold1_s}
C {lab_pin.sym} 1480 2260 0 1 {name=l96 lab=vdd}
T {as MNH1S} 1400 2310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2520 0 0 {name=MNH1I l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2490 0 1 {name=l97 lab=hold1_b}
C {lab_pin.sym} 180 2520 0 0 {name=l98 lab=hold1_s}
C {lab_pin.sym} 220 2550 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 220 2520 0 1 {name=l100 lab=vss}
T {as MNL1I} 140 2570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2520 0 0 {name=MPH1I l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2490 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 600 2520 0 0 {name=l102 lab=hold1_s}
C {lab_pin.sym} 640 2550 0 1 {name=l103 lab=hold1_b}
C {lab_pin.sym} 640 2520 0 1 {name=l104 lab=vdd}
T {as MNL1I} 560 2570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2520 0 0 {name=MNH1O l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2490 0 1 {name=l105 lab=hold1}
C {lab_pin.sym} 1020 2520 0 0 {name=l106 lab=hold1_b}
C {lab_pin.sym} 1060 2550 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 2520 0 1 {name=l108 lab=vss}
T {as MNL1I} 980 2570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2520 0 0 {name=MPH1O l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2490 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1440 2520 0 0 {name=l110 lab=hold1_b}
C {lab_pin.sym} 1480 2550 0 1 {name=l111 lab=hold1}
C {lab_pin.sym} 1480 2520 0 1 {name=l112 lab=vdd}
T {as MNL1I} 1400 2570 0 0 0.18 0.18 {}
T {Phase 2 latch, enable2 = NOR(clk, hold1)
----------------------------------------} -160 2780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2870 0 0 {name=MNAG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2840 0 1 {name=l113 lab=enable2}
C {lab_pin.sym} 180 2870 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 220 2900 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 220 2870 0 1 {name=l116 lab=vss}
T {as MNAG1} 140 2920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2870 0 0 {name=MNBG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2840 0 1 {name=l117 lab=enable2}
C {lab_pin.sym} 600 2870 0 0 {name=l118 lab=hold1}
C {lab_pin.sym} 640 2900 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 640 2870 0 1 {name=l120 lab=vss}
T {as MNAG1} 560 2920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2870 0 0 {name=MPAG2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2840 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1020 2870 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 1060 2900 0 1 {name=l123 lab=pull_up2}
C {lab_pin.sym} 1060 2870 0 1 {name=l124 lab=vdd}
T {as MPAG1} 980 2920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2870 0 0 {name=MPBG2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2840 0 1 {name=l125 lab=pull_up2}
C {lab_pin.sym} 1440 2870 0 0 {name=l126 lab=hold1}
C {lab_pin.sym} 1480 2900 0 1 {name=l127 lab=enable2}
C {lab_pin.sym} 1480 2870 0 1 {name=l128 lab=vdd}
T {as MPAG1} 1400 2920 0 0 0.18 0.18 {}
T {Phase 2 early drivers
----------------------------------------} -160 3130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3220 0 0 {name=MNE2DB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3190 0 1 {name=l129 lab=p2eb}
C {lab_pin.sym} 180 3220 0 0 {name=l130 lab=enable2}
C {lab_pin.sym} 220 3250 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 220 3220 0 1 {name=l132 lab=vss}
T {as MNE1DB} 140 3270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3220 0 0 {name=MPE2DB l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3190 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 600 3220 0 0 {name=l134 lab=enable2}
C {lab_pin.sym} 640 3250 0 1 {name=l135 lab=p2eb}
C {lab_pin.sym} 640 3220 0 1 {name=l136 lab=vdd}
T {as MPE1DB} 560 3270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3220 0 0 {name=MNE2D l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3190 0 1 {name=l137 lab=p2e}
C {lab_pin.sym} 1020 3220 0 0 {name=l138 lab=p2eb}
C {lab_pin.sym} 1060 3250 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1060 3220 0 1 {name=l140 lab=vss}
T {as MNE1DB} 980 3270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3220 0 0 {name=MPE2D l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3190 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1440 3220 0 0 {name=l142 lab=p2eb}
C {lab_pin.sym} 1480 3250 0 1 {name=l143 lab=p2e}
C {lab_pin.sym} 1480 3220 0 1 {name=l144 lab=vdd}
T {as MPE1DB} 1400 3270 0 0 0.18 0.18 {}
T {Phase 2 lead delay and late drivers
----------------------------------------} -160 3480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3570 0 0 {name=MNL2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3540 0 1 {name=l145 lab=lead2}
C {lab_pin.sym} 180 3570 0 0 {name=l146 lab=p2eb}
C {lab_pin.sym} 220 3600 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 220 3570 0 1 {name=l148 lab=vss}
T {as MNL1} 140 3620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3570 0 0 {name=MPL2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3540 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 600 3570 0 0 {name=l150 lab=p2eb}
C {lab_pin.sym} 640 3600 0 1 {name=l151 lab=lead2}
C {lab_pin.sym} 640 3570 0 1 {name=l152 lab=vdd}
T {as MNL1} 560 3620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3570 0 0 {name=MNL2S l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3540 0 1 {name=l153 lab=lead2_b}
C {lab_pin.sym} 1020 3570 0 0 {name=l154 lab=lead2}
C {lab_pin.sym} 1060 3600 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1060 3570 0 1 {name=l156 lab=vss}
T {as MNL1S} 980 3620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3570 0 0 {name=MPL2S l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3540 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1440 3570 0 0 {name=l158 lab=lead2}
C {lab_pin.sym} 1480 3600 0 1 {name=l159 lab=lead2_b}
C {lab_pin.sym} 1480 3570 0 1 {name=l160 lab=vdd}
T {as MNL1S} 1400 3620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3830 0 0 {name=MNL2I l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3800 0 1 {name=l161 lab=late2}
C {lab_pin.sym} 180 3830 0 0 {name=l162 lab=lead2_b}
C {lab_pin.sym} 220 3860 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 220 3830 0 1 {name=l164 lab=vss}
T {as MNL1I} 140 3880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3830 0 0 {name=MPL2I l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3800 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 600 3830 0 0 {name=l166 lab=lead2_b}
C {lab_pin.sym} 640 3860 0 1 {name=l167 lab=late2}
C {lab_pin.sym} 640 3830 0 1 {name=l168 lab=vdd}
T {as MNL1I} 560 3880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3830 0 0 {name=MNL2DB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3800 0 1 {name=l169 lab=p2b}
C {lab_pin.sym} 1020 3830 0 0 {name=l170 lab=late2}
C {lab_pin.sym} 1060 3860 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1060 3830 0 1 {name=l172 lab=vss}
T {as MNE1DB} 980 3880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3830 0 0 {name=MPL2DB l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3800 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1440 3830 0 0 {name=l174 lab=late2}
C {lab_pin.sym} 1480 3860 0 1 {name=l175 lab=p2b}
C {lab_pin.sym} 1480 3830 0 1 {name=l176 lab=vdd}
T {as MPE1DB} 1400 3880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4090 0 0 {name=MNL2D l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4060 0 1 {name=l177 lab=p2}
C {lab_pin.sym} 180 4090 0 0 {name=l178 lab=p2b}
C {lab_pin.sym} 220 4120 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 220 4090 0 1 {name=l180 lab=vss}
T {as MNE1DB} 140 4140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4090 0 0 {name=MPL2D l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4060 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 600 4090 0 0 {name=l182 lab=p2b}
C {lab_pin.sym} 640 4120 0 1 {name=l183 lab=p2}
C {lab_pin.sym} 640 4090 0 1 {name=l184 lab=vdd}
T {as MPE1DB} 560 4140 0 0 0.18 0.18 {}
T {Phase 2 hold delay
----------------------------------------} -160 4350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4440 0 0 {name=MNH2 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4410 0 1 {name=l185 lab=hold2_d}
C {lab_pin.sym} 180 4440 0 0 {name=l186 lab=p2}
C {lab_pin.sym} 220 4470 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 220 4440 0 1 {name=l188 lab=vss}
T {as MNH1} 140 4490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4440 0 0 {name=MPH2 l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4410 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 600 4440 0 0 {name=l190 lab=p2}
C {lab_pin.sym} 640 4470 0 1 {name=l191 lab=hold2_d}
C {lab_pin.sym} 640 4440 0 1 {name=l192 lab=vdd}
T {as MNH1} 560 4490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4440 0 0 {name=MNH2S l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4410 0 1 {name=l193 lab=hold2_s}
C {lab_pin.sym} 1020 4440 0 0 {name=l194 lab=hold2_d}
C {lab_pin.sym} 1060 4470 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1060 4440 0 1 {name=l196 lab=vss}
T {as MNH1S} 980 4490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 4440 0 0 {name=MPH2S l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 4410 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1440 4440 0 0 {name=l198 lab=hold2_d}
C {lab_pin.sym} 1480 4470 0 1 {name=l199 lab=hold2_s}
C {lab_pin.sym} 1480 4440 0 1 {name=l200 lab=vdd}
T {as MNH1S} 1400 4490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4700 0 0 {name=MNH2I l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4670 0 1 {name=l201 lab=hold2_b}
C {lab_pin.sym} 180 4700 0 0 {name=l202 lab=hold2_s}
C {lab_pin.sym} 220 4730 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 220 4700 0 1 {name=l204 lab=vss}
T {as MNL1I} 140 4750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4700 0 0 {name=MPH2I l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4670 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 600 4700 0 0 {name=l206 lab=hold2_s}
C {lab_pin.sym} 640 4730 0 1 {name=l207 lab=hold2_b}
C {lab_pin.sym} 640 4700 0 1 {name=l208 lab=vdd}
T {as MNL1I} 560 4750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4700 0 0 {name=MNH2O l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4670 0 1 {name=l209 lab=hold2}
C {lab_pin.sym} 1020 4700 0 0 {name=l210 lab=hold2_b}
C {lab_pin.sym} 1060 4730 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1060 4700 0 1 {name=l212 lab=vss}
T {as MNL1I} 980 4750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 4700 0 0 {name=MPH2O l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 4670 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1440 4700 0 0 {name=l214 lab=hold2_b}
C {lab_pin.sym} 1480 4730 0 1 {name=l215 lab=hold2}
C {lab_pin.sym} 1480 4700 0 1 {name=l216 lab=vdd}
T {as MNL1I} 1400 4750 0 0 0.18 0.18 {}
T {Reset buffers
----------------------------------------} -160 4960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 5050 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 5020 0 1 {name=l217 lab=reset}
C {lab_pin.sym} 180 5050 0 0 {name=l218 lab=rst_n}
C {lab_pin.sym} 220 5080 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 220 5050 0 1 {name=l220 lab=vss}
T {drives MNR2 and the rstb driver} 140 5100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 5050 0 0 {name=MPR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 5020 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 600 5050 0 0 {name=l222 lab=rst_n}
C {lab_pin.sym} 640 5080 0 1 {name=l223 lab=reset}
C {lab_pin.sym} 640 5050 0 1 {name=l224 lab=vdd}
T {twice the NMOS for a centred threshold} 560 5100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5050 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 5020 0 1 {name=l225 lab=reset_b}
C {lab_pin.sym} 1020 5050 0 0 {name=l226 lab=reset}
C {lab_pin.sym} 1060 5080 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1060 5050 0 1 {name=l228 lab=vss}
T {twice MNR1, drives the rst driver} 980 5100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 5050 0 0 {name=MPR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 5020 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1440 5050 0 0 {name=l230 lab=reset}
C {lab_pin.sym} 1480 5080 0 1 {name=l231 lab=reset_b}
C {lab_pin.sym} 1480 5050 0 1 {name=l232 lab=vdd}
T {as MPR1} 1400 5100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 5310 0 0 {name=MNR3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 5280 0 1 {name=l233 lab=rst}
C {lab_pin.sym} 180 5310 0 0 {name=l234 lab=reset_b}
C {lab_pin.sym} 220 5340 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 220 5310 0 1 {name=l236 lab=vss}
T {as MNE1DB} 140 5360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 5310 0 0 {name=MPR3 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 5280 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 600 5310 0 0 {name=l238 lab=reset_b}
C {lab_pin.sym} 640 5340 0 1 {name=l239 lab=rst}
C {lab_pin.sym} 640 5310 0 1 {name=l240 lab=vdd}
T {as MPE1DB} 560 5360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5310 0 0 {name=MNR4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 5280 0 1 {name=l241 lab=rstb}
C {lab_pin.sym} 1020 5310 0 0 {name=l242 lab=reset}
C {lab_pin.sym} 1060 5340 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1060 5310 0 1 {name=l244 lab=vss}
T {as MNE1DB} 980 5360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 5310 0 0 {name=MPR4 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 5280 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1440 5310 0 0 {name=l246 lab=reset}
C {lab_pin.sym} 1480 5340 0 1 {name=l247 lab=rstb}
C {lab_pin.sym} 1480 5310 0 1 {name=l248 lab=vdd}
T {as MPE1DB} 1400 5360 0 0 0.18 0.18 {}
