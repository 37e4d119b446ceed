v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {=============================================
ota.sch  fully differential folded cascode, switched-capacitor CMFB
=============================================} -1200 -1300 0 0 0.4 0.4 {}
C {iopin.sym} -1100 -1100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1100 -1070 0 0 {name=p2 lab=vss}
C {ipin.sym} -1100 -1040 0 0 {name=p3 lab=inp}
C {ipin.sym} -1100 -1010 0 0 {name=p4 lab=inn}
C {opin.sym} -1100 -980 0 0 {name=p5 lab=outp}
C {opin.sym} -1100 -950 0 0 {name=p6 lab=outn}
C {ipin.sym} -1100 -920 0 0 {name=p7 lab=vbp}
C {ipin.sym} -1100 -890 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -1100 -860 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -1100 -830 0 0 {name=p10 lab=vbn}
C {ipin.sym} -1100 -800 0 0 {name=p11 lab=vcmo}
C {ipin.sym} -1100 -770 0 0 {name=p12 lab=p1}
C {ipin.sym} -1100 -740 0 0 {name=p13 lab=p1b}
C {ipin.sym} -1100 -710 0 0 {name=p14 lab=p2}
C {ipin.sym} -1100 -680 0 0 {name=p15 lab=p2b}
C {ipin.sym} -1100 -650 0 0 {name=p16 lab=rst}
C {ipin.sym} -1100 -620 0 0 {name=p17 lab=rstb}
T {Input pair and folded cascode
-----------------------------} -40 -1330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1200 0 0 {name=MT l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -1200 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -1170 0 1 {name=l3 lab=source}
C {lab_pin.sym} 20 -1200 0 1 {name=l4 lab=vdd}
T {2 vbp units: 2 uA tail} 100 -1212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1050 0 0 {name=MTC l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1080 0 1 {name=l5 lab=source}
C {lab_pin.sym} -20 -1050 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 20 -1020 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 -1050 0 1 {name=l8 lab=vdd}
T {2 cascode copies: keeps vdd ripple out of the tail current} 100 -1062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -20 -900 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 -870 0 1 {name=l11 lab=foldn}
C {lab_pin.sym} 20 -900 0 1 {name=l12 lab=tail}
T {weak inversion: VSG 0.43 V at ss_cold leaves the tail cascode saturated} 100 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -750 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -780 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 -750 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 20 -720 0 1 {name=l15 lab=foldp}
C {lab_pin.sym} 20 -750 0 1 {name=l16 lab=tail}
T {as M1} 100 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MS1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l17 lab=foldn}
C {lab_pin.sym} -20 -600 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 -570 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l20 lab=vss}
T {2 vbn units: the pair's 1 uA plus the output branch} 100 -612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MS2 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l21 lab=foldp}
C {lab_pin.sym} -20 -450 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 -420 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 -450 0 1 {name=l24 lab=vss}
T {as MS1} 100 -462 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MC1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l25 lab=outn}
C {lab_pin.sym} -20 -300 0 0 {name=l26 lab=gaten}
C {lab_pin.sym} 20 -270 0 1 {name=l27 lab=foldn}
C {lab_pin.sym} 20 -300 0 1 {name=l28 lab=vss}
T {wide: weak inversion above the 0.1 V fold node; long: output resistance} 100 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MC2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l29 lab=outp}
C {lab_pin.sym} -20 -150 0 0 {name=l30 lab=gatep}
C {lab_pin.sym} 20 -120 0 1 {name=l31 lab=foldp}
C {lab_pin.sym} 20 -150 0 1 {name=l32 lab=vss}
T {as MC1} 100 -162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l33 lab=topn}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 20 30 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=vdd}
T {same current density as the vbpc replica in bias} 100 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MPC2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l37 lab=topp}
C {lab_pin.sym} -20 150 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 20 180 0 1 {name=l39 lab=outp}
C {lab_pin.sym} 20 150 0 1 {name=l40 lab=vdd}
T {as MPC1} 100 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1 l=2u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=ctrl}
C {lab_pin.sym} 20 330 0 1 {name=l43 lab=topn}
C {lab_pin.sym} 20 300 0 1 {name=l44 lab=vdd}
T {3 copies against 2 in MD2: 0.75 uA at balance's level, near the 0.77 uA the branch needs} 100 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MP2 l=2u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 450 0 0 {name=l46 lab=ctrl}
C {lab_pin.sym} 20 480 0 1 {name=l47 lab=topp}
C {lab_pin.sym} 20 450 0 1 {name=l48 lab=vdd}
T {as MP1} 100 438 0 0 0.2 0.2 {}
T {Cascode booster, foldn
-----------------------} 860 -1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1050 0 0 {name=MBTn l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -1080 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 880 -1050 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 920 -1020 0 1 {name=l51 lab=boostn}
C {lab_pin.sym} 920 -1050 0 1 {name=l52 lab=vdd}
T {1 vbp unit: 1 uA} 1000 -1062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=MBAn l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -930 0 1 {name=l53 lab=boostn}
C {lab_pin.sym} 880 -900 0 0 {name=l54 lab=foldn}
C {lab_pin.sym} 920 -870 0 1 {name=l55 lab=gaten}
C {lab_pin.sym} 920 -900 0 1 {name=l56 lab=boostn}
T {2/1: narrower pairs lose booster gain at ff_hot} 1000 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -750 0 0 {name=MBBn l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -780 0 1 {name=l57 lab=boostn}
C {lab_pin.sym} 880 -750 0 0 {name=l58 lab=vbnc}
C {lab_pin.sym} 920 -720 0 1 {name=l59 lab=mirrorn}
C {lab_pin.sym} 920 -750 0 1 {name=l60 lab=boostn}
T {as MBAn; vbnc on its gate sets the fold node} 1000 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MBLn l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l61 lab=mirrorn}
C {lab_pin.sym} 880 -600 0 0 {name=l62 lab=mirrorn}
C {lab_pin.sym} 920 -570 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 -600 0 1 {name=l64 lab=vss}
T {long for gain as a mirror load} 1000 -612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -450 0 0 {name=MBMn l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -480 0 1 {name=l65 lab=gaten}
C {lab_pin.sym} 880 -450 0 0 {name=l66 lab=mirrorn}
C {lab_pin.sym} 920 -420 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 920 -450 0 1 {name=l68 lab=vss}
T {as MBLn} 1000 -462 0 0 0.2 0.2 {}
T {Cascode booster, foldp
-----------------------} 1660 -1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1050 0 0 {name=MBTp l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -1080 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1680 -1050 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 1720 -1020 0 1 {name=l71 lab=boostp}
C {lab_pin.sym} 1720 -1050 0 1 {name=l72 lab=vdd}
T {1 vbp unit: 1 uA} 1800 -1062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -900 0 0 {name=MBAp l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -930 0 1 {name=l73 lab=boostp}
C {lab_pin.sym} 1680 -900 0 0 {name=l74 lab=foldp}
C {lab_pin.sym} 1720 -870 0 1 {name=l75 lab=gatep}
C {lab_pin.sym} 1720 -900 0 1 {name=l76 lab=boostp}
T {2/1: narrower pairs lose booster gain at ff_hot} 1800 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -750 0 0 {name=MBBp l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -780 0 1 {name=l77 lab=boostp}
C {lab_pin.sym} 1680 -750 0 0 {name=l78 lab=vbnc}
C {lab_pin.sym} 1720 -720 0 1 {name=l79 lab=mirrorp}
C {lab_pin.sym} 1720 -750 0 1 {name=l80 lab=boostp}
T {as MBAp; vbnc on its gate sets the fold node} 1800 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -600 0 0 {name=MBLp l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l81 lab=mirrorp}
C {lab_pin.sym} 1680 -600 0 0 {name=l82 lab=mirrorp}
C {lab_pin.sym} 1720 -570 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1720 -600 0 1 {name=l84 lab=vss}
T {long for gain as a mirror load} 1800 -612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -450 0 0 {name=MBMp l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -480 0 1 {name=l85 lab=gatep}
C {lab_pin.sym} 1680 -450 0 0 {name=l86 lab=mirrorp}
C {lab_pin.sym} 1720 -420 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1720 -450 0 1 {name=l88 lab=vss}
T {as MBLp} 1800 -462 0 0 0.2 0.2 {}
T {Common-mode error amplifier
---------------------------} 2460 -1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -1050 0 0 {name=ME0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -1080 0 1 {name=l89 lab=errtail}
C {lab_pin.sym} 2480 -1050 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 2520 -1020 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2520 -1050 0 1 {name=l92 lab=vss}
T {1 vbn unit: 1 uA} 2600 -1062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -900 0 0 {name=ME1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -930 0 1 {name=l93 lab=balance}
C {lab_pin.sym} 2480 -900 0 0 {name=l94 lab=sense}
C {lab_pin.sym} 2520 -870 0 1 {name=l95 lab=errtail}
C {lab_pin.sym} 2520 -900 0 1 {name=l96 lab=vss}
T {16 um2: 1.4 mV offset sigma; W/L 1/4 holds gm to 7 uS, which sets the crossover} 2600 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -750 0 0 {name=ME2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -780 0 1 {name=l97 lab=ctrl}
C {lab_pin.sym} 2480 -750 0 0 {name=l98 lab=vcmo}
C {lab_pin.sym} 2520 -720 0 1 {name=l99 lab=errtail}
C {lab_pin.sym} 2520 -750 0 1 {name=l100 lab=vss}
T {as ME1} 2600 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -600 0 0 {name=MD1 l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -630 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2480 -600 0 0 {name=l102 lab=balance}
C {lab_pin.sym} 2520 -570 0 1 {name=l103 lab=balance}
C {lab_pin.sym} 2520 -600 0 1 {name=l104 lab=vdd}
T {diode of the mirror load, equal to MD2} 2600 -612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -450 0 0 {name=MD2 l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -480 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2480 -450 0 0 {name=l106 lab=mgate}
C {lab_pin.sym} 2520 -420 0 1 {name=l107 lab=ctrl}
C {lab_pin.sym} 2520 -450 0 1 {name=l108 lab=vdd}
T {mirror load, gain 50 at ctrl; at MP's VSG for 0.75 uA, so ctrl rests near balance; 32 um2 keeps its offset share to 0.7 mV} 2600 -462 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -300 0 0 {name=CZ model=cap_cmim w=48.25e-6 l=48.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -330 0 1 {name=l181 lab=mgate}
C {lab_pin.sym} 2500 -270 0 1 {name=l182 lab=ctrl}
T {3.5 pF: above 15 to 25 kHz MD2 is a diode on ctrl, which keeps a second pole out of the common-mode crossover} 2600 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -150 0 0 {name=MRP l=22u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -180 0 1 {name=l183 lab=mgate}
C {lab_pin.sym} 2480 -150 0 0 {name=l184 lab=vbn}
C {lab_pin.sym} 2520 -120 0 1 {name=l185 lab=balance}
C {lab_pin.sym} 2520 -150 0 1 {name=l186 lab=vdd}
T {with MRN 1.8 to 3 MOhm at every corner; gate at vbn, not vss, because 1 V across its oxide leaked up to 0.3 nA at ff_hot} 2600 -162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MRN l=22u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l187 lab=mgate}
C {lab_pin.sym} 2480 0 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 2520 30 0 1 {name=l189 lab=balance}
C {lab_pin.sym} 2520 0 0 1 {name=l190 lab=vss}
T {carries the tie at ss_cold, where MRP is off} 2600 -12 0 0 0.2 0.2 {}
T {Switched-capacitor sensing
--------------------------} 3260 -1180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -1050 0 0 {name=CC1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -1080 0 1 {name=l109 lab=outp}
C {lab_pin.sym} 3300 -1020 0 1 {name=l110 lab=sense}
T {0.1 pF: light on the output; with CC2 twice the 95 fF gate of ME1} 3400 -1062 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -900 0 0 {name=CC2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -930 0 1 {name=l111 lab=outn}
C {lab_pin.sym} 3300 -870 0 1 {name=l112 lab=sense}
T {as CC1} 3400 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -750 0 0 {name=CS1 model=cap_cmim w=16.28e-6 l=16.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -780 0 1 {name=l113 lab=platep}
C {lab_pin.sym} 3300 -720 0 1 {name=l114 lab=sharep}
T {0.4 pF, four times CC1: the charge that leaks or is injected onto sense each clock is taken up by CS1 and CS2, and four times their size cut the output's resting offset from 4.4 to 5.0 mV to a quarter} 3400 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -600 0 0 {name=CS2 model=cap_cmim w=16.28e-6 l=16.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -630 0 1 {name=l115 lab=platen}
C {lab_pin.sym} 3300 -570 0 1 {name=l116 lab=sharen}
T {as CS1} 3400 -612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -450 0 0 {name=SOp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -480 0 1 {name=l117 lab=platep}
C {lab_pin.sym} 3280 -450 0 0 {name=l118 lab=p2}
C {lab_pin.sym} 3320 -420 0 1 {name=l119 lab=outp}
C {lab_pin.sym} 3320 -450 0 1 {name=l120 lab=vss}
T {output swing needs both devices} 3400 -462 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=SOBp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 1 {name=l121 lab=outp}
C {lab_pin.sym} 3280 -300 0 0 {name=l122 lab=p2b}
C {lab_pin.sym} 3320 -270 0 1 {name=l123 lab=platep}
C {lab_pin.sym} 3320 -300 0 1 {name=l124 lab=vdd}
T {as SOp} 3400 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -150 0 0 {name=SRp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -180 0 1 {name=l125 lab=platep}
C {lab_pin.sym} 3280 -150 0 0 {name=l126 lab=p1}
C {lab_pin.sym} 3320 -120 0 1 {name=l127 lab=vcmo}
C {lab_pin.sym} 3320 -150 0 1 {name=l128 lab=vss}
T {a transmission gate like SOp, so the plate is driven alike in both phases} 3400 -162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=SRBp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l129 lab=vcmo}
C {lab_pin.sym} 3280 0 0 0 {name=l130 lab=p1b}
C {lab_pin.sym} 3320 30 0 1 {name=l131 lab=platep}
C {lab_pin.sym} 3320 0 0 1 {name=l132 lab=vdd}
T {as SRp} 3400 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 150 0 0 {name=SSp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 120 0 1 {name=l133 lab=sharep}
C {lab_pin.sym} 3280 150 0 0 {name=l134 lab=p2}
C {lab_pin.sym} 3320 180 0 1 {name=l135 lab=sense}
C {lab_pin.sym} 3320 150 0 1 {name=l136 lab=vss}
T {130 kOhm at 0.5 V and ss_cold} 3400 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 300 0 0 {name=SQp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 270 0 1 {name=l137 lab=sharep}
C {lab_pin.sym} 3280 300 0 0 {name=l138 lab=p1}
C {lab_pin.sym} 3320 330 0 1 {name=l139 lab=vcmo}
C {lab_pin.sym} 3320 300 0 1 {name=l140 lab=vss}
T {as SSp} 3400 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 450 0 0 {name=SOn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 420 0 1 {name=l141 lab=platen}
C {lab_pin.sym} 3280 450 0 0 {name=l142 lab=p2}
C {lab_pin.sym} 3320 480 0 1 {name=l143 lab=outn}
C {lab_pin.sym} 3320 450 0 1 {name=l144 lab=vss}
T {output swing needs both devices} 3400 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 600 0 0 {name=SOBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 570 0 1 {name=l145 lab=outn}
C {lab_pin.sym} 3280 600 0 0 {name=l146 lab=p2b}
C {lab_pin.sym} 3320 630 0 1 {name=l147 lab=platen}
C {lab_pin.sym} 3320 600 0 1 {name=l148 lab=vdd}
T {as SOn} 3400 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 750 0 0 {name=SRn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 720 0 1 {name=l149 lab=platen}
C {lab_pin.sym} 3280 750 0 0 {name=l150 lab=p1}
C {lab_pin.sym} 3320 780 0 1 {name=l151 lab=vcmo}
C {lab_pin.sym} 3320 750 0 1 {name=l152 lab=vss}
T {a transmission gate like SOn, so the plate is driven alike in both phases} 3400 738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 900 0 0 {name=SRBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 870 0 1 {name=l153 lab=vcmo}
C {lab_pin.sym} 3280 900 0 0 {name=l154 lab=p1b}
C {lab_pin.sym} 3320 930 0 1 {name=l155 lab=platen}
C {lab_pin.sym} 3320 900 0 1 {name=l156 lab=vdd}
T {as SRn} 3400 888 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1050 0 0 {name=SSn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1020 0 1 {name=l157 lab=sharen}
C {lab_pin.sym} 3280 1050 0 0 {name=l158 lab=p2}
C {lab_pin.sym} 3320 1080 0 1 {name=l159 lab=sense}
C {lab_pin.sym} 3320 1050 0 1 {name=l160 lab=vss}
T {130 kOhm at 0.5 V and ss_cold} 3400 1038 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1200 0 0 {name=SQn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1170 0 1 {name=l161 lab=sharen}
C {lab_pin.sym} 3280 1200 0 0 {name=l162 lab=p1}
C {lab_pin.sym} 3320 1230 0 1 {name=l163 lab=vcmo}
C {lab_pin.sym} 3320 1200 0 1 {name=l164 lab=vss}
T {as SSn} 3400 1188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -1050 0 0 {name=SRSTp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -1080 0 1 {name=l165 lab=outp}
C {lab_pin.sym} 4180 -1050 0 0 {name=l166 lab=rst}
C {lab_pin.sym} 4220 -1020 0 1 {name=l167 lab=sense}
C {lab_pin.sym} 4220 -1050 0 1 {name=l168 lab=vss}
T {closes the common-mode loop at DC in reset, so the operating point is defined} 4300 -1062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -900 0 0 {name=SRSTBp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -930 0 1 {name=l169 lab=sense}
C {lab_pin.sym} 4180 -900 0 0 {name=l170 lab=rstb}
C {lab_pin.sym} 4220 -870 0 1 {name=l171 lab=outp}
C {lab_pin.sym} 4220 -900 0 1 {name=l172 lab=vdd}
T {as SRSTp} 4300 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -750 0 0 {name=SRSTn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -780 0 1 {name=l173 lab=outn}
C {lab_pin.sym} 4180 -750 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 4220 -720 0 1 {name=l175 lab=sense}
C {lab_pin.sym} 4220 -750 0 1 {name=l176 lab=vss}
T {as SRSTp} 4300 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -600 0 0 {name=SRSTBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -630 0 1 {name=l177 lab=sense}
C {lab_pin.sym} 4180 -600 0 0 {name=l178 lab=rstb}
C {lab_pin.sym} 4220 -570 0 1 {name=l179 lab=outn}
C {lab_pin.sym} 4220 -600 0 1 {name=l180 lab=vdd}
T {as SRSTp} 4300 -612 0 0 0.2 0.2 {}
T {ota_loop injects at topp and topn and reads ctrl, sense and the gm and cdg of MP1 and MP2:
these names must not change, and ctrl must stay the gate of MP1 and MP2 alone.} -1100 -500 0 0 0.2 0.2 {}
