#!/usr/bin/env tclsh
# Prints one figure of a bench's log under the name that a row reads
# usage: pick.tcl LOG NAME AS

proc pick {log name} {
    if {![file readable $log]} { error "no log $log" }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} { lappend found $value }
    }
    if {[llength $found] != 1} { error "expected one $name in $log, found [llength $found]" }
    set value [lindex $found 0]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} { error "$name is not a number: $value" }
    return $value
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: pick.tcl LOG NAME AS"
        exit 2
    }
    lassign $argv log name as
    if {[file pathtype $log] eq "relative" && [info exists env(SIGNOFF_DIR)]} { set log [file join $env(SIGNOFF_DIR) $log] }
    if {[catch {puts "$as = [pick $log $name]"} message]} {
        puts stderr "pick: $message"
        exit 1
    }
}
