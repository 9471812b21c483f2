package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas dac_dc.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# an ideal sweep of the dnl bench's codes, with chosen errors in LSB at chosen codes
proc sweep_file {errors {lsb 50e-9} {drop {}}} {
    set codes {0 1023}
    for {set k 1} {$k < 32} {incr k} { lappend codes [expr {32 * $k - 1}] [expr {32 * $k}] }
    set path [tcltest::makeFile {} sweep.dat]
    set fh [open $path w]
    set index 0
    foreach code $codes {
        if {$code in $drop} continue
        set error 0.0
        if {[dict exists $errors $code]} { set error [dict get $errors $code] }
        puts $fh [format "%d %d %d %.12g" $index $code $index [expr {-($code + $error) * $lsb}]]
        incr index
    }
    close $fh
    return $path
}

proc figure {bench path name} {
    set out [exec tclsh [file join [file dirname [file normalize [info script]]] .. meas dac_dc.tcl] $bench $path]
    regexp "$name = (\\S+)" $out -> value
    return $value
}

test dnl-known-1 {one step 0.4 LSB too large} -body {
    format %.4f [dacdc::dnl_max [dacdc::currents [dacdc::read_rows [sweep_file {512 0.4}] 2]]]
} -result 0.4000

test dnl-worst-both-orders-1 {a negative error larger than a positive one wins} -body {
    format %.4f [dacdc::dnl_max [dacdc::currents [dacdc::read_rows [sweep_file {96 0.3 479 -0.45}] 2]]]
} -result 0.4500

test dnl-worst-both-orders-2 {the same errors with their signs and places exchanged} -body {
    format %.4f [dacdc::dnl_max [dacdc::currents [dacdc::read_rows [sweep_file {96 -0.45 479 0.3}] 2]]]
} -result 0.4500

test dnl-scale-1 {the LSB comes from the sweep, not from the nominal} -body {
    format %.4f [dacdc::dnl_max [dacdc::currents [dacdc::read_rows [sweep_file {512 0.4} 25e-9] 2]]]
} -result 0.4000

test inl-known-1 {boundary INL against the endpoint line} -body {
    format %.4f [dacdc::inl_max [dacdc::currents [dacdc::read_rows [sweep_file {255 -1.25 736 0.5}] 2]]]
} -result 1.2500

test fs-sign-1 {a high full scale is a positive error} -body {
    format %.3f [dacdc::fs_err_pct [expr {1023 * 50e-9 * 1.01}]]
} -result 1.000

test fs-sign-2 {a low full scale is a negative error} -body {
    format %.3f [dacdc::fs_err_pct [expr {1023 * 50e-9 * 0.97}]]
} -result -3.000

test dnl-cli-1 {the command prints the figure} -body {
    figure dnl [sweep_file {512 0.25}] dnl_abs_max_lsb
} -result 0.25

test missing-code-1 {a sweep without code 512 fails} -body {
    dacdc::dnl_max [dacdc::currents [dacdc::read_rows [sweep_file {} 50e-9 512] 2]]
} -returnCodes error -result {code 512 missing from the sweep}

test missing-file-1 {a missing file fails} -body {
    dacdc::read_rows [file join $cases no_such_sweep.dat] 2
} -returnCodes error -match glob -result {no data file *}

test garbled-1 {a value that is not a number fails} -body {
    dacdc::read_rows [file join $cases garbled_sweep.dat] 2
} -returnCodes error -result {not a number: nan}

test garbled-2 {a row with the wrong number of columns fails} -body {
    dacdc::read_rows [file join $cases short_row_sweep.dat] 2
} -returnCodes error -match glob -result {expected 4 columns: *}

test cli-fails-1 {the command exits non-zero on a garbled file} -body {
    catch {exec tclsh [file join [file dirname [file normalize [info script]]] .. meas dac_dc.tcl] dnl [file join $cases garbled_sweep.dat]}
} -result 1

cleanupTests
