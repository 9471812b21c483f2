package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas bench_times.tcl]

test summary-1 {the longest and summed runs of each bench, in both orders} -body {
    set a [bench_summary {{dc r1 12} {dc r2 40} {whole r1 7}}]
    set b [bench_summary {{dc r2 40} {whole r1 7} {dc r1 12}}]
    list [dict get $a dc] [dict get $b dc] [dict get $a whole]
} -result {{40 2 52} {40 2 52} {7 1 7}}

set cases [file join [file dirname [file normalize [info script]]] cases]

test main-1 {a folder with no run fails} -setup {
    set root [file join [tcltest::temporaryDirectory] times_empty]
    file mkdir [file join $root spec]
} -body {
    list [catch {exec tclsh [file join [file dirname [file normalize [info script]]] .. meas bench_times.tcl] $root \
        [file join $cases caps_config.toml]} message] [string match "*no bench run*" $message]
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

test times-3 {a command bench runs from its header to its command log} -setup {
    set root [file join [tcltest::temporaryDirectory] times_command]
    file mkdir [file join $root flow typical]
    close [open [file join $root flow typical header.spice] w]
    close [open [file join $root flow typical command.log] w]
    file mtime [file join $root flow typical header.spice] 2000
    file mtime [file join $root flow typical command.log] 2240
} -body {
    run_times $root
} -cleanup {
    file delete -force $root
} -result {{flow typical 240}}

test times-2 {a run with no log is not counted} -setup {
    set root [file join [tcltest::temporaryDirectory] times_nolog]
    file mkdir [file join $root dc typical]
    close [open [file join $root dc typical run.sp] w]
} -body {
    run_times $root
} -cleanup {
    file delete -force $root
} -result {}

test caps-1 {a bench's own cap, and signoff's 30 minutes where it sets none} -body {
    set caps [bench_caps [file join $cases caps_config.toml]]
    list [dict get $caps dc] [dict get $caps comp] [dict size $caps]
} -result {25 30 2}

test caps-2 {a cap that is not a whole number fails} -body {
    bench_caps [file join $cases caps_config_garbled.toml]
} -returnCodes error -match glob -result {unreadable cap*}

test caps-3 {a missing configuration fails} -body {
    bench_caps [file join $cases no_such_config.toml]
} -returnCodes error -match glob -result {no configuration*}

test main-2 {each bench's longest run stands beside its cap, and a cap under three times it is flagged} -setup {
    set root [file join [tcltest::temporaryDirectory] times_caps]
    foreach {bench run seconds} {dc s1 400 dc s2 700 comp c1 30} {
        file mkdir [file join $root spec $bench $run]
        close [open [file join $root spec $bench $run run.sp] w]
        close [open [file join $root spec $bench $run run.log] w]
        file mtime [file join $root spec $bench $run run.sp] 1000
        file mtime [file join $root spec $bench $run run.log] [expr {1000 + $seconds}]
    }
} -body {
    set text [exec tclsh [file join [file dirname [file normalize [info script]]] .. meas bench_times.tcl] $root \
        [file join $cases caps_config.toml]]
    list [regexp {dc +2 runs, longest +700 s, cap +25 min.*three times} $text] \
        [regexp {comp +1 runs, longest +30 s, cap +30 min, all runs +30 s$} [lindex [split $text \n] 0]]
} -cleanup {
    file delete -force $root
} -result {1 1}

cleanupTests
