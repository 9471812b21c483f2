#!/usr/bin/env tclsh
# Logic bench and reset test of igl_ctrl in Icarus

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# One "name = integer" line, exactly once, or an error
proc logic_bench::read_figure {log name} {
    if {![file readable $log]} {
        error "no log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set values [regexp -all -inline -line "^$name = (-?\\d+)\\s*$" $text]
    if {[llength $values] == 0} {
        error "$log has no '$name = N' line"
    }
    if {[llength $values] != 2} {
        error "$log has [expr {[llength $values] / 2}] '$name' lines"
    }
    return [lindex $values 1]
}

# Icarus writes warnings to stderr, so stderr is kept in the log and only the exit status is judged
proc logic_bench::run {command log} {
    variable root
    set channel [open $log w]
    try {
        exec -ignorestderr {*}$command >@ $channel 2>@ $channel
    } trap CHILDSTATUS {message options} {
        close $channel
        error "[lindex $command 0] failed, see $log"
    } on error {message} {
        close $channel
        error "[lindex $command 0]: $message"
    }
    close $channel
}

proc logic_bench::main {} {
    variable root
    cd $root
    set build build/logic
    file mkdir $build

    run [list iverilog -g2012 -o $build/logic_tb.vvp tests/logic_tb.sv rtl/igl_ctrl.sv model/igl_dac_model.sv] \
        $build/logic_tb.build.log
    run [list iverilog -g2012 -o $build/logic_reset_tb.vvp tests/logic_reset_tb.sv rtl/igl_ctrl.sv] \
        $build/logic_reset_tb.build.log
    run [list vvp -n $build/logic_tb.vvp] $build/logic_tb.log
    run [list vvp -n $build/logic_reset_tb.vvp] $build/logic_reset_tb.log

    set failures [read_figure $build/logic_tb.log failures]
    set unknown [read_figure $build/logic_reset_tb.log unknown_outputs]
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic_bench::main message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
