# Parser of meas/logic.tcl
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas logic.tcl]
set cases [file join $root tests cases]

test logic-1.1 {failures read from a bench log} -body {
    logic_bench::read_figure [file join $cases logic_tb_known.log] failures
} -result 3

test logic-1.2 {unknown outputs read from a reset log} -body {
    logic_bench::read_figure [file join $cases logic_reset_known.log] unknown_outputs
} -result 4

test logic-2.1 {a garbled figure is refused} -body {
    logic_bench::read_figure [file join $cases logic_tb_garbled.log] failures
} -returnCodes error -match glob -result {*no 'failures = N' line}

test logic-2.2 {a figure printed twice is refused} -body {
    logic_bench::read_figure [file join $cases logic_tb_twice.log] failures
} -returnCodes error -match glob -result {*2 'failures' lines}

test logic-2.3 {a missing log is refused} -body {
    logic_bench::read_figure [file join $cases no_such.log] failures
} -returnCodes error -match glob -result {no log *}

test logic-2.4 {a log without the figure is refused} -body {
    logic_bench::read_figure [file join $cases logic_reset_known.log] failures
} -returnCodes error -match glob -result {*no 'failures = N' line}

cleanupTests
