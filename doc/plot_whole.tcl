#!/usr/bin/env tclsh
# Draws the whole bench's pin current and DONE against time into a PNG with gnuplot
# usage: plot_whole.tcl WHOLE_DAT OUT_PNG TITLE

if {[llength $argv] != 3} {
    puts stderr "usage: plot_whole.tcl WHOLE_DAT OUT_PNG TITLE"
    exit 2
}
lassign $argv data png title
if {![file readable $data]} {
    puts stderr "plot_whole: no data file $data"
    exit 1
}

# columns of whole.dat: time and value pairs; probe current is column 2, DONE column 10
set script [file join [file dirname $png] plot_whole.gp]
set fh [open $script w]
puts $fh "set terminal pngcairo size 900,420 noenhanced font ',10'"
puts $fh "set output '$png'"
puts $fh "set title '$title'"
puts $fh "set xlabel 'time (us)'"
puts $fh "set ylabel 'current sunk at IOUT (uA)'"
puts $fh "set y2label 'DONE (V)'"
puts $fh "set y2range \[-0.1:1.5\]"
puts $fh "set yrange \[-10:60\]"
puts $fh "set ytics nomirror"
puts $fh "set y2tics"
puts $fh "set grid"
puts $fh "set key top left"
puts $fh "plot '$data' using (\$1*1e6):(-\$2*1e6) with lines lw 1.5 title 'I(IOUT)', \\"
puts $fh "     '$data' using (\$1*1e6):10 axes x1y2 with lines dt 2 title 'DONE'"
close $fh
if {[catch {exec gnuplot $script} message]} {
    puts stderr "plot_whole: gnuplot failed: $message"
    exit 1
}
file delete $script
