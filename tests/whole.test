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

test runtime-1 {the run time runs from the deck to the data file} -setup {
    set deck [tcltest::makeFile {} deck.sp]
    set data [tcltest::makeFile {} data.dat]
    file mtime $deck 2000
    file mtime $data 2812
} -body {
    whole::run_time $deck $data
} -result 812

test runtime-2 {a missing data file fails} -body {
    whole::run_time [file join $cases no_such_deck.sp] [file join $cases no_such_whole.dat]
} -returnCodes error -match glob -result {no file * for the run time}

test read-garbled-1 {a short row fails} -body {
    whole::read_data [file join $cases whole_short_row.dat]
} -returnCodes error -match glob -result {expected 24 columns: *}

test read-missing-1 {a missing file fails} -body {
    whole::read_data [file join $cases no_such_whole.dat]
} -returnCodes error -match glob -result {no data file *}

cleanupTests

# a synthetic run: reset at 12 us, DONE at 91 us, TRIM 29, an ideal DAC 1 % high with a 3 LSB error at code 512
proc synthetic_run {path} {
    set walk {0 1 31 32 33 511 512 992 1023}
    set fh [open $path w]
    for {set step 0} {$step <= 2350} {incr step} {
        set t [expr {$step * 1e-7}]
        set code 0
        set index [expr {int(($t - 100e-6) / 10e-6)}]
        if {$t >= 100e-6 && $index < [llength $walk]} { set code [lindex $walk $index] }
        if {$t >= 200e-6} { set code 1023 }
        set sink [expr {$code * 50e-9 * 1.01}]
        if {$code == 512} { set sink [expr {$sink + 3 * 50e-9}] }
        if {$t >= 200e-6 && $t < 203e-6} { set sink [expr {$sink * ($t - 200e-6) / 3e-6}] }
        set rst [expr {$t >= 12e-6 && $t < 227e-6 ? 1.2 : 0.0}]
        set done [expr {$t >= 91e-6 && $t < 227e-6 ? 1.2 : 0.0}]
        set row [list [expr {-$sink}] -40e-6 -2e-6 $rst $done 0.0]
        foreach bit {5 4 3 2 1 0} { lappend row [expr {(29 >> $bit) & 1 ? 1.2 : 0.0}] }
        set line {}
        foreach value $row { lappend line [format %.6e $t] [format %.9e $value] }
        puts $fh [join $line " "]
    }
    close $fh
}

test report-1 {the figures of a synthetic run} -setup {
    set path [file join [tcltest::temporaryDirectory] synthetic_whole.dat]
    synthetic_run $path
} -body {
    set schedule [dict create walk {0 1 31 32 33 511 512 992 1023} walk_start 100e-6 dwell 10e-6 \
        t_step 200e-6 t_rst2 227e-6]
    set out [whole::report $path $schedule]
} -cleanup {
    file delete $path
} -match regexp -output {cal_cycles = (78\.9\d|79\.\d\d)\ntrim_out = 29\ncal_sat = 0\nfs_err_pct = 1\.0000\nfs_err_abs_pct = 1\.0000\nwalk_err_max_lsb = 3\.0000\ni_supply_max_ua = 42\.000\nsettle_us = 2\.9\d\d\n.*}
