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
T {Clock input
----------------------------------------} -160 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=MNCKB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l1 lab=clock_b}
C {lab_pin.sym} 180 340 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 340 0 1 {name=l4 lab=vss}
T {minimum, logic only} 140 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 340 0 0 {name=MPCKB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 310 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 340 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 640 370 0 1 {name=l7 lab=clock_b}
C {lab_pin.sym} 640 340 0 1 {name=l8 lab=vdd}
T {twice the NMOS for a centred threshold} 560 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 340 0 0 {name=MNCK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 310 0 1 {name=l9 lab=clock}
C {lab_pin.sym} 1020 340 0 0 {name=l10 lab=clock_b}
C {lab_pin.sym} 1060 370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 340 0 1 {name=l12 lab=vss}
T {minimum, logic only} 980 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 340 0 0 {name=MPCK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 310 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1440 340 0 0 {name=l14 lab=clock_b}
C {lab_pin.sym} 1480 370 0 1 {name=l15 lab=clock}
C {lab_pin.sym} 1480 340 0 1 {name=l16 lab=vdd}
T {twice the NMOS for a centred threshold} 1400 390 0 0 0.18 0.18 {}
T {Phase 1 gating
----------------------------------------} -160 510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNAG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l17 lab=enable1}
C {lab_pin.sym} 180 600 0 0 {name=l18 lab=clock_b}
C {lab_pin.sym} 220 630 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l20 lab=vss}
T {logic only} 140 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 600 0 0 {name=MNBG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l21 lab=enable1}
C {lab_pin.sym} 600 600 0 0 {name=l22 lab=hold2}
C {lab_pin.sym} 640 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 600 0 1 {name=l24 lab=vss}
T {logic only} 560 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MPAG1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l26 lab=clock_b}
C {lab_pin.sym} 1060 630 0 1 {name=l27 lab=pull_up1}
C {lab_pin.sym} 1060 600 0 1 {name=l28 lab=vdd}
T {series pair, twice the NMOS width} 980 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 600 0 0 {name=MPBG1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 1 {name=l29 lab=pull_up1}
C {lab_pin.sym} 1440 600 0 0 {name=l30 lab=hold2}
C {lab_pin.sym} 1480 630 0 1 {name=l31 lab=enable1}
C {lab_pin.sym} 1480 600 0 1 {name=l32 lab=vdd}
T {series pair, twice the NMOS width} 1400 650 0 0 0.18 0.18 {}
T {Phase 2 gating
----------------------------------------} -160 770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=MNAG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l33 lab=enable2}
C {lab_pin.sym} 180 860 0 0 {name=l34 lab=clock}
C {lab_pin.sym} 220 890 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 860 0 1 {name=l36 lab=vss}
T {logic only} 140 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 860 0 0 {name=MNBG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 1 {name=l37 lab=enable2}
C {lab_pin.sym} 600 860 0 0 {name=l38 lab=hold1}
C {lab_pin.sym} 640 890 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 640 860 0 1 {name=l40 lab=vss}
T {logic only} 560 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 860 0 0 {name=MPAG2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 860 0 0 {name=l42 lab=clock}
C {lab_pin.sym} 1060 890 0 1 {name=l43 lab=pull_up2}
C {lab_pin.sym} 1060 860 0 1 {name=l44 lab=vdd}
T {series pair, twice the NMOS width} 980 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 860 0 0 {name=MPBG2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 830 0 1 {name=l45 lab=pull_up2}
C {lab_pin.sym} 1440 860 0 0 {name=l46 lab=hold1}
C {lab_pin.sym} 1480 890 0 1 {name=l47 lab=enable2}
C {lab_pin.sym} 1480 860 0 1 {name=l48 lab=vdd}
T {series pair, twice the NMOS width} 1400 910 0 0 0.18 0.18 {}
T {Phase 1 early outputs
----------------------------------------} -160 1030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1120 0 0 {name=MNE1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l49 lab=early1_b}
C {lab_pin.sym} 180 1120 0 0 {name=l50 lab=enable1}
C {lab_pin.sym} 220 1150 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 1120 0 1 {name=l52 lab=vss}
T {minimum, logic only} 140 1170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1120 0 0 {name=MPE1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1090 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 600 1120 0 0 {name=l54 lab=enable1}
C {lab_pin.sym} 640 1150 0 1 {name=l55 lab=early1_b}
C {lab_pin.sym} 640 1120 0 1 {name=l56 lab=vdd}
T {twice the NMOS for a centred threshold} 560 1170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1120 0 0 {name=MNE1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l57 lab=early1}
C {lab_pin.sym} 1020 1120 0 0 {name=l58 lab=early1_b}
C {lab_pin.sym} 1060 1150 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1060 1120 0 1 {name=l60 lab=vss}
T {minimum, logic only} 980 1170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1120 0 0 {name=MPE1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1090 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1440 1120 0 0 {name=l62 lab=early1_b}
C {lab_pin.sym} 1480 1150 0 1 {name=l63 lab=early1}
C {lab_pin.sym} 1480 1120 0 1 {name=l64 lab=vdd}
T {twice the NMOS for a centred threshold} 1400 1170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1120 0 0 {name=MNE1D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1090 0 1 {name=l65 lab=p1e}
C {lab_pin.sym} 1860 1120 0 0 {name=l66 lab=early1_b}
C {lab_pin.sym} 1900 1150 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1900 1120 0 1 {name=l68 lab=vss}
T {about 5 ns edges into 200 fF at ss_cold} 1820 1170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1380 0 0 {name=MPE1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1350 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 180 1380 0 0 {name=l70 lab=early1_b}
C {lab_pin.sym} 220 1410 0 1 {name=l71 lab=p1e}
C {lab_pin.sym} 220 1380 0 1 {name=l72 lab=vdd}
T {about 5 ns edges into 200 fF at ss_cold} 140 1430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1380 0 0 {name=MNE1DB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1350 0 1 {name=l73 lab=p1eb}
C {lab_pin.sym} 600 1380 0 0 {name=l74 lab=early1}
C {lab_pin.sym} 640 1410 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 640 1380 0 1 {name=l76 lab=vss}
T {about 5 ns edges into 200 fF at ss_cold} 560 1430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1380 0 0 {name=MPE1DB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1020 1380 0 0 {name=l78 lab=early1}
C {lab_pin.sym} 1060 1410 0 1 {name=l79 lab=p1eb}
C {lab_pin.sym} 1060 1380 0 1 {name=l80 lab=vdd}
T {about 5 ns edges into 200 fF at ss_cold} 980 1430 0 0 0.18 0.18 {}
T {Phase 1 late fall
----------------------------------------} -160 1550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1640 0 0 {name=MNL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1610 0 1 {name=l81 lab=lead1_b}
C {lab_pin.sym} 180 1640 0 0 {name=l82 lab=enable1}
C {lab_pin.sym} 220 1670 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 220 1640 0 1 {name=l84 lab=vss}
T {strong pull-down, so the main phase starts at once} 140 1690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1640 0 0 {name=MPL1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1610 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 600 1640 0 0 {name=l86 lab=enable1}
C {lab_pin.sym} 640 1670 0 1 {name=l87 lab=lead1_b}
C {lab_pin.sym} 640 1640 0 1 {name=l88 lab=vdd}
T {0.15/10 starves the pull-up for about 120 ns of lead at ff_hot} 560 1690 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1640 0 0 {name=CL1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1610 0 1 {name=l89 lab=lead1_b}
C {lab_pin.sym} 1040 1670 0 1 {name=l90 lab=vss}
T {10x10 um, about 150 fF of timing load} 980 1690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1640 0 0 {name=MNL1S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1610 0 1 {name=l91 lab=late1}
C {lab_pin.sym} 1440 1640 0 0 {name=l92 lab=lead1_b}
C {lab_pin.sym} 1480 1670 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1480 1640 0 1 {name=l94 lab=vss}
T {long channel limits shoot-through on the slow ramp} 1400 1690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1640 0 0 {name=MPL1S l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1610 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1860 1640 0 0 {name=l96 lab=lead1_b}
C {lab_pin.sym} 1900 1670 0 1 {name=l97 lab=late1}
C {lab_pin.sym} 1900 1640 0 1 {name=l98 lab=vdd}
T {long channel limits shoot-through on the slow ramp} 1820 1690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MNL1I l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l99 lab=late1_b}
C {lab_pin.sym} 180 1900 0 0 {name=l100 lab=late1}
C {lab_pin.sym} 220 1930 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 220 1900 0 1 {name=l102 lab=vss}
T {minimum, logic only} 140 1950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1900 0 0 {name=MPL1I l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1870 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 600 1900 0 0 {name=l104 lab=late1}
C {lab_pin.sym} 640 1930 0 1 {name=l105 lab=late1_b}
C {lab_pin.sym} 640 1900 0 1 {name=l106 lab=vdd}
T {twice the NMOS for a centred threshold} 560 1950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1900 0 0 {name=MNL1D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1870 0 1 {name=l107 lab=p1}
C {lab_pin.sym} 1020 1900 0 0 {name=l108 lab=late1_b}
C {lab_pin.sym} 1060 1930 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1060 1900 0 1 {name=l110 lab=vss}
T {about 5 ns edges into 200 fF at ss_cold} 980 1950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1900 0 0 {name=MPL1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1870 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1440 1900 0 0 {name=l112 lab=late1_b}
C {lab_pin.sym} 1480 1930 0 1 {name=l113 lab=p1}
C {lab_pin.sym} 1480 1900 0 1 {name=l114 lab=vdd}
T {about 5 ns edges into 200 fF at ss_cold} 1400 1950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1900 0 0 {name=MNL1DB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1870 0 1 {name=l115 lab=p1b}
C {lab_pin.sym} 1860 1900 0 0 {name=l116 lab=late1}
C {lab_pin.sym} 1900 1930 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1900 1900 0 1 {name=l118 lab=vss}
T {about 5 ns edges into 200 fF at ss_cold} 1820 1950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2160 0 0 {name=MPL1DB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2130 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 180 2160 0 0 {name=l120 lab=late1}
C {lab_pin.sym} 220 2190 0 1 {name=l121 lab=p1b}
C {lab_pin.sym} 220 2160 0 1 {name=l122 lab=vdd}
T {about 5 ns edges into 200 fF at ss_cold} 140 2210 0 0 0.18 0.18 {}
T {Phase 1 non-overlap hold
----------------------------------------} -160 2330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2420 0 0 {name=MNH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2390 0 1 {name=l123 lab=hold1_b}
C {lab_pin.sym} 180 2420 0 0 {name=l124 lab=p1}
C {lab_pin.sym} 220 2450 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 220 2420 0 1 {name=l126 lab=vss}
T {strong pull-down, so the hold starts at once} 140 2470 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2420 0 0 {name=MPH1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2390 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 600 2420 0 0 {name=l128 lab=p1}
C {lab_pin.sym} 640 2450 0 1 {name=l129 lab=hold1_b}
C {lab_pin.sym} 640 2420 0 1 {name=l130 lab=vdd}
T {0.15/20 starves the pull-up for about 250 ns of gap at ff_hot} 560 2470 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2420 0 0 {name=CH1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2390 0 1 {name=l131 lab=hold1_b}
C {lab_pin.sym} 1040 2450 0 1 {name=l132 lab=vss}
T {10x10 um, about 150 fF of timing load} 980 2470 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2420 0 0 {name=MNH1S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2390 0 1 {name=l133 lab=hold1}
C {lab_pin.sym} 1440 2420 0 0 {name=l134 lab=hold1_b}
C {lab_pin.sym} 1480 2450 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1480 2420 0 1 {name=l136 lab=vss}
T {long channel limits shoot-through on the slow ramp} 1400 2470 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2420 0 0 {name=MPH1S l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2390 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1860 2420 0 0 {name=l138 lab=hold1_b}
C {lab_pin.sym} 1900 2450 0 1 {name=l139 lab=hold1}
C {lab_pin.sym} 1900 2420 0 1 {name=l140 lab=vdd}
T {long channel limits shoot-through on the slow ramp} 1820 2470 0 0 0.18 0.18 {}
T {Phase 2 early outputs
----------------------------------------} -160 2850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2940 0 0 {name=MNE2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2910 0 1 {name=l141 lab=early2_b}
C {lab_pin.sym} 180 2940 0 0 {name=l142 lab=enable2}
C {lab_pin.sym} 220 2970 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 220 2940 0 1 {name=l144 lab=vss}
T {minimum, logic only} 140 2990 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2940 0 0 {name=MPE2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2910 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 600 2940 0 0 {name=l146 lab=enable2}
C {lab_pin.sym} 640 2970 0 1 {name=l147 lab=early2_b}
C {lab_pin.sym} 640 2940 0 1 {name=l148 lab=vdd}
T {twice the NMOS for a centred threshold} 560 2990 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2940 0 0 {name=MNE2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2910 0 1 {name=l149 lab=early2}
C {lab_pin.sym} 1020 2940 0 0 {name=l150 lab=early2_b}
C {lab_pin.sym} 1060 2970 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1060 2940 0 1 {name=l152 lab=vss}
T {minimum, logic only} 980 2990 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2940 0 0 {name=MPE2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2910 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1440 2940 0 0 {name=l154 lab=early2_b}
C {lab_pin.sym} 1480 2970 0 1 {name=l155 lab=early2}
C {lab_pin.sym} 1480 2940 0 1 {name=l156 lab=vdd}
T {twice the NMOS for a centred threshold} 1400 2990 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2940 0 0 {name=MNE2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2910 0 1 {name=l157 lab=p2e}
C {lab_pin.sym} 1860 2940 0 0 {name=l158 lab=early2_b}
C {lab_pin.sym} 1900 2970 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1900 2940 0 1 {name=l160 lab=vss}
T {about 5 ns edges into 200 fF at ss_cold} 1820 2990 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3200 0 0 {name=MPE2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 180 3200 0 0 {name=l162 lab=early2_b}
C {lab_pin.sym} 220 3230 0 1 {name=l163 lab=p2e}
C {lab_pin.sym} 220 3200 0 1 {name=l164 lab=vdd}
T {about 5 ns edges into 200 fF at ss_cold} 140 3250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3200 0 0 {name=MNE2DB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3170 0 1 {name=l165 lab=p2eb}
C {lab_pin.sym} 600 3200 0 0 {name=l166 lab=early2}
C {lab_pin.sym} 640 3230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 640 3200 0 1 {name=l168 lab=vss}
T {about 5 ns edges into 200 fF at ss_cold} 560 3250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3200 0 0 {name=MPE2DB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3170 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1020 3200 0 0 {name=l170 lab=early2}
C {lab_pin.sym} 1060 3230 0 1 {name=l171 lab=p2eb}
C {lab_pin.sym} 1060 3200 0 1 {name=l172 lab=vdd}
T {about 5 ns edges into 200 fF at ss_cold} 980 3250 0 0 0.18 0.18 {}
T {Phase 2 late fall
----------------------------------------} -160 3370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3460 0 0 {name=MNL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3430 0 1 {name=l173 lab=lead2_b}
C {lab_pin.sym} 180 3460 0 0 {name=l174 lab=enable2}
C {lab_pin.sym} 220 3490 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 220 3460 0 1 {name=l176 lab=vss}
T {strong pull-down, so the main phase starts at once} 140 3510 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3460 0 0 {name=MPL2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3430 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 600 3460 0 0 {name=l178 lab=enable2}
C {lab_pin.sym} 640 3490 0 1 {name=l179 lab=lead2_b}
C {lab_pin.sym} 640 3460 0 1 {name=l180 lab=vdd}
T {0.15/10 starves the pull-up for about 120 ns of lead at ff_hot} 560 3510 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3460 0 0 {name=CL2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3430 0 1 {name=l181 lab=lead2_b}
C {lab_pin.sym} 1040 3490 0 1 {name=l182 lab=vss}
T {10x10 um, about 150 fF of timing load} 980 3510 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3460 0 0 {name=MNL2S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3430 0 1 {name=l183 lab=late2}
C {lab_pin.sym} 1440 3460 0 0 {name=l184 lab=lead2_b}
C {lab_pin.sym} 1480 3490 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1480 3460 0 1 {name=l186 lab=vss}
T {long channel limits shoot-through on the slow ramp} 1400 3510 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 3460 0 0 {name=MPL2S l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 3430 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1860 3460 0 0 {name=l188 lab=lead2_b}
C {lab_pin.sym} 1900 3490 0 1 {name=l189 lab=late2}
C {lab_pin.sym} 1900 3460 0 1 {name=l190 lab=vdd}
T {long channel limits shoot-through on the slow ramp} 1820 3510 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3720 0 0 {name=MNL2I l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3690 0 1 {name=l191 lab=late2_b}
C {lab_pin.sym} 180 3720 0 0 {name=l192 lab=late2}
C {lab_pin.sym} 220 3750 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 220 3720 0 1 {name=l194 lab=vss}
T {minimum, logic only} 140 3770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3720 0 0 {name=MPL2I l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3690 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 600 3720 0 0 {name=l196 lab=late2}
C {lab_pin.sym} 640 3750 0 1 {name=l197 lab=late2_b}
C {lab_pin.sym} 640 3720 0 1 {name=l198 lab=vdd}
T {twice the NMOS for a centred threshold} 560 3770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3720 0 0 {name=MNL2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3690 0 1 {name=l199 lab=p2}
C {lab_pin.sym} 1020 3720 0 0 {name=l200 lab=late2_b}
C {lab_pin.sym} 1060 3750 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1060 3720 0 1 {name=l202 lab=vss}
T {about 5 ns edges into 200 fF at ss_cold} 980 3770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3720 0 0 {name=MPL2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3690 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1440 3720 0 0 {name=l204 lab=late2_b}
C {lab_pin.sym} 1480 3750 0 1 {name=l205 lab=p2}
C {lab_pin.sym} 1480 3720 0 1 {name=l206 lab=vdd}
T {about 5 ns edges into 200 fF at ss_cold} 1400 3770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3720 0 0 {name=MNL2DB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3690 0 1 {name=l207 lab=p2b}
C {lab_pin.sym} 1860 3720 0 0 {name=l208 lab=late2}
C {lab_pin.sym} 1900 3750 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1900 3720 0 1 {name=l210 lab=vss}
T {about 5 ns edges into 200 fF at ss_cold} 1820 3770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3980 0 0 {name=MPL2DB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3950 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 180 3980 0 0 {name=l212 lab=late2}
C {lab_pin.sym} 220 4010 0 1 {name=l213 lab=p2b}
C {lab_pin.sym} 220 3980 0 1 {name=l214 lab=vdd}
T {about 5 ns edges into 200 fF at ss_cold} 140 4030 0 0 0.18 0.18 {}
T {Phase 2 non-overlap hold
----------------------------------------} -160 4150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4240 0 0 {name=MNH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4210 0 1 {name=l215 lab=hold2_b}
C {lab_pin.sym} 180 4240 0 0 {name=l216 lab=p2}
C {lab_pin.sym} 220 4270 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 220 4240 0 1 {name=l218 lab=vss}
T {strong pull-down, so the hold starts at once} 140 4290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4240 0 0 {name=MPH2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4210 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 600 4240 0 0 {name=l220 lab=p2}
C {lab_pin.sym} 640 4270 0 1 {name=l221 lab=hold2_b}
C {lab_pin.sym} 640 4240 0 1 {name=l222 lab=vdd}
T {0.15/20 starves the pull-up for about 250 ns of gap at ff_hot} 560 4290 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 4240 0 0 {name=CH2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 4210 0 1 {name=l223 lab=hold2_b}
C {lab_pin.sym} 1040 4270 0 1 {name=l224 lab=vss}
T {10x10 um, about 150 fF of timing load} 980 4290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 4240 0 0 {name=MNH2S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 4210 0 1 {name=l225 lab=hold2}
C {lab_pin.sym} 1440 4240 0 0 {name=l226 lab=hold2_b}
C {lab_pin.sym} 1480 4270 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1480 4240 0 1 {name=l228 lab=vss}
T {long channel limits shoot-through on the slow ramp} 1400 4290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 4240 0 0 {name=MPH2S l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 4210 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1860 4240 0 0 {name=l230 lab=hold2_b}
C {lab_pin.sym} 1900 4270 0 1 {name=l231 lab=hold2}
C {lab_pin.sym} 1900 4240 0 1 {name=l232 lab=vdd}
T {long channel limits shoot-through on the slow ramp} 1820 4290 0 0 0.18 0.18 {}
T {Reset buffer
----------------------------------------} -160 4670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4760 0 0 {name=MNR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4730 0 1 {name=l233 lab=reset}
C {lab_pin.sym} 180 4760 0 0 {name=l234 lab=rst_n}
C {lab_pin.sym} 220 4790 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 220 4760 0 1 {name=l236 lab=vss}
T {minimum, logic only} 140 4810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4760 0 0 {name=MPR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4730 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 600 4760 0 0 {name=l238 lab=rst_n}
C {lab_pin.sym} 640 4790 0 1 {name=l239 lab=reset}
C {lab_pin.sym} 640 4760 0 1 {name=l240 lab=vdd}
T {twice the NMOS for a centred threshold} 560 4810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4760 0 0 {name=MNR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4730 0 1 {name=l241 lab=reset_b}
C {lab_pin.sym} 1020 4760 0 0 {name=l242 lab=reset}
C {lab_pin.sym} 1060 4790 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1060 4760 0 1 {name=l244 lab=vss}
T {minimum, logic only} 980 4810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 4760 0 0 {name=MPR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 4730 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1440 4760 0 0 {name=l246 lab=reset}
C {lab_pin.sym} 1480 4790 0 1 {name=l247 lab=reset_b}
C {lab_pin.sym} 1480 4760 0 1 {name=l248 lab=vdd}
T {twice the NMOS for a centred threshold} 1400 4810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 4760 0 0 {name=MNR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 4730 0 1 {name=l249 lab=rst}
C {lab_pin.sym} 1860 4760 0 0 {name=l250 lab=reset_b}
C {lab_pin.sym} 1900 4790 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1900 4760 0 1 {name=l252 lab=vss}
T {phase driver size, 150 fF load} 1820 4810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5020 0 0 {name=MPR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4990 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 180 5020 0 0 {name=l254 lab=reset_b}
C {lab_pin.sym} 220 5050 0 1 {name=l255 lab=rst}
C {lab_pin.sym} 220 5020 0 1 {name=l256 lab=vdd}
T {phase driver size, 150 fF load} 140 5070 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 5020 0 0 {name=MNR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 4990 0 1 {name=l257 lab=rstb}
C {lab_pin.sym} 600 5020 0 0 {name=l258 lab=reset}
C {lab_pin.sym} 640 5050 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 640 5020 0 1 {name=l260 lab=vss}
T {phase driver size, 150 fF load} 560 5070 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 5020 0 0 {name=MPR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4990 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1020 5020 0 0 {name=l262 lab=reset}
C {lab_pin.sym} 1060 5050 0 1 {name=l263 lab=rstb}
C {lab_pin.sym} 1060 5020 0 1 {name=l264 lab=vdd}
T {phase driver size, 150 fF load} 980 5070 0 0 0.18 0.18 {}
