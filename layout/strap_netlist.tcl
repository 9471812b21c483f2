#!/usr/bin/env tclsh
# Writes igl_coarse_array with the layout's strap resistances in VSS, VG, NC and NF, for benches only
# usage: strap_netlist.tcl ARRAY_SPICE STRAP_REPORT OUT_SPICE

# segments of the report: {net from to ohm} each
proc read_segments {path} {
    set fh [open $path r]
    set segments {}
    set n 0
    foreach line [split [read $fh] \n] {
        incr n
        if {[string trim $line] eq "" || [string match #* $line] || [string match path* $line]} continue
        if {[llength $line] != 9 || [lindex $line 0] ne "segment"} { close $fh; error "$path:$n: not a segment line: $line" }
        lassign $line - net from to layer length width squares ohm
        if {![string is double -strict $ohm] || $ohm < 0} { close $fh; error "$path:$n: bad resistance $ohm" }
        lappend segments [list $net $from $to $ohm]
    }
    close $fh
    if {[llength $segments] == 0} { error "$path: no segments" }
    return $segments
}

# the strap node that a terminal of an instance reaches, or the net itself
proc strap_node {nodes net instance} {
    if {[regexp {^xcell(\d+)$} $instance -> code]} {
        set node ${net}_u$code
    } elseif {[regexp {^xrefq(\d+)$} $instance -> quarter]} {
        set node ${net}_q$quarter
    } elseif {[regexp {^x(fing|sw|off)} $instance]} {
        set node ${net}_m
    } else {
        return $net
    }
    if {![dict exists $nodes $node]} { error "the report has no strap node $node for $instance" }
    return $node
}

proc rewire {lines segments} {
    set nodes [dict create]
    foreach seg $segments { foreach node [lrange $seg 1 2] { dict set nodes $node 1 } }

    # terminals on the straps: a cell's supply and output ports, a transistor's drain, gate and source
    set out {}
    set inside 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [lindex $fields 1] eq "igl_coarse_array"} { set inside 1 }
        if {$inside && $first eq ".ends"} {
            set i 0
            foreach seg $segments {
                lassign $seg net from to ohm
                lappend out [format "rstrap%d %s %s %.6g" $i $from $to $ohm]
                incr i
            }
            set inside 0
        }
        if {$inside && [string match x* $first] && $first ne "x"} {
            set model [lindex $fields end]
            if {$model eq "igl_coarse_cell"} {
                set terminals {2 3 4 5}
            } elseif {[string match sg13_hv_nmos* [lindex $fields 5]]} {
                set terminals {1 2 3}
            } else {
                set terminals {}
            }
            foreach t $terminals {
                set net [lindex $fields $t]
                if {$net in {VSS VG NC NF}} { lset fields $t [strap_node $nodes $net $first] }
            }
            set line [join $fields " "]
        }
        lappend out $line
    }
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: strap_netlist.tcl ARRAY_SPICE STRAP_REPORT OUT_SPICE"
        exit 2
    }
    lassign $argv spice report out
    if {[catch {
        set segments [read_segments $report]
        set fh [open $spice r]
        set lines [split [read $fh] \n]
        close $fh
        set lines [rewire $lines $segments]
        set fh [open $out w]
        puts $fh "* igl_coarse_array with the strap resistances of [file tail $report] (bench use only)"
        puts $fh [join $lines \n]
        close $fh
    } message]} {
        puts stderr "strap_netlist: $message"
        file delete $out
        exit 1
    }
}
