v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=NOUT}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=NDUM}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=IOUT}
C {ipin.sym} -300 -100 0 0 {name=p5 lab=REL}
C {ipin.sym} -300 -80 0 0 {name=p6 lab=RELB}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=HOLD}
C {ipin.sym} -300 -40 0 0 {name=p8 lab=HOLDB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=IOUT}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=REL}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=NOUT}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {S_REL n side, keeps it under 1 kOhm at 0.9 V, slow} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M2 l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l13 lab=IOUT}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=RELB}
C {lab_pin.sym} 660 30 0 1 {name=l15 lab=NOUT}
C {lab_pin.sym} 660 0 0 1 {name=l16 lab=VDDA}
T {S_REL p side, twice the n width for the body effect near 1.7 V} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=NDUM}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=HOLD}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=NOUT}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {S_HOLD n side, only about 2 uA} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=M4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l21 lab=NDUM}
C {lab_pin.sym} 1900 0 0 0 {name=l22 lab=HOLDB}
C {lab_pin.sym} 1940 30 0 1 {name=l23 lab=NOUT}
C {lab_pin.sym} 1940 0 0 1 {name=l24 lab=VDDA}
T {S_HOLD p side} 1880 50 0 0 0.2 0.2 {}
