v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {=============================================
bias.sch  OTA bias voltages and common-mode references
=============================================} -1200 -1300 0 0 0.4 0.4 {}
C {iopin.sym} -1100 -1100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1100 -1070 0 0 {name=p2 lab=vss}
C {ipin.sym} -1100 -1040 0 0 {name=p3 lab=ibias}
C {opin.sym} -1100 -1010 0 0 {name=p4 lab=vbp}
C {opin.sym} -1100 -980 0 0 {name=p5 lab=vbpc}
C {opin.sym} -1100 -950 0 0 {name=p6 lab=vbnc}
C {opin.sym} -1100 -920 0 0 {name=p7 lab=vbn}
C {opin.sym} -1100 -890 0 0 {name=p8 lab=vcmi}
C {opin.sym} -1100 -860 0 0 {name=p9 lab=vcmo}
C {opin.sym} -1100 -830 0 0 {name=p10 lab=vsw}
T {Input current and NMOS mirrors
------------------------------} -40 -1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1050 0 0 {name=MI0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1080 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -1050 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -1020 0 1 {name=l3 lab=vbn}
C {lab_pin.sym} 20 -1050 0 1 {name=l4 lab=vss}
T {sets ibias one VGS above vbn: gate of MFC, start-up level of MN1C} 100 -1062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MI1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} -20 -900 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 -870 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -900 0 1 {name=l8 lab=vss}
T {the vbn unit: 1 uA at its own VGS} 100 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -750 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -780 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} -20 -750 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 -720 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -750 0 1 {name=l12 lab=vss}
T {1 vbn unit} 100 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MN1C l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} -20 -600 0 0 {name=l14 lab=cascode}
C {lab_pin.sym} 20 -570 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 20 -600 0 1 {name=l16 lab=vss}
T {same density as MI0} 100 -612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -450 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 20 -420 0 1 {name=l19 lab=vbp}
C {lab_pin.sym} 20 -450 0 1 {name=l20 lab=vdd}
T {the vbp unit: 1 uA at its own VSG} 100 -462 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l21 lab=cascode}
C {lab_pin.sym} -20 -300 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 20 -270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l24 lab=vss}
T {vbn unit at 1 uA: regulates the MN1 drain to vbn, so vbp follows vdd} 100 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MAL l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 20 -120 0 1 {name=l27 lab=cascode}
C {lab_pin.sym} 20 -150 0 1 {name=l28 lab=vdd}
T {vbp unit: load of MA} 100 -162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSU l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l29 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=cascode}
C {lab_pin.sym} 20 30 0 1 {name=l31 lab=cascode}
C {lab_pin.sym} 20 0 0 1 {name=l32 lab=ibias}
T {conducts only while the cascode gate is low, at power-up} 100 -12 0 0 0.2 0.2 {}
T {PMOS cascode bias
-----------------} 860 -1180 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 900 -1050 0 0 {name=R1 w=0.5e-6 l=443e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -1080 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 900 -1020 0 1 {name=l34 lab=drop}
T {230 kOhm at 0.87 uA: 0.2 V across the top current sources} 1000 -1062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -930 0 1 {name=l35 lab=drop}
C {lab_pin.sym} 880 -900 0 0 {name=l36 lab=vbpc}
C {lab_pin.sym} 920 -870 0 1 {name=l37 lab=vbpc}
C {lab_pin.sym} 920 -900 0 1 {name=l38 lab=vdd}
T {replica of the OTA cascode at 1 uA} 1000 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -750 0 0 {name=MN2C l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -780 0 1 {name=l39 lab=vbpc}
C {lab_pin.sym} 880 -750 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 920 -720 0 1 {name=l41 lab=sink}
C {lab_pin.sym} 920 -750 0 1 {name=l42 lab=vss}
T {16 vbn units: holds MN2 near 0.12 V, the only cascode that fits under vbpc at ss_cold} 1000 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l43 lab=sink}
C {lab_pin.sym} 880 -600 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 920 -570 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 920 -600 0 1 {name=l46 lab=vss}
T {1 vbn unit} 1000 -612 0 0 0.2 0.2 {}
T {Fold-node reference
-------------------} 1760 -1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1050 0 0 {name=MFC l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -1080 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1780 -1050 0 0 {name=l48 lab=ibias}
C {lab_pin.sym} 1820 -1020 0 1 {name=l49 lab=follow}
C {lab_pin.sym} 1820 -1050 0 1 {name=l50 lab=vss}
T {replica of MI0: holds the drain of MF at vbn} 1900 -1062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -900 0 0 {name=MF l=2u w=1u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -930 0 1 {name=l51 lab=follow}
C {lab_pin.sym} 1780 -900 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 1820 -870 0 1 {name=l53 lab=vbnc}
C {lab_pin.sym} 1820 -900 0 1 {name=l54 lab=vss}
T {20 vbn units near 1 uA: vbnc is a VGS difference that rises with temperature} 1900 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -750 0 0 {name=R2 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -780 0 1 {name=l55 lab=vbnc}
C {lab_pin.sym} 1800 -720 0 1 {name=l56 lab=vss}
T {100 kOhm: about 1 uA} 1900 -762 0 0 0.2 0.2 {}
T {Common-mode references
----------------------} 2660 -1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -1050 0 0 {name=MP3 l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -1080 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2680 -1050 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 2720 -1020 0 1 {name=l59 lab=string}
C {lab_pin.sym} 2720 -1050 0 1 {name=l60 lab=vdd}
T {4 vbp units: 4 uA} 2800 -1062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -900 0 0 {name=MP3C l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -930 0 1 {name=l61 lab=string}
C {lab_pin.sym} 2680 -900 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 2720 -870 0 1 {name=l63 lab=vcmo}
C {lab_pin.sym} 2720 -900 0 1 {name=l64 lab=vdd}
T {4 copies of MP2: keeps vdd ripple out of the string current} 2800 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 -750 0 0 {name=R3 w=0.5e-6 l=116e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -780 0 1 {name=l65 lab=vcmo}
C {lab_pin.sym} 2700 -720 0 1 {name=l66 lab=vcmi}
T {60 kOhm: vcmo - vcmi} 2800 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 -600 0 0 {name=R4 w=0.5e-6 l=141e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -630 0 1 {name=l67 lab=vcmi}
C {lab_pin.sym} 2700 -570 0 1 {name=l68 lab=vss}
T {73 kOhm: vcmi} 2800 -612 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -450 0 0 {name=CO model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -480 0 1 {name=l69 lab=vcmo}
C {lab_pin.sym} 2700 -420 0 1 {name=l70 lab=vss}
T {5 pF: a 1 pF kick settles to 1 mV in about 5 us} 2800 -462 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -300 0 0 {name=CI model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -330 0 1 {name=l71 lab=vcmi}
C {lab_pin.sym} 2700 -270 0 1 {name=l72 lab=vss}
T {as CO} 2800 -312 0 0 0.2 0.2 {}
T {Switch gate rail
----------------} 3560 -1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -1050 0 0 {name=MP4 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -1080 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 3580 -1050 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 3620 -1020 0 1 {name=l75 lab=rail_top}
C {lab_pin.sym} 3620 -1050 0 1 {name=l76 lab=vdd}
T {2 vbp units: 2 uA} 3700 -1062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -900 0 0 {name=MP4C l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -930 0 1 {name=l77 lab=rail_top}
C {lab_pin.sym} 3580 -900 0 0 {name=l78 lab=vbpc}
C {lab_pin.sym} 3620 -870 0 1 {name=l79 lab=vsw}
C {lab_pin.sym} 3620 -900 0 1 {name=l80 lab=vdd}
T {2 copies of MP2: keeps vdd ripple out of the rail current} 3700 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -750 0 0 {name=MS1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -780 0 1 {name=l81 lab=vsw}
C {lab_pin.sym} 3580 -750 0 0 {name=l82 lab=vsw}
C {lab_pin.sym} 3620 -720 0 1 {name=l83 lab=rail_mid}
C {lab_pin.sym} 3620 -750 0 1 {name=l84 lab=vss}
T {two VGS at 2 uA: vsw tracks the NMOS threshold of the switches it drives} 3700 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -600 0 0 {name=MS2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -630 0 1 {name=l85 lab=rail_mid}
C {lab_pin.sym} 3580 -600 0 0 {name=l86 lab=rail_mid}
C {lab_pin.sym} 3620 -570 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3620 -600 0 1 {name=l88 lab=vss}
T {as MS1} 3700 -612 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -450 0 0 {name=CS model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -480 0 1 {name=l89 lab=vsw}
C {lab_pin.sym} 3600 -420 0 1 {name=l90 lab=vss}
T {4 pF: a 100 fF line charging from vsw pulls it down by about 22 mV} 3700 -462 0 0 0.2 0.2 {}
T {vsw sits at 0.94 V at tt and 0.82 V at ff_hot, where a closed swn draws
an eighth and a thirtieth of the gate current that vdd would give it, and
the cascode holds the ripple on vsw 33 and 54 dB below that on vdd. At
ss_cold the stack asks for more than the source can give, and vsw sits
75 mV below vdd, where the gate current is negligible.} 3560 -300 0 0 0.2 0.2 {}
