package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas bench_times.tcl]

test summary-1 {the longest run of each bench, in both orders} -body {
    set a [bench_summary {{dnl r1 12} {dnl r2 40} {cal r1 7}}]
    set b [bench_summary {{dnl r2 40} {cal r1 7} {dnl r1 12}}]
    list [dict get $a dnl] [dict get $b dnl] [dict get $a cal]
} -result {{40 2} {40 2} {7 1}}

test times-1 {a run's time runs from its deck to its log} -setup {
    set root [file join [tcltest::temporaryDirectory] times_case]
    file mkdir [file join $root dnl typical]
    close [open [file join $root dnl typical run.sp] w]
    close [open [file join $root dnl typical run.log] w]
    file mtime [file join $root dnl typical run.sp] 1000
    file mtime [file join $root dnl typical run.log] 1095
} -body {
    run_times $root
} -cleanup {
    file delete -force $root
} -result {{dnl typical 95}}

test times-2 {a run with no log is not counted} -setup {
    set root [file join [tcltest::temporaryDirectory] times_nolog]
    file mkdir [file join $root dnl typical]
    close [open [file join $root dnl typical run.sp] w]
} -body {
    run_times $root
} -cleanup {
    file delete -force $root
} -result {}

cleanupTests
