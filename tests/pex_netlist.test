package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. layout pex_netlist.tcl]

# A flat extraction as Magic writes it: 32 coarse cells on unlabelled nets (a_CODE_INDEX#), in snake order
# on the row and column lines, six trim segments, a shorted dummy and two capacitors
proc cell_devices {code} {
    set row [expr {$code / 8}]
    set column [expr {$row % 2 == 0 ? $code % 8 : 7 - $code % 8}]
    foreach {label index} {selb 1 nn1 2 sel 3 enc 4 np1 5 enf 6 np2 7 next 8 midc 9 midf 10 du 11} {
        set $label a_${code}_${index}#
    }
    set prev [expr {$code == 0 ? "VSS" : "a_[expr {$code - 1}]_8#"}]
    set p sg13_hv_pmos
    set n sg13_hv_nmos
    return [list \
        "$selb ROW$row VDDA VDDA $p" "$selb COL$column VDDA VDDA $p" "$selb ROW$row $nn1 VSS $n" \
        "$nn1 COL$column VSS VSS $n" "$sel $selb VDDA VDDA $p" "$sel $selb VSS VSS $n" "$enc $sel $np1 VDDA $p" \
        "$enc $sel VSS VSS $n" "$np1 $prev VDDA VDDA $p" "$enf $selb VSS VSS $n" "$enf $selb $np2 VDDA $p" \
        "$np2 $prev VDDA VDDA $p" "$next $enc VSS VSS $n" "$next $enc VDDA VDDA $p" "$midc $enc NC VSS $n" \
        "$du $enc $midc VSS $n" "$midf $enf NF VSS $n" "$midf $enf $du VSS $n" "$du VG VSS VSS $n"]
}

# trim switches, clamps and units as Magic extracts them: merged pairs over a mid node, Magic's own net names
proc trim_devices {{units_of_segment5 32}} {
    set devices {}
    for {set segment 0} {$segment < 6} {incr segment} {
        set drain a_9${segment}_9#
        lappend devices [list Xsw$segment $drain TRIM$segment VG VSS sg13_hv_nmos]
        lappend devices [list Xoff$segment $drain TRIMB$segment VSS VSS sg13_hv_nmos]
        set units [expr {$segment == 5 ? $units_of_segment5 : 1 << $segment}]
        for {set unit 0} {$unit < $units} {incr unit} {
            set mid a_9${segment}_[expr {100 + $unit}]#
            lappend devices [list Xu${segment}_$unit $drain VG $mid VSS sg13_hv_nmos]
            lappend devices [list Xl${segment}_$unit VSS VG $mid VSS sg13_hv_nmos]
        }
    }
    return $devices
}

proc write_extraction {path {extra {}} {capacitors {"C0 VG VSS 12.5f" "C1 NC a_3_4# 0"}}} {
    set fh [open $path w]
    puts $fh "* extraction"
    puts $fh ".subckt igl_coarse_array"
    set i 0
    for {set code 0} {$code < 32} {incr code} {
        foreach device [cell_devices $code] { puts $fh "X$i $device w=1u l=0.45u"; incr i }
    }
    foreach device $extra { puts $fh "X$i $device w=1u l=0.45u"; incr i }
    foreach device [trim_devices] { puts $fh "[lindex $device 0] [lrange $device 1 end] w=0.86u l=24u M=2" }
    puts $fh "X$i VSS VSS VSS VSS sg13_hv_nmos w=0.86u l=24u"
    foreach capacitor $capacitors { puts $fh $capacitor }
    puts $fh ".ends"
    close $fh
}

proc write_schematic {path ports} {
    set fh [open $path w]
    puts $fh ".subckt igl_coarse_array $ports"
    puts $fh ".ends"
    close $fh
}

set ports {VDDA VSS VG NC NF ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7}
set extracted [makeFile {} extracted.spice]
set schematic [makeFile {} schematic.spice]
set output [makeFile {} output.spice]

proc read_output {} {
    set fh [open $::output r]
    set text [read $fh]
    close $fh
    return $text
}

proc line_with {text pattern} {
    foreach line [split $text \n] { if {[regexp $pattern $line]} { return $line } }
    return ""
}

test pex-counts {every device is kept but the shorted dummy} -body {
    write_extraction $extracted
    write_schematic $schematic $ports
    pex::write $extracted $schematic igl_coarse_array $output
} -result {746 1}

test pex-cell-names {a cell's nets take the schematic's names, found from its row and column in snake order} -body {
    write_extraction $extracted
    write_schematic $schematic $ports
    pex::write $extracted $schematic igl_coarse_array $output
    set text [read_output]
    list [lrange [line_with $text {^X228 }] 1 4] [lrange [line_with $text {^X12 }] 1 4] \
        [lrange [line_with $text {^X160 }] 1 4]
} -result {{xcell12_selb ROW1 VDDA VDDA} {CHAIN0 xcell0_enc VSS VSS} {xcell8_np1 CHAIN7 VDDA VDDA}}

test pex-trim-names {segment drains and unit mid nodes get the schematic's names} -body {
    set names [pex::trim_names [pex::devices [trim_devices]]]
    list [dict size $names] [dict get $names a_90_9#] [dict get $names a_95_9#] [dict get $names a_90_100#] \
        [dict get $names a_93_107#] [dict get $names a_95_131#]
} -result {69 DT0 DT5 xfing0_0_mid xfing3_7_mid xfing5_31_mid}

test pex-trim-count {a segment with a unit missing fails} -body {
    catch {pex::trim_names [pex::devices [trim_devices 31]]} message
    set message
} -result {segment 5: 31 trim units, not 32}

test pex-trim-written {the trim units reach the output on their schematic nets} -body {
    write_extraction $extracted
    write_schematic $schematic $ports
    pex::write $extracted $schematic igl_coarse_array $output
    set text [read_output]
    list [lrange [line_with $text {^Xu5_31 }] 1 4] [lrange [line_with $text {^Xl0_0 }] 1 4] \
        [lrange [line_with $text {^Xoff3 }] 1 4]
} -result {{DT5 VG xfing5_31_mid VSS} {VSS VG xfing0_0_mid VSS} {DT3 TRIMB3 VSS VSS}}

test pex-no-magic-names {no unlabelled net keeps Magic's name, and zero capacitors are dropped} -body {
    write_extraction $extracted
    write_schematic $schematic $ports
    pex::write $extracted $schematic igl_coarse_array $output
    set text [read_output]
    list [regexp {#} $text] [regexp -line {^C1 } $text] [line_with $text {^C0 }] [lindex [split $text \n] 1]
} -result [list 0 0 {C0 VG VSS 12.5f} ".subckt igl_coarse_array $ports"]

test pex-capacitor-order {capacitors come out in one order, their nets sorted, whatever order Magic wrote} -body {
    set lines {"C7 VSS VG 12.5f" "C3 NC a_3_4# 0.2f" "C0 ROW2 a_5_1# 0.1f" "C9 a_5_1# ROW2 0.05f"}
    set outputs {}
    foreach order [list $lines [lreverse $lines]] {
        write_extraction $extracted {} $order
        write_schematic $schematic $ports
        pex::write $extracted $schematic igl_coarse_array $output
        lappend outputs [lsearch -all -inline -regexp [split [read_output] \n] {^C}]
    }
    list [expr {[lindex $outputs 0] eq [lindex $outputs 1]}] [lindex $outputs 0]
} -result {1 {{C0 NC xcell3_enc 0.2f} {C1 ROW2 xcell5_selb 0.05f} {C2 ROW2 xcell5_selb 0.1f} {C3 VG VSS 12.5f}}}

test pex-port-unused {a port that reaches no device fails} -body {
    write_extraction $extracted
    write_schematic $schematic [concat $ports VREF]
    catch {pex::write $extracted $schematic igl_coarse_array $output} message
    set message
} -result {port VREF reaches no device}

test pex-ambiguous-cell {a second select device on a cell's row and column fails instead of guessing} -body {
    write_extraction $extracted [list "a_9_99# ROW1 VDDA VDDA sg13_hv_pmos" "a_9_99# COL6 VDDA VDDA sg13_hv_pmos"]
    write_schematic $schematic $ports
    catch {pex::write $extracted $schematic igl_coarse_array $output} message
    set message
} -result {cell 9 SELB: 2 candidates (n_9_1 n_9_99)}

test pex-no-devices {an extraction without devices fails} -body {
    set fh [open $extracted w]
    puts $fh "C0 VG VSS 1f"
    close $fh
    write_schematic $schematic $ports
    catch {pex::write $extracted $schematic igl_coarse_array $output} message
    set message
} -result "no device in $extracted"

cleanupTests
