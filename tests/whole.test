package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas whole.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# a ramp from 0 to 1 over 0..1 s, then flat, sampled unevenly
set times {0 0.25 0.5 1.0 1.5 2.0 3.0}
set ramp {0 0.25 0.5 1.0 1.0 1.0 1.0}

test crossing-rise-1 {a rising crossing is interpolated} -body {
    format %.3f [whole::crossing $times $ramp 0.4 rise]
} -result 0.400

test crossing-fall-1 {a rising signal has no falling crossing} -body {
    whole::crossing $times $ramp 0.4 fall
} -result {}

test crossing-from-1 {a crossing before t0 is not taken} -body {
    whole::crossing {0 1 2 3 4} {0 1 0 1 0} 0.5 rise 1.5
} -result 2.5

test average-1 {the mean of the ramp's first second is one half} -body {
    format %.4f [whole::average $times $ramp 0 1]
} -result 0.5000

test average-2 {a window across the knee} -body {
    format %.4f [whole::average $times $ramp 0.5 1.5]
} -result 0.8750

test average-outside-1 {a window past the data fails} -body {
    whole::average $times $ramp 2 4
} -returnCodes error -match glob -result {window * outside the data}

test charge-1 {only the positive part counts} -body {
    lassign [whole::positive_charge {0 1 2 3 4} {0 2 0 -2 0} 0 4] charge peak
    format "%.3f %.3f" $charge $peak
} -result {2.000 2.000}

test charge-2 {the same pulse, negative first} -body {
    lassign [whole::positive_charge {0 1 2 3 4} {0 -2 0 3 0} 0 4] charge peak
    format "%.3f %.3f" $charge $peak
} -result {3.000 3.000}

test settle-1 {settling ends at the last sample outside the band} -body {
    format %.3f [whole::settle_time {0 1 2 3 4 5} {0 0.5 0.9 0.98 1.0 1.0} 0 5 1.0 0.05]
} -result 2.000

test settle-2 {an overshoot counts as well as an undershoot} -body {
    format %.3f [whole::settle_time {0 1 2 3 4 5} {0 1.5 1.2 1.02 1.0 1.0} 0 5 1.0 0.05]
} -result 2.000

test runtime-1 {the elapsed time is read from the log} -body {
    whole::run_time [file join $cases whole_run_known.log]
} -result 812.25

test runtime-2 {a log without the line fails} -body {
    whole::run_time [file join $cases whole_run_missing.log]
} -returnCodes error -match glob -result {no elapsed time in *}

test read-garbled-1 {a short row fails} -body {
    whole::read_data [file join $cases whole_short_row.dat]
} -returnCodes error -match glob -result {expected 24 columns: *}

test read-missing-1 {a missing file fails} -body {
    whole::read_data [file join $cases no_such_whole.dat]
} -returnCodes error -match glob -result {no data file *}

cleanupTests
