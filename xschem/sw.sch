v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {=============================================
sw.sch  CMOS transmission gate
=============================================} -240 -360 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {W/L 0.5/0.13: Ron 316k worst at ss_cold, 0.55 V} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
T {W/L 0.5/0.13: equal to M1 so overlap feedthrough cancels} 60 -10 0 0 0.2 0.2 {}
