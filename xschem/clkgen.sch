v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
clkgen.sch  --  two-phase non-overlapping clock with early phases
============================================================} -200 -570 0 0 0.3 0.3 {}
C {iopin.sym} -160 -450 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -420 0 0 {name=p2 lab=vsw}
C {iopin.sym} -160 -390 0 0 {name=p3 lab=vss}
C {ipin.sym} -160 -360 0 0 {name=p4 lab=clk}
C {ipin.sym} -160 -330 0 0 {name=p5 lab=rst_n}
C {opin.sym} -160 -300 0 0 {name=p6 lab=p1}
C {opin.sym} -160 -270 0 0 {name=p7 lab=p1b}
C {opin.sym} -160 -240 0 0 {name=p8 lab=p2}
C {opin.sym} -160 -210 0 0 {name=p9 lab=p2b}
C {opin.sym} -160 -180 0 0 {name=p10 lab=p1e}
C {opin.sym} -160 -150 0 0 {name=p11 lab=p1eb}
C {opin.sym} -160 -120 0 0 {name=p12 lab=p2e}
C {opin.sym} -160 -90 0 0 {name=p13 lab=p2eb}
C {opin.sym} -160 -60 0 0 {name=p14 lab=p1d}
C {opin.sym} -160 -30 0 0 {name=p15 lab=p2d}
C {opin.sym} -160 0 0 0 {name=p16 lab=rst}
C {opin.sym} -160 30 0 0 {name=p17 lab=rstb}
C {opin.sym} -160 60 0 0 {name=p18 lab=rsts}
C {opin.sym} -160 90 0 0 {name=p19 lab=rstsb}
T {The lead and hold delays are current-starved inverters loaded by MIM
capacitors, each squared by a minimum inverter. Only the edge that turns a
phase off is starved, so a late phase turns on with its early phase. The
long devices have their gates on the rails and the switching devices are
minimum size, so no delay node is pushed past a rail through a gate-drain
capacitance. The late phase waits for the early line, and each hold starts
from its late line p1 or p2, whose complement follows one driver later; the
hold delay covers that driver's edge at the 200 fF the lines are sized for.} -160 160 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=MNE1DB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l25 lab=p1eb}
C {lab_pin.sym} 180 1040 0 0 {name=l26 lab=enable1}
C {lab_pin.sym} 220 1070 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 1040 0 1 {name=l28 lab=vss}
T {drives 200 fF in 1.8 ns at ss_cold, within the 2 ns edge budget} 140 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1040 0 0 {name=MPE1DB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 600 1040 0 0 {name=l30 lab=enable1}
C {lab_pin.sym} 640 1070 0 1 {name=l31 lab=p1eb}
C {lab_pin.sym} 640 1040 0 1 {name=l32 lab=vdd}
T {2.5 times the NMOS for equal edges} 560 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=MNE1D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l33 lab=p1e}
C {lab_pin.sym} 1020 1040 0 0 {name=l34 lab=p1eb}
C {lab_pin.sym} 1060 1070 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1060 1040 0 1 {name=l36 lab=vss}
T {as MNE1DB} 980 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1040 0 0 {name=MPE1D l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1010 0 1 {name=l37 lab=vsw}
C {lab_pin.sym} 1440 1040 0 0 {name=l38 lab=p1eb}
C {lab_pin.sym} 1480 1070 0 1 {name=l39 lab=p1e}
C {lab_pin.sym} 1480 1040 0 1 {name=l40 lab=vsw}
T {as MPE1DB} 1400 1090 0 0 0.18 0.18 {}
T {Phase 1 lead delay
----------------------------------------} -160 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1390 0 0 {name=MNL1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1360 0 1 {name=l41 lab=lead1}
C {lab_pin.sym} 180 1390 0 0 {name=l42 lab=p1eb}
C {lab_pin.sym} 220 1420 0 1 {name=l43 lab=lead1_n}
C {lab_pin.sym} 220 1390 0 1 {name=l44 lab=vss}
T {minimum, so its gate-drain charge is 1 % of the load} 140 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1390 0 0 {name=MNL1R l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1360 0 1 {name=l45 lab=lead1_n}
C {lab_pin.sym} 600 1390 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 640 1420 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 640 1390 0 1 {name=l48 lab=vss}
T {gate on vdd; its current sets the 5 ns lead at ff_hot} 560 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1390 0 0 {name=MPL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1360 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1020 1390 0 0 {name=l50 lab=p1eb}
C {lab_pin.sym} 1060 1420 0 1 {name=l51 lab=lead1}
C {lab_pin.sym} 1060 1390 0 1 {name=l52 lab=vdd}
T {not starved: the late phase turns on with the early one} 980 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 1390 0 0 {name=CL1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 1360 0 1 {name=l53 lab=lead1}
C {lab_pin.sym} 1460 1420 0 1 {name=l54 lab=vss}
T {4 x 4 um, about 25 fF of load} 1400 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1650 0 0 {name=MNL1I l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1620 0 1 {name=l55 lab=late1_b}
C {lab_pin.sym} 180 1650 0 0 {name=l56 lab=lead1}
C {lab_pin.sym} 220 1680 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 220 1650 0 1 {name=l58 lab=vss}
T {squares the slow delay edge} 140 1700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1650 0 0 {name=MPL1I l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1620 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 600 1650 0 0 {name=l60 lab=lead1}
C {lab_pin.sym} 640 1680 0 1 {name=l61 lab=late1_b}
C {lab_pin.sym} 640 1650 0 1 {name=l62 lab=vdd}
T {as MNL1I} 560 1700 0 0 0.18 0.18 {}
T {Phase 1 late drivers
----------------------------------------} -160 1910 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MNL1D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l63 lab=p1}
C {lab_pin.sym} 180 2000 0 0 {name=l64 lab=late1_b}
C {lab_pin.sym} 220 2030 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 220 2000 0 1 {name=l66 lab=vss}
T {as MNE1DB} 140 2050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2000 0 0 {name=MPL1D l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1970 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 600 2000 0 0 {name=l68 lab=late1_b}
C {lab_pin.sym} 640 2030 0 1 {name=l69 lab=p1}
C {lab_pin.sym} 640 2000 0 1 {name=l70 lab=vdd}
T {as MPE1DB} 560 2050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=MNL1DB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l71 lab=p1b}
C {lab_pin.sym} 1020 2000 0 0 {name=l72 lab=p1}
C {lab_pin.sym} 1060 2030 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1060 2000 0 1 {name=l74 lab=vss}
T {as MNE1DB} 980 2050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2000 0 0 {name=MPL1DB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1970 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1440 2000 0 0 {name=l76 lab=p1}
C {lab_pin.sym} 1480 2030 0 1 {name=l77 lab=p1b}
C {lab_pin.sym} 1480 2000 0 1 {name=l78 lab=vdd}
T {as MPE1DB} 1400 2050 0 0 0.18 0.18 {}
T {Phase 1 hold delay
----------------------------------------} -160 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2350 0 0 {name=MPH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2320 0 1 {name=l79 lab=hold1_p}
C {lab_pin.sym} 180 2350 0 0 {name=l80 lab=p1}
C {lab_pin.sym} 220 2380 0 1 {name=l81 lab=hold1_d}
C {lab_pin.sym} 220 2350 0 1 {name=l82 lab=vdd}
T {minimum switch of the starved pull-up} 140 2400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2350 0 0 {name=MPH1R l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2320 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 600 2350 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 640 2380 0 1 {name=l85 lab=hold1_p}
C {lab_pin.sym} 640 2350 0 1 {name=l86 lab=vdd}
T {gate on vss; its current sets the 10 ns gap at ff_hot} 560 2400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2350 0 0 {name=MNH1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2320 0 1 {name=l87 lab=hold1_d}
C {lab_pin.sym} 1020 2350 0 0 {name=l88 lab=p1}
C {lab_pin.sym} 1060 2380 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1060 2350 0 1 {name=l90 lab=vss}
T {not starved: the hold is taken at once} 980 2400 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 2350 0 0 {name=CH1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 2320 0 1 {name=l91 lab=hold1_d}
C {lab_pin.sym} 1460 2380 0 1 {name=l92 lab=vss}
T {as CL1} 1400 2400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2610 0 0 {name=MNH1I l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2580 0 1 {name=l93 lab=hold1}
C {lab_pin.sym} 180 2610 0 0 {name=l94 lab=hold1_d}
C {lab_pin.sym} 220 2640 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 220 2610 0 1 {name=l96 lab=vss}
T {as MNL1I} 140 2660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2610 0 0 {name=MPH1I l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2580 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 600 2610 0 0 {name=l98 lab=hold1_d}
C {lab_pin.sym} 640 2640 0 1 {name=l99 lab=hold1}
C {lab_pin.sym} 640 2610 0 1 {name=l100 lab=vdd}
T {as MNL1I} 560 2660 0 0 0.18 0.18 {}
T {Phase 2 latch, enable2 = NOR(clk, hold1)
----------------------------------------} -160 2870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2960 0 0 {name=MNAG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2930 0 1 {name=l101 lab=enable2}
C {lab_pin.sym} 180 2960 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 220 2990 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 220 2960 0 1 {name=l104 lab=vss}
T {as MNAG1} 140 3010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2960 0 0 {name=MNBG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2930 0 1 {name=l105 lab=enable2}
C {lab_pin.sym} 600 2960 0 0 {name=l106 lab=hold1}
C {lab_pin.sym} 640 2990 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 640 2960 0 1 {name=l108 lab=vss}
T {as MNAG1} 560 3010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2960 0 0 {name=MPAG2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2930 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1020 2960 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 1060 2990 0 1 {name=l111 lab=pull_up2}
C {lab_pin.sym} 1060 2960 0 1 {name=l112 lab=vdd}
T {as MPAG1} 980 3010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2960 0 0 {name=MPBG2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2930 0 1 {name=l113 lab=pull_up2}
C {lab_pin.sym} 1440 2960 0 0 {name=l114 lab=hold1}
C {lab_pin.sym} 1480 2990 0 1 {name=l115 lab=enable2}
C {lab_pin.sym} 1480 2960 0 1 {name=l116 lab=vdd}
T {as MPAG1} 1400 3010 0 0 0.18 0.18 {}
T {Phase 2 early drivers
----------------------------------------} -160 3220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3310 0 0 {name=MNE2DB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3280 0 1 {name=l117 lab=p2eb}
C {lab_pin.sym} 180 3310 0 0 {name=l118 lab=enable2}
C {lab_pin.sym} 220 3340 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 220 3310 0 1 {name=l120 lab=vss}
T {as MNE1DB} 140 3360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3310 0 0 {name=MPE2DB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3280 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 600 3310 0 0 {name=l122 lab=enable2}
C {lab_pin.sym} 640 3340 0 1 {name=l123 lab=p2eb}
C {lab_pin.sym} 640 3310 0 1 {name=l124 lab=vdd}
T {as MPE1DB} 560 3360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3310 0 0 {name=MNE2D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3280 0 1 {name=l125 lab=p2e}
C {lab_pin.sym} 1020 3310 0 0 {name=l126 lab=p2eb}
C {lab_pin.sym} 1060 3340 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1060 3310 0 1 {name=l128 lab=vss}
T {as MNE1DB} 980 3360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3310 0 0 {name=MPE2D l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3280 0 1 {name=l129 lab=vsw}
C {lab_pin.sym} 1440 3310 0 0 {name=l130 lab=p2eb}
C {lab_pin.sym} 1480 3340 0 1 {name=l131 lab=p2e}
C {lab_pin.sym} 1480 3310 0 1 {name=l132 lab=vsw}
T {as MPE1DB} 1400 3360 0 0 0.18 0.18 {}
T {Phase 2 lead delay
----------------------------------------} -160 3570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3660 0 0 {name=MNL2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3630 0 1 {name=l133 lab=lead2}
C {lab_pin.sym} 180 3660 0 0 {name=l134 lab=p2eb}
C {lab_pin.sym} 220 3690 0 1 {name=l135 lab=lead2_n}
C {lab_pin.sym} 220 3660 0 1 {name=l136 lab=vss}
T {as MNL1} 140 3710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3660 0 0 {name=MNL2R l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3630 0 1 {name=l137 lab=lead2_n}
C {lab_pin.sym} 600 3660 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 640 3690 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 640 3660 0 1 {name=l140 lab=vss}
T {as MNL1R} 560 3710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3660 0 0 {name=MPL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3630 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1020 3660 0 0 {name=l142 lab=p2eb}
C {lab_pin.sym} 1060 3690 0 1 {name=l143 lab=lead2}
C {lab_pin.sym} 1060 3660 0 1 {name=l144 lab=vdd}
T {as MPL1} 980 3710 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 3660 0 0 {name=CL2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 3630 0 1 {name=l145 lab=lead2}
C {lab_pin.sym} 1460 3690 0 1 {name=l146 lab=vss}
T {as CL1} 1400 3710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3920 0 0 {name=MNL2I l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3890 0 1 {name=l147 lab=late2_b}
C {lab_pin.sym} 180 3920 0 0 {name=l148 lab=lead2}
C {lab_pin.sym} 220 3950 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 220 3920 0 1 {name=l150 lab=vss}
T {as MNL1I} 140 3970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3920 0 0 {name=MPL2I l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3890 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 600 3920 0 0 {name=l152 lab=lead2}
C {lab_pin.sym} 640 3950 0 1 {name=l153 lab=late2_b}
C {lab_pin.sym} 640 3920 0 1 {name=l154 lab=vdd}
T {as MNL1I} 560 3970 0 0 0.18 0.18 {}
T {Phase 2 late drivers
----------------------------------------} -160 4180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4270 0 0 {name=MNL2D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4240 0 1 {name=l155 lab=p2}
C {lab_pin.sym} 180 4270 0 0 {name=l156 lab=late2_b}
C {lab_pin.sym} 220 4300 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 220 4270 0 1 {name=l158 lab=vss}
T {as MNE1DB} 140 4320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4270 0 0 {name=MPL2D l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4240 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 600 4270 0 0 {name=l160 lab=late2_b}
C {lab_pin.sym} 640 4300 0 1 {name=l161 lab=p2}
C {lab_pin.sym} 640 4270 0 1 {name=l162 lab=vdd}
T {as MPE1DB} 560 4320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4270 0 0 {name=MNL2DB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4240 0 1 {name=l163 lab=p2b}
C {lab_pin.sym} 1020 4270 0 0 {name=l164 lab=p2}
C {lab_pin.sym} 1060 4300 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1060 4270 0 1 {name=l166 lab=vss}
T {as MNE1DB} 980 4320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 4270 0 0 {name=MPL2DB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 4240 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1440 4270 0 0 {name=l168 lab=p2}
C {lab_pin.sym} 1480 4300 0 1 {name=l169 lab=p2b}
C {lab_pin.sym} 1480 4270 0 1 {name=l170 lab=vdd}
T {as MPE1DB} 1400 4320 0 0 0.18 0.18 {}
T {Phase 2 hold delay
----------------------------------------} -160 4530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4620 0 0 {name=MPH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4590 0 1 {name=l171 lab=hold2_p}
C {lab_pin.sym} 180 4620 0 0 {name=l172 lab=p2}
C {lab_pin.sym} 220 4650 0 1 {name=l173 lab=hold2_d}
C {lab_pin.sym} 220 4620 0 1 {name=l174 lab=vdd}
T {as MPH1} 140 4670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4620 0 0 {name=MPH2R l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4590 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 600 4620 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 640 4650 0 1 {name=l177 lab=hold2_p}
C {lab_pin.sym} 640 4620 0 1 {name=l178 lab=vdd}
T {as MPH1R} 560 4670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4620 0 0 {name=MNH2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4590 0 1 {name=l179 lab=hold2_d}
C {lab_pin.sym} 1020 4620 0 0 {name=l180 lab=p2}
C {lab_pin.sym} 1060 4650 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1060 4620 0 1 {name=l182 lab=vss}
T {as MNH1} 980 4670 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 4620 0 0 {name=CH2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 4590 0 1 {name=l183 lab=hold2_d}
C {lab_pin.sym} 1460 4650 0 1 {name=l184 lab=vss}
T {as CL1} 1400 4670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4880 0 0 {name=MNH2I l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4850 0 1 {name=l185 lab=hold2}
C {lab_pin.sym} 180 4880 0 0 {name=l186 lab=hold2_d}
C {lab_pin.sym} 220 4910 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 220 4880 0 1 {name=l188 lab=vss}
T {as MNL1I} 140 4930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4880 0 0 {name=MPH2I l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4850 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 600 4880 0 0 {name=l190 lab=hold2_d}
C {lab_pin.sym} 640 4910 0 1 {name=l191 lab=hold2}
C {lab_pin.sym} 640 4880 0 1 {name=l192 lab=vdd}
T {as MNL1I} 560 4930 0 0 0.18 0.18 {}
T {Reset buffers
----------------------------------------} -160 5140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 5230 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 5200 0 1 {name=l193 lab=reset}
C {lab_pin.sym} 180 5230 0 0 {name=l194 lab=rst_n}
C {lab_pin.sym} 220 5260 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 220 5230 0 1 {name=l196 lab=vss}
T {drives MNR2 and the rstb driver} 140 5280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 5230 0 0 {name=MPR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 5200 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 600 5230 0 0 {name=l198 lab=rst_n}
C {lab_pin.sym} 640 5260 0 1 {name=l199 lab=reset}
C {lab_pin.sym} 640 5230 0 1 {name=l200 lab=vdd}
T {twice the NMOS for a centred threshold} 560 5280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5230 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 5200 0 1 {name=l201 lab=reset_b}
C {lab_pin.sym} 1020 5230 0 0 {name=l202 lab=reset}
C {lab_pin.sym} 1060 5260 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1060 5230 0 1 {name=l204 lab=vss}
T {twice MNR1, drives the rst driver} 980 5280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 5230 0 0 {name=MPR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 5200 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1440 5230 0 0 {name=l206 lab=reset}
C {lab_pin.sym} 1480 5260 0 1 {name=l207 lab=reset_b}
C {lab_pin.sym} 1480 5230 0 1 {name=l208 lab=vdd}
T {as MPR1} 1400 5280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 5490 0 0 {name=MNR3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 5460 0 1 {name=l209 lab=rst}
C {lab_pin.sym} 180 5490 0 0 {name=l210 lab=reset_b}
C {lab_pin.sym} 220 5520 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 220 5490 0 1 {name=l212 lab=vss}
T {drives 150 fF in under 2 ns at ss_cold} 140 5540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 5490 0 0 {name=MPR3 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 5460 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 600 5490 0 0 {name=l214 lab=reset_b}
C {lab_pin.sym} 640 5520 0 1 {name=l215 lab=rst}
C {lab_pin.sym} 640 5490 0 1 {name=l216 lab=vdd}
T {2.5 times the NMOS for equal edges} 560 5540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5490 0 0 {name=MNR4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 5460 0 1 {name=l217 lab=rstb}
C {lab_pin.sym} 1020 5490 0 0 {name=l218 lab=reset}
C {lab_pin.sym} 1060 5520 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1060 5490 0 1 {name=l220 lab=vss}
T {as MNR3} 980 5540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 5490 0 0 {name=MPR4 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 5460 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1440 5490 0 0 {name=l222 lab=reset}
C {lab_pin.sym} 1480 5520 0 1 {name=l223 lab=rstb}
C {lab_pin.sym} 1480 5490 0 1 {name=l224 lab=vdd}
T {as MPR3} 1400 5540 0 0 0.18 0.18 {}
T {Every line that reaches a swn gate (p1e, p2e, p1d, p2d, rsts, rstsb) swings
from vss to vsw, the quiet rail below vdd that bias makes. The gate
tunnelling current of those switches flows into the summing nodes. At vdd
it follows the supply ripple, and mismatch between the two halves of the
ladder makes it differential. The PMOS of each of these drivers has its
source and well on vsw and a gate that swings to vdd, so it shuts hard.} -160 5620 0 0 0.2 0.2 {}
T {Switch-rail drivers
----------------------------------------} -160 5800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 5890 0 0 {name=MND1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 5860 0 1 {name=l225 lab=p1d}
C {lab_pin.sym} 180 5890 0 0 {name=l226 lab=p1}
C {lab_pin.sym} 220 5920 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 220 5890 0 1 {name=l228 lab=vss}
T {dummies of the p1e switches, late as p1b} 140 5940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 5890 0 0 {name=MPD1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 5860 0 1 {name=l229 lab=vsw}
C {lab_pin.sym} 600 5890 0 0 {name=l230 lab=p1}
C {lab_pin.sym} 640 5920 0 1 {name=l231 lab=p1d}
C {lab_pin.sym} 640 5890 0 1 {name=l232 lab=vsw}
T {as MPE1D} 560 5940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5890 0 0 {name=MND2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 5860 0 1 {name=l233 lab=p2d}
C {lab_pin.sym} 1020 5890 0 0 {name=l234 lab=p2}
C {lab_pin.sym} 1060 5920 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1060 5890 0 1 {name=l236 lab=vss}
T {as MND1, for p2e} 980 5940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 5890 0 0 {name=MPD2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 5860 0 1 {name=l237 lab=vsw}
C {lab_pin.sym} 1440 5890 0 0 {name=l238 lab=p2}
C {lab_pin.sym} 1480 5920 0 1 {name=l239 lab=p2d}
C {lab_pin.sym} 1480 5890 0 1 {name=l240 lab=vsw}
T {as MPE1D} 1400 5940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 6150 0 0 {name=MNRS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 6120 0 1 {name=l241 lab=rsts}
C {lab_pin.sym} 180 6150 0 0 {name=l242 lab=reset_b}
C {lab_pin.sym} 220 6180 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 220 6150 0 1 {name=l244 lab=vss}
T {summing-node resets, with rst} 140 6200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 6150 0 0 {name=MPRS l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 6120 0 1 {name=l245 lab=vsw}
C {lab_pin.sym} 600 6150 0 0 {name=l246 lab=reset_b}
C {lab_pin.sym} 640 6180 0 1 {name=l247 lab=rsts}
C {lab_pin.sym} 640 6150 0 1 {name=l248 lab=vsw}
T {as MPE1D} 560 6200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 6150 0 0 {name=MNRSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 6120 0 1 {name=l249 lab=rstsb}
C {lab_pin.sym} 1020 6150 0 0 {name=l250 lab=reset}
C {lab_pin.sym} 1060 6180 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1060 6150 0 1 {name=l252 lab=vss}
T {their dummies, with rstb} 980 6200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 6150 0 0 {name=MPRSB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 6120 0 1 {name=l253 lab=vsw}
C {lab_pin.sym} 1440 6150 0 0 {name=l254 lab=reset}
C {lab_pin.sym} 1480 6180 0 1 {name=l255 lab=rstsb}
C {lab_pin.sym} 1480 6150 0 1 {name=l256 lab=vsw}
T {as MPE1D} 1400 6200 0 0 0.18 0.18 {}
