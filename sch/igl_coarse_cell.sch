v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {igl_coarse_cell: one 1.6 uA unit, chain select logic, double switches to NC and NF} -400 -800 0 0 0.2 0.2 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=VG}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=NC}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=NF}
C {ipin.sym} -400 -550 0 0 {name=p6 lab=ROW}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=COL}
C {ipin.sym} -400 -490 0 0 {name=p8 lab=PREV}
C {opin.sym} -400 -460 0 0 {name=p9 lab=NEXT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MU l=24u w=10.32u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l10 lab=DU}
C {lab_pin.sym} -20 600 0 0 {name=l11 lab=VG}
C {lab_pin.sym} 20 630 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l13 lab=VSS}
T {unit: 12 fingers of the trim finger, 248 um2 for about 0.3 % sigma at 1.6 uA} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPN1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l15 lab=ROW}
C {lab_pin.sym} 20 -270 0 1 {name=l16 lab=SELB}
C {lab_pin.sym} 20 -300 0 1 {name=l17 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MPN2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 180 -300 0 0 {name=l19 lab=COL}
C {lab_pin.sym} 220 -270 0 1 {name=l20 lab=SELB}
C {lab_pin.sym} 220 -300 0 1 {name=l21 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNN1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l22 lab=SELB}
C {lab_pin.sym} -20 -100 0 0 {name=l23 lab=ROW}
C {lab_pin.sym} 20 -70 0 1 {name=l24 lab=NN1}
C {lab_pin.sym} 20 -100 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MNN2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l26 lab=NN1}
C {lab_pin.sym} -20 50 0 0 {name=l27 lab=COL}
C {lab_pin.sym} 20 80 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l29 lab=VSS}
T {minimum hv logic} 60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MPI1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 380 -300 0 0 {name=l31 lab=SELB}
C {lab_pin.sym} 420 -270 0 1 {name=l32 lab=SEL}
C {lab_pin.sym} 420 -300 0 1 {name=l33 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MNI1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l34 lab=SEL}
C {lab_pin.sym} 380 -100 0 0 {name=l35 lab=SELB}
C {lab_pin.sym} 420 -70 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MPR1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 580 -400 0 0 {name=l39 lab=PREV}
C {lab_pin.sym} 620 -370 0 1 {name=l40 lab=NP1}
C {lab_pin.sym} 620 -400 0 1 {name=l41 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=MPR2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l42 lab=NP1}
C {lab_pin.sym} 580 -250 0 0 {name=l43 lab=SEL}
C {lab_pin.sym} 620 -220 0 1 {name=l44 lab=ENC}
C {lab_pin.sym} 620 -250 0 1 {name=l45 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MNR1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l46 lab=ENC}
C {lab_pin.sym} 580 -100 0 0 {name=l47 lab=PREV}
C {lab_pin.sym} 620 -70 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l49 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MNR2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l50 lab=ENC}
C {lab_pin.sym} 780 -100 0 0 {name=l51 lab=SEL}
C {lab_pin.sym} 820 -70 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MPI2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 980 -300 0 0 {name=l55 lab=ENC}
C {lab_pin.sym} 1020 -270 0 1 {name=l56 lab=NEXT}
C {lab_pin.sym} 1020 -300 0 1 {name=l57 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MNI2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l58 lab=NEXT}
C {lab_pin.sym} 980 -100 0 0 {name=l59 lab=ENC}
C {lab_pin.sym} 1020 -70 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MPF1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l62 lab=VDDA}
C {lab_pin.sym} 1180 -400 0 0 {name=l63 lab=PREV}
C {lab_pin.sym} 1220 -370 0 1 {name=l64 lab=NP2}
C {lab_pin.sym} 1220 -400 0 1 {name=l65 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -250 0 0 {name=MPF2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l66 lab=NP2}
C {lab_pin.sym} 1180 -250 0 0 {name=l67 lab=SELB}
C {lab_pin.sym} 1220 -220 0 1 {name=l68 lab=ENF}
C {lab_pin.sym} 1220 -250 0 1 {name=l69 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MNF1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l70 lab=ENF}
C {lab_pin.sym} 1180 -100 0 0 {name=l71 lab=PREV}
C {lab_pin.sym} 1220 -70 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MNF2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l74 lab=ENF}
C {lab_pin.sym} 1380 -100 0 0 {name=l75 lab=SELB}
C {lab_pin.sym} 1420 -70 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1420 -100 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 450 0 0 {name=MSC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l78 lab=MIDC}
C {lab_pin.sym} 180 450 0 0 {name=l79 lab=ENC}
C {lab_pin.sym} 220 480 0 1 {name=l80 lab=DU}
C {lab_pin.sym} 220 450 0 1 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MSC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l82 lab=NC}
C {lab_pin.sym} 180 300 0 0 {name=l83 lab=ENC}
C {lab_pin.sym} 220 330 0 1 {name=l84 lab=MIDC}
C {lab_pin.sym} 220 300 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l86 lab=VDDA}
C {lab_pin.sym} 380 300 0 0 {name=l87 lab=ENC}
C {lab_pin.sym} 420 330 0 1 {name=l88 lab=MIDC}
C {lab_pin.sym} 420 300 0 1 {name=l89 lab=VDDA}
T {series pair: about 7 mV at 1.6 uA, same on both paths} 260 220 0 0 0.2 0.2 {}
T {off: midpoint to VDDA, outer device at negative Vgs} 460 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 450 0 0 {name=MSF1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l90 lab=MIDF}
C {lab_pin.sym} 680 450 0 0 {name=l91 lab=ENF}
C {lab_pin.sym} 720 480 0 1 {name=l92 lab=DU}
C {lab_pin.sym} 720 450 0 1 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MSF2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l94 lab=NF}
C {lab_pin.sym} 680 300 0 0 {name=l95 lab=ENF}
C {lab_pin.sym} 720 330 0 1 {name=l96 lab=MIDF}
C {lab_pin.sym} 720 300 0 1 {name=l97 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MPF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l98 lab=VDDA}
C {lab_pin.sym} 880 300 0 0 {name=l99 lab=ENF}
C {lab_pin.sym} 920 330 0 1 {name=l100 lab=MIDF}
C {lab_pin.sym} 920 300 0 1 {name=l101 lab=VDDA}
T {SEL inverter, minimum size} 460 -160 0 0 0.2 0.2 {}
T {NOR to NC, minimum size: no load but two switch gates} 660 -460 0 0 0.2 0.2 {}
T {NEXT inverter drives one PREV input} 1060 -360 0 0 0.2 0.2 {}
T {NOR to NF, minimum size} 1260 -460 0 0 0.2 0.2 {}
T {pmos twice the nmos width for balanced edges} 60 -160 0 0 0.2 0.2 {}
