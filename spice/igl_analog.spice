* igl_analog: igl_dac behind the 54 level shifters
*
* Control inputs are the logic's 1.2 V outputs. CMP goes back to the logic at
* VDDD levels. IREF is the bench's 51.2 uA reference, sunk from this pin.

.subckt igl_analog VDDA VDDD VSS IOUT IBIAS IREF
+ ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 COL4 COL5
+ COL6 COL7 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7
+ FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17
+ FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27
+ FINE28 FINE29 FINE30 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CMP_EN
+ CAL_EN REL HOLD OA3_EN
+ CMP

* level shifters
xls_row0 VDDA VDDD VSS ROW0 ROWH0 ROWHB0 igl_ls
xls_row1 VDDA VDDD VSS ROW1 ROWH1 ROWHB1 igl_ls
xls_row2 VDDA VDDD VSS ROW2 ROWH2 ROWHB2 igl_ls
xls_row3 VDDA VDDD VSS ROW3 ROWH3 ROWHB3 igl_ls
xls_col0 VDDA VDDD VSS COL0 COLH0 COLHB0 igl_ls
xls_col1 VDDA VDDD VSS COL1 COLH1 COLHB1 igl_ls
xls_col2 VDDA VDDD VSS COL2 COLH2 COLHB2 igl_ls
xls_col3 VDDA VDDD VSS COL3 COLH3 COLHB3 igl_ls
xls_col4 VDDA VDDD VSS COL4 COLH4 COLHB4 igl_ls
xls_col5 VDDA VDDD VSS COL5 COLH5 COLHB5 igl_ls
xls_col6 VDDA VDDD VSS COL6 COLH6 COLHB6 igl_ls
xls_col7 VDDA VDDD VSS COL7 COLH7 COLHB7 igl_ls
xls_fine0 VDDA VDDD VSS FINE0 FINEH0 FINEHB0 igl_ls
xls_fine1 VDDA VDDD VSS FINE1 FINEH1 FINEHB1 igl_ls
xls_fine2 VDDA VDDD VSS FINE2 FINEH2 FINEHB2 igl_ls
xls_fine3 VDDA VDDD VSS FINE3 FINEH3 FINEHB3 igl_ls
xls_fine4 VDDA VDDD VSS FINE4 FINEH4 FINEHB4 igl_ls
xls_fine5 VDDA VDDD VSS FINE5 FINEH5 FINEHB5 igl_ls
xls_fine6 VDDA VDDD VSS FINE6 FINEH6 FINEHB6 igl_ls
xls_fine7 VDDA VDDD VSS FINE7 FINEH7 FINEHB7 igl_ls
xls_fine8 VDDA VDDD VSS FINE8 FINEH8 FINEHB8 igl_ls
xls_fine9 VDDA VDDD VSS FINE9 FINEH9 FINEHB9 igl_ls
xls_fine10 VDDA VDDD VSS FINE10 FINEH10 FINEHB10 igl_ls
xls_fine11 VDDA VDDD VSS FINE11 FINEH11 FINEHB11 igl_ls
xls_fine12 VDDA VDDD VSS FINE12 FINEH12 FINEHB12 igl_ls
xls_fine13 VDDA VDDD VSS FINE13 FINEH13 FINEHB13 igl_ls
xls_fine14 VDDA VDDD VSS FINE14 FINEH14 FINEHB14 igl_ls
xls_fine15 VDDA VDDD VSS FINE15 FINEH15 FINEHB15 igl_ls
xls_fine16 VDDA VDDD VSS FINE16 FINEH16 FINEHB16 igl_ls
xls_fine17 VDDA VDDD VSS FINE17 FINEH17 FINEHB17 igl_ls
xls_fine18 VDDA VDDD VSS FINE18 FINEH18 FINEHB18 igl_ls
xls_fine19 VDDA VDDD VSS FINE19 FINEH19 FINEHB19 igl_ls
xls_fine20 VDDA VDDD VSS FINE20 FINEH20 FINEHB20 igl_ls
xls_fine21 VDDA VDDD VSS FINE21 FINEH21 FINEHB21 igl_ls
xls_fine22 VDDA VDDD VSS FINE22 FINEH22 FINEHB22 igl_ls
xls_fine23 VDDA VDDD VSS FINE23 FINEH23 FINEHB23 igl_ls
xls_fine24 VDDA VDDD VSS FINE24 FINEH24 FINEHB24 igl_ls
xls_fine25 VDDA VDDD VSS FINE25 FINEH25 FINEHB25 igl_ls
xls_fine26 VDDA VDDD VSS FINE26 FINEH26 FINEHB26 igl_ls
xls_fine27 VDDA VDDD VSS FINE27 FINEH27 FINEHB27 igl_ls
xls_fine28 VDDA VDDD VSS FINE28 FINEH28 FINEHB28 igl_ls
xls_fine29 VDDA VDDD VSS FINE29 FINEH29 FINEHB29 igl_ls
xls_fine30 VDDA VDDD VSS FINE30 FINEH30 FINEHB30 igl_ls
xls_trim0 VDDA VDDD VSS TRIM0 TRIMH0 TRIMHB0 igl_ls
xls_trim1 VDDA VDDD VSS TRIM1 TRIMH1 TRIMHB1 igl_ls
xls_trim2 VDDA VDDD VSS TRIM2 TRIMH2 TRIMHB2 igl_ls
xls_trim3 VDDA VDDD VSS TRIM3 TRIMH3 TRIMHB3 igl_ls
xls_trim4 VDDA VDDD VSS TRIM4 TRIMH4 TRIMHB4 igl_ls
xls_trim5 VDDA VDDD VSS TRIM5 TRIMH5 TRIMHB5 igl_ls
xls_cmp_en VDDA VDDD VSS CMP_EN CMP_EN_H CMP_EN_HB igl_ls
xls_cal_en VDDA VDDD VSS CAL_EN CAL_EN_H CAL_EN_HB igl_ls
xls_rel VDDA VDDD VSS REL REL_H REL_HB igl_ls
xls_hold VDDA VDDD VSS HOLD HOLD_H HOLD_HB igl_ls
xls_oa3_en VDDA VDDD VSS OA3_EN OA3_EN_H OA3_EN_HB igl_ls

xdac VDDA VDDD VSS IOUT IBIAS IREF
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
.ends igl_analog
