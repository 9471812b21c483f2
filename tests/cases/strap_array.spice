* two-cell array level for the strap netlist test
.subckt igl_coarse_array VDDA VSS VG NC NF ROW0 COL0 COL1 TRIM0 TRIMB0
xrefq0 VG VG VSS VSS sg13_hv_nmos w=18.92u l=24u ng=22 m=1
xfing0_0_0 DT0 VG xfing0_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing0_0_1 DT0 VG xfing0_0_mid VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing0_0_2 xfing0_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xfing0_0_3 xfing0_0_mid VG VSS VSS sg13_hv_nmos w=0.86u l=24u ng=1 m=1
xsw0 VG TRIM0 DT0 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xoff0 DT0 TRIMB0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xcell0 VDDA VSS VG NC NF ROW0 COL0 VSS CHAIN0 igl_coarse_cell
xcell1 VDDA VSS VG NC NF ROW0 COL1 CHAIN0 CHAIN1 igl_coarse_cell
.ends igl_coarse_array
