v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=NCAL}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=IREF}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=IB}
C {ipin.sym} -300 -80 0 0 {name=p6 lab=CAL_EN}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=CAL_ENB}
C {ipin.sym} -300 -40 0 0 {name=p8 lab=EN}
C {ipin.sym} -300 -20 0 0 {name=p9 lab=ENB}
C {opin.sym} -300 0 0 0 {name=p10 lab=CMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=10u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=ND}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=ND1}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=VDDA}
T {mirror diode, two in series give L = 20 um and 1200 um2 for the ratio sigma} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M2 l=10u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l15 lab=ND1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=ND}
C {lab_pin.sym} 660 30 0 1 {name=l17 lab=ND}
C {lab_pin.sym} 660 0 0 1 {name=l18 lab=VDDA}
T {mirror diode, lower half} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M3 l=10u w=60.39u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=ND}
C {lab_pin.sym} 1300 30 0 1 {name=l21 lab=NS1}
C {lab_pin.sym} 1300 0 0 1 {name=l22 lab=VDDA}
T {mirror output, 1.0065 times the diode width for d} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=M4 l=10u w=60.39u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l23 lab=NS1}
C {lab_pin.sym} 1900 0 0 0 {name=l24 lab=ND}
C {lab_pin.sym} 1940 30 0 1 {name=l25 lab=NSUM}
C {lab_pin.sym} 1940 0 0 1 {name=l26 lab=VDDA}
T {mirror output, lower half} 1880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M5 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=ND}
C {lab_pin.sym} -20 240 0 0 {name=l28 lab=CAL_EN}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=NCAL}
C {lab_pin.sym} 20 240 0 1 {name=l30 lab=VSS}
T {S_CAL, n-type because ND is only 1.0 V at slow and 64 uA} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 240 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 620 240 0 0 {name=l32 lab=CAL_EN}
C {lab_pin.sym} 660 270 0 1 {name=l33 lab=ND}
C {lab_pin.sym} 660 240 0 1 {name=l34 lab=VDDA}
T {turns the mirror off, small to keep its leakage off ND} 600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 240 0 0 {name=M7 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l35 lab=NSUM}
C {lab_pin.sym} 1260 240 0 0 {name=l36 lab=VCAS}
C {lab_pin.sym} 1300 270 0 1 {name=l37 lab=IREF}
C {lab_pin.sym} 1300 240 0 1 {name=l38 lab=VSS}
T {IREF cascode, wide so it stays saturated with NSUM down to the low clamp} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 240 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 210 0 1 {name=l39 lab=IREF}
C {lab_pin.sym} 1900 240 0 0 {name=l40 lab=CAL_ENB}
C {lab_pin.sym} 1940 270 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1940 240 0 1 {name=l42 lab=VSS}
T {clamps IREF to VSS out of calibration} 1880 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M9 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l43 lab=VCAS}
C {lab_pin.sym} -20 480 0 0 {name=l44 lab=VCAS}
C {lab_pin.sym} 20 510 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l46 lab=VSS}
T {long and narrow so IREF sits about 0.3 to 0.4 V up} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 480 0 0 {name=M10 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 620 480 0 0 {name=l48 lab=PB}
C {lab_pin.sym} 660 510 0 1 {name=l49 lab=VCAS}
C {lab_pin.sym} 660 480 0 1 {name=l50 lab=VDDA}
T {1 uA into the VCAS diode} 600 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 480 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 1 {name=l51 lab=VCAS}
C {lab_pin.sym} 1260 480 0 0 {name=l52 lab=CAL_ENB}
C {lab_pin.sym} 1300 510 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1300 480 0 1 {name=l54 lab=VSS}
T {cascode off out of calibration} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 480 0 0 {name=M12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 450 0 1 {name=l55 lab=ND}
C {lab_pin.sym} 1900 480 0 0 {name=l56 lab=VCAS}
C {lab_pin.sym} 1940 510 0 1 {name=l57 lab=NSUM}
C {lab_pin.sym} 1940 480 0 1 {name=l58 lab=VSS}
T {low clamp, holds NSUM where the cascode is still saturated} 1880 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l59 lab=NSUM}
C {lab_pin.sym} -20 720 0 0 {name=l60 lab=NSUM}
C {lab_pin.sym} 20 750 0 1 {name=l61 lab=ND}
C {lab_pin.sym} 20 720 0 1 {name=l62 lab=VSS}
T {high clamp, n-type so no well junction faces NSUM} -40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 720 0 0 {name=M14 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 1 {name=l63 lab=NSUM}
C {lab_pin.sym} 620 720 0 0 {name=l64 lab=CAL_ENB}
C {lab_pin.sym} 660 750 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 660 720 0 1 {name=l66 lab=VSS}
T {parks NSUM at VSS out of calibration, long for low leakage in it} 600 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 720 0 0 {name=M15 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 1260 720 0 0 {name=l68 lab=PB}
C {lab_pin.sym} 1300 750 0 1 {name=l69 lab=PB}
C {lab_pin.sym} 1300 720 0 1 {name=l70 lab=VDDA}
T {bias diode for the 1 uA sunk from IB} 1240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 720 0 0 {name=M16 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 690 0 1 {name=l71 lab=PB}
C {lab_pin.sym} 1900 720 0 0 {name=l72 lab=ENB}
C {lab_pin.sym} 1940 750 0 1 {name=l73 lab=IB}
C {lab_pin.sym} 1940 720 0 1 {name=l74 lab=VDDA}
T {opens the IB path when off} 1880 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=M17 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} -20 960 0 0 {name=l76 lab=EN}
C {lab_pin.sym} 20 990 0 1 {name=l77 lab=PB}
C {lab_pin.sym} 20 960 0 1 {name=l78 lab=VDDA}
T {bias off} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 960 0 0 {name=M18 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 620 960 0 0 {name=l80 lab=PB}
C {lab_pin.sym} 660 990 0 1 {name=l81 lab=TAIL}
C {lab_pin.sym} 660 960 0 1 {name=l82 lab=VDDA}
T {tail, 2 uA} 600 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 960 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 1 {name=l83 lab=TAIL}
C {lab_pin.sym} 1260 960 0 0 {name=l84 lab=NSUM}
C {lab_pin.sym} 1300 990 0 1 {name=l85 lab=A1}
C {lab_pin.sym} 1300 960 0 1 {name=l86 lab=TAIL}
T {input pair, 4 um2 for about 3 mV offset} 1240 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 960 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 930 0 1 {name=l87 lab=TAIL}
C {lab_pin.sym} 1900 960 0 0 {name=l88 lab=ND}
C {lab_pin.sym} 1940 990 0 1 {name=l89 lab=O1}
C {lab_pin.sym} 1940 960 0 1 {name=l90 lab=TAIL}
T {input pair} 1880 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M21 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l91 lab=A1}
C {lab_pin.sym} -20 1200 0 0 {name=l92 lab=A1}
C {lab_pin.sym} 20 1230 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l94 lab=VSS}
T {load mirror, long for matching} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1200 0 0 {name=M22 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l95 lab=O1}
C {lab_pin.sym} 620 1200 0 0 {name=l96 lab=A1}
C {lab_pin.sym} 660 1230 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 660 1200 0 1 {name=l98 lab=VSS}
T {load mirror} 600 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1200 0 0 {name=M23 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l99 lab=O2}
C {lab_pin.sym} 1260 1200 0 0 {name=l100 lab=O1}
C {lab_pin.sym} 1300 1230 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1300 1200 0 1 {name=l102 lab=VSS}
T {second stage, 4 times the load mirror, matches the 4 uA load} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1200 0 0 {name=M24 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 1900 1200 0 0 {name=l104 lab=PB}
C {lab_pin.sym} 1940 1230 0 1 {name=l105 lab=O2}
C {lab_pin.sym} 1940 1200 0 1 {name=l106 lab=VDDA}
T {second stage load, 4 uA} 1880 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l107 lab=O1}
C {lab_pin.sym} -20 1440 0 0 {name=l108 lab=ENB}
C {lab_pin.sym} 20 1470 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l110 lab=VSS}
T {second stage off} -40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1440 0 0 {name=M26 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1410 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 620 1440 0 0 {name=l112 lab=EN}
C {lab_pin.sym} 660 1470 0 1 {name=l113 lab=O2}
C {lab_pin.sym} 660 1440 0 1 {name=l114 lab=VDDA}
T {O2 high when off, so CMP is low} 600 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1440 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 1 {name=l115 lab=NSUM}
C {lab_pin.sym} 1280 1470 0 1 {name=l116 lab=VSS}
T {NSUM wiring estimate} 1240 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1440 0 0 {name=M27 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1410 0 1 {name=l117 lab=VDDD}
C {lab_pin.sym} 1900 1440 0 0 {name=l118 lab=O2}
C {lab_pin.sym} 1940 1470 0 1 {name=l119 lab=CMP}
C {lab_pin.sym} 1940 1440 0 1 {name=l120 lab=VDDD}
T {hv gate takes O2 at VDDA, output at VDDD levels} 1880 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1680 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l121 lab=CMP}
C {lab_pin.sym} -20 1680 0 0 {name=l122 lab=O2}
C {lab_pin.sym} 20 1710 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1680 0 1 {name=l124 lab=VSS}
T {output inverter} -40 1730 0 0 0.2 0.2 {}
