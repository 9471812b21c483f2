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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p7 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=IB}
C {lab_pin.sym} 20 -30 0 1 {name=p9 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=VDDA}
T {IB diode, 1 uA} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MPT l=16u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=p11 lab=VS}
C {lab_pin.sym} 400 0 0 0 {name=p12 lab=IB}
C {lab_pin.sym} 440 -30 0 1 {name=p13 lab=VDDA}
C {lab_pin.sym} 440 0 0 1 {name=p14 lab=VDDA}
T {tail 2 uA, twice MPB} 490 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPBN l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=p15 lab=VBN}
C {lab_pin.sym} 820 0 0 0 {name=p16 lab=IB}
C {lab_pin.sym} 860 -30 0 1 {name=p17 lab=VDDA}
C {lab_pin.sym} 860 0 0 1 {name=p18 lab=VDDA}
T {0.25 uA into MNB} 910 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MPBC l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=p19 lab=VBNC}
C {lab_pin.sym} 1240 0 0 0 {name=p20 lab=IB}
C {lab_pin.sym} 1280 -30 0 1 {name=p21 lab=VDDA}
C {lab_pin.sym} 1280 0 0 1 {name=p22 lab=VDDA}
T {0.25 uA into MNBC} 1330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MNB l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=p23 lab=VBN}
C {lab_pin.sym} 1660 0 0 0 {name=p24 lab=VBN}
C {lab_pin.sym} 1700 30 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=p26 lab=VSS}
T {1/8 of MNS1, same L} 1750 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MNBC l=24u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=p27 lab=VBNC}
C {lab_pin.sym} 2080 0 0 0 {name=p28 lab=VBNC}
C {lab_pin.sym} 2120 30 0 1 {name=p29 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=p30 lab=VSS}
T {long L puts F1 and F2 near 0.37 V} 2170 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNBP l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p31 lab=VBPC}
C {lab_pin.sym} -20 260 0 0 {name=p32 lab=VBN}
C {lab_pin.sym} 20 290 0 1 {name=p33 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=p34 lab=VSS}
T {0.25 uA for VBPC} 70 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MPBP l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=p35 lab=VBPC}
C {lab_pin.sym} 400 260 0 0 {name=p36 lab=VBPC}
C {lab_pin.sym} 440 230 0 1 {name=p37 lab=VDDA}
C {lab_pin.sym} 440 260 0 1 {name=p38 lab=VDDA}
T {long L, keeps 0.7 V across MPL1 and MPL2} 490 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=M1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=p39 lab=F1}
C {lab_pin.sym} 820 260 0 0 {name=p40 lab=INP}
C {lab_pin.sym} 860 230 0 1 {name=p41 lab=VS}
C {lab_pin.sym} 860 260 0 1 {name=p42 lab=VS}
T {weak inversion, 80 um2 for 1.3 mV offset sigma} 910 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=M2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=p43 lab=F2}
C {lab_pin.sym} 1240 260 0 0 {name=p44 lab=INN}
C {lab_pin.sym} 1280 230 0 1 {name=p45 lab=VS}
C {lab_pin.sym} 1280 260 0 1 {name=p46 lab=VS}
T {matched to M1} 1330 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=MPWS l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=p47 lab=W}
C {lab_pin.sym} 1660 260 0 0 {name=p48 lab=IB}
C {lab_pin.sym} 1700 230 0 1 {name=p49 lab=VDDA}
C {lab_pin.sym} 1700 260 0 1 {name=p50 lab=VDDA}
T {0.25 uA follower bias} 1750 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=MPW l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=p51 lab=VSS}
C {lab_pin.sym} 2080 260 0 0 {name=p52 lab=INP}
C {lab_pin.sym} 2120 230 0 1 {name=p53 lab=W}
C {lab_pin.sym} 2120 260 0 1 {name=p54 lab=W}
T {strong inversion, floor at INP + 0.19 V} 2170 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MCL l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p55 lab=VDDA}
C {lab_pin.sym} -20 520 0 0 {name=p56 lab=W}
C {lab_pin.sym} 20 550 0 1 {name=p57 lab=OUT}
C {lab_pin.sym} 20 520 0 1 {name=p58 lab=VSS}
T {floor clamp, 0.4 V off at one unit} 70 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MNS1 l=16u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=p59 lab=F1}
C {lab_pin.sym} 400 520 0 0 {name=p60 lab=VBN}
C {lab_pin.sym} 440 550 0 1 {name=p61 lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=p62 lab=VSS}
T {2.3 uA sink, long L for offset} 490 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MNS2 l=16u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=p63 lab=F2}
C {lab_pin.sym} 820 520 0 0 {name=p64 lab=VBN}
C {lab_pin.sym} 860 550 0 1 {name=p65 lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=p66 lab=VSS}
T {matched to MNS1} 910 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=MNC1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=p67 lab=A}
C {lab_pin.sym} 1240 520 0 0 {name=p68 lab=VBNC}
C {lab_pin.sym} 1280 550 0 1 {name=p69 lab=F1}
C {lab_pin.sym} 1280 520 0 1 {name=p70 lab=VSS}
T {cascode} 1330 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MNC2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=p71 lab=OUT}
C {lab_pin.sym} 1660 520 0 0 {name=p72 lab=VBNC}
C {lab_pin.sym} 1700 550 0 1 {name=p73 lab=F2}
C {lab_pin.sym} 1700 520 0 1 {name=p74 lab=VSS}
T {cascode} 1750 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MPL1 l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=p75 lab=P1}
C {lab_pin.sym} 2080 520 0 0 {name=p76 lab=A}
C {lab_pin.sym} 2120 490 0 1 {name=p77 lab=VDDA}
C {lab_pin.sym} 2120 520 0 1 {name=p78 lab=VDDA}
T {mirror, long L for offset} 2170 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MPL2 l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=p79 lab=P2}
C {lab_pin.sym} -20 780 0 0 {name=p80 lab=A}
C {lab_pin.sym} 20 750 0 1 {name=p81 lab=VDDA}
C {lab_pin.sym} 20 780 0 1 {name=p82 lab=VDDA}
T {matched to MPL1} 70 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=MPC1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=p83 lab=A}
C {lab_pin.sym} 400 780 0 0 {name=p84 lab=VBPC}
C {lab_pin.sym} 440 750 0 1 {name=p85 lab=P1}
C {lab_pin.sym} 440 780 0 1 {name=p86 lab=VDDA}
T {cascode} 490 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=MPC2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=p87 lab=OUT}
C {lab_pin.sym} 820 780 0 0 {name=p88 lab=VBPC}
C {lab_pin.sym} 860 750 0 1 {name=p89 lab=P2}
C {lab_pin.sym} 860 780 0 1 {name=p90 lab=VDDA}
T {cascode} 910 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 780 0 0 {name=CC model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 750 0 1 {name=p91 lab=OUT}
C {lab_pin.sym} 1260 810 0 1 {name=p92 lab=VSS}
T {1.8 pF, OA1 above 58 deg} 1330 720 0 0 0.2 0.2 {}
