#!/usr/bin/env tclsh
# Wraps Magic's flat extraction of the array in the schematic's subcircuit line, drops the dummies, whose four
# terminals all sit on VSS, and names the cell and trim nets as the schematic does

namespace eval pex {}

proc pex::read_lines {path} {
    if {![file readable $path]} { error "no file $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    # join continuation lines
    return [split [regsub -all {\n\+} $text { }] \n]
}


# ports of a subcircuit, in the order its .subckt line gives
proc pex::ports {lines cell} {
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            return [lrange $fields 2 end]
        }
    }
    error "no .subckt $cell"
}

# A device line with every terminal on one net is a shorted dummy
proc pex::is_dummy {fields} {
    if {![string match -nocase x* [lindex $fields 0]]} { return 0 }
    if {![string match -nocase *sg13_hv_*mos* [lindex $fields 5]]} { return 0 }
    return [expr {[llength [lsort -unique [lrange $fields 1 4]]] == 1}]
}

# Device records {name drain gate source bulk model} of the lines, with the diffusion terminals in either order
proc pex::devices {lines} {
    set result {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]] && [string match -nocase *mos* [lindex $fields 5]]} {
            lappend result [lrange $fields 0 5]
        }
    }
    return $result
}

# Nets on the other side of the devices of a polarity whose gate is on a net and one diffusion on another
proc pex::across {devices polarity gate side} {
    set found {}
    foreach device $devices {
        lassign $device name drain device_gate source bulk model
        if {![string match *${polarity}mos* $model] || $device_gate ne $gate} continue
        if {$drain eq $side} { lappend found $source }
        if {$source eq $side} { lappend found $drain }
    }
    return [lsort -unique $found]
}

proc pex::one {nets what} {
    if {[llength $nets] != 1} { error "$what: [llength $nets] candidates ([join $nets { }])" }
    return [lindex $nets 0]
}

# Schematic names for the nets inside each coarse cell, found from the cell's row and column lines in snake
# order, so that a bench's nodesets reach them as they reach signoff's own extraction (xcellK_enc)
proc pex::cell_names {devices} {
    set names [dict create]
    for {set code 0} {$code < 32} {incr code} {
        set row [expr {$code / 8}]
        set column [expr {$row % 2 == 0 ? $code % 8 : 7 - $code % 8}]
        set by_row [across $devices p ROW$row VDDA]
        set by_column [across $devices p COL$column VDDA]
        set selb [one [lmap net $by_row { expr {$net in $by_column ? $net : [continue]} }] "cell $code SELB"]
        set nn1 [one [across $devices n ROW$row $selb] "cell $code NN1"]
        set sel [one [across $devices p $selb VDDA] "cell $code SEL"]
        set enc [one [across $devices n $sel VSS] "cell $code ENC"]
        set np1 [one [across $devices p $sel $enc] "cell $code NP1"]
        set enf [one [lsearch -all -inline -not -exact [across $devices n $selb VSS] $sel] "cell $code ENF"]
        set np2 [one [across $devices p $selb $enf] "cell $code NP2"]
        set next [one [across $devices n $enc VSS] "cell $code NEXT"]
        set midc [one [across $devices n $enc NC] "cell $code MIDC"]
        set du [one [lsearch -all -inline -not -exact [across $devices n $enc $midc] NC] "cell $code DU"]
        set midf [one [across $devices n $enf NF] "cell $code MIDF"]
        foreach {net label} [list $selb selb $nn1 nn1 $sel sel $enc enc $np1 np1 $enf enf $np2 np2 $midc midc \
                $midf midf $du du] {
            dict set names $net xcell${code}_$label
        }
        dict set names $next CHAIN$code
    }
    return $names
}

# Schematic names for the trim segments' drains and their units' mid nodes. A unit's upper fingers have their
# gate on VG and one side on the segment's drain; the units of a segment are numbered in the extraction's order.
proc pex::trim_names {devices} {
    set names [dict create]
    for {set segment 0} {$segment < 6} {incr segment} {
        set drain [one [across $devices n TRIM$segment VG] "segment $segment drain"]
        set mids [lsort -dictionary [across $devices n VG $drain]]
        if {[llength $mids] != 1 << $segment} {
            error "segment $segment: [llength $mids] trim units, not [expr {1 << $segment}]"
        }
        dict set names $drain DT$segment
        set unit 0
        foreach mid $mids {
            if {"VSS" ni [across $devices n VG $mid]} { error "segment $segment: $mid does not reach VSS" }
            dict set names $mid xfing${segment}_${unit}_mid
            incr unit
        }
    }
    return $names
}

# Magic writes the coupling capacitors in an order that changes from one extraction to the next, and the
# order of a netlist's elements sets the solver's pivot order, so each build would simulate with other rounding.
# The capacitors are written with their two nets in sorted order, sorted by nets and numbered afresh.
proc pex::capacitors {lines} {
    set keyed {}
    foreach line $lines {
        lassign [regexp -all -inline {\S+} $line] name a b value
        lappend keyed [list {*}[lsort [list $a $b]] $value]
    }
    set result {}
    set index 0
    # stable sorts: by first net, then second net, then value
    foreach cap [lsort -index 0 [lsort -index 1 [lsort -index 2 $keyed]]] {
        lappend result "C$index [join $cap " "]"
        incr index
    }
    return $result
}

# lines with each net renamed where names has it
proc pex::renamed {names lines} {
    lmap line $lines {
        join [lmap field [regexp -all -inline {\S+} $line] {
            expr {[dict exists $names $field] ? [dict get $names $field] : $field}
        }] " "
    }
}

proc pex::write {extracted schematic cell output} {
    set ports [ports [read_lines $schematic] $cell]
    set body {}
    set caps {}
    set devices 0
    set dropped 0
    set nets [dict create]
    foreach line [read_lines $extracted] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} continue
        if {[string match .* [lindex $fields 0]]} continue
        if {[is_dummy $fields]} {
            incr dropped
            continue
        }
        # Magic names an unlabelled net a_X_Y#, and ngspice keeps # for its own branch names
        set fields [lmap field $fields { regsub {^a_(\d+)_(\d+)#$} $field {n_\1_\2} }]
        set line [join $fields " "]
        if {[string match -nocase c* [lindex $fields 0]]} {
            if {[lindex $fields 3] ni {0 0f}} { lappend caps $line }
            continue
        }
        if {[string match -nocase x* [lindex $fields 0]]} {
            incr devices
            foreach net [lrange $fields 1 4] { dict set nets $net 1 }
        }
        lappend body $line
    }
    if {$devices == 0} { error "no device in $extracted" }
    set names [dict merge [cell_names [devices $body]] [trim_names [devices $body]]]
    set body [concat [renamed $names $body] [capacitors [renamed $names $caps]]]
    foreach port $ports {
        if {![dict exists $nets $port]} { error "port $port reaches no device" }
    }
    set fh [open $output w]
    puts $fh "* $cell, capacitance extraction with merged fingers; written by layout/pex_netlist.tcl from $extracted"
    puts $fh ".subckt $cell $ports"
    puts $fh [join $body \n]
    puts $fh ".ends $cell"
    close $fh
    return [list $devices $dropped]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: pex_netlist.tcl EXTRACTED SCHEMATIC CELL OUTPUT"
        exit 2
    }
    if {[catch {pex::write {*}$argv} result]} {
        puts stderr "pex_netlist: $result"
        exit 1
    }
    lassign $result devices dropped
    puts "pex_netlist: $devices devices, $dropped shorted dummies dropped"
}
