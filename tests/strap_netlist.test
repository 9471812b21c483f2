package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. layout strap_netlist.tcl]

set cases [file join $here cases]
set script [file join $here .. layout strap_netlist.tcl]

proc run_script {report} {
    set out [tcltest::makeFile {} straps.spice]
    set status [catch {exec tclsh $::script [file join $::cases strap_array.spice] $report $out 2>@1} message]
    set text ""
    if {[file exists $out]} {
        set fh [open $out r]
        set text [read $fh]
        close $fh
    }
    return [list $status $text]
}

proc line_of {text name} {
    foreach line [split $text \n] { if {[lindex $line 0] eq $name} { return $line } }
    return ""
}

test straps-cells {each cell reaches the straps at its own nodes, and PREV stays on the VSS port} -body {
    lassign [run_script [file join $cases strap_report.txt]] status text
    list $status [line_of $text xcell0] [line_of $text xcell1]
} -result {0 {xcell0 VDDA VSS_u0 VG_u0 NC_u0 NF_u0 ROW0 COL0 VSS CHAIN0 igl_coarse_cell} {xcell1 VDDA VSS_u1 VG_u1 NC_u1 NF_u1 ROW0 COL1 CHAIN0 CHAIN1 igl_coarse_cell}}

test straps-devices {the reference and the trim devices keep their bulk on the port, and a trim unit its mid node} -body {
    lassign [run_script [file join $cases strap_report.txt]] status text
    lmap name {xrefq0 xfing0_0_0 xfing0_0_2 xsw0 xoff0} { lrange [line_of $text $name] 1 4 }
} -result {{VG_q0 VG_q0 VSS_q0 VSS} {DT0 VG_m xfing0_0_mid VSS} {xfing0_0_mid VG_m VSS_m VSS} {VG_m TRIM0 DT0 VSS} {DT0 TRIMB0 VSS_m VSS}}

test straps-resistors {one resistor a segment, with the report's value, inside the subcircuit} -body {
    lassign [run_script [file join $cases strap_report.txt]] status text
    set count [regexp -all -line {^rstrap\d+ } $text]
    list $count [line_of $text rstrap4] [regexp {rstrap15 [^\n]*\n\.ends} $text]
} -result {16 {rstrap4 VSS_u0 VSS_q0 1.32} 1}

test straps-read {each segment keeps its ends and value} -body {
    set segments [read_segments [file join $cases strap_report.txt]]
    list [lindex $segments 3] [lindex $segments 4]
} -result {{VSS VSS_u1 VSS_u0 0.8800} {VSS VSS_u0 VSS_q0 1.3200}}

test straps-garbled {a garbled resistance fails and leaves no netlist} -body {
    lassign [run_script [file join $cases strap_report_garbled.txt]] status text
    list $status $text
} -result {1 {}}

test straps-missing {a missing report fails} -body {
    lindex [run_script [file join $cases no_such_report.txt]] 0
} -result 1

test straps-unknown-node {a cell with no strap node in the report fails} -body {
    set segments [lrange [read_segments [file join $cases strap_report.txt]] 0 2]
    catch {rewire [list ".subckt igl_coarse_array VSS" "xcell0 VDDA VSS VG NC NF ROW0 COL0 VSS CHAIN0 igl_coarse_cell" ".ends"] $segments} message
    set message
} -result {the report has no strap node VSS_u0 for xcell0}

cleanupTests
