# Extraction and figures of meas/model.tcl
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas model.tcl]
set cases [file join $root tests cases]
testConstraint iverilog [expr {[auto_execok iverilog] ne ""}]

# ideal currents for every code, with errors in LSB at chosen codes
proc ideal_table {errors} {
    set table [dict create]
    for {set code 0} {$code < 1024} {incr code} {
        set error 0.0
        if {[dict exists $errors $code]} { set error [dict get $errors $code] }
        dict set table $code [expr {($code + $error) * 50e-9}]
    }
    return $table
}

proc known_table {} {
    global cases
    modelbench::code_table [dacdc::read_rows [file join $cases model_codes_known.dat] 3]
}

# trim
test model-trim-1 {the trim nearest 51.2 uA is taken} -body {
    modelbench::pick_trim [dacdc::read_rows [file join $cases model_trim_known.dat] 2]
} -result 30

test model-trim-2 {a nearer point below the target wins over one above} -body {
    set rows {}
    for {set t 0} {$t < 64} {incr t} { lappend rows [list $t -60e-6] }
    lset rows 20 1 -51.5e-6
    lset rows 21 1 -51.0e-6
    modelbench::pick_trim $rows
} -result 21

test model-trim-3 {a nearer point above the target wins over one below} -body {
    set rows {}
    for {set t 0} {$t < 64} {incr t} { lappend rows [list $t -60e-6] }
    lset rows 20 1 -51.3e-6
    lset rows 21 1 -50.9e-6
    modelbench::pick_trim $rows
} -result 20

test model-trim-4 {the trims may come in any order, each once} -body {
    set rows {}
    for {set n 0} {$n < 64} {incr n} { lappend rows [list [expr {$n ^ ($n >> 1)}] -60e-6] }
    lset rows 9 1 -51.1e-6
    modelbench::pick_trim $rows
} -result 13

test model-trim-5 {a trim swept twice fails} -body {
    set rows {}
    for {set t 0} {$t < 64} {incr t} { lappend rows [list $t -60e-6] }
    lset rows 5 0 4
    modelbench::pick_trim $rows
} -returnCodes error -result {trim sweep has trim 4 out of place}

test model-trim-6 {a short trim sweep fails} -body {
    modelbench::pick_trim [dacdc::read_rows [file join $cases model_trim_short.dat] 2]
} -returnCodes error -result {trim sweep has 63 points, not 64}

test model-trim-7 {the trim echoed by the deck is read} -body {
    modelbench::logged_trim [modelbench::read_text [file join $cases model_log_known.log]]
} -result 30

test model-trim-8 {a log with two trims fails} -body {
    modelbench::logged_trim [modelbench::read_text [file join $cases model_log_twice.log]]
} -returnCodes error -match glob -result {expected one 'trim = N' line*}

# extraction from a sweep built with known units, fractions, 5 nA offset and 2 nS
test model-extract-1 {a unit width comes back from its fine range} -body {
    set parameters [modelbench::extract [known_table] 30 1.0]
    format %.4f [lindex [dict get $parameters w_cell] 3]
} -result 12.4740

test model-extract-2 {the top cell is scaled by the fine sum, not by 31/32} -body {
    set parameters [modelbench::extract [known_table] 30 1.0]
    format %.4f [lindex [dict get $parameters w_cell] 31]
} -result 12.6000

test model-extract-3 {fine fractions and output conductance} -body {
    set parameters [modelbench::extract [known_table] 30 1.0]
    format "%.6f %.3e" [lindex [dict get $parameters fine_fraction] 5] [dict get $parameters g_out]
} -result {0.030625 2.000e-09}

test model-extract-4 {a trim bit widens the reference} -body {
    set parameters [modelbench::extract [known_table] 31 0.8]
    format %.4f [lindex [dict get $parameters w_cell] 31]
} -result 15.8750

test model-extract-5 {a code missing from the sweep fails} -body {
    set table [known_table]
    dict unset table 1.650 480
    modelbench::extract $table 30 1.0
} -returnCodes error -result {code 480 at 1.650 V missing from the sweep}

test model-codes-1 {a garbled sweep row fails} -body {
    known_table
    dacdc::read_rows [file join $cases model_codes_garbled.dat] 3
} -returnCodes error -match glob -result {expected 6 columns: *}

# model output
test model-output-1 {a model output with every code is read} -body {
    dict size [modelbench::read_model [modelbench::read_text [file join $cases model_output_known.txt]]]
} -result 1024

test model-output-2 {a short model output fails} -body {
    modelbench::read_model [modelbench::read_text [file join $cases model_output_short.txt]]
} -returnCodes error -result {model output has 1023 codes, not 1024}

test model-output-3 {a nan in the model output fails} -body {
    modelbench::read_model [modelbench::read_text [file join $cases model_output_garbled.txt]]
} -returnCodes error -match glob -result {not a number in model output: 300 nan*}

test model-output-4 {a missing model output fails} -body {
    modelbench::read_text [file join $cases model_no_such_output.txt]
} -returnCodes error -match glob -result {no file *}

# figures
test model-inl-1 {INL from a known model output} -body {
    format %.4f [modelbench::inl_abs_max_lsb \
        [modelbench::read_model [modelbench::read_text [file join $cases model_output_known.txt]]]]
} -result 0.7000

test model-inl-2 {the same errors with their signs and places exchanged} -body {
    format %.4f [modelbench::inl_abs_max_lsb [ideal_table {500 0.7 700 -0.4}]]
} -result 0.7000

test model-inl-3 {a full-scale error alone leaves no INL} -body {
    set table [dict create]
    for {set code 0} {$code < 1024} {incr code} { dict set table $code [expr {$code * 52e-9 + 1e-9}] }
    format %.4f [modelbench::inl_abs_max_lsb $table]
} -result 0.0000

test model-err-1 {a model 0.3 LSB high at one code} -body {
    format %.4f [modelbench::err_max_lsb [ideal_table {512 0.3}] [ideal_table {}] $modelbench::compare_codes]
} -result 0.3000

test model-err-2 {a model low counts as much as a model high} -body {
    format %.4f [modelbench::err_max_lsb [ideal_table {}] [ideal_table {512 0.3}] $modelbench::compare_codes]
} -result 0.3000

test model-err-3 {the worst code wins whichever comes first} -body {
    list [format %.4f [modelbench::err_max_lsb [ideal_table {64 0.2 1023 -0.45}] [ideal_table {}] \
            $modelbench::compare_codes]] \
        [format %.4f [modelbench::err_max_lsb [ideal_table {64 -0.45 1023 0.2}] [ideal_table {}] \
            $modelbench::compare_codes]]
} -result {0.4500 0.4500}

test model-err-4 {codes between the compared ones are not judged} -body {
    format %.4f [modelbench::err_max_lsb [ideal_table {100 2.0}] [ideal_table {}] $modelbench::compare_codes]
} -result 0.0000

test model-err-5 {a compared code missing from one side fails} -body {
    set transistors [ideal_table {}]
    dict unset transistors 992
    modelbench::err_max_lsb [ideal_table {}] $transistors $modelbench::compare_codes
} -returnCodes error -result {code 992 missing}

# extraction, model in Icarus and comparison: only the 5 nA offset is left
test model-chain-1 {the model rebuilt from the known sweep differs by its offset alone} -constraints iverilog -body {
    set dir [makeDirectory model_chain]
    set parameters [file join $dir parameters.txt]
    set table [known_table]
    modelbench::write_parameters [modelbench::extract $table 30 1.0] $parameters
    set model [modelbench::run_model $dir $parameters 30]
    format %.4f [modelbench::err_max_lsb $model [dict get $table 1.650] $modelbench::compare_codes]
} -cleanup {
    removeDirectory model_chain
} -result 0.1000

cleanupTests
