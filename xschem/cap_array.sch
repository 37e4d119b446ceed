v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Capacitances typed from the table that scripts/ladder_ratios.py prints; tests/test_ladder.py holds the two equal.} -400 -400 0 0 0.3 0.3 {}
T {Unit 250 fF, cap_cmim 12.855 um square; each capacitor is whole units (m) plus one fractional unit} -400 -370 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=v1_sump}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=v1_sumn}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=v1_outp}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=v1_outn}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=v1_topp}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=v1_topn}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=i2_sump}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=i2_sumn}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=i2_outp}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=i2_outn}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=i2_topp}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=i2_topn}
C {iopin.sym} -400 -60 0 0 {name=p13 lab=v3_sump}
C {iopin.sym} -400 -40 0 0 {name=p14 lab=v3_sumn}
C {iopin.sym} -400 -20 0 0 {name=p15 lab=v3_outp}
C {iopin.sym} -400 0 0 0 {name=p16 lab=v3_outn}
C {iopin.sym} -400 20 0 0 {name=p17 lab=v3_topp}
C {iopin.sym} -400 40 0 0 {name=p18 lab=v3_topn}
C {iopin.sym} -400 60 0 0 {name=p19 lab=i4_sump}
C {iopin.sym} -400 80 0 0 {name=p20 lab=i4_sumn}
C {iopin.sym} -400 100 0 0 {name=p21 lab=i4_outp}
C {iopin.sym} -400 120 0 0 {name=p22 lab=i4_outn}
C {iopin.sym} -400 140 0 0 {name=p23 lab=i4_topp}
C {iopin.sym} -400 160 0 0 {name=p24 lab=i4_topn}
C {iopin.sym} -400 180 0 0 {name=p25 lab=v5_sump}
C {iopin.sym} -400 200 0 0 {name=p26 lab=v5_sumn}
C {iopin.sym} -400 220 0 0 {name=p27 lab=v5_outp}
C {iopin.sym} -400 240 0 0 {name=p28 lab=v5_outn}
C {iopin.sym} -400 260 0 0 {name=p29 lab=v5_topp}
C {iopin.sym} -400 280 0 0 {name=p30 lab=v5_topn}
C {iopin.sym} -400 300 0 0 {name=p31 lab=cin_botp}
C {iopin.sym} -400 320 0 0 {name=p32 lab=cin_botn}
C {iopin.sym} -400 340 0 0 {name=p33 lab=cq12_botp}
C {iopin.sym} -400 360 0 0 {name=p34 lab=cq12_botn}
C {iopin.sym} -400 380 0 0 {name=p35 lab=cd1_botp}
C {iopin.sym} -400 400 0 0 {name=p36 lab=cd1_botn}
C {iopin.sym} -400 420 0 0 {name=p37 lab=cq21_botp}
C {iopin.sym} -400 440 0 0 {name=p38 lab=cq21_botn}
C {iopin.sym} -400 460 0 0 {name=p39 lab=cq23_botp}
C {iopin.sym} -400 480 0 0 {name=p40 lab=cq23_botn}
C {iopin.sym} -400 500 0 0 {name=p41 lab=cq32_botp}
C {iopin.sym} -400 520 0 0 {name=p42 lab=cq32_botn}
C {iopin.sym} -400 540 0 0 {name=p43 lab=cq34_botp}
C {iopin.sym} -400 560 0 0 {name=p44 lab=cq34_botn}
C {iopin.sym} -400 580 0 0 {name=p45 lab=cq43_botp}
C {iopin.sym} -400 600 0 0 {name=p46 lab=cq43_botn}
C {iopin.sym} -400 620 0 0 {name=p47 lab=cq45_botp}
C {iopin.sym} -400 640 0 0 {name=p48 lab=cq45_botn}
C {iopin.sym} -400 660 0 0 {name=p49 lab=cq54_botp}
C {iopin.sym} -400 680 0 0 {name=p50 lab=cq54_botn}
C {iopin.sym} -400 700 0 0 {name=p51 lab=cd5_botp}
C {iopin.sym} -400 720 0 0 {name=p52 lab=cd5_botn}
C {iopin.sym} -400 740 0 0 {name=p53 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cca_v1_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=v1_sump}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=v1_outp}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=Cca_v1_pf model=cap_cmim w=12.640e-6 l=12.640e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=v1_sump}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=v1_outp}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=Cca_v1_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=v1_sumn}
C {lab_pin.sym} 240 30 0 1 {name=l6 lab=v1_outn}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=Cca_v1_nf model=cap_cmim w=12.640e-6 l=12.640e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l7 lab=v1_sumn}
C {lab_pin.sym} 360 30 0 1 {name=l8 lab=v1_outn}
T {CA_V1 10.9669 units} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=Cca_i2_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l9 lab=i2_sump}
C {lab_pin.sym} 560 30 0 1 {name=l10 lab=i2_outp}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=Cca_i2_pf model=cap_cmim w=10.670e-6 l=10.670e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l11 lab=i2_sump}
C {lab_pin.sym} 680 30 0 1 {name=l12 lab=i2_outp}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Cca_i2_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=i2_sumn}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=i2_outn}
C {sg13g2_pr/cap_cmim.sym} 920 0 0 0 {name=Cca_i2_nf model=cap_cmim w=10.670e-6 l=10.670e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=i2_sumn}
C {lab_pin.sym} 920 30 0 1 {name=l16 lab=i2_outn}
T {CA_I2 8.6896 units} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=Cca_v3_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l17 lab=v3_sump}
C {lab_pin.sym} 1120 30 0 1 {name=l18 lab=v3_outp}
C {sg13g2_pr/cap_cmim.sym} 1240 0 0 0 {name=Cca_v3_pf model=cap_cmim w=6.535e-6 l=6.535e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l19 lab=v3_sump}
C {lab_pin.sym} 1240 30 0 1 {name=l20 lab=v3_outp}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=Cca_v3_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l21 lab=v3_sumn}
C {lab_pin.sym} 1360 30 0 1 {name=l22 lab=v3_outn}
C {sg13g2_pr/cap_cmim.sym} 1480 0 0 0 {name=Cca_v3_nf model=cap_cmim w=6.535e-6 l=6.535e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l23 lab=v3_sumn}
C {lab_pin.sym} 1480 30 0 1 {name=l24 lab=v3_outn}
T {CA_V3 16.2605 units} 1120 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=Cca_i4_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=13 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l25 lab=i4_sump}
C {lab_pin.sym} 1680 30 0 1 {name=l26 lab=i4_outp}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Cca_i4_pf model=cap_cmim w=5.370e-6 l=5.370e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l27 lab=i4_sump}
C {lab_pin.sym} 1800 30 0 1 {name=l28 lab=i4_outp}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=Cca_i4_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=13 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l29 lab=i4_sumn}
C {lab_pin.sym} 1920 30 0 1 {name=l30 lab=i4_outn}
C {sg13g2_pr/cap_cmim.sym} 2040 0 0 0 {name=Cca_i4_nf model=cap_cmim w=5.370e-6 l=5.370e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 1 {name=l31 lab=i4_sumn}
C {lab_pin.sym} 2040 30 0 1 {name=l32 lab=i4_outn}
T {CA_I4 13.1764 units} 1680 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 0 0 0 {name=Cca_v5_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 1 {name=l33 lab=v5_sump}
C {lab_pin.sym} 2240 30 0 1 {name=l34 lab=v5_outp}
C {sg13g2_pr/cap_cmim.sym} 2360 0 0 0 {name=Cca_v5_pf model=cap_cmim w=13.165e-6 l=13.165e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 1 {name=l35 lab=v5_sump}
C {lab_pin.sym} 2360 30 0 1 {name=l36 lab=v5_outp}
C {sg13g2_pr/cap_cmim.sym} 2480 0 0 0 {name=Cca_v5_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2480 -30 0 1 {name=l37 lab=v5_sumn}
C {lab_pin.sym} 2480 30 0 1 {name=l38 lab=v5_outn}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=Cca_v5_nf model=cap_cmim w=13.165e-6 l=13.165e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l39 lab=v5_sumn}
C {lab_pin.sym} 2600 30 0 1 {name=l40 lab=v5_outn}
T {CA_V5 9.0482 units} 2240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=Ccin_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l41 lab=v1_topp}
C {lab_pin.sym} 2800 30 0 1 {name=l42 lab=cin_botp}
C {sg13g2_pr/cap_cmim.sym} 2920 0 0 0 {name=Ccin_pf model=cap_cmim w=7.195e-6 l=7.195e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l43 lab=v1_topp}
C {lab_pin.sym} 2920 30 0 1 {name=l44 lab=cin_botp}
C {sg13g2_pr/cap_cmim.sym} 3040 0 0 0 {name=Ccin_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3040 -30 0 1 {name=l45 lab=v1_topn}
C {lab_pin.sym} 3040 30 0 1 {name=l46 lab=cin_botn}
C {sg13g2_pr/cap_cmim.sym} 3160 0 0 0 {name=Ccin_nf model=cap_cmim w=7.195e-6 l=7.195e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3160 -30 0 1 {name=l47 lab=v1_topn}
C {lab_pin.sym} 3160 30 0 1 {name=l48 lab=cin_botn}
T {CIN 1.3153 units} 2800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3360 0 0 0 {name=Ccq12_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 3360 -30 0 1 {name=l49 lab=v1_topp}
C {lab_pin.sym} 3360 30 0 1 {name=l50 lab=cq12_botp}
C {sg13g2_pr/cap_cmim.sym} 3480 0 0 0 {name=Ccq12_pf model=cap_cmim w=12.645e-6 l=12.645e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3480 -30 0 1 {name=l51 lab=v1_topp}
C {lab_pin.sym} 3480 30 0 1 {name=l52 lab=cq12_botp}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=Ccq12_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l53 lab=v1_topn}
C {lab_pin.sym} 3600 30 0 1 {name=l54 lab=cq12_botn}
C {sg13g2_pr/cap_cmim.sym} 3720 0 0 0 {name=Ccq12_nf model=cap_cmim w=12.645e-6 l=12.645e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 1 {name=l55 lab=v1_topn}
C {lab_pin.sym} 3720 30 0 1 {name=l56 lab=cq12_botn}
T {CQ12 2.9672 units} 3360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3920 0 0 0 {name=Ccd1_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l57 lab=v1_topp}
C {lab_pin.sym} 3920 30 0 1 {name=l58 lab=cd1_botp}
C {sg13g2_pr/cap_cmim.sym} 4040 0 0 0 {name=Ccd1_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4040 -30 0 1 {name=l59 lab=v1_topn}
C {lab_pin.sym} 4040 30 0 1 {name=l60 lab=cd1_botn}
T {CD1 1.0000 units} 3920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4240 0 0 0 {name=Ccc31_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 4240 -30 0 1 {name=l61 lab=v1_sump}
C {lab_pin.sym} 4240 30 0 1 {name=l62 lab=v3_outn}
C {sg13g2_pr/cap_cmim.sym} 4360 0 0 0 {name=Ccc31_pf model=cap_cmim w=13.275e-6 l=13.275e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4360 -30 0 1 {name=l63 lab=v1_sump}
C {lab_pin.sym} 4360 30 0 1 {name=l64 lab=v3_outn}
C {sg13g2_pr/cap_cmim.sym} 4480 0 0 0 {name=Ccc31_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 4480 -30 0 1 {name=l65 lab=v1_sumn}
C {lab_pin.sym} 4480 30 0 1 {name=l66 lab=v3_outp}
C {sg13g2_pr/cap_cmim.sym} 4600 0 0 0 {name=Ccc31_nf model=cap_cmim w=13.275e-6 l=13.275e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4600 -30 0 1 {name=l67 lab=v1_sumn}
C {lab_pin.sym} 4600 30 0 1 {name=l68 lab=v3_outp}
T {CC31 6.0658 units} 4240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=Ccq21_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 1 {name=l69 lab=i2_topp}
C {lab_pin.sym} 4800 30 0 1 {name=l70 lab=cq21_botp}
C {sg13g2_pr/cap_cmim.sym} 4920 0 0 0 {name=Ccq21_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 1 {name=l71 lab=i2_topn}
C {lab_pin.sym} 4920 30 0 1 {name=l72 lab=cq21_botn}
T {CQ21 1.0000 units} 4800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5120 0 0 0 {name=Ccq23_pf model=cap_cmim w=12.990e-6 l=12.990e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5120 -30 0 1 {name=l73 lab=i2_topp}
C {lab_pin.sym} 5120 30 0 1 {name=l74 lab=cq23_botp}
C {sg13g2_pr/cap_cmim.sym} 5240 0 0 0 {name=Ccq23_nf model=cap_cmim w=12.990e-6 l=12.990e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5240 -30 0 1 {name=l75 lab=i2_topn}
C {lab_pin.sym} 5240 30 0 1 {name=l76 lab=cq23_botn}
T {CQ23 1.0207 units} 5120 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5440 0 0 0 {name=Ccq32_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 5440 -30 0 1 {name=l77 lab=v3_topp}
C {lab_pin.sym} 5440 30 0 1 {name=l78 lab=cq32_botp}
C {sg13g2_pr/cap_cmim.sym} 5560 0 0 0 {name=Ccq32_pf model=cap_cmim w=11.885e-6 l=11.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5560 -30 0 1 {name=l79 lab=v3_topp}
C {lab_pin.sym} 5560 30 0 1 {name=l80 lab=cq32_botp}
C {sg13g2_pr/cap_cmim.sym} 5680 0 0 0 {name=Ccq32_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 5680 -30 0 1 {name=l81 lab=v3_topn}
C {lab_pin.sym} 5680 30 0 1 {name=l82 lab=cq32_botn}
C {sg13g2_pr/cap_cmim.sym} 5800 0 0 0 {name=Ccq32_nf model=cap_cmim w=11.885e-6 l=11.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5800 -30 0 1 {name=l83 lab=v3_topn}
C {lab_pin.sym} 5800 30 0 1 {name=l84 lab=cq32_botn}
T {CQ32 2.8552 units} 5440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6000 0 0 0 {name=Ccq34_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6000 -30 0 1 {name=l85 lab=v3_topp}
C {lab_pin.sym} 6000 30 0 1 {name=l86 lab=cq34_botp}
C {sg13g2_pr/cap_cmim.sym} 6120 0 0 0 {name=Ccq34_pf model=cap_cmim w=8.610e-6 l=8.610e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6120 -30 0 1 {name=l87 lab=v3_topp}
C {lab_pin.sym} 6120 30 0 1 {name=l88 lab=cq34_botp}
C {sg13g2_pr/cap_cmim.sym} 6240 0 0 0 {name=Ccq34_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6240 -30 0 1 {name=l89 lab=v3_topn}
C {lab_pin.sym} 6240 30 0 1 {name=l90 lab=cq34_botn}
C {sg13g2_pr/cap_cmim.sym} 6360 0 0 0 {name=Ccq34_nf model=cap_cmim w=8.610e-6 l=8.610e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6360 -30 0 1 {name=l91 lab=v3_topn}
C {lab_pin.sym} 6360 30 0 1 {name=l92 lab=cq34_botn}
T {CQ34 1.4502 units} 6000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6560 0 0 0 {name=Ccc13_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 6560 -30 0 1 {name=l93 lab=v3_sump}
C {lab_pin.sym} 6560 30 0 1 {name=l94 lab=v1_outn}
C {sg13g2_pr/cap_cmim.sym} 6680 0 0 0 {name=Ccc13_pf model=cap_cmim w=10.890e-6 l=10.890e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6680 -30 0 1 {name=l95 lab=v3_sump}
C {lab_pin.sym} 6680 30 0 1 {name=l96 lab=v1_outn}
C {sg13g2_pr/cap_cmim.sym} 6800 0 0 0 {name=Ccc13_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 6800 -30 0 1 {name=l97 lab=v3_sumn}
C {lab_pin.sym} 6800 30 0 1 {name=l98 lab=v1_outp}
C {sg13g2_pr/cap_cmim.sym} 6920 0 0 0 {name=Ccc13_nf model=cap_cmim w=10.890e-6 l=10.890e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6920 -30 0 1 {name=l99 lab=v3_sumn}
C {lab_pin.sym} 6920 30 0 1 {name=l100 lab=v1_outp}
T {CC13 5.7185 units} 6560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7120 0 0 0 {name=Ccc53_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7120 -30 0 1 {name=l101 lab=v3_sump}
C {lab_pin.sym} 7120 30 0 1 {name=l102 lab=v5_outn}
C {sg13g2_pr/cap_cmim.sym} 7240 0 0 0 {name=Ccc53_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7240 -30 0 1 {name=l103 lab=v3_sumn}
C {lab_pin.sym} 7240 30 0 1 {name=l104 lab=v5_outp}
T {CC53 1.0000 units} 7120 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7440 0 0 0 {name=Ccq43_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7440 -30 0 1 {name=l105 lab=i4_topp}
C {lab_pin.sym} 7440 30 0 1 {name=l106 lab=cq43_botp}
C {sg13g2_pr/cap_cmim.sym} 7560 0 0 0 {name=Ccq43_pf model=cap_cmim w=11.810e-6 l=11.810e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7560 -30 0 1 {name=l107 lab=i4_topp}
C {lab_pin.sym} 7560 30 0 1 {name=l108 lab=cq43_botp}
C {sg13g2_pr/cap_cmim.sym} 7680 0 0 0 {name=Ccq43_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7680 -30 0 1 {name=l109 lab=i4_topn}
C {lab_pin.sym} 7680 30 0 1 {name=l110 lab=cq43_botn}
C {sg13g2_pr/cap_cmim.sym} 7800 0 0 0 {name=Ccq43_nf model=cap_cmim w=11.810e-6 l=11.810e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7800 -30 0 1 {name=l111 lab=i4_topn}
C {lab_pin.sym} 7800 30 0 1 {name=l112 lab=cq43_botn}
T {CQ43 1.8447 units} 7440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8000 0 0 0 {name=Ccq45_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8000 -30 0 1 {name=l113 lab=i4_topp}
C {lab_pin.sym} 8000 30 0 1 {name=l114 lab=cq45_botp}
C {sg13g2_pr/cap_cmim.sym} 8120 0 0 0 {name=Ccq45_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8120 -30 0 1 {name=l115 lab=i4_topn}
C {lab_pin.sym} 8120 30 0 1 {name=l116 lab=cq45_botn}
T {CQ45 1.0000 units} 8000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8320 0 0 0 {name=Ccq54_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 8320 -30 0 1 {name=l117 lab=v5_topp}
C {lab_pin.sym} 8320 30 0 1 {name=l118 lab=cq54_botp}
C {sg13g2_pr/cap_cmim.sym} 8440 0 0 0 {name=Ccq54_pf model=cap_cmim w=10.930e-6 l=10.930e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8440 -30 0 1 {name=l119 lab=v5_topp}
C {lab_pin.sym} 8440 30 0 1 {name=l120 lab=cq54_botp}
C {sg13g2_pr/cap_cmim.sym} 8560 0 0 0 {name=Ccq54_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 8560 -30 0 1 {name=l121 lab=v5_topn}
C {lab_pin.sym} 8560 30 0 1 {name=l122 lab=cq54_botn}
C {sg13g2_pr/cap_cmim.sym} 8680 0 0 0 {name=Ccq54_nf model=cap_cmim w=10.930e-6 l=10.930e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8680 -30 0 1 {name=l123 lab=v5_topn}
C {lab_pin.sym} 8680 30 0 1 {name=l124 lab=cq54_botn}
T {CQ54 2.7240 units} 8320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8880 0 0 0 {name=Ccd5_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8880 -30 0 1 {name=l125 lab=v5_topp}
C {lab_pin.sym} 8880 30 0 1 {name=l126 lab=cd5_botp}
C {sg13g2_pr/cap_cmim.sym} 9000 0 0 0 {name=Ccd5_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9000 -30 0 1 {name=l127 lab=v5_topn}
C {lab_pin.sym} 9000 30 0 1 {name=l128 lab=cd5_botn}
T {CD5 1.0000 units} 8880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 9200 0 0 0 {name=Ccc35_pu model=cap_cmim w=12.855e-6 l=12.855e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 9200 -30 0 1 {name=l129 lab=v5_sump}
C {lab_pin.sym} 9200 30 0 1 {name=l130 lab=v3_outn}
C {sg13g2_pr/cap_cmim.sym} 9320 0 0 0 {name=Ccc35_pf model=cap_cmim w=8.750e-6 l=8.750e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9320 -30 0 1 {name=l131 lab=v5_sump}
C {lab_pin.sym} 9320 30 0 1 {name=l132 lab=v3_outn}
C {sg13g2_pr/cap_cmim.sym} 9440 0 0 0 {name=Ccc35_nu model=cap_cmim w=12.855e-6 l=12.855e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 9440 -30 0 1 {name=l133 lab=v5_sumn}
C {lab_pin.sym} 9440 30 0 1 {name=l134 lab=v3_outp}
C {sg13g2_pr/cap_cmim.sym} 9560 0 0 0 {name=Ccc35_nf model=cap_cmim w=8.750e-6 l=8.750e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9560 -30 0 1 {name=l135 lab=v5_sumn}
C {lab_pin.sym} 9560 30 0 1 {name=l136 lab=v3_outp}
T {CC35 3.4650 units} 9200 60 0 0 0.2 0.2 {}
