* igl_core: bias, coarse array, fine divider, cascode MC1 and the three amplifiers
*
* Controls arrive at VDDA levels from the level shifters. FINEH and FINEHB are
* listed from bit 30 down to bit 0, as igl_fine declares them.

.subckt igl_core VDDA VSS IBIAS NOUT NDUM IB4 OA3EN OA3ENB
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

xbias VDDA VSS IBIAS VG VREF IB1 IB2 IB3 IB4 NC igl_bias

xarray VDDA VSS VG NC NF ROWH0 ROWH1 ROWH2 ROWH3 COLH0 COLH1 COLH2 COLH3 COLH4 COLH5 COLH6 COLH7
+ TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4 TRIMH5 TRIMHB0 TRIMHB1
+ TRIMHB2 TRIMHB3 TRIMHB4 TRIMHB5
+ igl_coarse_array

xfine VSS NF VGF NOUT NDUM
+ FINEH30 FINEH29 FINEH28 FINEH27 FINEH26 FINEH25 FINEH24 FINEH23
+ FINEH22 FINEH21 FINEH20 FINEH19 FINEH18 FINEH17 FINEH16 FINEH15
+ FINEH14 FINEH13 FINEH12 FINEH11 FINEH10 FINEH9 FINEH8 FINEH7
+ FINEH6 FINEH5 FINEH4 FINEH3 FINEH2 FINEH1 FINEH0
+ FINEHB30 FINEHB29 FINEHB28 FINEHB27 FINEHB26 FINEHB25 FINEHB24 FINEHB23
+ FINEHB22 FINEHB21 FINEHB20 FINEHB19 FINEHB18 FINEHB17 FINEHB16 FINEHB15
+ FINEHB14 FINEHB13 FINEHB12 FINEHB11 FINEHB10 FINEHB9 FINEHB8 FINEHB7
+ FINEHB6 FINEHB5 FINEHB4 FINEHB3 FINEHB2 FINEHB1 FINEHB0
+ igl_fine

* coarse cascode: 64 uA at Vdsat about 0.18 V, so 0.3 V above NC is enough
xmc1 NOUT GC1 NC VSS sg13_hv_nmos w=40u l=1u ng=4 m=1

* OA1 holds NC at NF, OA2 holds NF at VREF, OA3 copies NOUT onto NDUM
xoa1 VDDA VSS NF NC GC1 IB1 igl_ota_fc
xoa2 VDDA VSS VREF NF VGF IB2 igl_ota_fc
xoa3 VDDA VSS NOUT NDUM NDUM IB3 OA3EN OA3ENB igl_ota_miller
.ends igl_core
