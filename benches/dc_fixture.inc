* DC fixture: supplies, bias, reference and the level shifters' 108 output lines as bench sources
*
* The deck drives three sources: CIDX (an index it turns into CODE), TRIMSET (the trim code it turns into TRIMV)
* and MODE (1 while calibrating, 0 after release).

* supplies and bias
vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vddd}
* the bias source and the reference sink run out of compliance at their rails
bibias VDDA IBIAS i = {2u*ibias_rel} * tanh(max(v(VDDA) - v(IBIAS), 0) / 0.1)
ribias VDDA IBIAS 100meg

* reference: 51.2 uA sunk from the IREF pin
biref IREF 0 i = 51.2u * tanh(max(v(IREF), 0) / 0.05)
riref IREF 0 100meg
ciref IREF 0 2p

* Source stepping scales every independent source, so each control line is computed from indices divided
* by the stepping factor and drives v(VDDD) for a one. The logic state then stays put through the ramp.
bscale SCALE 0 v = max(v(VDDA) / {vdd}, 1e-3)
bmode MODEN 0 v = v(MODE) / v(SCALE)
bcidx CIDXN 0 v = v(CIDX) / v(SCALE)
btrimn TRIMN 0 v = v(TRIMSET) / v(SCALE)
bcodeeff CODEEFF 0 v = v(MODEN) > 0.5 ? 1023 : floor(v(CODE) + 0.5)
bcoarse COARSE 0 v = floor(v(CODEEFF)/32 + 0.001)
bfinec FINEC 0 v = v(CODEEFF) - 32*v(COARSE)
brow ROWIDX 0 v = floor(v(COARSE)/8 + 0.001)
bcol COLIDX 0 v = (v(ROWIDX) - 2*floor(v(ROWIDX)/2 + 0.001)) < 0.5 ? v(COARSE) - 8*v(ROWIDX) : 7 - (v(COARSE) - 8*v(ROWIDX))
btrim TRIMC 0 v = floor(v(TRIMV) + 0.5)

* Control lines at VDDA levels, each with its complement, stand for the level shifters' outputs and
* reach igl_dac through 200 Ohm. The shifters themselves run in the whole bench and in blk_ls.
bl_rowh0 DROWH0 0 v = abs(v(ROWIDX) - 0) < 0.5 ? v(VDDA) : 0
bl_rowhb0 DROWHB0 0 v = abs(v(ROWIDX) - 0) < 0.5 ? 0 : v(VDDA)
rl_rowh0 DROWH0 ROWH0 200
rl_rowhb0 DROWHB0 ROWHB0 200
bl_rowh1 DROWH1 0 v = abs(v(ROWIDX) - 1) < 0.5 ? v(VDDA) : 0
bl_rowhb1 DROWHB1 0 v = abs(v(ROWIDX) - 1) < 0.5 ? 0 : v(VDDA)
rl_rowh1 DROWH1 ROWH1 200
rl_rowhb1 DROWHB1 ROWHB1 200
bl_rowh2 DROWH2 0 v = abs(v(ROWIDX) - 2) < 0.5 ? v(VDDA) : 0
bl_rowhb2 DROWHB2 0 v = abs(v(ROWIDX) - 2) < 0.5 ? 0 : v(VDDA)
rl_rowh2 DROWH2 ROWH2 200
rl_rowhb2 DROWHB2 ROWHB2 200
bl_rowh3 DROWH3 0 v = abs(v(ROWIDX) - 3) < 0.5 ? v(VDDA) : 0
bl_rowhb3 DROWHB3 0 v = abs(v(ROWIDX) - 3) < 0.5 ? 0 : v(VDDA)
rl_rowh3 DROWH3 ROWH3 200
rl_rowhb3 DROWHB3 ROWHB3 200
bl_colh0 DCOLH0 0 v = abs(v(COLIDX) - 0) < 0.5 ? v(VDDA) : 0
bl_colhb0 DCOLHB0 0 v = abs(v(COLIDX) - 0) < 0.5 ? 0 : v(VDDA)
rl_colh0 DCOLH0 COLH0 200
rl_colhb0 DCOLHB0 COLHB0 200
bl_colh1 DCOLH1 0 v = abs(v(COLIDX) - 1) < 0.5 ? v(VDDA) : 0
bl_colhb1 DCOLHB1 0 v = abs(v(COLIDX) - 1) < 0.5 ? 0 : v(VDDA)
rl_colh1 DCOLH1 COLH1 200
rl_colhb1 DCOLHB1 COLHB1 200
bl_colh2 DCOLH2 0 v = abs(v(COLIDX) - 2) < 0.5 ? v(VDDA) : 0
bl_colhb2 DCOLHB2 0 v = abs(v(COLIDX) - 2) < 0.5 ? 0 : v(VDDA)
rl_colh2 DCOLH2 COLH2 200
rl_colhb2 DCOLHB2 COLHB2 200
bl_colh3 DCOLH3 0 v = abs(v(COLIDX) - 3) < 0.5 ? v(VDDA) : 0
bl_colhb3 DCOLHB3 0 v = abs(v(COLIDX) - 3) < 0.5 ? 0 : v(VDDA)
rl_colh3 DCOLH3 COLH3 200
rl_colhb3 DCOLHB3 COLHB3 200
bl_colh4 DCOLH4 0 v = abs(v(COLIDX) - 4) < 0.5 ? v(VDDA) : 0
bl_colhb4 DCOLHB4 0 v = abs(v(COLIDX) - 4) < 0.5 ? 0 : v(VDDA)
rl_colh4 DCOLH4 COLH4 200
rl_colhb4 DCOLHB4 COLHB4 200
bl_colh5 DCOLH5 0 v = abs(v(COLIDX) - 5) < 0.5 ? v(VDDA) : 0
bl_colhb5 DCOLHB5 0 v = abs(v(COLIDX) - 5) < 0.5 ? 0 : v(VDDA)
rl_colh5 DCOLH5 COLH5 200
rl_colhb5 DCOLHB5 COLHB5 200
bl_colh6 DCOLH6 0 v = abs(v(COLIDX) - 6) < 0.5 ? v(VDDA) : 0
bl_colhb6 DCOLHB6 0 v = abs(v(COLIDX) - 6) < 0.5 ? 0 : v(VDDA)
rl_colh6 DCOLH6 COLH6 200
rl_colhb6 DCOLHB6 COLHB6 200
bl_colh7 DCOLH7 0 v = abs(v(COLIDX) - 7) < 0.5 ? v(VDDA) : 0
bl_colhb7 DCOLHB7 0 v = abs(v(COLIDX) - 7) < 0.5 ? 0 : v(VDDA)
rl_colh7 DCOLH7 COLH7 200
rl_colhb7 DCOLHB7 COLHB7 200
bl_fineh0 DFINEH0 0 v = v(FINEC) > 0.5 ? v(VDDA) : 0
bl_finehb0 DFINEHB0 0 v = v(FINEC) > 0.5 ? 0 : v(VDDA)
rl_fineh0 DFINEH0 FINEH0 200
rl_finehb0 DFINEHB0 FINEHB0 200
bl_fineh1 DFINEH1 0 v = v(FINEC) > 1.5 ? v(VDDA) : 0
bl_finehb1 DFINEHB1 0 v = v(FINEC) > 1.5 ? 0 : v(VDDA)
rl_fineh1 DFINEH1 FINEH1 200
rl_finehb1 DFINEHB1 FINEHB1 200
bl_fineh2 DFINEH2 0 v = v(FINEC) > 2.5 ? v(VDDA) : 0
bl_finehb2 DFINEHB2 0 v = v(FINEC) > 2.5 ? 0 : v(VDDA)
rl_fineh2 DFINEH2 FINEH2 200
rl_finehb2 DFINEHB2 FINEHB2 200
bl_fineh3 DFINEH3 0 v = v(FINEC) > 3.5 ? v(VDDA) : 0
bl_finehb3 DFINEHB3 0 v = v(FINEC) > 3.5 ? 0 : v(VDDA)
rl_fineh3 DFINEH3 FINEH3 200
rl_finehb3 DFINEHB3 FINEHB3 200
bl_fineh4 DFINEH4 0 v = v(FINEC) > 4.5 ? v(VDDA) : 0
bl_finehb4 DFINEHB4 0 v = v(FINEC) > 4.5 ? 0 : v(VDDA)
rl_fineh4 DFINEH4 FINEH4 200
rl_finehb4 DFINEHB4 FINEHB4 200
bl_fineh5 DFINEH5 0 v = v(FINEC) > 5.5 ? v(VDDA) : 0
bl_finehb5 DFINEHB5 0 v = v(FINEC) > 5.5 ? 0 : v(VDDA)
rl_fineh5 DFINEH5 FINEH5 200
rl_finehb5 DFINEHB5 FINEHB5 200
bl_fineh6 DFINEH6 0 v = v(FINEC) > 6.5 ? v(VDDA) : 0
bl_finehb6 DFINEHB6 0 v = v(FINEC) > 6.5 ? 0 : v(VDDA)
rl_fineh6 DFINEH6 FINEH6 200
rl_finehb6 DFINEHB6 FINEHB6 200
bl_fineh7 DFINEH7 0 v = v(FINEC) > 7.5 ? v(VDDA) : 0
bl_finehb7 DFINEHB7 0 v = v(FINEC) > 7.5 ? 0 : v(VDDA)
rl_fineh7 DFINEH7 FINEH7 200
rl_finehb7 DFINEHB7 FINEHB7 200
bl_fineh8 DFINEH8 0 v = v(FINEC) > 8.5 ? v(VDDA) : 0
bl_finehb8 DFINEHB8 0 v = v(FINEC) > 8.5 ? 0 : v(VDDA)
rl_fineh8 DFINEH8 FINEH8 200
rl_finehb8 DFINEHB8 FINEHB8 200
bl_fineh9 DFINEH9 0 v = v(FINEC) > 9.5 ? v(VDDA) : 0
bl_finehb9 DFINEHB9 0 v = v(FINEC) > 9.5 ? 0 : v(VDDA)
rl_fineh9 DFINEH9 FINEH9 200
rl_finehb9 DFINEHB9 FINEHB9 200
bl_fineh10 DFINEH10 0 v = v(FINEC) > 10.5 ? v(VDDA) : 0
bl_finehb10 DFINEHB10 0 v = v(FINEC) > 10.5 ? 0 : v(VDDA)
rl_fineh10 DFINEH10 FINEH10 200
rl_finehb10 DFINEHB10 FINEHB10 200
bl_fineh11 DFINEH11 0 v = v(FINEC) > 11.5 ? v(VDDA) : 0
bl_finehb11 DFINEHB11 0 v = v(FINEC) > 11.5 ? 0 : v(VDDA)
rl_fineh11 DFINEH11 FINEH11 200
rl_finehb11 DFINEHB11 FINEHB11 200
bl_fineh12 DFINEH12 0 v = v(FINEC) > 12.5 ? v(VDDA) : 0
bl_finehb12 DFINEHB12 0 v = v(FINEC) > 12.5 ? 0 : v(VDDA)
rl_fineh12 DFINEH12 FINEH12 200
rl_finehb12 DFINEHB12 FINEHB12 200
bl_fineh13 DFINEH13 0 v = v(FINEC) > 13.5 ? v(VDDA) : 0
bl_finehb13 DFINEHB13 0 v = v(FINEC) > 13.5 ? 0 : v(VDDA)
rl_fineh13 DFINEH13 FINEH13 200
rl_finehb13 DFINEHB13 FINEHB13 200
bl_fineh14 DFINEH14 0 v = v(FINEC) > 14.5 ? v(VDDA) : 0
bl_finehb14 DFINEHB14 0 v = v(FINEC) > 14.5 ? 0 : v(VDDA)
rl_fineh14 DFINEH14 FINEH14 200
rl_finehb14 DFINEHB14 FINEHB14 200
bl_fineh15 DFINEH15 0 v = v(FINEC) > 15.5 ? v(VDDA) : 0
bl_finehb15 DFINEHB15 0 v = v(FINEC) > 15.5 ? 0 : v(VDDA)
rl_fineh15 DFINEH15 FINEH15 200
rl_finehb15 DFINEHB15 FINEHB15 200
bl_fineh16 DFINEH16 0 v = v(FINEC) > 16.5 ? v(VDDA) : 0
bl_finehb16 DFINEHB16 0 v = v(FINEC) > 16.5 ? 0 : v(VDDA)
rl_fineh16 DFINEH16 FINEH16 200
rl_finehb16 DFINEHB16 FINEHB16 200
bl_fineh17 DFINEH17 0 v = v(FINEC) > 17.5 ? v(VDDA) : 0
bl_finehb17 DFINEHB17 0 v = v(FINEC) > 17.5 ? 0 : v(VDDA)
rl_fineh17 DFINEH17 FINEH17 200
rl_finehb17 DFINEHB17 FINEHB17 200
bl_fineh18 DFINEH18 0 v = v(FINEC) > 18.5 ? v(VDDA) : 0
bl_finehb18 DFINEHB18 0 v = v(FINEC) > 18.5 ? 0 : v(VDDA)
rl_fineh18 DFINEH18 FINEH18 200
rl_finehb18 DFINEHB18 FINEHB18 200
bl_fineh19 DFINEH19 0 v = v(FINEC) > 19.5 ? v(VDDA) : 0
bl_finehb19 DFINEHB19 0 v = v(FINEC) > 19.5 ? 0 : v(VDDA)
rl_fineh19 DFINEH19 FINEH19 200
rl_finehb19 DFINEHB19 FINEHB19 200
bl_fineh20 DFINEH20 0 v = v(FINEC) > 20.5 ? v(VDDA) : 0
bl_finehb20 DFINEHB20 0 v = v(FINEC) > 20.5 ? 0 : v(VDDA)
rl_fineh20 DFINEH20 FINEH20 200
rl_finehb20 DFINEHB20 FINEHB20 200
bl_fineh21 DFINEH21 0 v = v(FINEC) > 21.5 ? v(VDDA) : 0
bl_finehb21 DFINEHB21 0 v = v(FINEC) > 21.5 ? 0 : v(VDDA)
rl_fineh21 DFINEH21 FINEH21 200
rl_finehb21 DFINEHB21 FINEHB21 200
bl_fineh22 DFINEH22 0 v = v(FINEC) > 22.5 ? v(VDDA) : 0
bl_finehb22 DFINEHB22 0 v = v(FINEC) > 22.5 ? 0 : v(VDDA)
rl_fineh22 DFINEH22 FINEH22 200
rl_finehb22 DFINEHB22 FINEHB22 200
bl_fineh23 DFINEH23 0 v = v(FINEC) > 23.5 ? v(VDDA) : 0
bl_finehb23 DFINEHB23 0 v = v(FINEC) > 23.5 ? 0 : v(VDDA)
rl_fineh23 DFINEH23 FINEH23 200
rl_finehb23 DFINEHB23 FINEHB23 200
bl_fineh24 DFINEH24 0 v = v(FINEC) > 24.5 ? v(VDDA) : 0
bl_finehb24 DFINEHB24 0 v = v(FINEC) > 24.5 ? 0 : v(VDDA)
rl_fineh24 DFINEH24 FINEH24 200
rl_finehb24 DFINEHB24 FINEHB24 200
bl_fineh25 DFINEH25 0 v = v(FINEC) > 25.5 ? v(VDDA) : 0
bl_finehb25 DFINEHB25 0 v = v(FINEC) > 25.5 ? 0 : v(VDDA)
rl_fineh25 DFINEH25 FINEH25 200
rl_finehb25 DFINEHB25 FINEHB25 200
bl_fineh26 DFINEH26 0 v = v(FINEC) > 26.5 ? v(VDDA) : 0
bl_finehb26 DFINEHB26 0 v = v(FINEC) > 26.5 ? 0 : v(VDDA)
rl_fineh26 DFINEH26 FINEH26 200
rl_finehb26 DFINEHB26 FINEHB26 200
bl_fineh27 DFINEH27 0 v = v(FINEC) > 27.5 ? v(VDDA) : 0
bl_finehb27 DFINEHB27 0 v = v(FINEC) > 27.5 ? 0 : v(VDDA)
rl_fineh27 DFINEH27 FINEH27 200
rl_finehb27 DFINEHB27 FINEHB27 200
bl_fineh28 DFINEH28 0 v = v(FINEC) > 28.5 ? v(VDDA) : 0
bl_finehb28 DFINEHB28 0 v = v(FINEC) > 28.5 ? 0 : v(VDDA)
rl_fineh28 DFINEH28 FINEH28 200
rl_finehb28 DFINEHB28 FINEHB28 200
bl_fineh29 DFINEH29 0 v = v(FINEC) > 29.5 ? v(VDDA) : 0
bl_finehb29 DFINEHB29 0 v = v(FINEC) > 29.5 ? 0 : v(VDDA)
rl_fineh29 DFINEH29 FINEH29 200
rl_finehb29 DFINEHB29 FINEHB29 200
bl_fineh30 DFINEH30 0 v = v(FINEC) > 30.5 ? v(VDDA) : 0
bl_finehb30 DFINEHB30 0 v = v(FINEC) > 30.5 ? 0 : v(VDDA)
rl_fineh30 DFINEH30 FINEH30 200
rl_finehb30 DFINEHB30 FINEHB30 200
bl_trimh0 DTRIMH0 0 v = (floor(v(TRIMC)/1 + 0.001) - 2*floor(v(TRIMC)/2 + 0.001)) > 0.5 ? v(VDDA) : 0
bl_trimhb0 DTRIMHB0 0 v = (floor(v(TRIMC)/1 + 0.001) - 2*floor(v(TRIMC)/2 + 0.001)) > 0.5 ? 0 : v(VDDA)
rl_trimh0 DTRIMH0 TRIMH0 200
rl_trimhb0 DTRIMHB0 TRIMHB0 200
bl_trimh1 DTRIMH1 0 v = (floor(v(TRIMC)/2 + 0.001) - 2*floor(v(TRIMC)/4 + 0.001)) > 0.5 ? v(VDDA) : 0
bl_trimhb1 DTRIMHB1 0 v = (floor(v(TRIMC)/2 + 0.001) - 2*floor(v(TRIMC)/4 + 0.001)) > 0.5 ? 0 : v(VDDA)
rl_trimh1 DTRIMH1 TRIMH1 200
rl_trimhb1 DTRIMHB1 TRIMHB1 200
bl_trimh2 DTRIMH2 0 v = (floor(v(TRIMC)/4 + 0.001) - 2*floor(v(TRIMC)/8 + 0.001)) > 0.5 ? v(VDDA) : 0
bl_trimhb2 DTRIMHB2 0 v = (floor(v(TRIMC)/4 + 0.001) - 2*floor(v(TRIMC)/8 + 0.001)) > 0.5 ? 0 : v(VDDA)
rl_trimh2 DTRIMH2 TRIMH2 200
rl_trimhb2 DTRIMHB2 TRIMHB2 200
bl_trimh3 DTRIMH3 0 v = (floor(v(TRIMC)/8 + 0.001) - 2*floor(v(TRIMC)/16 + 0.001)) > 0.5 ? v(VDDA) : 0
bl_trimhb3 DTRIMHB3 0 v = (floor(v(TRIMC)/8 + 0.001) - 2*floor(v(TRIMC)/16 + 0.001)) > 0.5 ? 0 : v(VDDA)
rl_trimh3 DTRIMH3 TRIMH3 200
rl_trimhb3 DTRIMHB3 TRIMHB3 200
bl_trimh4 DTRIMH4 0 v = (floor(v(TRIMC)/16 + 0.001) - 2*floor(v(TRIMC)/32 + 0.001)) > 0.5 ? v(VDDA) : 0
bl_trimhb4 DTRIMHB4 0 v = (floor(v(TRIMC)/16 + 0.001) - 2*floor(v(TRIMC)/32 + 0.001)) > 0.5 ? 0 : v(VDDA)
rl_trimh4 DTRIMH4 TRIMH4 200
rl_trimhb4 DTRIMHB4 TRIMHB4 200
bl_trimh5 DTRIMH5 0 v = (floor(v(TRIMC)/32 + 0.001) - 2*floor(v(TRIMC)/64 + 0.001)) > 0.5 ? v(VDDA) : 0
bl_trimhb5 DTRIMHB5 0 v = (floor(v(TRIMC)/32 + 0.001) - 2*floor(v(TRIMC)/64 + 0.001)) > 0.5 ? 0 : v(VDDA)
rl_trimh5 DTRIMH5 TRIMH5 200
rl_trimhb5 DTRIMHB5 TRIMHB5 200
bl_cmp_en_h DCMP_EN_H 0 v = v(MODEN) > 0.5 ? v(VDDA) : 0
bl_cmp_en_hb DCMP_EN_HB 0 v = v(MODEN) > 0.5 ? 0 : v(VDDA)
rl_cmp_en_h DCMP_EN_H CMP_EN_H 200
rl_cmp_en_hb DCMP_EN_HB CMP_EN_HB 200
bl_cal_en_h DCAL_EN_H 0 v = v(MODEN) > 0.5 ? v(VDDA) : 0
bl_cal_en_hb DCAL_EN_HB 0 v = v(MODEN) > 0.5 ? 0 : v(VDDA)
rl_cal_en_h DCAL_EN_H CAL_EN_H 200
rl_cal_en_hb DCAL_EN_HB CAL_EN_HB 200
bl_hold_h DHOLD_H 0 v = v(MODEN) > 0.5 ? v(VDDA) : 0
bl_hold_hb DHOLD_HB 0 v = v(MODEN) > 0.5 ? 0 : v(VDDA)
rl_hold_h DHOLD_H HOLD_H 200
rl_hold_hb DHOLD_HB HOLD_HB 200
bl_rel_h DREL_H 0 v = v(MODEN) < 0.5 ? v(VDDA) : 0
bl_rel_hb DREL_HB 0 v = v(MODEN) < 0.5 ? 0 : v(VDDA)
rl_rel_h DREL_H REL_H 200
rl_rel_hb DREL_HB REL_HB 200
bl_oa3_en_h DOA3_EN_H 0 v = v(MODEN) < 0.5 ? v(VDDA) : 0
bl_oa3_en_hb DOA3_EN_HB 0 v = v(MODEN) < 0.5 ? 0 : v(VDDA)
rl_oa3_en_h DOA3_EN_H OA3_EN_H 200
rl_oa3_en_hb DOA3_EN_HB OA3_EN_HB 200


* the IP's analog part
xdut VDDA VDDD VSS IOUT IBIAS IREF
+ ROWH0 ROWHB0 ROWH1 ROWHB1 ROWH2 ROWHB2 ROWH3 ROWHB3
+ COLH0 COLHB0 COLH1 COLHB1 COLH2 COLHB2 COLH3 COLHB3
+ COLH4 COLHB4 COLH5 COLHB5 COLH6 COLHB6 COLH7 COLHB7
+ FINEH0 FINEHB0 FINEH1 FINEHB1 FINEH2 FINEHB2 FINEH3 FINEHB3
+ FINEH4 FINEHB4 FINEH5 FINEHB5 FINEH6 FINEHB6 FINEH7 FINEHB7
+ FINEH8 FINEHB8 FINEH9 FINEHB9 FINEH10 FINEHB10 FINEH11 FINEHB11
+ FINEH12 FINEHB12 FINEH13 FINEHB13 FINEH14 FINEHB14 FINEH15 FINEHB15
+ FINEH16 FINEHB16 FINEH17 FINEHB17 FINEH18 FINEHB18 FINEH19 FINEHB19
+ FINEH20 FINEHB20 FINEH21 FINEHB21 FINEH22 FINEHB22 FINEH23 FINEHB23
+ FINEH24 FINEHB24 FINEH25 FINEHB25 FINEH26 FINEHB26 FINEH27 FINEHB27
+ FINEH28 FINEHB28 FINEH29 FINEHB29 FINEH30 FINEHB30 TRIMH0 TRIMHB0
+ TRIMH1 TRIMHB1 TRIMH2 TRIMHB2 TRIMH3 TRIMHB3 TRIMH4 TRIMHB4
+ TRIMH5 TRIMHB5 CMP_EN_H CMP_EN_HB CAL_EN_H CAL_EN_HB REL_H REL_HB
+ HOLD_H HOLD_HB OA3_EN_H OA3_EN_HB
+ CMP igl_dac
vvss VSS 0 0
ccmp CMP 0 5f
