v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -320 0 0 {name=p5 lab=OUT}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=IB}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=EN}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=p10 lab=IB}
C {lab_pin.sym} 20 -30 0 1 {name=p11 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=p12 lab=VDDA}
T {IB diode, 1 uA} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MPBN l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=p13 lab=VBN}
C {lab_pin.sym} 400 0 0 0 {name=p14 lab=IB}
C {lab_pin.sym} 440 -30 0 1 {name=p15 lab=VDDA}
C {lab_pin.sym} 440 0 0 1 {name=p16 lab=VDDA}
T {0.5 uA into MNB} 490 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=p17 lab=VBN}
C {lab_pin.sym} 820 0 0 0 {name=p18 lab=VBN}
C {lab_pin.sym} 860 30 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=p20 lab=VSS}
T {short L keeps Vdsat near 0.11 V} 910 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MNOFF l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=p21 lab=VBN}
C {lab_pin.sym} 1240 0 0 0 {name=p22 lab=ENB}
C {lab_pin.sym} 1280 30 0 1 {name=p23 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=p24 lab=VSS}
T {EN low: VBN to VSS} 1330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPOFF l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=p25 lab=X}
C {lab_pin.sym} 1660 0 0 0 {name=p26 lab=EN}
C {lab_pin.sym} 1700 -30 0 1 {name=p27 lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=p28 lab=VDDA}
T {EN low: MPO gate to VDDA} 1750 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MNT l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=p29 lab=T}
C {lab_pin.sym} 2080 0 0 0 {name=p30 lab=VBN}
C {lab_pin.sym} 2120 30 0 1 {name=p31 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=p32 lab=VSS}
T {2 uA tail, 0.19 V across it at 0.85 V in} 2170 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M1 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p33 lab=X}
C {lab_pin.sym} -20 260 0 0 {name=p34 lab=INP}
C {lab_pin.sym} 20 290 0 1 {name=p35 lab=T}
C {lab_pin.sym} 20 260 0 1 {name=p36 lab=VSS}
T {wide, weak inversion for 0.85 V in} 70 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=M2 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=p37 lab=D2}
C {lab_pin.sym} 400 260 0 0 {name=p38 lab=INN}
C {lab_pin.sym} 440 290 0 1 {name=p39 lab=T}
C {lab_pin.sym} 440 260 0 1 {name=p40 lab=VSS}
T {matched to M1} 490 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=p41 lab=X}
C {lab_pin.sym} 820 260 0 0 {name=p42 lab=D2}
C {lab_pin.sym} 860 230 0 1 {name=p43 lab=VDDA}
C {lab_pin.sym} 860 260 0 1 {name=p44 lab=VDDA}
T {mirror, Vsg 0.88 V leaves room at 2.65 V} 910 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=p45 lab=D2}
C {lab_pin.sym} 1240 260 0 0 {name=p46 lab=D2}
C {lab_pin.sym} 1280 230 0 1 {name=p47 lab=VDDA}
C {lab_pin.sym} 1280 260 0 1 {name=p48 lab=VDDA}
T {mirror diode} 1330 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=MPO l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=p49 lab=OUT}
C {lab_pin.sym} 1660 260 0 0 {name=p50 lab=X}
C {lab_pin.sym} 1700 230 0 1 {name=p51 lab=VDDA}
C {lab_pin.sym} 1700 260 0 1 {name=p52 lab=VDDA}
T {sources 3.5 uA with 0.35 V across} 1750 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MNO l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=p53 lab=OUT}
C {lab_pin.sym} 2080 260 0 0 {name=p54 lab=VBN}
C {lab_pin.sym} 2120 290 0 1 {name=p55 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=p56 lab=VSS}
T {1.5 uA output sink} 2170 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=RZ w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=p57 lab=X}
C {lab_pin.sym} 0 550 0 1 {name=p58 lab=Z}
T {about 65 kOhm, zero into the LHP} 70 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 520 0 0 {name=CC model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=p59 lab=Z}
C {lab_pin.sym} 420 550 0 1 {name=p60 lab=OUT}
T {1.5 pF Miller} 490 460 0 0 0.2 0.2 {}
