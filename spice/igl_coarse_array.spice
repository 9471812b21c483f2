* igl_coarse_array: 32 coarse cells, reference diode and 6-bit trim
*
* Cells are chained in code order and wired to ROW and COL in snake order
* (row r = C/8, column C%8 on even rows and 7-C%8 on odd rows), so a one-step
* change of C moves exactly one select line.
*
* Width unit wu = 6u/12.6 = 0.47619u at L = 14u. A cell is 12.6 wu, the
* reference is 96 fixed wu plus TRIM wu, nominally 126 wu at TRIM 30, so a
* unit carries Iref_int / 10 = 1.6 uA there.

.subckt igl_coarse_array VDDA VSS VG NC NF
+ ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5

* reference quarters, one at each corner of the array: 24 wu each
xrefq0 VG VG VSS VSS sg13_hv_nmos w=11.4286u l=14u ng=1 m=1
xrefq1 VG VG VSS VSS sg13_hv_nmos w=11.4286u l=14u ng=1 m=1
xrefq2 VG VG VSS VSS sg13_hv_nmos w=11.4286u l=14u ng=1 m=1
xrefq3 VG VG VSS VSS sg13_hv_nmos w=11.4286u l=14u ng=1 m=1

* trim segments: 1 to 32 wu, each switched onto VG or held off at VSS
xseg0 DT0 VG VSS VSS sg13_hv_nmos w=0.47619u l=14u ng=1 m=1
xseg1 DT1 VG VSS VSS sg13_hv_nmos w=0.95238u l=14u ng=1 m=1
xseg2 DT2 VG VSS VSS sg13_hv_nmos w=1.90476u l=14u ng=1 m=1
xseg3 DT3 VG VSS VSS sg13_hv_nmos w=3.80952u l=14u ng=1 m=1
xseg4 DT4 VG VSS VSS sg13_hv_nmos w=7.61905u l=14u ng=1 m=1
xseg5 DT5 VG VSS VSS sg13_hv_nmos w=15.2381u l=14u ng=1 m=1
* on switches: at most 3.2 uA, a few mV across them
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

* estimated wire loads: straps across the 4 x 8 array
xcwnc NC VSS cparasitic C=400f
xcwnf NF VSS cparasitic C=400f
xcwvg VG VSS cparasitic C=400f
.ends igl_coarse_array
