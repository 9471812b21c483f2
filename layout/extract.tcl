# Capacitance extraction of the drawn array for simulation: parallel fingers of one size are merged into one
# multiplied device, as the schematic draws them, so the benches evaluate a unit once and not twelve times
# usage: magic -dnull -noconsole -rcfile <kit magicrc> layout/extract.tcl  (reads and writes build/layout)

set work build/layout/pex
file mkdir $work
cd $work
gds readonly true
gds read ../igl_coarse_array.gds
load igl_coarse_array
select top cell

extract no resistance
extract all
ext2spice cthresh 0
ext2spice merge conservative
ext2spice format ngspice
ext2spice -o merged.spice
quit -noprompt
