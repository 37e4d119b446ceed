v {xschem version=3.4.8RC file_version=1.3
* ============================================================================
* aa_filter.sch  --  differential two-section RC anti-alias filter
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
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1P w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=20 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=midp}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1N w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=20 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=midn}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R2P w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=312 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l5 lab=midp}
C {lab_pin.sym} 300 -170 0 0 {name=l6 lab=outp}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R2N w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=312 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l7 lab=midn}
C {lab_pin.sym} 300 230 0 0 {name=l8 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 150 -50 0 0 {name=C1A model=cap_cmim w=74.18e-6 l=74.18e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 150 -80 0 1 {name=l9 lab=midp}
C {lab_pin.sym} 150 -20 0 1 {name=l10 lab=midn}
C {sg13g2_pr/cap_cmim.sym} 150 80 0 0 {name=C1B model=cap_cmim w=74.18e-6 l=74.18e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 150 50 0 1 {name=l11 lab=midn}
C {lab_pin.sym} 150 110 0 1 {name=l12 lab=midp}
C {sg13g2_pr/cap_cmim.sym} 450 -50 0 0 {name=C2A model=cap_cmim w=21.05e-6 l=21.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -80 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 450 -20 0 1 {name=l14 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 450 80 0 0 {name=C2B model=cap_cmim w=21.05e-6 l=21.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 50 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 450 110 0 1 {name=l16 lab=outp}
T {R1: 1.07 MOhm, 21 x 100 um at minimum width.
Low-impedance section, 1/15 of R2, so that
the second section barely loads the first.} 40 -250 0 0 0.2 0.2 {}
T {R1 of the n side, equal to R1P} 40 150 0 0 0.2 0.2 {}
T {R2: 16.0 MOhm, 313 x 100 um at minimum width.
Its own substrate capacitance (3.0 pF) is part
of the output pole and does not move with the corners.} 340 -250 0 0 0.2 0.2 {}
T {R2 of the n side, equal to R2P} 340 150 0 0 0.2 0.2 {}
T {C1: 2 x 8.3 pF per half, 33.1 pF across.
Both capacitor pairs are 0.5 % over round sizes so that
7.81 kHz stays 20 dB down with bcs passives at ss.
With R1 and the 10 kOhm source it sets the
lower pole (1.66 kHz at tt).} 190 -60 0 0 0.2 0.2 {}
T {C1 is split into antiparallel halves, so that
the bottom-plate parasitic loads both lines equally.} 190 70 0 0 0.2 0.2 {}
T {C2: 0.67 pF per half, 1.33 pF across.
Small, because the ladder's 0.5 pF and the
substrate capacitance of R2 complete the
upper pole (2.80 kHz at tt).} 490 -60 0 0 0.2 0.2 {}
T {C2, antiparallel half} 490 70 0 0 0.2 0.2 {}
