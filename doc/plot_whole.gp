set terminal pngcairo size 900,420 noenhanced font ',10'
set output 'doc/whole_typical.png'
set title 'whole bench, typical corner, schematic with igl_ctrl in d_cosim (signoff run, 2026-12-21)'
set xlabel 'time (us)'
set ylabel 'current sunk at IOUT (uA)'
set y2label 'DONE (V)'
set y2range [-0.1:1.5]
set ytics nomirror
set y2tics
set grid
set key top left
plot '/tmp/whole_fullrun1/typical/whole.dat' using ($1*1e6):(-$2*1e6) with lines lw 1.5 title 'I(IOUT)', \
     '/tmp/whole_fullrun1/typical/whole.dat' using ($1*1e6):10 axes x1y2 with lines dt 2 title 'DONE'
