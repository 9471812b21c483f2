#!/usr/bin/env tclsh
# DC figures of the DAC from the dc, fsvout and leak benches' transient (ngspice wrdata)

namespace eval dacdc {
    variable lsb_nominal 50e-9
    variable pins {0.9 2.6}
    # columns after the scale: probe current, dwell flag, code tag, phase tag, pin voltage
    variable vectors 5
}

# Rows of a wrdata file as lists of numbers, the scale columns dropped.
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

# The settled points: the last row of every dwell, as {phase code pin sunk_current}.
# A row belongs to a dwell while the dwell flag is exactly one; the probe reads minus the sunk current.
proc dacdc::settled {rows} {
    set points {}
    set previous {}
    foreach row $rows {
        lassign $row current flag code phase pin
        if {abs($flag - 1.0) > 1e-9 || abs($phase - round($phase)) > 1e-9 || abs($code - round($code)) > 1e-9} {
            if {$previous ne {}} { lappend points $previous }
            set previous {}
            continue
        }
        set point [list [expr {int(round($phase))}] [expr {int(round($code))}] $pin [expr {-$current}]]
        if {$previous ne {} && [lrange $previous 0 1] ne [lrange $point 0 1]} { lappend points $previous }
        set previous $point
    }
    if {$previous ne {}} { lappend points $previous }
    return $points
}

# Current at one phase, code and pin voltage; exactly one settled point must match.
proc dacdc::current {points phase code pin} {
    set found {}
    foreach point $points {
        lassign $point p c v i
        if {$p == $phase && $c == $code && abs($v - $pin) < 1e-6} { lappend found $i }
    }
    if {[llength $found] == 0} { error "no settled point at phase $phase, code $code, $pin V" }
    if {[llength $found] > 1} { error "[llength $found] settled points at phase $phase, code $code, $pin V" }
    return [lindex $found 0]
}

proc dacdc::boundary_codes {} {
    set codes {}
    for {set k 1} {$k < 32} {incr k} { lappend codes [expr {32 * $k - 1}] [expr {32 * $k}] }
    return $codes
}

# Current by code at one pin voltage, for codes 0, 1023 and the coarse boundaries
proc dacdc::table {points phase pin} {
    set table [dict create]
    foreach code [concat 0 1023 [boundary_codes]] {
        dict set table $code [current $points $phase $code $pin]
    }
    return $table
}

proc dacdc::lsb {table} {
    set lsb [expr {([dict get $table 1023] - [dict get $table 0]) / 1023.0}]
    if {$lsb <= 0} { error "full scale not above zero scale" }
    return $lsb
}

# Worst |DNL| over the 31 coarse steps, against the endpoint LSB
proc dacdc::dnl_max {table} {
    set lsb [lsb $table]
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
    set lsb [lsb $table]
    set zero [dict get $table 0]
    set worst 0.0
    foreach code [boundary_codes] {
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

# The signed value of larger magnitude
proc dacdc::worst_signed {values} {
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

# Settled points of a sweep at one code and phase, as {pin current}, which must reach both pin voltages
proc dacdc::sweep {points phase code} {
    variable pins
    set sweep {}
    foreach point $points {
        lassign $point p c v i
        if {$p == $phase && $c == $code} { lappend sweep [list $v $i] }
    }
    foreach pin $pins {
        set reached 0
        foreach pair $sweep {
            if {abs([lindex $pair 0] - $pin) < 1e-6} { set reached 1 }
        }
        if {!$reached} { error "the sweep at code $code has no point at $pin V" }
    }
    return $sweep
}

proc dacdc::report {bench path} {
    variable vectors
    variable pins
    variable lsb_nominal
    set points [settled [read_rows $path $vectors]]
    switch -- $bench {
        dc {
            set untrimmed {}
            set dnl {}
            set inl {}
            set fs {}
            foreach pin $pins {
                lappend untrimmed [fs_err_pct [current $points 1 1023 $pin]]
                set table [table $points 3 $pin]
                lappend dnl [dnl_max $table]
                lappend inl [inl_max $table]
                lappend fs [fs_err_pct [dict get $table 1023]]
            }
            set fs_worst [worst_signed $fs]
            puts [format "dnl_abs_max_lsb = %.5g" [tcl::mathfunc::max {*}$dnl]]
            puts [format "inl_abs_max_lsb = %.5g" [tcl::mathfunc::max {*}$inl]]
            puts [format "fs_err_pct = %.5g" $fs_worst]
            puts [format "fs_err_abs_pct = %.5g" [expr {abs($fs_worst)}]]
            puts [format "fs_err_untrimmed_pct = %.5g" [worst_signed $untrimmed]]
        }
        fsvout {
            set currents {}
            foreach pair [sweep $points 3 1023] { lappend currents [lindex $pair 1] }
            set shift [expr {[tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]}]
            puts [format "fs_shift_lsb = %.5g" [expr {$shift / $lsb_nominal}]]
        }
        leak {
            set worst 0.0
            foreach pair [sweep $points 3 0] {
                set current [expr {abs([lindex $pair 1])}]
                if {$current > $worst} { set worst $current }
            }
            puts [format "i_zero_abs_na = %.5g" [expr {$worst * 1e9}]]
        }
        default { error "unknown bench $bench" }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: dac_dc.tcl dc|fsvout|leak FILE"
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
