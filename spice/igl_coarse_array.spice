* igl_coarse_array: 32 coarse cells, reference diode and 6-bit trim
*
* Cells are chained in code order and wired to ROW and COL in snake order
* (row r = C/8, column C%8 on even rows and 7-C%8 on odd rows), so a one-step
* change of C moves exactly one select line.
*
* Every matched device is built from one finger, 0.86u/24u, so their ratios hold
* over temperature (a 1.1u/28u trim finger against a 9u/21u unit drifted the full
* scale by 1.3 % from 0 to 85 C). A unit is 12 fingers, the reference 88 fixed
* fingers plus TRIM, nominally 120 at TRIM 32, so a unit carries Iref_int / 10.

.subckt igl_coarse_array VDDA VSS VG NC NF
+ ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5

* reference quarters, one at each corner of the array: 22 fingers each
xrefq0 VG VG VSS VSS sg13_hv_nmos w=18.92u l=24u ng=22 m=1
xrefq1 VG VG VSS VSS sg13_hv_nmos w=18.92u l=24u ng=22 m=1
xrefq2 VG VG VSS VSS sg13_hv_nmos w=18.92u l=24u ng=22 m=1
xrefq3 VG VG VSS VSS sg13_hv_nmos w=18.92u l=24u ng=22 m=1

* trim segments of 1 to 32 fingers, each switched onto VG or held off at VSS
xfing0_0 DT0 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing1_0 DT1 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing1_1 DT1 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_0 DT2 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_1 DT2 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_2 DT2 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing2_3 DT2 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_0 DT3 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_1 DT3 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_2 DT3 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_3 DT3 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_4 DT3 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_5 DT3 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_6 DT3 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing3_7 DT3 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_0 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_1 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_2 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_3 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_4 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_5 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_6 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_7 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_8 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_9 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_10 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_11 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_12 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_13 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_14 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing4_15 DT4 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_0 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_1 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_2 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_3 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_4 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_5 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_6 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_7 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_8 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_9 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_10 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_11 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_12 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_13 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_14 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_15 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_16 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_17 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_18 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_19 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_20 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_21 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_22 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_23 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_24 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_25 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_26 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_27 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_28 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_29 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_30 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing5_31 DT5 VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1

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
