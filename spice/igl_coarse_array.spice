* igl_coarse_array: 32 coarse cells, reference diode and 6-bit trim
*
* Cells are chained in code order and wired to ROW and COL in snake order
* (row r = C/8, column C%8 on even rows and 7-C%8 on odd rows), so a one-step
* change of C moves exactly one select line.
*
* Every matched device is built from one finger, 0.86u/24u, so their ratios hold
* over temperature (a 1.1u/28u trim finger against a 9u/21u unit drifted the full
* scale by 1.3 % from 0 to 85 C). A unit is 12 fingers, the reference 88 fixed
* fingers plus TRIM trim units, nominally 120 at TRIM 32, so a unit carries
* Iref_int / 10.
*
* A trim unit is four fingers, two in parallel over two in parallel. It has the
* width of one finger and half its mismatch: with single fingers (sigma 1.3 %)
* the 31 to 32 step, which carries the errors of all 63 units, reached 1.39
* nominal steps. The stack weighs 1.019 to 1.023 fingers over the corners.

.subckt igl_coarse_array VDDA VSS VG NC NF
+ ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5

* reference quarters, one at each corner of the array: 22 fingers each
xrefq0 VG VG VSS VSS sg13_hv_nmos w=18.92u l=24u ng=22 m=1
xrefq1 VG VG VSS VSS sg13_hv_nmos w=18.92u l=24u ng=22 m=1
xrefq2 VG VG VSS VSS sg13_hv_nmos w=18.92u l=24u ng=22 m=1
xrefq3 VG VG VSS VSS sg13_hv_nmos w=18.92u l=24u ng=22 m=1

* trim segments of 1 to 32 units, each switched onto VG or held off at VSS
* unit: 2 x 0.86u/24u over 2 x 0.86u/24u, joined at its own mid node
xfing0_0_0 DT0 VG xfing0_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing0_0_1 DT0 VG xfing0_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing0_0_2 xfing0_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing0_0_3 xfing0_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing1_0_0 DT1 VG xfing1_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing1_0_1 DT1 VG xfing1_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing1_0_2 xfing1_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing1_0_3 xfing1_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing1_1_0 DT1 VG xfing1_1_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing1_1_1 DT1 VG xfing1_1_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing1_1_2 xfing1_1_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing1_1_3 xfing1_1_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_0_0 DT2 VG xfing2_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_0_1 DT2 VG xfing2_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_0_2 xfing2_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_0_3 xfing2_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_1_0 DT2 VG xfing2_1_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_1_1 DT2 VG xfing2_1_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_1_2 xfing2_1_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_1_3 xfing2_1_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_2_0 DT2 VG xfing2_2_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_2_1 DT2 VG xfing2_2_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_2_2 xfing2_2_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_2_3 xfing2_2_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_3_0 DT2 VG xfing2_3_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_3_1 DT2 VG xfing2_3_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_3_2 xfing2_3_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_3_3 xfing2_3_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_0_0 DT3 VG xfing3_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_0_1 DT3 VG xfing3_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_0_2 xfing3_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_0_3 xfing3_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_1_0 DT3 VG xfing3_1_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_1_1 DT3 VG xfing3_1_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_1_2 xfing3_1_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_1_3 xfing3_1_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_2_0 DT3 VG xfing3_2_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_2_1 DT3 VG xfing3_2_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_2_2 xfing3_2_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_2_3 xfing3_2_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_3_0 DT3 VG xfing3_3_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_3_1 DT3 VG xfing3_3_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_3_2 xfing3_3_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_3_3 xfing3_3_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_4_0 DT3 VG xfing3_4_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_4_1 DT3 VG xfing3_4_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_4_2 xfing3_4_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_4_3 xfing3_4_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_5_0 DT3 VG xfing3_5_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_5_1 DT3 VG xfing3_5_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_5_2 xfing3_5_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_5_3 xfing3_5_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_6_0 DT3 VG xfing3_6_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_6_1 DT3 VG xfing3_6_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_6_2 xfing3_6_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_6_3 xfing3_6_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_7_0 DT3 VG xfing3_7_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_7_1 DT3 VG xfing3_7_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_7_2 xfing3_7_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_7_3 xfing3_7_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_0_0 DT4 VG xfing4_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_0_1 DT4 VG xfing4_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_0_2 xfing4_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_0_3 xfing4_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_1_0 DT4 VG xfing4_1_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_1_1 DT4 VG xfing4_1_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_1_2 xfing4_1_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_1_3 xfing4_1_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_2_0 DT4 VG xfing4_2_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_2_1 DT4 VG xfing4_2_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_2_2 xfing4_2_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_2_3 xfing4_2_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_3_0 DT4 VG xfing4_3_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_3_1 DT4 VG xfing4_3_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_3_2 xfing4_3_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_3_3 xfing4_3_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_4_0 DT4 VG xfing4_4_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_4_1 DT4 VG xfing4_4_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_4_2 xfing4_4_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_4_3 xfing4_4_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_5_0 DT4 VG xfing4_5_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_5_1 DT4 VG xfing4_5_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_5_2 xfing4_5_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_5_3 xfing4_5_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_6_0 DT4 VG xfing4_6_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_6_1 DT4 VG xfing4_6_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_6_2 xfing4_6_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_6_3 xfing4_6_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_7_0 DT4 VG xfing4_7_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_7_1 DT4 VG xfing4_7_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_7_2 xfing4_7_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_7_3 xfing4_7_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_8_0 DT4 VG xfing4_8_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_8_1 DT4 VG xfing4_8_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_8_2 xfing4_8_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_8_3 xfing4_8_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_9_0 DT4 VG xfing4_9_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_9_1 DT4 VG xfing4_9_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_9_2 xfing4_9_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_9_3 xfing4_9_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_10_0 DT4 VG xfing4_10_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_10_1 DT4 VG xfing4_10_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_10_2 xfing4_10_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_10_3 xfing4_10_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_11_0 DT4 VG xfing4_11_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_11_1 DT4 VG xfing4_11_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_11_2 xfing4_11_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_11_3 xfing4_11_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_12_0 DT4 VG xfing4_12_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_12_1 DT4 VG xfing4_12_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_12_2 xfing4_12_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_12_3 xfing4_12_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_13_0 DT4 VG xfing4_13_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_13_1 DT4 VG xfing4_13_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_13_2 xfing4_13_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_13_3 xfing4_13_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_14_0 DT4 VG xfing4_14_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_14_1 DT4 VG xfing4_14_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_14_2 xfing4_14_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_14_3 xfing4_14_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_15_0 DT4 VG xfing4_15_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_15_1 DT4 VG xfing4_15_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_15_2 xfing4_15_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_15_3 xfing4_15_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_0_0 DT5 VG xfing5_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_0_1 DT5 VG xfing5_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_0_2 xfing5_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_0_3 xfing5_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_1_0 DT5 VG xfing5_1_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_1_1 DT5 VG xfing5_1_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_1_2 xfing5_1_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_1_3 xfing5_1_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_2_0 DT5 VG xfing5_2_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_2_1 DT5 VG xfing5_2_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_2_2 xfing5_2_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_2_3 xfing5_2_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_3_0 DT5 VG xfing5_3_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_3_1 DT5 VG xfing5_3_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_3_2 xfing5_3_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_3_3 xfing5_3_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_4_0 DT5 VG xfing5_4_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_4_1 DT5 VG xfing5_4_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_4_2 xfing5_4_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_4_3 xfing5_4_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_5_0 DT5 VG xfing5_5_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_5_1 DT5 VG xfing5_5_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_5_2 xfing5_5_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_5_3 xfing5_5_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_6_0 DT5 VG xfing5_6_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_6_1 DT5 VG xfing5_6_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_6_2 xfing5_6_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_6_3 xfing5_6_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_7_0 DT5 VG xfing5_7_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_7_1 DT5 VG xfing5_7_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_7_2 xfing5_7_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_7_3 xfing5_7_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_8_0 DT5 VG xfing5_8_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_8_1 DT5 VG xfing5_8_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_8_2 xfing5_8_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_8_3 xfing5_8_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_9_0 DT5 VG xfing5_9_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_9_1 DT5 VG xfing5_9_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_9_2 xfing5_9_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_9_3 xfing5_9_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_10_0 DT5 VG xfing5_10_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_10_1 DT5 VG xfing5_10_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_10_2 xfing5_10_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_10_3 xfing5_10_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_11_0 DT5 VG xfing5_11_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_11_1 DT5 VG xfing5_11_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_11_2 xfing5_11_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_11_3 xfing5_11_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_12_0 DT5 VG xfing5_12_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_12_1 DT5 VG xfing5_12_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_12_2 xfing5_12_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_12_3 xfing5_12_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_13_0 DT5 VG xfing5_13_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_13_1 DT5 VG xfing5_13_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_13_2 xfing5_13_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_13_3 xfing5_13_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_14_0 DT5 VG xfing5_14_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_14_1 DT5 VG xfing5_14_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_14_2 xfing5_14_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_14_3 xfing5_14_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_15_0 DT5 VG xfing5_15_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_15_1 DT5 VG xfing5_15_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_15_2 xfing5_15_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_15_3 xfing5_15_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_16_0 DT5 VG xfing5_16_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_16_1 DT5 VG xfing5_16_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_16_2 xfing5_16_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_16_3 xfing5_16_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_17_0 DT5 VG xfing5_17_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_17_1 DT5 VG xfing5_17_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_17_2 xfing5_17_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_17_3 xfing5_17_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_18_0 DT5 VG xfing5_18_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_18_1 DT5 VG xfing5_18_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_18_2 xfing5_18_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_18_3 xfing5_18_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_19_0 DT5 VG xfing5_19_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_19_1 DT5 VG xfing5_19_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_19_2 xfing5_19_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_19_3 xfing5_19_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_20_0 DT5 VG xfing5_20_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_20_1 DT5 VG xfing5_20_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_20_2 xfing5_20_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_20_3 xfing5_20_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_21_0 DT5 VG xfing5_21_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_21_1 DT5 VG xfing5_21_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_21_2 xfing5_21_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_21_3 xfing5_21_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_22_0 DT5 VG xfing5_22_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_22_1 DT5 VG xfing5_22_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_22_2 xfing5_22_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_22_3 xfing5_22_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_23_0 DT5 VG xfing5_23_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_23_1 DT5 VG xfing5_23_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_23_2 xfing5_23_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_23_3 xfing5_23_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_24_0 DT5 VG xfing5_24_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_24_1 DT5 VG xfing5_24_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_24_2 xfing5_24_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_24_3 xfing5_24_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_25_0 DT5 VG xfing5_25_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_25_1 DT5 VG xfing5_25_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_25_2 xfing5_25_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_25_3 xfing5_25_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_26_0 DT5 VG xfing5_26_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_26_1 DT5 VG xfing5_26_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_26_2 xfing5_26_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_26_3 xfing5_26_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_27_0 DT5 VG xfing5_27_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_27_1 DT5 VG xfing5_27_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_27_2 xfing5_27_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_27_3 xfing5_27_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_28_0 DT5 VG xfing5_28_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_28_1 DT5 VG xfing5_28_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_28_2 xfing5_28_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_28_3 xfing5_28_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_29_0 DT5 VG xfing5_29_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_29_1 DT5 VG xfing5_29_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_29_2 xfing5_29_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_29_3 xfing5_29_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_30_0 DT5 VG xfing5_30_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_30_1 DT5 VG xfing5_30_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_30_2 xfing5_30_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_30_3 xfing5_30_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_31_0 DT5 VG xfing5_31_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_31_1 DT5 VG xfing5_31_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_31_2 xfing5_31_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_31_3 xfing5_31_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1

* on switches: at most 4.3 uA, a few mV across them
xsw0 VG TRIM0 DT0 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsw1 VG TRIM1 DT1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsw2 VG TRIM2 DT2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsw3 VG TRIM3 DT3 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsw4 VG TRIM4 DT4 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsw5 VG TRIM5 DT5 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
* off clamps: a segment that is off carries no current
xoff0 DT0 TRIMB0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xoff1 DT1 TRIMB1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xoff2 DT2 TRIMB2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xoff3 DT3 TRIMB3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xoff4 DT4 TRIMB4 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xoff5 DT5 TRIMB5 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1

* cells in code order
xcell0 VDDA VSS VG NC NF ROW0 COL0 VSS CHAIN0 igl_coarse_cell
xcell1 VDDA VSS VG NC NF ROW0 COL1 CHAIN0 CHAIN1 igl_coarse_cell
xcell2 VDDA VSS VG NC NF ROW0 COL2 CHAIN1 CHAIN2 igl_coarse_cell
xcell3 VDDA VSS VG NC NF ROW0 COL3 CHAIN2 CHAIN3 igl_coarse_cell
xcell4 VDDA VSS VG NC NF ROW0 COL4 CHAIN3 CHAIN4 igl_coarse_cell
xcell5 VDDA VSS VG NC NF ROW0 COL5 CHAIN4 CHAIN5 igl_coarse_cell
xcell6 VDDA VSS VG NC NF ROW0 COL6 CHAIN5 CHAIN6 igl_coarse_cell
xcell7 VDDA VSS VG NC NF ROW0 COL7 CHAIN6 CHAIN7 igl_coarse_cell
xcell8 VDDA VSS VG NC NF ROW1 COL7 CHAIN7 CHAIN8 igl_coarse_cell
xcell9 VDDA VSS VG NC NF ROW1 COL6 CHAIN8 CHAIN9 igl_coarse_cell
xcell10 VDDA VSS VG NC NF ROW1 COL5 CHAIN9 CHAIN10 igl_coarse_cell
xcell11 VDDA VSS VG NC NF ROW1 COL4 CHAIN10 CHAIN11 igl_coarse_cell
xcell12 VDDA VSS VG NC NF ROW1 COL3 CHAIN11 CHAIN12 igl_coarse_cell
xcell13 VDDA VSS VG NC NF ROW1 COL2 CHAIN12 CHAIN13 igl_coarse_cell
xcell14 VDDA VSS VG NC NF ROW1 COL1 CHAIN13 CHAIN14 igl_coarse_cell
xcell15 VDDA VSS VG NC NF ROW1 COL0 CHAIN14 CHAIN15 igl_coarse_cell
xcell16 VDDA VSS VG NC NF ROW2 COL0 CHAIN15 CHAIN16 igl_coarse_cell
xcell17 VDDA VSS VG NC NF ROW2 COL1 CHAIN16 CHAIN17 igl_coarse_cell
xcell18 VDDA VSS VG NC NF ROW2 COL2 CHAIN17 CHAIN18 igl_coarse_cell
xcell19 VDDA VSS VG NC NF ROW2 COL3 CHAIN18 CHAIN19 igl_coarse_cell
xcell20 VDDA VSS VG NC NF ROW2 COL4 CHAIN19 CHAIN20 igl_coarse_cell
xcell21 VDDA VSS VG NC NF ROW2 COL5 CHAIN20 CHAIN21 igl_coarse_cell
xcell22 VDDA VSS VG NC NF ROW2 COL6 CHAIN21 CHAIN22 igl_coarse_cell
xcell23 VDDA VSS VG NC NF ROW2 COL7 CHAIN22 CHAIN23 igl_coarse_cell
xcell24 VDDA VSS VG NC NF ROW3 COL7 CHAIN23 CHAIN24 igl_coarse_cell
xcell25 VDDA VSS VG NC NF ROW3 COL6 CHAIN24 CHAIN25 igl_coarse_cell
xcell26 VDDA VSS VG NC NF ROW3 COL5 CHAIN25 CHAIN26 igl_coarse_cell
xcell27 VDDA VSS VG NC NF ROW3 COL4 CHAIN26 CHAIN27 igl_coarse_cell
xcell28 VDDA VSS VG NC NF ROW3 COL3 CHAIN27 CHAIN28 igl_coarse_cell
xcell29 VDDA VSS VG NC NF ROW3 COL2 CHAIN28 CHAIN29 igl_coarse_cell
xcell30 VDDA VSS VG NC NF ROW3 COL1 CHAIN29 CHAIN30 igl_coarse_cell
xcell31 VDDA VSS VG NC NF ROW3 COL0 CHAIN30 CHAIN31 igl_coarse_cell
.ends igl_coarse_array
