v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=IN}
C {opin.sym} -300 -120 0 0 {name=p4 lab=OUT}
C {opin.sym} -300 -100 0 0 {name=p5 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=INB}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VDDD}
T {input inverter, only drives two hv gates} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=INB}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 660 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l13 lab=VSS}
T {input inverter} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l14 lab=X}
C {lab_pin.sym} 1260 0 0 0 {name=l15 lab=IN}
C {lab_pin.sym} 1300 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l17 lab=VSS}
T {wide, wins against M5 at VDDD 1.08 V} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=M4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l18 lab=Y}
C {lab_pin.sym} 1900 0 0 0 {name=l19 lab=INB}
C {lab_pin.sym} 1940 30 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1940 0 0 1 {name=l21 lab=VSS}
T {wide, wins against M6 at VDDD 1.08 V} 1880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M5 l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} -20 240 0 0 {name=l23 lab=Y}
C {lab_pin.sym} 20 270 0 1 {name=l24 lab=X}
C {lab_pin.sym} 20 240 0 1 {name=l25 lab=VDDA}
T {weak latch load, stronger than M6 so X powers up high} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 240 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 620 240 0 0 {name=l27 lab=X}
C {lab_pin.sym} 660 270 0 1 {name=l28 lab=Y}
C {lab_pin.sym} 660 240 0 1 {name=l29 lab=VDDA}
T {weak latch load} 600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 240 0 0 {name=M7 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 1260 240 0 0 {name=l31 lab=X}
C {lab_pin.sym} 1300 270 0 1 {name=l32 lab=OUT}
C {lab_pin.sym} 1300 240 0 1 {name=l33 lab=VDDA}
T {0.5 pF row line in under 20 ns} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 240 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 210 0 1 {name=l34 lab=OUT}
C {lab_pin.sym} 1900 240 0 0 {name=l35 lab=X}
C {lab_pin.sym} 1940 270 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1940 240 0 1 {name=l37 lab=VSS}
T {0.5 pF row line in under 20 ns} 1880 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M9 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} -20 480 0 0 {name=l39 lab=Y}
C {lab_pin.sym} 20 510 0 1 {name=l40 lab=OUTB}
C {lab_pin.sym} 20 480 0 1 {name=l41 lab=VDDA}
T {0.5 pF row line in under 20 ns} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 480 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l42 lab=OUTB}
C {lab_pin.sym} 620 480 0 0 {name=l43 lab=Y}
C {lab_pin.sym} 660 510 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 660 480 0 1 {name=l45 lab=VSS}
T {0.5 pF row line in under 20 ns} 600 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 480 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 1280 510 0 1 {name=l47 lab=X}
T {pulls X up with VDDA at power-up} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 480 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 450 0 1 {name=l48 lab=Y}
C {lab_pin.sym} 1920 510 0 1 {name=l49 lab=VSS}
T {holds Y low at power-up} 1880 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=M11 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l50 lab=Y}
C {lab_pin.sym} -20 720 0 0 {name=l51 lab=X}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l53 lab=VSS}
T {weak keeper, holds Y low without VDDD} -40 770 0 0 0.2 0.2 {}
