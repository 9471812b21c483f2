#!/usr/bin/env tclsh
# Body of the DC benches (dc, fsvout, leak): igl_dac's control lines, pin and trim search, as two transients

namespace eval fixture {
    variable knob [dict create tmax 20e-6 dwell 40e-6 ramp 10e-9 segments 10 tail 100e-9 \
        mode_ramp 1e-6 mode_segments 4 trial 10e-6 search_tmax 50e-9 search_trtol 7 \
        measure_trtol 1000 event_tail {50e-9 100e-9 200e-9 400e-9 800e-9 1600e-9} \
        settle 8e-6 jump_ramp 1e-9 pin_step 0.1 pin_first 2e-6]
    variable lines
    variable clock
    variable time
    variable current
}

proc fixture::knob {name} {
    variable knob
    return [dict get $knob $name]
}

# control lines that the bench drives, each also as its complement
proc fixture::code_lines {} {
    set names {}
    for {set i 0} {$i < 4} {incr i} { lappend names ROWH$i }
    for {set i 0} {$i < 8} {incr i} { lappend names COLH$i }
    for {set i 0} {$i < 31} {incr i} { lappend names FINEH$i }
    return $names
}

proc fixture::mode_lines {} {
    return {CMP_EN_H CAL_EN_H REL_H HOLD_H OA3_EN_H}
}

# complement of a line as igl_dac names it: ROWH0 and ROWHB0, CMP_EN_H and CMP_EN_HB
proc fixture::complement {name} {
    if {[regexp {^(.*H)(\d+)$} $name -> stem index]} { return ${stem}B$index }
    return ${name}B
}

# Line levels for a code, in igl_ctrl's snake order: row C/8, column C%8 on even rows and 7-C%8 on odd ones
proc fixture::levels {code} {
    set coarse [expr {$code / 32}]
    set fine [expr {$code % 32}]
    set row [expr {$coarse / 8}]
    set column [expr {$row % 2 == 0 ? $coarse % 8 : 7 - $coarse % 8}]
    set result [dict create]
    for {set i 0} {$i < 4} {incr i} { dict set result ROWH$i [expr {$i == $row}] }
    for {set i 0} {$i < 8} {incr i} { dict set result COLH$i [expr {$i == $column}] }
    for {set i 0} {$i < 31} {incr i} { dict set result FINEH$i [expr {$i < $fine}] }
    return $result
}

# Append a point to a piecewise-linear source, merging flat stretches.
proc fixture::point {name t value} {
    variable lines
    set points [dict get $lines $name]
    set last [lindex $points end]
    if {$t <= [lindex $points end-1]} {
        if {$last != $value} { error "$name steps at $t" }
        return
    }
    if {$last == $value && [llength $points] >= 4 && [lindex $points end-2] == $value} {
        set points [lreplace $points end-1 end $t $value]
    } else {
        lappend points $t $value
    }
    dict set lines $name $points
}

proc fixture::level {name} {
    variable lines
    return [lindex [dict get $lines $name] end]
}

# Every source at time zero, in the state whose operating point the fixture's nodesets hold: released,
# code 1023, trim at its reset code 32 and the pin at 0.9 V
proc fixture::start {} {
    variable lines [dict create]
    variable clock [dict create search {} measure {}]
    variable time 0.0
    variable current 1023
    dict for {name value} [levels 1023] { dict set lines $name [list 0 $value] }
    foreach {name value} {CMP_EN_H 0 CAL_EN_H 0 HOLD_H 0 REL_H 1 OA3_EN_H 1} { dict set lines $name [list 0 $value] }
    foreach bit {0 1 2 3 4 5} {
        dict set lines UP$bit [list 0 [expr {$bit == 5}]]
        dict set lines TRK$bit {0 1}
        dict set lines DN$bit {0 0}
    }
    foreach {name value} {PINA 0.9 PINB 0.9 TRIMSEL 1 DWELL 1 TAGCODE 1023 TAGPHASE 0} {
        dict set lines $name [list 0 $value]
    }
}

# One ramp window on the given transient's clock. Each change is {name to first last}: the line ramps over
# segments first to last (from 0). The segment ends are breakpoints, so no time step crosses a switching edge whole.
proc fixture::window {run ends changes} {
    variable time
    variable clock
    foreach end [concat 0 $ends] { dict lappend clock $run [expr {$time + $end}] }
    set bounds [concat 0 $ends]
    foreach change $changes {
        lassign $change name to first last
        point $name [expr {$time + [lindex $bounds $first]}] [level $name]
        point $name [expr {$time + [lindex $bounds [expr {$last + 1}]]}] $to
    }
    set time [expr {$time + [lindex $ends end]}]
}

proc fixture::even {length segments} {
    set ends {}
    for {set i 1} {$i <= $segments} {incr i} { lappend ends [expr {$length * $i / $segments}] }
    return $ends
}

proc fixture::dwell {{length {}}} {
    variable time
    if {$length eq {}} { set length [knob dwell] }
    set time [expr {$time + $length}]
}

# A change of the search transient, whose own step control follows the circuit, so a few segments do
proc fixture::step {changes {segments {}}} {
    if {$segments eq {}} { set segments [knob mode_segments] }
    set ramp {}
    foreach {name value} $changes {
        if {[level $name] != $value} { lappend ramp [list $name $value 0 [expr {$segments - 1}]] }
    }
    window search [even [knob mode_ramp] $segments] $ramp
}

# Calibration state, entered with the pin at 2.6 V and code 1023. HOLD joins NDUM to NOUT and OA3 stops while
# the pin still holds both, then S_CAL closes and S_REL opens, so the summing diode takes NOUT over from the pin.
# Opening S_REL first would let full scale drain NOUT to ground, closing S_CAL at 0.9 V would let the diode source
# milliamperes into the pin, and OA3 left running would slew NDUM behind NOUT.
proc fixture::calibrate {} {
    step {PINA 2.6}
    dwell 10e-6
    step {HOLD_H 1 OA3_EN_H 0}
    dwell 1e-6
    step {CAL_EN_H 1}
    dwell 1e-6
    step {REL_H 0} [knob segments]
    dwell 1e-6
    step {CMP_EN_H 1} [knob segments]
}

# The SAR, MSB first: set the trial bit, let the array and the comparator settle for ten clock cycles as
# igl_ctrl does, hold CMP and make the held level the bit. The comparator runs throughout, as in igl_ctrl;
# turning it off also cuts IREF's cascode and throws NSUM across the rails. The hold drops in the first segment,
# before the bit moves.
proc fixture::search {} {
    set segments [knob mode_segments]
    set ends [even [knob ramp] $segments]
    foreach bit {5 4 3 2 1 0} {
        if {$bit < 5} {
            window search $ends [list [list UP$bit 1 0 [expr {$segments - 1}]]]
        }
        dwell [knob trial]
        window search $ends [list [list TRK$bit 0 0 0] [list DN$bit 1 1 [expr {$segments - 1}]]]
    }
    dwell 1e-6
}

# A fine jump moves no coarse cell and no trim segment, and Newton takes it from the last point in one time
# step, so it gets a single breakpoint and no ramp segments. The step after the breakpoint is a tenth of the
# dwell's, and the dwell flag stays low while the steps grow back.
proc fixture::jump {changes} {
    variable time
    variable clock
    dict lappend clock measure $time
    foreach change $changes {
        lassign $change name to
        point $name $time [level $name]
        point $name [expr {$time + [knob jump_ramp]}] $to
    }
    hold [knob settle]
}

# dwell flag low from now for the given time
proc fixture::hold {length} {
    variable time
    point DWELL $time [level DWELL]
    point DWELL [expr {$time + 1e-9}] 0
    point DWELL [expr {$time + $length}] 0
    point DWELL [expr {$time + $length + 1e-9}] 1
    set time [expr {$time + $length + 1e-9}]
}

# The pin moves by at most one pin step (0.1 V) in a time step. In steps of 0.25 V the first ramp to 2.6 V died
# near 1.4 V, and so did a single step of 1.7 V. After the single breakpoint the steps start at a tenth of the
# dwell's and double, so the ramp's segments double with them up to the longest step.
proc fixture::pin {volts} {
    variable time
    variable clock
    dict lappend clock measure $time
    set from [level PINB]
    set count [expr {max(1, int(ceil(abs($volts - $from) / [knob pin_step] - 1e-9)))}]
    set length [knob pin_first]
    set t $time
    point PINB $t $from
    for {set k 1} {$k <= $count} {incr k} {
        set t [expr {$t + $length}]
        set value [expr {$k == $count ? $volts : [format %.6g [expr {$from + ($volts - $from) * $k / $count}]]}]
        point PINB $t $value
        set length [expr {min(2 * $length, [knob tmax])}]
    }
    hold [expr {$t - $time + [knob settle]}]
}

# A change of the measuring transient in stages: select lines that turn on, the fine lines and the trim, select
# lines that turn off, then a quiet segment from which the dwell's time steps grow. A stage that moves a coarse
# cell (the lower cell's select turning on as the code falls, the old one turning off as it rises) or a trim
# segment is cut into short segments, because a time step across a cell's logic flipping fails Newton and the
# transient does not recover; Newton takes the other stages, 31 fine lines at once among them, in one step.
# A move that changes neither the coarse code nor the trim is a fine jump. A move that changes the coarse code
# ends in six quiet segments of 50 ns to 1.6 us, so the steps grow again in stages while OA3 recovers from the fine current leaving NDUM: at ff with IBIAS 0.8 its first stage swings to
# within 0.13 V of VDDA there, and with a single 100 ns tail both samples died about 0.2 us after such a move.
# The dwell flag drops in the first segment and rises in the last; the tags change in the first.
proc fixture::move {code phase {trim {}}} {
    variable current
    set before [expr {$current / 32}]
    set after [expr {$code / 32}]
    set on {}
    set middle {}
    set off {}
    dict for {name value} [levels $code] {
        if {[level $name] == $value} continue
        if {[string match FINEH* $name]} {
            lappend middle $name $value
        } elseif {$value} {
            lappend on $name $value
        } else {
            lappend off $name $value
        }
    }
    set trimmed [expr {$trim ne {}}]
    if {$after == $before && !$trimmed} {
        set changes {}
        foreach {name value} [concat $on $middle $off] { lappend changes [list $name $value] }
        if {$code != $current} { lappend changes [list TAGCODE $code] }
        if {[level TAGPHASE] != $phase} { lappend changes [list TAGPHASE $phase] }
        jump $changes
        set current $code
        return
    }
    if {$trimmed} { lappend middle TRIMSEL $trim }
    set short [expr {[knob ramp] / [knob segments]}]
    set stages {}
    foreach {names event} [list $on [expr {$after < $before}] $middle $trimmed $off [expr {$after > $before}]] {
        if {[llength $names] == 0} continue
        if {$event} {
            lappend stages [list [knob segments] [knob ramp] $names]
        } else {
            lappend stages [list 1 $short $names]
        }
    }
    if {[llength $stages] == 0} { lappend stages [list 1 $short {}] }
    if {$after != $before} {
        foreach length [knob event_tail] { lappend stages [list 1 $length {}] }
    } else {
        lappend stages [list 1 [knob tail] {}]
    }
    set ends {}
    set changes {}
    set start 0.0
    set index 0
    foreach stage $stages {
        lassign $stage segments length names
        for {set i 1} {$i <= $segments} {incr i} { lappend ends [expr {$start + $length * $i / $segments}] }
        foreach {name value} $names { lappend changes [list $name $value $index [expr {$index + $segments - 1}]] }
        set start [expr {$start + $length}]
        incr index $segments
    }
    set last [expr {$index - 1}]
    lappend changes [list DWELL 0 0 0] [list DWELL 1 $last $last]
    if {$code != $current} { lappend changes [list TAGCODE $code 0 0] }
    if {[level TAGPHASE] != $phase} { lappend changes [list TAGPHASE $phase 0 0] }
    window measure $ends $changes
    set current $code
}

# dc: full scale at the reset trim at both pin voltages, then at the searched trim every code pair around a
# coarse step, the pin alternating so each code change is a fine jump or one coarse step. Every fine jump is
# made at 0.9 V and every coarse step at 2.6 V; a fine jump in one time step has only been run at 0.9 V.
proc fixture::dc_measure {} {
    dwell
    move 1023 1
    dwell
    pin 2.6
    dwell
    move 1023 3 0
    dwell [expr {2 * [knob dwell]}]
    set codes {}
    for {set k 31} {$k >= 1} {incr k -1} { lappend codes [expr {32 * $k}] [expr {32 * $k - 1}] }
    lappend codes 0
    set pins {0.9 2.6}
    pin 0.9
    dwell
    foreach value $codes {
        move $value 3
        dwell
        pin [lindex $pins 1]
        dwell
        set pins [lreverse $pins]
    }
}

# fsvout: code 1023 at the searched trim, the pin stepped from 0.9 to 2.6 V
proc fixture::fsvout_measure {} {
    dwell
    move 1023 3 0
    dwell [expr {2 * [knob dwell]}]
    for {set step 1} {$step <= 17} {incr step} {
        pin [format %.1f [expr {0.9 + 0.1 * $step}]]
        dwell
    }
}

# leak: code 0 at the searched trim, the pin stepped from 0.9 to 2.6 V. After all 31 cells turn off at once
# the pin current takes about 20 us a decade to settle (2.2 nA off after one dwell at fast), so that dwell is
# eight times as long.
proc fixture::leak_measure {} {
    dwell
    move 1023 3 0
    dwell [expr {2 * [knob dwell]}]
    move 0 3
    dwell [expr {8 * [knob dwell]}]
    for {set step 1} {$step <= 17} {incr step} {
        pin [format %.1f [expr {0.9 + 0.1 * $step}]]
        dwell
    }
}

proc fixture::pwl {points} {
    set text {}
    foreach {t value} $points { append text " " [format %.12g $t] " " $value }
    return "pwl([string trim $text])"
}

# A line of the measuring timeline. A behavioural source sets no breakpoints of its own, so the time steps
# follow the zigzag clock alone. Its pwl() carries the last slope on past the last point, so each line ends
# with a flat point at 1 s, long after any run.
proc fixture::line_source {name node points} {
    if {[llength $points] == 2} { return "b$name $node 0 v = [lindex $points 1]" }
    set text {}
    foreach {t value} $points { append text ", " [format %.12g $t] ", " $value }
    return "b$name $node 0 v = pwl(time$text, 1, [lindex $points end])"
}

# a breakpoint at every segment end, from a zigzag
proc fixture::zigzag {times} {
    set points {}
    set level 0
    foreach t [lsort -real -unique $times] {
        lappend points $t $level
        set level [expr {1 - $level}]
    }
    return $points
}

proc fixture::write {channel bench} {
    variable lines
    variable clock
    variable time
    start
    calibrate
    search
    set search_end $time
    ${bench}_measure
    dwell
    set measure_end $time
    set search_sources [concat PINA [mode_lines]]
    foreach key {UP TRK DN} {
        foreach bit {0 1 2 3 4 5} { lappend search_sources $key$bit }
    }

    puts $channel "* $bench bench body, written by benches/dc_fixture.tcl"
    puts $channel ".option method=gear maxord=2"
    puts $channel "\n* transient that runs: 0 while searching, 1 while measuring"
    puts $channel "vPHASE PHASE 0 0"
    puts $channel "vTRIM_FIXED TRIM_FIXED 0 \{trim_fixed\}"

    puts $channel "\n* control lines: code lines from the measuring timeline, mode lines from the search's"
    foreach name [code_lines] {
        set other [complement $name]
        puts $channel "[line_source $name S$name [dict get $lines $name]]"
        puts $channel "bd$name D$name 0 v = v(VDDA) * v(S$name)"
        puts $channel "bd$other D$other 0 v = v(VDDA) * (1 - v(S$name))"
        puts $channel "r$name D$name $name 200"
        puts $channel "r$other D$other $other 200"
    }
    foreach name [mode_lines] {
        set other [complement $name]
        set released [expr {$name in {REL_H OA3_EN_H}}]
        puts $channel "v$name S$name 0 [pwl [dict get $lines $name]]"
        puts $channel "bd$name D$name 0 v = v(VDDA) * (v(PHASE) * $released + (1 - v(PHASE)) * v(S$name))"
        puts $channel "bd$other D$other 0 v = v(VDDA) * (1 - v(PHASE) * $released - (1 - v(PHASE)) * v(S$name))"
        puts $channel "r$name D$name $name 200"
        puts $channel "r$other D$other $other 200"
    }

    puts $channel "\n* pin voltage, dwell flag and tags of the settled points"
    puts $channel "vPINA PINA 0 [pwl [dict get $lines PINA]]"
    foreach name {PINB DWELL TAGCODE TAGPHASE TRIMSEL} {
        puts $channel "[line_source $name $name [dict get $lines $name]]"
    }
    puts $channel "bPINV PINV 0 v = v(PHASE) * v(PINB) + (1 - v(PHASE)) * v(PINA)"
    puts $channel "vDONE_SEARCH DONE_SEARCH 0 [pwl [list 0 0 $search_end 1]]"
    puts $channel "vDONE_MEASURE DONE_MEASURE 0 [pwl [list 0 0 $measure_end 1]]"
    puts $channel "vCLOCKA CLOCKA 0 [pwl [zigzag [dict get $clock search]]]"
    puts $channel "vCLOCKB CLOCKB 0 [pwl [zigzag [dict get $clock measure]]]"
    puts $channel "rCLOCKA CLOCKA 0 1k"
    puts $channel "rCLOCKB CLOCKB 0 1k"

    puts $channel "\n* trim: the search's held bits while searching, then 32 and the result (TRIMSET, set between the runs)"
    puts $channel "bCMPL CMPL 0 v = 0.5 + 0.5 * tanh((v(CMP) - 0.5 * v(VDDD)) * 40)"
    foreach bit {0 1 2 3 4 5} {
        foreach key {UP TRK DN} {
            puts $channel "v$key$bit $key$bit 0 [pwl [dict get $lines $key$bit]]"
        }
        puts $channel "bHOLD$bit 0 HOLD$bit i = 1e-4 * v(TRK$bit) * (v(CMPL) - v(HOLD$bit))"
        puts $channel "cHOLD$bit HOLD$bit 0 1p"
        puts $channel "rHOLD$bit HOLD$bit 0 1e15"
        puts $channel "bSAR$bit SAR$bit 0 v = v(UP$bit) * (1 - v(DN$bit) * (v(HOLD$bit) > 0.5 ? 0 : 1))"
        puts $channel "vTRIMSET$bit TRIMSET$bit 0 0"
        puts $channel "bTRIM$bit TRIMBIT$bit 0 v = v(PHASE) * (v(TRIMSEL) * [expr {$bit == 5}]\
            + (1 - v(TRIMSEL)) * v(TRIMSET$bit)) + (1 - v(PHASE)) * v(SAR$bit)"
        puts $channel "bdTRIMH$bit DTRIMH$bit 0 v = v(VDDA) * v(TRIMBIT$bit)"
        puts $channel "bdTRIMHB$bit DTRIMHB$bit 0 v = v(VDDA) * (1 - v(TRIMBIT$bit))"
        puts $channel "rTRIMH$bit DTRIMH$bit TRIMH$bit 200"
        puts $channel "rTRIMHB$bit DTRIMHB$bit TRIMHB$bit 200"
    }

    # The comparator flips at a time the bench cannot know, and a time step across a flip fails Newton, after
    # which ngspice retries from the failed iterate and the run dies. So the search holds every step to 50 ns
    # (ngspice's step control on top); with 200 ns two of 60 runs died in the search at IBIAS. The measuring run
    # steers its steps with breakpoints alone and grows them freely in each dwell.
    puts $channel "\n.control"
    puts $channel "option num_threads=1 noinit"
    puts $channel "save v(done_search) v(hold0) v(hold1) v(hold2) v(hold3) v(hold4) v(hold5) v(trim_fixed)"
    puts $channel "option trtol=[knob search_trtol]"
    puts $channel "tran 1n [format %.12g $search_end] 0 [knob search_tmax]"
    puts $channel "rusage totiter time"
    puts $channel "let last = length(time) - 1"
    puts $channel "if v(done_search)\[last\] < 0.999999"
    puts $channel "  echo \"$bench: the search stopped early\""
    puts $channel "  quit 1"
    puts $channel "end"
    puts $channel "let trim = 0"
    puts $channel "let weight = 1"
    puts $channel "foreach node hold0 hold1 hold2 hold3 hold4 hold5"
    puts $channel "  if v(\$node)\[last\] > 0.5"
    puts $channel "    let trim = trim + weight"
    puts $channel "  end"
    puts $channel "  let weight = 2 * weight"
    puts $channel "end"
    puts $channel "echo \"trim = \$&trim\""
    puts $channel "let use = trim"
    puts $channel "if v(trim_fixed)\[0\] > -0.5"
    puts $channel "  let use = v(trim_fixed)\[0\]"
    puts $channel "  echo \"trim_fixed = \$&use\""
    puts $channel "end"
    foreach bit {0 1 2 3 4 5} {
        set weight [expr {1 << $bit}]
        puts $channel "let bit = floor(use / $weight) - 2 * floor(use / [expr {2 * $weight}])"
        puts $channel "alter vtrimset$bit = \$&bit"
    }
    puts $channel "alter vphase = 1"
    foreach name $search_sources {
        puts $channel "alter @v[string tolower $name]\[pwl\] = \[ 0 [level $name] \]"
    }
    puts $channel "alter @vclocka\[pwl\] = \[ 0 0 \]"
    puts $channel "destroy all"
    puts $channel "save i(vprobe) v(dwell) v(tagcode) v(tagphase) v(pin) v(done_measure)"
    puts $channel "option trtol=[knob measure_trtol]"
    puts $channel "tran 1n [format %.12g $measure_end] 0 [knob tmax]"
    puts $channel "rusage totiter time"
    puts $channel "let last = length(time) - 1"
    puts $channel "if v(done_measure)\[last\] < 0.999999"
    puts $channel "  echo \"$bench: the measuring run stopped early\""
    puts $channel "  quit 1"
    puts $channel "end"
    puts $channel "wrdata $bench.dat i(vprobe) v(dwell) v(tagcode) v(tagphase) v(pin)"
    puts $channel ".endc"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv bench path
    foreach setting [lrange $argv 2 end] {
        lassign [split $setting =] key value
        dict set fixture::knob $key $value
    }
    set channel [open $path w]
    fixture::write $channel $bench
    close $channel
}
