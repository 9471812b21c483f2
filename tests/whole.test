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

test window-1 {a negative window counts by its magnitude} -body {
    format %.3f [whole::window_max {0 1 2 3 4} {0 0 -4 -4 0} 0 4 1]
} -result 4.000

test window-2 {the worst window first} -body {
    format %.3f [whole::window_max {0 1 2 3 4} {3 3 1 1 1} 0 4 1]
} -result 3.000

test window-3 {the worst window last} -body {
    format %.3f [whole::window_max {0 1 2 3 4} {1 1 1 3 3} 0 4 1]
} -result 3.000

test window-short-1 {a span shorter than one window fails} -body {
    whole::window_max {0 1 2 3 4} {1 1 1 3 3} 0 0.5 1
} -returnCodes error -match glob -result {span * shorter than one window}

test read-garbled-1 {a short row fails} -body {
    whole::read_data [file join $cases whole_short_row.dat]
} -returnCodes error -match glob -result {expected 30 columns: *}

test read-garbled-2 {a row with nan fails} -body {
    whole::read_data [file join $cases whole_nan.dat]
} -returnCodes error -match glob -result {not a number: *}

test read-missing-1 {a missing file fails} -body {
    whole::read_data [file join $cases no_such_whole.dat]
} -returnCodes error -match glob -result {no data file *}

# A synthetic run on a 0.1 us grid: VDDA up at 2 us, VDDD from 4 to 6 us, reset at 12 us, REL at 88 us, DONE at
# 91 us, TRIM 29, an ideal DAC 1 % high with a 3 LSB error at code 512, each code one point into its dwell. Before
# VDDD the IP draws 3.2 mA. Until 88.2 us the pin sinks 2 nA, with a 30 nA pulse from 40 to 41 us, a 50 nA blip at
# 87.5 us and a 5 uA spike at 88.1 us as REL closes, then unit 0's 1.6 uA until 89.2 us. Everything after VDDA comes
# later by delay_steps grid points.
proc synthetic_run {path {delay_steps 0} {with_rel 1}} {
    set walk {0 1 31 32 33 511 512 992 1023}
    set fh [open $path w]
    for {set step 0} {$step <= 2350 + $delay_steps} {incr step} {
        set t [expr {$step * 1e-7}]
        set n [expr {$step - $delay_steps}]
        set code 0
        set index [expr {($n - 1001) / 100}]
        if {$n >= 1001 && $index < [llength $walk]} { set code [lindex $walk $index] }
        if {$n >= 2001} { set code 1023 }
        set sink [expr {$code * 50e-9 * 1.01}]
        if {$code == 512} { set sink [expr {$sink + 3 * 50e-9}] }
        if {$n >= 2001 && $n < 2030} { set sink [expr {$sink * ($n - 2000) / 30.0}] }
        if {$n < 882} { set sink [expr {$sink + 2e-9}] }
        if {$n >= 400 && $n < 410} { set sink [expr {$sink + 30e-9}] }
        if {$n == 875} { set sink [expr {$sink + 50e-9}] }
        if {$n == 881} { set sink [expr {$sink + 5e-6}] }
        if {$n >= 882 && $n < 892} { set sink [expr {$sink + 1.6e-6}] }
        set rst [expr {$n >= 120 && $n < 2270 ? 1.2 : 0.0}]
        set done [expr {$n >= 910 && $n < 2270 ? 1.2 : 0.0}]
        set rel [expr {$with_rel && $n >= 880 && $n < 2270 ? 1.2 : 0.0}]
        set vdda_level [expr {3.3 * min($step / 20.0, 1.0)}]
        set vddd_level [expr {1.2 * min(max(($n - 40) / 20.0, 0.0), 1.0)}]
        set vdda [expr {$n < 45 ? -3.2e-3 : -40e-6}]
        set row [list [expr {-$sink}] $vdda -2e-6 $rst $done 0.0]
        foreach bit {5 4 3 2 1 0} { lappend row [expr {(29 >> $bit) & 1 ? 1.2 : 0.0}] }
        lappend row $rel $vdda_level $vddd_level
        set line {}
        foreach value $row { lappend line [format %.6e $t] [format %.9e $value] }
        puts $fh [join $line " "]
    }
    close $fh
}

set schedule [dict create walk {0 1 31 32 33 511 512 992 1023} walk_start 100e-6 dwell 10e-6 \
    t_step 200e-6 t_rst2 227e-6 vddd_mid 5e-6]

test report-1 {the figures of a synthetic run} -setup {
    set path [file join [tcltest::temporaryDirectory] synthetic_whole.dat]
    synthetic_run $path
} -body {
    whole::report $path $schedule
} -cleanup {
    file delete $path
} -match regexp -output {cal_cycles = (78\.9\d|79\.\d\d)\ntrim_out = 29\ncal_sat = 0\nfs_err_pct = 1\.0000\nfs_err_abs_pct = 1\.0000\nwalk_err_max_lsb = 3\.0000\ni_supply_max_ua = 42\.000\nsettle_us = 2\.9\d\d\n.*}

test report-release-1 {VDDA current before VDDD, pin current before REL and after it} -setup {
    set path [file join [tcltest::temporaryDirectory] synthetic_whole.dat]
    synthetic_run $path
} -body {
    whole::report $path $schedule
} -cleanup {
    file delete $path
} -match regexp -output {.*\ni_pin_prerelease_max_na = 52\.0000\ni_vdda_before_vddd_ua = 3200\.000\ni_pin_before_release_na = 2\.4063\ni_pin_before_release_max_na = 27\.5000\ni_pin_release_na = 448\.0000\n.*}

test report-delay-1 {a VDDD delay moves the schedule, and the figures stay} -setup {
    set path [file join [tcltest::temporaryDirectory] synthetic_whole.dat]
    synthetic_run $path 480
} -body {
    whole::report $path $schedule
} -cleanup {
    file delete $path
} -match regexp -output {cal_cycles = (78\.9\d|79\.\d\d)\ntrim_out = 29\ncal_sat = 0\nfs_err_pct = 1\.0000\nfs_err_abs_pct = 1\.0000\nwalk_err_max_lsb = 3\.0000\ni_supply_max_ua = 42\.000\nsettle_us = 2\.9\d\d\n.*\ni_vdda_before_vddd_ua = 3200\.000\n.*\ni_pin_release_na = 448\.0000\n.*}

test report-norel-1 {a run whose REL never rises fails} -setup {
    set path [file join [tcltest::temporaryDirectory] synthetic_whole.dat]
    synthetic_run $path 0 0
} -body {
    whole::report $path $schedule
} -cleanup {
    file delete $path
} -returnCodes error -result {REL does not rise before DONE}

cleanupTests
