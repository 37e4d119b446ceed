v {xschem version=3.4.8RC file_version=1.3
* ============================================================================
* smooth.sch  --  differential RC smoothing ahead of the comparator
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -260 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RP w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=67 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=outp}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RN w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=67 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 200 -50 0 0 {name=CA model=cap_cmim w=68.0e-6 l=68.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -80 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 200 -20 0 1 {name=l6 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 200 80 0 0 {name=CB model=cap_cmim w=68.0e-6 l=68.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 50 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 200 110 0 1 {name=l8 lab=outp}
T {R: 3.5 MOhm, 68 x 100 um at minimum width, about
the area of C, which gives the least total area.
Series only, so the OTA output carries no DC current.} 40 -250 0 0 0.2 0.2 {}
T {R of the n side, equal to RP} 40 150 0 0 0.2 0.2 {}
T {C: 6.95 pF per half, 13.9 pF across. Sized so that
the pole stays below 2.0 kHz at ff_hot (12 dB at 8.064 kHz).} 240 -60 0 0 0.2 0.2 {}
T {C is split into antiparallel halves, so that
the bottom-plate parasitic loads both lines equally.} 240 70 0 0 0.2 0.2 {}
