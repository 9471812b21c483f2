#!/usr/bin/env tclsh
# DC figures of the DAC from a bench's code sweep (ngspice wrdata of v(code) and the probe current)

namespace eval dacdc {
    variable lsb_nominal 50e-9
}

# Rows of a wrdata file as lists of numbers, scale columns dropped.
# wrdata writes "scale value" for every vector, so a file of n vectors has 2n columns.
proc dacdc::read_rows {path nvec} {
    if {![file readable $path]} { error "no data file $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $nvec} { error "expected [expr {2 * $nvec}] columns: $line" }
        set row {}
        for {set i 1} {$i < [llength $fields]} {incr i 2} {
            set value [lindex $fields $i]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "not a number: $value"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} { error "no rows in $path" }
    return $rows
}

# Sunk current by code from rows of {code ... probe_current}; the probe reads minus the sunk current.
proc dacdc::currents {rows} {
    set table [dict create]
    foreach row $rows {
        set code [expr {int(round([lindex $row 0]))}]
        dict set table $code [expr {-[lindex $row end]}]
    }
    return $table
}

proc dacdc::need {table codes} {
    foreach code $codes {
        if {![dict exists $table $code]} { error "code $code missing from the sweep" }
    }
}

# Worst |DNL| over the 31 coarse steps, against the endpoint LSB
proc dacdc::dnl_max {table} {
    set codes {0 1023}
    for {set k 1} {$k < 32} {incr k} { lappend codes [expr {32 * $k - 1}] [expr {32 * $k}] }
    need $table $codes
    set lsb [expr {([dict get $table 1023] - [dict get $table 0]) / 1023.0}]
    if {$lsb <= 0} { error "full scale not above zero scale" }
    set worst 0.0
    for {set k 1} {$k < 32} {incr k} {
        set step [expr {[dict get $table [expr {32 * $k}]] - [dict get $table [expr {32 * $k - 1}]]}]
        set dnl [expr {abs($step / $lsb - 1.0)}]
        if {$dnl > $worst} { set worst $dnl }
    }
    return $worst
}

# Worst |INL| at the coarse boundaries, endpoint line
proc dacdc::inl_max {table} {
    set codes {0 1023}
    for {set k 1} {$k < 32} {incr k} { lappend codes [expr {32 * $k - 1}] [expr {32 * $k}] }
    need $table $codes
    set zero [dict get $table 0]
    set lsb [expr {([dict get $table 1023] - $zero) / 1023.0}]
    if {$lsb <= 0} { error "full scale not above zero scale" }
    set worst 0.0
    foreach code [lrange $codes 2 end] {
        set inl [expr {abs(([dict get $table $code] - $zero) / $lsb - $code)}]
        if {$inl > $worst} { set worst $inl }
    }
    return $worst
}

# Full-scale error in percent of the ideal code 1023 current
proc dacdc::fs_err_pct {current} {
    variable lsb_nominal
    return [expr {($current / (1023 * $lsb_nominal) - 1.0) * 100.0}]
}

proc dacdc::report {bench path} {
    switch -- $bench {
        dnl {
            set table [currents [read_rows $path 2]]
            puts [format "dnl_abs_max_lsb = %.5g" [dnl_max $table]]
        }
        cal {
            # the first row is the untrimmed point (TRIM at reset), the rest follow the search
            set rows [read_rows $path 2]
            set first [lindex $rows 0]
            if {int(round([lindex $first 0])) != 1023} { error "first row is not the untrimmed code 1023" }
            set untrimmed [expr {-[lindex $first end]}]
            set table [currents [lrange $rows 1 end]]
            set fs [fs_err_pct [dict get $table 1023]]
            puts [format "inl_abs_max_lsb = %.5g" [inl_max $table]]
            puts [format "fs_err_pct = %.5g" $fs]
            puts [format "fs_err_abs_pct = %.5g" [expr {abs($fs)}]]
            puts [format "fs_err_untrimmed_pct = %.5g" [fs_err_pct $untrimmed]]
        }
        fsvout {
            # rows of pin voltage and current at code 1023
            set rows [read_rows $path 2]
            if {[llength $rows] < 2} { error "fsvout needs a sweep" }
            set low Inf
            set high -Inf
            foreach row $rows {
                set current [expr {-[lindex $row end]}]
                if {$current < $low} { set low $current }
                if {$current > $high} { set high $current }
            }
            variable lsb_nominal
            puts [format "fs_shift_lsb = %.5g" [expr {($high - $low) / $lsb_nominal}]]
        }
        leak {
            set rows [read_rows $path 2]
            set worst 0.0
            foreach row $rows {
                set current [expr {abs([lindex $row end])}]
                if {$current > $worst} { set worst $current }
            }
            puts [format "i_zero_abs_na = %.5g" [expr {$worst * 1e9}]]
        }
        default { error "unknown bench $bench" }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: dac_dc.tcl dnl|cal|fsvout|leak FILE"
        exit 2
    }
    lassign $argv bench path
    if {[file pathtype $path] eq "relative" && [info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
    if {[catch {dacdc::report $bench $path} message]} {
        puts stderr "dac_dc: $message"
        exit 1
    }
}
