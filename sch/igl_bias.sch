v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {igl_bias: IBIAS diode, 1:8 reference feed into VG, 1 uA sinks for the amplifiers, VREF from unit replicas} -400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -510 0 0 {name=p4 lab=VG}
C {opin.sym} -400 -480 0 0 {name=p5 lab=VREF}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=IB1}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=IB2}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=IB3}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=IB4}
C {iopin.sym} -400 -330 0 0 {name=p9k lab=IKEEP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=30u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=VSS}
T {2 uA diode, 180 um2 so Iref_int spreads about 0.3 %} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN1 l=30u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l14 lab=PB}
C {lab_pin.sym} 180 0 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l17 lab=VSS}
T {1:1 into the pmos diode} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=MP0 l=15u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 180 -250 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 220 -220 0 1 {name=l20 lab=PB}
C {lab_pin.sym} 220 -250 0 1 {name=l21 lab=VDDA}
T {pmos diode at 2 uA, same L as MP1} 260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=MP1 l=15u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 380 -250 0 0 {name=l23 lab=PB}
C {lab_pin.sym} 420 -220 0 1 {name=l24 lab=VG}
C {lab_pin.sym} 420 -250 0 1 {name=l25 lab=VDDA}
T {8x: Iref_int 16 uA into the reference diode} 460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MB1 l=30u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l26 lab=IB1}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=IBIAS}
C {lab_pin.sym} 620 30 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MB2 l=30u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l30 lab=IB2}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=IBIAS}
C {lab_pin.sym} 820 30 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MB3 l=30u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l34 lab=IB3}
C {lab_pin.sym} 980 0 0 0 {name=l35 lab=IBIAS}
C {lab_pin.sym} 1020 30 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MB4 l=30u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l38 lab=IB4}
C {lab_pin.sym} 1180 0 0 0 {name=l39 lab=IBIAS}
C {lab_pin.sym} 1220 30 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l41 lab=VSS}
T {half of MN0: 1 uA to OA1, OA2, OA3 and the comparator} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MR1 l=24u w=5.16u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l42 lab=NP1}
C {lab_pin.sym} -20 400 0 0 {name=l43 lab=VG}
C {lab_pin.sym} 20 430 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l45 lab=VSS}
T {half-unit replica on VG: unit current density} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=MP2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} -20 150 0 0 {name=l47 lab=NP1}
C {lab_pin.sym} 20 180 0 1 {name=l48 lab=NP1}
C {lab_pin.sym} 20 150 0 1 {name=l49 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 150 0 0 {name=MP3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 180 150 0 0 {name=l51 lab=NP1}
C {lab_pin.sym} 220 180 0 1 {name=l52 lab=NX}
C {lab_pin.sym} 220 150 0 1 {name=l53 lab=VDDA}
T {1:1 copy of the replica current} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MD l=42u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l54 lab=NX}
C {lab_pin.sym} 180 400 0 0 {name=l55 lab=NX}
C {lab_pin.sym} 220 430 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l57 lab=VSS}
T {W/L one ninth of the replica: Vgs = Vth + 3 Vov} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MF l=24u w=5.16u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 380 400 0 0 {name=l59 lab=NX}
C {lab_pin.sym} 420 430 0 1 {name=l60 lab=VREF}
C {lab_pin.sym} 420 400 0 1 {name=l61 lab=VSS}
T {follower at replica density: VREF about 2 Vov above VSS} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MR2 l=24u w=5.16u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l62 lab=VREF}
C {lab_pin.sym} 580 400 0 0 {name=l63 lab=VG}
C {lab_pin.sym} 620 430 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l65 lab=VSS}
T {replica sink sets the follower current} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l66 lab=VG}
C {lab_pin.sym} 800 430 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 400 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l68 lab=VREF}
C {lab_pin.sym} 900 430 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l70 lab=IBIAS}
C {lab_pin.sym} 1000 430 0 1 {name=l71 lab=VSS}
T {estimated wire loads} 800 300 0 0 0.2 0.2 {}
T {keeper for NC: about 2 nA, so NC and MC1 stay defined at C = 0} 0 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MK1 l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=lk1 lab=NK1}
C {lab_pin.sym} -20 900 0 0 {name=lk2 lab=IBIAS}
C {lab_pin.sym} 20 930 0 1 {name=lk3 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=lk4 lab=VSS}
T {1:20 of the IBIAS diode: about 100 nA} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MK4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=lk5 lab=VDDA}
C {lab_pin.sym} -20 800 0 0 {name=lk6 lab=NK1}
C {lab_pin.sym} 20 830 0 1 {name=lk7 lab=NK1}
C {lab_pin.sym} 20 800 0 1 {name=lk8 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MK5 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=lk9 lab=VDDA}
C {lab_pin.sym} 180 800 0 0 {name=lk10 lab=NK1}
C {lab_pin.sym} 220 830 0 1 {name=lk11 lab=NK2}
C {lab_pin.sym} 220 800 0 1 {name=lk12 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 0 {name=MK2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=lk13 lab=NK2}
C {lab_pin.sym} 180 900 0 0 {name=lk14 lab=NK2}
C {lab_pin.sym} 220 930 0 1 {name=lk15 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=lk16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MK3 l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=lk17 lab=IKEEP}
C {lab_pin.sym} 380 900 0 0 {name=lk18 lab=NK2}
C {lab_pin.sym} 420 930 0 1 {name=lk19 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=lk20 lab=VSS}
T {1:50 of the 100 nA diode: about 2 nA} 460 940 0 0 0.2 0.2 {}
