v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
comparator.sch  --  differential Schmitt trigger with reset
============================================================} -200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -160 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -160 -210 0 0 {name=p4 lab=inn}
C {ipin.sym} -160 -180 0 0 {name=p5 lab=vbn}
C {ipin.sym} -160 -150 0 0 {name=p6 lab=rst}
C {opin.sym} -160 -120 0 0 {name=p7 lab=tone}
T {Input pair and tail
----------------------------------------} -160 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l1 lab=left}
C {lab_pin.sym} 180 340 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 370 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 340 0 1 {name=l4 lab=vss}
T {8/2 keeps the pair in weak inversion at 0.5 uA} 140 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 340 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 310 0 1 {name=l5 lab=right}
C {lab_pin.sym} 600 340 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 640 370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 640 340 0 1 {name=l8 lab=vss}
T {matched to M1} 560 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 340 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 310 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1020 340 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1060 370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 340 0 1 {name=l12 lab=vss}
T {bias unit, 1 uA tail} 980 390 0 0 0.18 0.18 {}
T {Hysteresis load
----------------------------------------} -160 510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M3 l=3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l14 lab=left}
C {lab_pin.sym} 220 630 0 1 {name=l15 lab=left}
C {lab_pin.sym} 220 600 0 1 {name=l16 lab=vdd}
T {3/3 diode load, long for matching} 140 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=M4 l=3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 600 600 0 0 {name=l18 lab=right}
C {lab_pin.sym} 640 630 0 1 {name=l19 lab=right}
C {lab_pin.sym} 640 600 0 1 {name=l20 lab=vdd}
T {matched to M3} 560 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=M6 l=3u w=4.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l22 lab=right}
C {lab_pin.sym} 1060 630 0 1 {name=l23 lab=left}
C {lab_pin.sym} 1060 600 0 1 {name=l24 lab=vdd}
T {4.9/3 against the 3/3 diode sets about 22 mV of hysteresis} 980 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 600 0 0 {name=M7 l=3u w=4.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1440 600 0 0 {name=l26 lab=left}
C {lab_pin.sym} 1480 630 0 1 {name=l27 lab=right}
C {lab_pin.sym} 1480 600 0 1 {name=l28 lab=vdd}
T {matched to M6} 1400 650 0 0 0.18 0.18 {}
T {Gain stage
----------------------------------------} -160 770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 860 0 0 {name=M8 l=3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 180 860 0 0 {name=l30 lab=left}
C {lab_pin.sym} 220 890 0 1 {name=l31 lab=mirror}
C {lab_pin.sym} 220 860 0 1 {name=l32 lab=vdd}
T {copies the left diode current} 140 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 860 0 0 {name=M9 l=3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 600 860 0 0 {name=l34 lab=right}
C {lab_pin.sym} 640 890 0 1 {name=l35 lab=out}
C {lab_pin.sym} 640 860 0 1 {name=l36 lab=vdd}
T {copies the right diode current} 560 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 860 0 0 {name=M10 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l37 lab=mirror}
C {lab_pin.sym} 1020 860 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 1060 890 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1060 860 0 1 {name=l40 lab=vss}
T {bias unit size, mirror input} 980 910 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 860 0 0 {name=M11 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 830 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1440 860 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 1480 890 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1480 860 0 1 {name=l44 lab=vss}
T {matched to M10} 1400 910 0 0 0.18 0.18 {}
T {Reset
----------------------------------------} -160 1030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1120 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l45 lab=reset_b}
C {lab_pin.sym} 180 1120 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 220 1150 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 220 1120 0 1 {name=l48 lab=vss}
T {minimum, logic only} 140 1170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1120 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1090 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 600 1120 0 0 {name=l50 lab=rst}
C {lab_pin.sym} 640 1150 0 1 {name=l51 lab=reset_b}
C {lab_pin.sym} 640 1120 0 1 {name=l52 lab=vdd}
T {twice the NMOS for a centred threshold} 560 1170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1120 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 1120 0 0 {name=l54 lab=reset_b}
C {lab_pin.sym} 1060 1150 0 1 {name=l55 lab=left}
C {lab_pin.sym} 1060 1120 0 1 {name=l56 lab=vdd}
T {small, it only has to beat the 0.5 uA of M1} 980 1170 0 0 0.18 0.18 {}
T {Output
----------------------------------------} -160 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1380 0 0 {name=M15 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1350 0 1 {name=l57 lab=out_b}
C {lab_pin.sym} 180 1380 0 0 {name=l58 lab=out}
C {lab_pin.sym} 220 1410 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 220 1380 0 1 {name=l60 lab=vss}
T {long channel limits shoot-through while out slews} 140 1430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1380 0 0 {name=M16 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1350 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 600 1380 0 0 {name=l62 lab=out}
C {lab_pin.sym} 640 1410 0 1 {name=l63 lab=out_b}
C {lab_pin.sym} 640 1380 0 1 {name=l64 lab=vdd}
T {long channel limits shoot-through while out slews} 560 1430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1380 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 1 {name=l65 lab=out_buffered}
C {lab_pin.sym} 1020 1380 0 0 {name=l66 lab=out_b}
C {lab_pin.sym} 1060 1410 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1060 1380 0 1 {name=l68 lab=vss}
T {minimum, logic only} 980 1430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1380 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1350 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1440 1380 0 0 {name=l70 lab=out_b}
C {lab_pin.sym} 1480 1410 0 1 {name=l71 lab=out_buffered}
C {lab_pin.sym} 1480 1380 0 1 {name=l72 lab=vdd}
T {twice the NMOS for a centred threshold} 1400 1430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1380 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1350 0 1 {name=l73 lab=tone}
C {lab_pin.sym} 1860 1380 0 0 {name=l74 lab=out_buffered}
C {lab_pin.sym} 1900 1410 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1900 1380 0 1 {name=l76 lab=vss}
T {NOR, drives one gate input} 1820 1430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1640 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1610 0 1 {name=l77 lab=tone}
C {lab_pin.sym} 180 1640 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 220 1670 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 220 1640 0 1 {name=l80 lab=vss}
T {NOR, holds tone low in reset} 140 1690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1640 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1610 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 600 1640 0 0 {name=l82 lab=rst}
C {lab_pin.sym} 640 1670 0 1 {name=l83 lab=pull_up}
C {lab_pin.sym} 640 1640 0 1 {name=l84 lab=vdd}
T {series pair, twice the NMOS width} 560 1690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1640 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1610 0 1 {name=l85 lab=pull_up}
C {lab_pin.sym} 1020 1640 0 0 {name=l86 lab=out_buffered}
C {lab_pin.sym} 1060 1670 0 1 {name=l87 lab=tone}
C {lab_pin.sym} 1060 1640 0 1 {name=l88 lab=vdd}
T {series pair, twice the NMOS width} 980 1690 0 0 0.18 0.18 {}
