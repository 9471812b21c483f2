* igl_dac: core, calibration comparator and output switches, controlled at VDDA levels
*
* Each control comes as a line and its complement from a level shifter in
* igl_analog. CMP goes back to the logic at VDDD levels.

.subckt igl_dac VDDA VDDD VSS IOUT IBIAS IREF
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
+ CMP

xcore VDDA VSS IBIAS NOUT NDUM IB4 OA3_EN_H OA3_EN_HB
+ ROWH0 ROWH1 ROWH2 ROWH3 COLH0 COLH1 COLH2 COLH3
+ COLH4 COLH5 COLH6 COLH7
+ TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4 TRIMH5 TRIMHB0 TRIMHB1
+ TRIMHB2 TRIMHB3 TRIMHB4 TRIMHB5
+ FINEH30 FINEH29 FINEH28 FINEH27 FINEH26 FINEH25 FINEH24 FINEH23
+ FINEH22 FINEH21 FINEH20 FINEH19 FINEH18 FINEH17 FINEH16 FINEH15
+ FINEH14 FINEH13 FINEH12 FINEH11 FINEH10 FINEH9 FINEH8 FINEH7
+ FINEH6 FINEH5 FINEH4 FINEH3 FINEH2 FINEH1 FINEH0
+ FINEHB30 FINEHB29 FINEHB28 FINEHB27 FINEHB26 FINEHB25 FINEHB24 FINEHB23
+ FINEHB22 FINEHB21 FINEHB20 FINEHB19 FINEHB18 FINEHB17 FINEHB16 FINEHB15
+ FINEHB14 FINEHB13 FINEHB12 FINEHB11 FINEHB10 FINEHB9 FINEHB8 FINEHB7
+ FINEHB6 FINEHB5 FINEHB4 FINEHB3 FINEHB2 FINEHB1 FINEHB0
+ igl_core

xcomp VDDA VDDD VSS NOUT IREF IB4 CAL_EN_H CAL_EN_HB CMP_EN_H CMP_EN_HB CMP igl_comp

xoutsw VDDA VSS NOUT NDUM IOUT REL_H REL_HB HOLD_H HOLD_HB igl_outsw
.ends igl_dac
