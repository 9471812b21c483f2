package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas dac_dc.tcl]

set cases [file join $here cases]
set script [file join $here .. meas dac_dc.tcl]

# A transient as the benches write it: for every settled point a ramp row (dwell flag below one), then two dwell
# rows of which the second holds the settled current. The probe reads minus the sunk current.
proc transient {points} {
    set rows {}
    set t 0.0
    foreach point $points {
        lassign $point phase code pin current
        foreach {flag value} [list 0.5 0.0 1.0 [expr {$current * 1.001}] 1.0 $current] {
            set t [expr {$t + 1e-6}]
            lappend rows [list $t [expr {-$value}] $t $flag $t $code $t $phase $t $pin]
        }
    }
    return $rows
}

proc write_rows {rows} {
    set path [tcltest::makeFile {} transient.dat]
    set fh [open $path w]
    foreach row $rows { puts $fh [join [lmap value $row {format %.12g $value}] " "] }
    close $fh
    return $path
}

# dc bench points: the untrimmed full scale at both pins, then codes 0, 1023 and the coarse boundaries.
# errors maps "pin code" to an error in LSB, untrimmed gives the untrimmed full scale at 0.9 and 2.6 V.
proc dc_points {errors {untrimmed {51.15e-6 51.15e-6}} {lsb 50e-9} {drop {}}} {
    set points {}
    foreach pin {0.9 2.6} current $untrimmed { lappend points [list 1 1023 $pin $current] }
    foreach pin {0.9 2.6} {
        foreach code [concat 0 1023 [dacdc::boundary_codes]] {
            if {[list $pin $code] in $drop} continue
            set error 0.0
            if {[dict exists $errors "$pin $code"]} { set error [dict get $errors "$pin $code"] }
            lappend points [list 3 $code $pin [expr {($code + $error) * $lsb}]]
        }
    }
    return $points
}

proc figure {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} { error "no $name in: $output" }
    return $value
}

proc dc_report {points} {
    set path [write_rows [transient $points]]
    return [exec tclsh $::script dc $path]
}

test settled-last-row-1 {each dwell gives its last row, not the one before} -body {
    set points [dacdc::settled [dacdc::read_rows [write_rows [transient {{3 512 0.9 25.6e-6}}]] 5]]
    format %.6e [lindex $points 0 3]
} -result 2.560000e-05

test settled-ramp-rows-1 {rows with the dwell flag below one belong to no dwell} -body {
    llength [dacdc::settled [dacdc::read_rows [write_rows [transient {{3 512 0.9 25.6e-6} {3 511 0.9 25.55e-6}}]] 5]]
} -result 2

test dnl-known-1 {one coarse step 0.4 LSB too large at 0.9 V} -body {
    figure [dc_report [dc_points {{0.9 512} 0.4 {0.9 513} 0.4}]] dnl_abs_max_lsb
} -result 0.4

test dnl-worst-pin-1 {the worse pin voltage wins: 2.6 V here} -body {
    figure [dc_report [dc_points {{0.9 512} 0.2 {2.6 96} -0.45}]] dnl_abs_max_lsb
} -result 0.45

test dnl-worst-pin-2 {the same errors with the pin voltages exchanged} -body {
    figure [dc_report [dc_points {{2.6 512} 0.2 {0.9 96} -0.45}]] dnl_abs_max_lsb
} -result 0.45

test dnl-scale-1 {the LSB comes from the endpoints, not from the nominal} -body {
    figure [dc_report [dc_points {{0.9 512} 0.4} {51.15e-6 51.15e-6} 25e-9]] dnl_abs_max_lsb
} -result 0.4

test inl-known-1 {boundary INL against the endpoint line} -body {
    figure [dc_report [dc_points {{0.9 255} -1.25 {2.6 736} 0.5}]] inl_abs_max_lsb
} -result 1.25

test inl-worst-pin-1 {the larger INL at 2.6 V wins} -body {
    figure [dc_report [dc_points {{0.9 255} -0.5 {2.6 736} 1.5}]] inl_abs_max_lsb
} -result 1.5

test fs-worst-signed-1 {full-scale error: the signed value of the larger magnitude, here -1.4 % at 2.6 V} -body {
    set output [dc_report [dc_points [dict create {0.9 1023} [expr {1023 * 0.012}] {2.6 1023} [expr {-1023 * 0.014}]]]]
    list [figure $output fs_err_pct] [figure $output fs_err_abs_pct]
} -result {-1.4 1.4}

test fs-worst-signed-2 {the same errors with the pin voltages and signs exchanged} -body {
    set output [dc_report [dc_points [dict create {2.6 1023} [expr {-1023 * 0.012}] {0.9 1023} [expr {1023 * 0.014}]]]]
    list [figure $output fs_err_pct] [figure $output fs_err_abs_pct]
} -result {1.4 1.4}

test untrimmed-worst-signed-1 {untrimmed error: -3 % at 0.9 V beats +2 % at 2.6 V} -body {
    figure [dc_report [dc_points {} [list [expr {51.15e-6 * 0.97}] [expr {51.15e-6 * 1.02}]]]] fs_err_untrimmed_pct
} -result -3
test untrimmed-worst-signed-2 {and +3 % at 2.6 V beats -2 % at 0.9 V} -body {
    figure [dc_report [dc_points {} [list [expr {51.15e-6 * 0.98}] [expr {51.15e-6 * 1.03}]]]] fs_err_untrimmed_pct
} -result 3

test fsvout-known-1 {full-scale shift over the sweep in nominal LSB} -body {
    set points {}
    foreach pin {2.6 2.0 1.5 0.9} current {51.20e-6 51.18e-6 51.155e-6 51.125e-6} { lappend points [list 3 1023 $pin $current] }
    figure [exec tclsh $script fsvout [write_rows [transient $points]]] fs_shift_lsb
} -result 1.5

test fsvout-needs-both-ends-1 {a sweep that never reaches 0.9 V fails} -body {
    set points {}
    foreach pin {2.6 2.0} current {51.20e-6 51.18e-6} { lappend points [list 3 1023 $pin $current] }
    dacdc::report fsvout [write_rows [transient $points]]
} -returnCodes error -result {the sweep at code 1023 has no point at 0.9 V}

test leak-worst-1 {the largest magnitude in nA, a sourced current here} -body {
    set points {}
    foreach pin {2.6 1.7 0.9} current {3.0e-9 -4.5e-9 1.0e-9} { lappend points [list 3 0 $pin $current] }
    figure [exec tclsh $script leak [write_rows [transient $points]]] i_zero_abs_na
} -result 4.5

test leak-worst-2 {the same magnitudes with the signs exchanged} -body {
    set points {}
    foreach pin {2.6 1.7 0.9} current {-3.0e-9 4.5e-9 -1.0e-9} { lappend points [list 3 0 $pin $current] }
    figure [exec tclsh $script leak [write_rows [transient $points]]] i_zero_abs_na
} -result 4.5

test missing-code-1 {a transient without code 512 at 2.6 V fails} -body {
    dacdc::report dc [write_rows [transient [dc_points {} {51.15e-6 51.15e-6} 50e-9 {{2.6 512}}]]]
} -returnCodes error -result {no settled point at phase 3, code 512, 2.6 V}

test twice-1 {a point settled twice fails} -body {
    dacdc::report dc [write_rows [transient [concat [dc_points {}] {{3 512 2.6 25.6e-6}}]]]
} -returnCodes error -result {2 settled points at phase 3, code 512, 2.6 V}

test missing-file-1 {a missing file fails} -body {
    dacdc::read_rows [file join $cases no_such_transient.dat] 5
} -returnCodes error -match glob -result {no data file *}

test garbled-1 {a value that is not a number fails} -body {
    dacdc::read_rows [file join $cases dc_transient_garbled.dat] 5
} -returnCodes error -result {not a number: nan}

test garbled-2 {a row with the wrong number of columns fails} -body {
    dacdc::read_rows [file join $cases dc_transient_short_row.dat] 5
} -returnCodes error -match glob -result {expected 10 columns: *}

test cli-fails-1 {the command exits non-zero and prints no figure on a garbled file} -body {
    list [catch {exec tclsh $script dc [file join $cases dc_transient_garbled.dat]} output] \
        [regexp {=} [lindex [split $output \n] 0]]
} -result {1 0}

cleanupTests
