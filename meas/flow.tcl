#!/usr/bin/env tclsh
# igl_ctrl through OpenROAD-flow-scripts on ihp-sg13g2, judged at the slow and fast Liberty corners
package require json

namespace eval flow_run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cores 4
    variable libraries {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

proc flow_run::read_text {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Violations left by the detailed router: the metric and the report must agree
proc flow_run::route_violations {metrics report} {
    if {[catch {json::json2dict [read_text $metrics]} values]} {
        error "unreadable $metrics: $values"
    }
    if {![dict exists $values detailedroute__route__drc_errors]} {
        error "$metrics has no detailedroute__route__drc_errors"
    }
    set count [dict get $values detailedroute__route__drc_errors]
    if {![string is integer -strict $count]} {
        error "$metrics gives '$count' route violations"
    }
    set markers [regexp -all -line {^\s*violation type:} [read_text $report]]
    if {$markers != $count} {
        error "$report lists $markers violations, $metrics $count"
    }
    return $count
}

# One "name = number" line, exactly once, from the STA log
proc flow_run::slack {log name} {
    set values [regexp -all -inline -line "^$name = (-?\\d+(?:\\.\\d+)?)\\s*$" [read_text $log]]
    if {[llength $values] != 2} {
        error "$log has [expr {[llength $values] / 2}] '$name = N' lines"
    }
    return [lindex $values 1]
}

proc flow_run::run {command log} {
    set channel [open $log w]
    try {
        exec -ignorestderr {*}$command >@ $channel 2>@ $channel
    } trap CHILDSTATUS {} {
        close $channel
        error "[lindex $command 0] failed, see $log"
    } on error {message} {
        close $channel
        error "[lindex $command 0]: $message"
    }
    close $channel
}

proc flow_run::main {} {
    variable root
    variable cores
    variable libraries

    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    cd $root
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work

    # ORFS reads NUM_CORES from the environment
    set ::env(NUM_CORES) $cores
    run [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work] \
        $work/make.log

    set logs $work/logs/ihp-sg13g2/igl_ctrl/base
    set reports $work/reports/ihp-sg13g2/igl_ctrl/base
    set violations [route_violations $logs/5_2_route.json $reports/5_route_drc.rpt]

    set ::env(IGL_RESULTS) $work/results/ihp-sg13g2/igl_ctrl/base
    set ::env(IGL_SDC) [file join $root flow constraint.sdc]
    set setup {}
    set hold {}
    dict for {corner library} $libraries {
        set ::env(IGL_LIB) $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/$library
        run [list openroad -no_init -no_splash -exit [file join $root flow sta.tcl]] $work/sta_$corner.log
        lappend setup [slack $work/sta_$corner.log setup_slack_ns]
        lappend hold [slack $work/sta_$corner.log hold_slack_ns]
    }

    puts "route_violations = $violations"
    puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
    puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow_run::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
