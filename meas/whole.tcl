#!/usr/bin/env tclsh
# Figures of the whole-circuit transient from its wrdata file

namespace eval whole {
    variable lsb 50e-9
    variable period 1e-6
    # columns of whole.dat, in the order the deck writes them
    variable columns {probe vdda vddd rst_n done cal_sat trim5 trim4 trim3 trim2 trim1 trim0 rel vdda_level vddd_level}
}

# Columns of a wrdata file as a dict of lists, with the time axis under "time"
proc whole::read_data {path} {
    variable columns
    if {![file readable $path]} { error "no data file $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set ncol [expr {2 * [llength $columns]}]
    set data [dict create time {}]
    foreach name $columns { dict set data $name {} }
    set count 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $ncol} { error "expected $ncol columns: [string range $line 0 80]" }
        foreach value $fields {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "not a number: $value"
            }
        }
        dict lappend data time [lindex $fields 0]
        set i 1
        foreach name $columns {
            dict lappend data $name [lindex $fields $i]
            incr i 2
        }
        incr count
    }
    if {$count < 2} { error "no samples in $path" }
    return $data
}

# First time after t0 at which a signal crosses level in the given direction, linearly interpolated
proc whole::crossing {times values level direction {t0 -Inf}} {
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$t >= $t0 && $previous_t ne ""} {
            set up [expr {$previous_v < $level && $v >= $level}]
            set down [expr {$previous_v > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return {}
}

# Time average of a signal over [t1, t2], trapezoidal
proc whole::average {times values t1 t2} {
    if {$t2 <= $t1} { error "empty window $t1 $t2" }
    set area 0.0
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$previous_t ne ""} {
            set a [expr {max($previous_t, $t1)}]
            set b [expr {min($t, $t2)}]
            if {$b > $a} {
                set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
                set va [expr {$previous_v + $slope * ($a - $previous_t)}]
                set vb [expr {$previous_v + $slope * ($b - $previous_t)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    if {[lindex $times 0] > $t1 || [lindex $times end] < $t2} { error "window $t1 $t2 outside the data" }
    return [expr {$area / ($t2 - $t1)}]
}

# Charge of the positive part of a signal over [t1, t2], and its peak there
proc whole::positive_charge {times values t1 t2} {
    set charge 0.0
    set peak 0.0
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$t >= $t1 && $t <= $t2} {
            if {$v > $peak} { set peak $v }
            if {$previous_t ne "" && $previous_t >= $t1} {
                set charge [expr {$charge + 0.5 * (max($v, 0) + max($previous_v, 0)) * ($t - $previous_t)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return [list $charge $peak]
}

# Largest magnitude of the signal's average over consecutive windows of the given width in [t1, t2]
proc whole::window_max {times values t1 t2 width} {
    if {$t2 - $t1 < $width} { error "span $t1 $t2 shorter than one window" }
    set worst 0.0
    for {set start $t1} {$start + $width <= $t2 + 1e-12} {set start [expr {$start + $width}]} {
        set worst [expr {max($worst, abs([average $times $values $start [expr {$start + $width}]]))}]
    }
    return $worst
}

# Last time in [t1, t2] at which a signal lies further than tolerance from final, minus t1
proc whole::settle_time {times values t1 t2 final tolerance} {
    set last $t1
    foreach t $times v $values {
        if {$t >= $t1 && $t <= $t2 && abs($v - $final) > $tolerance} { set last $t }
    }
    return [expr {$last - $t1}]
}

proc whole::report {path schedule} {
    variable lsb
    variable period
    set data [read_data $path]
    set times [dict get $data time]
    # sunk pin current: the probe reads current into the pin's side, so a sink reads negative
    set sink {}
    foreach v [dict get $data probe] { lappend sink [expr {-$v}] }
    set supply {}
    foreach a [dict get $data vdda] d [dict get $data vddd] { lappend supply [expr {-$a - $d}] }

    dict with schedule {}
    set high 0.0
    foreach v [dict get $data rst_n] { if {$v > $high} { set high $v } }
    set half [expr {$high / 2}]

    # supply times, which move the schedule with VDDD's delay
    set vdda_high [tcl::mathfunc::max {*}[dict get $data vdda_level]]
    set vddd_high [tcl::mathfunc::max {*}[dict get $data vddd_level]]
    set t_vdda_up [crossing $times [dict get $data vdda_level] [expr {0.9 * $vdda_high}] rise]
    set t_vddd_on [crossing $times [dict get $data vddd_level] [expr {0.05 * $vddd_high}] rise]
    set t_vddd_mid [crossing $times [dict get $data vddd_level] [expr {0.5 * $vddd_high}] rise]
    if {$t_vdda_up eq "" || $t_vddd_on eq "" || $t_vddd_mid eq ""} { error "a supply never rises" }
    if {$t_vddd_on <= $t_vdda_up} { error "VDDD rises before VDDA is up" }
    set shift [expr {$t_vddd_mid - $vddd_mid}]
    foreach name {walk_start t_step t_rst2} { set $name [expr {[set $name] + $shift}] }

    set t_rst [crossing $times [dict get $data rst_n] $half rise]
    if {$t_rst eq ""} { error "RST_N never rises" }
    set t_done [crossing $times [dict get $data done] $half rise $t_rst]
    if {$t_done eq ""} { error "DONE never rises" }
    if {$t_done > $walk_start} { error "DONE rises after the walk starts" }
    set t_rel [crossing $times [dict get $data rel] $half rise $t_rst]
    if {$t_rel eq "" || $t_rel > $t_done} { error "REL does not rise before DONE" }

    # trim and saturation, read before the second reset
    set trim 0
    foreach bit {5 4 3 2 1 0} {
        set value [average $times [dict get $data trim$bit] [expr {$t_step - 1e-6}] $t_step]
        set trim [expr {2 * $trim + ($value > $half)}]
    }
    set sat [expr {[average $times [dict get $data cal_sat] [expr {$t_step - 1e-6}] $t_step] > $half}]

    # walk: average over the last 2 us of each dwell
    set current [dict create]
    set supply_max 0.0
    set index 0
    foreach code [concat $walk 0] {
        set t2 [expr {$walk_start + ($index + 1) * $dwell}]
        set t1 [expr {$t2 - 2e-6}]
        dict set current $code [average $times $sink $t1 $t2]
        set supply_max [expr {max($supply_max, [average $times $supply $t1 $t2])}]
        incr index
    }
    set full [dict get $current 1023]
    set zero [dict get $current 0]
    set fs_err [expr {($full / (1023 * $lsb) - 1.0) * 100.0}]
    set walk_err 0.0
    foreach code $walk {
        set ideal [expr {$zero + $code * ($full - $zero) / 1023.0}]
        set walk_err [expr {max($walk_err, abs([dict get $current $code] - $ideal) / $lsb)}]
    }

    # step from 0 to 1023, judged against its own final value
    set t_end [lindex $times end]
    set final [average $times $sink [expr {$t_rst2 - 2e-6}] $t_rst2]
    set settle [settle_time $times $sink $t_step [expr {$t_rst2 - 2e-6}] $final [expr {0.5 * $lsb}]]

    # current sourced from the pin: before release, around release and after the second reset
    set source {}
    foreach v $sink { lappend source [expr {-$v}] }
    lassign [positive_charge $times $source [expr {$t_done - 6 * $period}] [expr {$t_done + 2 * $period}]] q_release peak_release
    lassign [positive_charge $times $source $t_rst2 $t_end] q_reset peak_reset
    lassign [positive_charge $times $source 0 $t_end] q_all peak_all
    set prerelease 0.0
    foreach t $times v $sink {
        if {$t >= $t_rst && $t <= $t_rel} { set prerelease [expr {max($prerelease, abs($v))}] }
    }

    # VDDA current while VDDD is absent, over the second half of the gap between the supplies
    set vdda_current {}
    foreach v [dict get $data vdda] { lappend vdda_current [expr {-$v}] }
    set vddd_off [average $times $vdda_current [expr {($t_vdda_up + $t_vddd_on) / 2}] $t_vddd_on]

    # pin current from VDDA up to REL, and from shortly after REL to DONE
    set before_release [average $times $sink $t_vdda_up $t_rel]
    set before_release_max [window_max $times $sink $t_vdda_up $t_rel $period]
    set release [average $times $sink [expr {$t_rel + 0.5e-6}] $t_done]

    puts [format "cal_cycles = %.2f" [expr {($t_done - $t_rst) / $period}]]
    puts [format "trim_out = %d" $trim]
    puts [format "cal_sat = %d" $sat]
    puts [format "fs_err_pct = %.4f" $fs_err]
    puts [format "fs_err_abs_pct = %.4f" [expr {abs($fs_err)}]]
    puts [format "walk_err_max_lsb = %.4f" $walk_err]
    puts [format "i_supply_max_ua = %.3f" [expr {$supply_max * 1e6}]]
    puts [format "settle_us = %.3f" [expr {$settle * 1e6}]]
    puts [format "i_pin_source_peak_ua = %.4f" [expr {$peak_all * 1e6}]]
    puts [format "q_source_release_pc = %.5f" [expr {$q_release * 1e12}]]
    puts [format "q_source_reset2_pc = %.5f" [expr {$q_reset * 1e12}]]
    puts [format "i_pin_prerelease_max_na = %.4f" [expr {$prerelease * 1e9}]]
    puts [format "i_vdda_before_vddd_ua = %.3f" [expr {$vddd_off * 1e6}]]
    puts [format "i_pin_before_release_na = %.4f" [expr {$before_release * 1e9}]]
    puts [format "i_pin_before_release_max_na = %.4f" [expr {$before_release_max * 1e9}]]
    puts [format "i_pin_release_na = %.4f" [expr {$release * 1e9}]]
    foreach code $walk {
        puts [format "i_code%d_ua = %.5f" $code [expr {[dict get $current $code] * 1e6}]]
    }
}

# run time, from the deck's writing to the data file's last change
proc whole::run_time {deck data} {
    foreach path [list $deck $data] {
        if {![file exists $path]} { error "no file $path for the run time" }
    }
    return [expr {[file mtime $data] - [file mtime $deck]}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set schedule [dict create walk {0 1 31 32 33 511 512 992 1023} walk_start 100e-6 dwell 10e-6 \
        t_step 200e-6 t_rst2 227e-6 vddd_mid 5e-6]
    if {[llength $argv] < 1} {
        puts stderr "usage: whole.tcl FILE ?DECK?"
        exit 2
    }
    set path [lindex $argv 0]
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[file pathtype $path] eq "relative"} { set path [file join $dir $path] }
    if {[catch {
        whole::report $path $schedule
        if {[llength $argv] > 1} {
            set deck [lindex $argv 1]
            if {[file pathtype $deck] eq "relative"} { set deck [file join $dir $deck] }
            puts [format "run_time_s = %d" [whole::run_time $deck $path]]
        }
    } message]} {
        puts stderr "whole: $message"
        exit 1
    }
}
