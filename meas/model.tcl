#!/usr/bin/env tclsh
# Real-number model of the DAC against igl_core, parameters extracted at the run's corner

namespace eval modelbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lsb 50e-9
    variable full_scale_target 51.2e-6
    variable vpin 1.65
    variable vpin_low 0.9
    variable vpin_high 2.6
    variable iref_nominal 16e-6
    variable w_fixed 96
    variable w_seg {1 2 4 8 16 32}
    variable compare_codes {}
    for {set k 0} {$k < 32} {incr k} { lappend compare_codes [expr {32 * $k}] }
    lappend compare_codes 1023
}

source [file join $modelbench::root meas dac_dc.tcl]

proc modelbench::read_text {path} {
    if {![file readable $path]} { error "no file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Trim sweep rows {trim probe_current}, in the deck's Gray order: the trim whose sunk full scale is nearest the target
proc modelbench::pick_trim {rows} {
    variable full_scale_target
    if {[llength $rows] != 64} { error "trim sweep has [llength $rows] points, not 64" }
    set seen [dict create]
    set best {}
    foreach row $rows {
        lassign $row trim current
        set trim [expr {int(round($trim))}]
        if {$trim < 0 || $trim > 63 || [dict exists $seen $trim]} { error "trim sweep has trim $trim out of place" }
        dict set seen $trim 1
        set miss [expr {abs(-$current - $full_scale_target)}]
        if {$best eq "" || $miss < $best_miss} {
            set best $trim
            set best_miss $miss
        }
    }
    return $best
}

# The trim that the deck echoed, exactly once
proc modelbench::logged_trim {text} {
    set found [regexp -all -inline -line {^trim = (\d+)\s*$} $text]
    if {[llength $found] != 2} { error "expected one 'trim = N' line in the ngspice log" }
    return [lindex $found 1]
}

# Code sweep rows {code pin probe_current} as a dict of pin voltage to a dict of code to sunk current
proc modelbench::code_table {rows} {
    set table [dict create]
    foreach row $rows {
        lassign $row code pin current
        set code [expr {int(round($code))}]
        set pin [format %.3f $pin]
        if {[dict exists $table $pin $code]} { error "code $code appears twice at $pin V" }
        dict set table $pin $code [expr {-$current}]
    }
    return $table
}

proc modelbench::lookup {table pin code} {
    set pin [format %.3f $pin]
    if {![dict exists $table $pin $code]} { error "code $code at $pin V missing from the sweep" }
    return [dict get $table $pin $code]
}

# Fine fractions from cell 0 (codes 0 to 32), unit currents from each cell's fine range, then widths at the trim.
# A unit's current is read through the fine divider (codes 32k and 32k+31), never as the coarse step between two
# compared codes, so the comparison at 32k does not agree by construction.
proc modelbench::extract {table trim ibias_rel} {
    variable vpin
    variable vpin_low
    variable vpin_high
    variable iref_nominal
    variable w_fixed
    variable w_seg

    set first_unit [expr {[lookup $table $vpin 32] - [lookup $table $vpin 0]}]
    if {$first_unit <= 0} { error "cell 0 carries no current" }
    set fractions {}
    set fine_sum 0.0
    for {set i 0} {$i < 31} {incr i} {
        set step [expr {[lookup $table $vpin [expr {$i + 1}]] - [lookup $table $vpin $i]}]
        set fraction [expr {$step / $first_unit}]
        lappend fractions $fraction
        set fine_sum [expr {$fine_sum + $fraction}]
    }
    if {$fine_sum <= 0.5 || $fine_sum >= 1.0} { error "fine fractions add up to $fine_sum" }

    set iref [expr {$iref_nominal * $ibias_rel}]
    set width $w_fixed
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($trim >> $bit) & 1} { set width [expr {$width + [lindex $w_seg $bit]}] }
    }
    set cells {}
    for {set k 0} {$k < 32} {incr k} {
        set divided [expr {[lookup $table $vpin [expr {32 * $k + 31}]] - [lookup $table $vpin [expr {32 * $k}]]}]
        lappend cells [expr {$divided / $fine_sum * $width / $iref}]
    }

    set g_out [expr {([lookup $table $vpin_high 1023] - [lookup $table $vpin_low 1023]) / ($vpin_high - $vpin_low)}]

    return [dict create iref_int $iref w_fixed $w_fixed w_seg $w_seg w_cell $cells \
        fine_fraction $fractions g_out $g_out v_nom $vpin]
}

proc modelbench::write_parameters {parameters path} {
    set channel [open $path w]
    puts $channel "# igl_dac_model parameters extracted from igl_core"
    dict for {name values} $parameters {
        set line $name
        foreach value $values { append line [format " %.10g" $value] }
        puts $channel $line
    }
    close $channel
}

# Model output "code current" for every code 0 to 1023, each exactly once
proc modelbench::read_model {text} {
    set table [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2} { error "model output line is not 'code current': $line" }
        lassign $fields code current
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} { error "bad code in model output: $line" }
        if {![string is double -strict $current] || [regexp -nocase {nan|inf} $current]} {
            error "not a number in model output: $line"
        }
        if {[dict exists $table $code]} { error "code $code twice in the model output" }
        dict set table $code $current
    }
    if {[dict size $table] != 1024} { error "model output has [dict size $table] codes, not 1024" }
    return $table
}

# Worst |model - transistors| over the compared codes, in LSB
proc modelbench::err_max_lsb {model transistors codes} {
    variable lsb
    set worst 0.0
    foreach code $codes {
        foreach table [list $model $transistors] {
            if {![dict exists $table $code]} { error "code $code missing" }
        }
        set error [expr {abs([dict get $model $code] - [dict get $transistors $code]) / $lsb}]
        if {$error > $worst} { set worst $error }
    }
    return $worst
}

# Worst |INL| over every code, against the line through codes 0 and 1023
proc modelbench::inl_abs_max_lsb {table} {
    set zero [dict get $table 0]
    set step [expr {([dict get $table 1023] - $zero) / 1023.0}]
    if {$step <= 0} { error "full scale not above zero scale" }
    set worst 0.0
    dict for {code current} $table {
        set inl [expr {abs(($current - $zero) / $step - $code)}]
        if {$inl > $worst} { set worst $inl }
    }
    return $worst
}

# Runs a tool with its output in a log; a non-zero exit fails the bench
proc modelbench::run {command log {directory .}} {
    set here [pwd]
    cd $directory
    set channel [open $log w]
    try {
        exec -ignorestderr {*}$command >@ $channel 2>@ $channel
    } trap CHILDSTATUS {} {
        error "[lindex $command 0] failed, see $log"
    } on error {message} {
        error "[lindex $command 0]: $message"
    } finally {
        close $channel
        cd $here
    }
}

proc modelbench::simulate {dir} {
    variable root
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set template [read_text [file join $root benches model core.sp]]
    set deck [string map [list \$HEADER [file normalize $env(SIGNOFF_HEADER)] \
        \$NETLIST [file normalize $env(SIGNOFF_NETLIST)] \$ROOT $root] $template]
    set channel [open [file join $dir core.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # ngspice reads its OSDI models through .spiceinit in the working folder
    set spiceinit [file join $dir .spiceinit]
    if {![file exists $spiceinit]} {
        file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $spiceinit
    }
    set env(PDK) ihp-sg13g2
    file delete [file join $dir trim.dat] [file join $dir codes.dat]
    run [list ngspice -b core.sp] [file join $dir core.log] $dir

    set log [read_text [file join $dir core.log]]
    if {[regexp -line {^.*(^Error|[Ee]rror:|aborted|doAnalyses).*$} $log line]} { error "ngspice: [string trim $line]" }
    set trim [pick_trim [dacdc::read_rows [file join $dir trim.dat] 2]]
    if {$trim != [logged_trim $log]} { error "deck used trim [logged_trim $log], the sweep gives $trim" }
    set rows [dacdc::read_rows [file join $dir codes.dat] 3]
    if {[llength $rows] != 96} { error "code sweep has [llength $rows] points, not 96" }
    return [list $trim [code_table $rows]]
}

proc modelbench::run_model {dir parameters trim} {
    variable root
    variable vpin
    set vvp [file join $dir model_tb.vvp]
    run [list iverilog -g2012 -o $vvp \
        -Pmodel_tb.PARAMETER_FILE="[file normalize $parameters]" -Pmodel_tb.TRIM_CODE=$trim -Pmodel_tb.VOUT=$vpin \
        [file join $root benches model model_tb.sv] [file join $root model igl_dac_model.sv]] \
        [file join $dir model_build.log]
    set output [file join $dir model.out]
    run [list vvp -n $vvp] $output
    return [read_model [read_text $output]]
}

proc modelbench::main {} {
    variable vpin
    variable compare_codes
    global env
    if {![info exists env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set dir [file normalize $env(SIGNOFF_DIR)]
    set ibias_rel 1.0
    if {[info exists env(SIGNOFF_IBIAS_REL)]} { set ibias_rel $env(SIGNOFF_IBIAS_REL) }

    lassign [simulate $dir] trim table
    set parameters [file join $dir model_parameters.txt]
    write_parameters [extract $table $trim $ibias_rel] $parameters
    set model [run_model $dir $parameters $trim]
    set transistors [dict get $table [format %.3f $vpin]]

    set err [err_max_lsb $model $transistors $compare_codes]
    set inl [inl_abs_max_lsb $model]
    puts [format "err_max_lsb = %.5g" $err]
    puts [format "inl_abs_max_lsb = %.5g" $inl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch modelbench::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
