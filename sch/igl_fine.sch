v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {igl_fine: 32 equal common-gate units on NF, each switched to NOUT or NDUM} -400 -500 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=NF}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=VGF}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=NOUT}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=NDUM}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=FINE[30:0]}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=FINEB[30:0]}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MF[30:0] l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=DF[30:0]}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=VGF}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=NF}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {weak inversion at 50 nA: W L = 8 um2 gives about 6 % fraction sigma} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MF31 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=NDUM}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=VGF}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=NF}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=VSS}
T {unit 31 always to the dummy node} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MO[30:0] l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=NOUT}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=FINE[30:0]}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=DF[30:0]}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MD[30:0] l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=NDUM}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=FINEB[30:0]}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=DF[30:0]}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
T {small switches: 50 nA each, and at high NOUT they work as cascodes} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l17 lab=NF}
C {lab_pin.sym} 600 30 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l19 lab=VGF}
C {lab_pin.sym} 700 30 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CW3 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l21 lab=NOUT}
C {lab_pin.sym} 800 30 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CW4 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l23 lab=NDUM}
C {lab_pin.sym} 900 30 0 1 {name=l24 lab=VSS}
T {estimated wire loads} 600 -80 0 0 0.2 0.2 {}
