#!/usr/bin/env tclsh
# Time of every bench run of a signoff folder: from the deck's writing to the log's last change

proc run_times {spec_dir} {
    set rows {}
    foreach dir [lsort [glob -nocomplain -type d [file join $spec_dir * *]]] {
        set deck [file join $dir run.sp]
        set log [file join $dir run.log]
        if {![file exists $log]} continue
        set start [expr {[file exists $deck] ? [file mtime $deck] : [file mtime $dir]}]
        lappend rows [list [file tail [file dirname $dir]] [file tail $dir] [expr {[file mtime $log] - $start}]]
    }
    return $rows
}

# Longest run, run count and summed time of each bench
proc bench_summary {rows} {
    set summary [dict create]
    foreach row $rows {
        lassign $row bench run seconds
        if {![dict exists $summary $bench]} { dict set summary $bench [list 0 0 0] }
        lassign [dict get $summary $bench] longest count total
        dict set summary $bench [list [expr {max($longest, $seconds)}] [incr count] [expr {$total + $seconds}]]
    }
    return $summary
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set spec_dir [file join [lindex $argv 0] spec]
    if {[llength $argv] != 1 || ![file isdirectory $spec_dir]} {
        puts stderr "usage: bench_times.tcl SIGNOFF_OUTPUT_FOLDER (with a spec folder)"
        exit 1
    }
    set rows [run_times $spec_dir]
    if {[llength $rows] == 0} {
        puts stderr "bench_times: no bench run with a log under $spec_dir"
        exit 1
    }
    set all 0
    dict for {bench value} [bench_summary $rows] {
        lassign $value longest count total
        puts [format "%-12s %4d runs, longest %6d s, all runs %7d s" $bench $count $longest $total]
        incr all $total
    }
    puts [format "all bench runs: %.1f min (one thread each, so this bounds their CPU time)" [expr {$all / 60.0}]]
}
