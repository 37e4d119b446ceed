v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
swn.sch  --  NMOS switch with dummies, for nodes at vcmi
============================================================} -200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -160 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -160 -270 0 0 {name=p2 lab=b}
C {ipin.sym} -160 -240 0 0 {name=p3 lab=en}
C {ipin.sym} -160 -210 0 0 {name=p4 lab=enb}
C {iopin.sym} -160 -180 0 0 {name=p5 lab=vss}
T {Switch
----------------------------------------} -160 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l1 lab=a}
C {lab_pin.sym} 180 340 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 370 0 1 {name=l3 lab=b}
C {lab_pin.sym} 220 340 0 1 {name=l4 lab=vss}
T {0.3/0.13: twice the least width, so that each dummy
can be half of it. Driven from vsw, Ron stays under
50k up to 0.35 V at every corner, far below what 4 pF
in 3 us allows. No PMOS: at vcmi it never conducts
and only adds charge, capacitance and leakage.} 140 390 0 0 0.18 0.18 {}
T {Dummies
----------------------------------------} 500 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 340 0 0 {name=MDA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 310 0 1 {name=l5 lab=a}
C {lab_pin.sym} 600 340 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 640 370 0 1 {name=l7 lab=a}
C {lab_pin.sym} 640 340 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 340 0 0 {name=MDB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 310 0 1 {name=l9 lab=b}
C {lab_pin.sym} 900 340 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 940 370 0 1 {name=l11 lab=b}
C {lab_pin.sym} 940 340 0 1 {name=l12 lab=vss}
T {Half of M1 each, drain and source shorted: as M1 opens,
each takes back the half of its channel charge that
went to its side. Both sides carry one, because either
side can be the one whose charge is kept (the summing
node, or a top plate that opens from vcmi).} 560 390 0 0 0.18 0.18 {}
