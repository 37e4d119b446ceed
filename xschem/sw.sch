v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
sw.sch  --  CMOS transmission gate for nodes near vcmo
============================================================} -200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -160 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -160 -270 0 0 {name=p2 lab=b}
C {ipin.sym} -160 -240 0 0 {name=p3 lab=en}
C {ipin.sym} -160 -210 0 0 {name=p4 lab=enb}
C {iopin.sym} -160 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -160 -150 0 0 {name=p6 lab=vss}
T {Switch
----------------------------------------} -160 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l1 lab=a}
C {lab_pin.sym} 180 340 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 370 0 1 {name=l3 lab=b}
C {lab_pin.sym} 220 340 0 1 {name=l4 lab=vss}
T {0.5/0.13 keeps Ron under 320k at ss_cold} 140 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 340 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 310 0 1 {name=l5 lab=a}
C {lab_pin.sym} 600 340 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 640 370 0 1 {name=l7 lab=b}
C {lab_pin.sym} 640 340 0 1 {name=l8 lab=vdd}
T {equal to M1, so that the overlap charges cancel;
the channel charges do not (qinj_fc, sw_block)} 560 390 0 0 0.18 0.18 {}
