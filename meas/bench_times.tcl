#!/usr/bin/env tclsh
# Time of every bench run of a signoff folder: from the deck's (or command's header) writing to the log's last change

proc run_times {spec_dir} {
    set rows {}
    foreach dir [lsort [glob -nocomplain -type d [file join $spec_dir * *]]] {
        set deck [file join $dir run.sp]
        set log [file join $dir run.log]
        if {![file exists $log]} {
            # a command bench writes command.log after its header
            set deck [file join $dir header.spice]
            set log [file join $dir command.log]
        }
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

# Cap of every [[bench]] of a signoff configuration, in minutes; signoff gives a bench 30 when it sets none
proc bench_caps {path} {
    if {![file readable $path]} { error "no configuration $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set caps [dict create]
    set name {}
    set in_bench 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$in_bench && $name eq {}} { error "a bench without a name in $path" }
            set in_bench [expr {$line eq {[[bench]]}}]
            set name {}
            continue
        }
        if {!$in_bench} continue
        if {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            dict set caps $name 30
        } elseif {[regexp {^minutes\s*=\s*(.*)$} $line -> value]} {
            if {$name eq {} || ![string is integer -strict [string trim $value]]} {
                error "unreadable cap in $path: $line"
            }
            dict set caps $name [string trim $value]
        }
    }
    if {$in_bench && $name eq {}} { error "a bench without a name in $path" }
    return $caps
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set spec_dir [file join [lindex $argv 0] spec]
    if {[llength $argv] != 2 || ![file isdirectory $spec_dir]} {
        puts stderr "usage: bench_times.tcl SIGNOFF_OUTPUT_FOLDER CONFIGURATION (the folder with a spec folder)"
        exit 1
    }
    set caps [bench_caps [lindex $argv 1]]
    set rows [run_times $spec_dir]
    if {[llength $rows] == 0} {
        puts stderr "bench_times: no bench run with a log under $spec_dir"
        exit 1
    }
    set all 0
    dict for {bench value} [bench_summary $rows] {
        lassign $value longest count total
        if {![dict exists $caps $bench]} {
            puts stderr "bench_times: $bench has no entry in [lindex $argv 1]"
            exit 1
        }
        set cap [dict get $caps $bench]
        set note [expr {60 * $cap >= 3 * $longest ? "" : "  (cap under three times the longest run)"}]
        puts [format "%-12s %4d runs, longest %6d s, cap %3d min, all runs %7d s%s" $bench $count $longest $cap $total $note]
        incr all $total
    }
    puts [format "all bench runs: %.1f min (one thread each, so this bounds their CPU time)" [expr {$all / 60.0}]]
}
