package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas bench_times.tcl]

test summary-1 {the longest and summed runs of each bench, in both orders} -body {
    set a [bench_summary {{dc r1 12} {dc r2 40} {whole r1 7}}]
    set b [bench_summary {{dc r2 40} {whole r1 7} {dc r1 12}}]
    list [dict get $a dc] [dict get $b dc] [dict get $a whole]
} -result {{40 2 52} {40 2 52} {7 1 7}}

test main-1 {a folder with no run fails} -setup {
    set root [file join [tcltest::temporaryDirectory] times_empty]
    file mkdir [file join $root spec]
} -body {
    list [catch {exec tclsh [file join [file dirname [file normalize [info script]]] .. meas bench_times.tcl] $root} message] [string match "*no bench run*" $message]
} -cleanup {
    file delete -force $root
} -result {1 1}

test times-1 {a run's time runs from its deck to its log} -setup {
    set root [file join [tcltest::temporaryDirectory] times_case]
    file mkdir [file join $root dc typical]
    close [open [file join $root dc typical run.sp] w]
    close [open [file join $root dc typical run.log] w]
    file mtime [file join $root dc typical run.sp] 1000
    file mtime [file join $root dc typical run.log] 1095
} -body {
    run_times $root
} -cleanup {
    file delete -force $root
} -result {{dc typical 95}}

test times-2 {a run with no log is not counted} -setup {
    set root [file join [tcltest::temporaryDirectory] times_nolog]
    file mkdir [file join $root dc typical]
    close [open [file join $root dc typical run.sp] w]
} -body {
    run_times $root
} -cleanup {
    file delete -force $root
} -result {}

cleanupTests
