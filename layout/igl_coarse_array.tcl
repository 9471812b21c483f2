# igl_coarse_array layout: run with magic -dnull -noconsole -rcfile <kit magicrc> layout/igl_coarse_array.tcl

set out_dir build/layout
set top igl_coarse_array

# device sizes (um): every matched device is made of one finger
set finger_w 0.86
set finger_l 24.0
set unit_fingers 12
set ref_half_fingers 11
set trim_rows 22
set trim_on_w 2.0
set trim_off_w 0.6
set logic_l 0.45
set logic_nw 0.6
set logic_pw 1.2
set cell_switch_w 1.0
set cell_keeper_w 0.5

# sites and pitches (um)
set finger_pitch 1.2
set site_w 27.0
set site_h 23.0
set middle_h 35.2
set odd_row_shift 0.425
set track_pitch 0.5
set channel_h 12.0
set edge_w 24.0

# Chain position (code order) to site {row column}: codes come in pairs on opposite sides of the centre, and
# the pairs are spread so that a linear gradient cancels after every second code and consecutive codes sit apart.
set code_site {
    {1 1} {2 6} {0 3} {3 4} {0 7} {3 0} {1 3} {2 4} {1 7} {2 0} {1 5} {2 2} {0 6} {3 1} {0 2} {3 5}
    {0 4} {3 3} {0 1} {3 6} {1 0} {2 7} {1 4} {2 3} {1 6} {2 1} {0 5} {3 2} {0 0} {3 7} {1 2} {2 5}
}

# Trim segment of each trim unit in the three trim slots right of the spine, bottom to top, spine outwards. A
# slot is two site columns and a unit two rows of it. The slots left of the spine hold the point reflection, so
# every segment but the single unit of segment 0 has its centroid on the array's centre and the larger segments
# sit nearest to it. The reflection of segment 0 is left empty.
set trim_right {
    {5 5 5 5 5 5 5 5 5 5 5}
    {3 4 4 5 5 5 5 5 4 4 3}
    {1 2 3 4 4 4 4 3 2 0}
}

# straps: metal4 along the rows {y0 width} in site coordinates, metal5 trunks at the spine
set strap_nets {VSS VG NC NF VDDA}
set strap_y [dict create VSS {0.3 4.0} VG {4.9 4.0} NC {9.5 4.0} NF {14.1 4.0} VDDA {18.7 3.5}]
set middle_strap_y [dict create VSS {0.7 3.6} VG {4.9 4.0}]
array set trunk_w {VG 4.0 NC 5.0 VSS 7.0 NF 5.0 VDDA 3.0}
set trunk_gap 0.8

# sheet resistance of the kit's thin metals, typical (ohm per square)
array set sheet_ohm {metal4 0.088 metal5 0.088}

# drawing helpers
set flip 0
set origin_x 0

proc snap {v} { return [format %.3f [expr {round($v * 200) / 200.0}]] }

proc R {layer x0 y0 x1 y1} {
    if {$::flip} { lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1 }
    set x0 [expr {$x0 + $::origin_x}]
    set x1 [expr {$x1 + $::origin_x}]
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# diffusion contact column centred on x
proc dcol {type x y0 y1} {
    R $type [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
    R metal1 [expr {$x - 0.08}] [expr {$y0 - 0.05}] [expr {$x + 0.08}] [expr {$y1 + 0.05}]
}

# poly contact with its metal1 pad
proc pcont {x y} {
    R polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    R metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# via stack from metal lo to metal hi at one point; a flat stack keeps its inner pads low for nearby tracks
proc stack {x y lo hi {shape square}} {
    if {$shape eq "flat"} { lassign {0.29 0.125} pad_x pad_y } else { lassign {0.2 0.2} pad_x pad_y }
    for {set m $lo} {$m <= $hi} {incr m} {
        if {$m == 1} {
            R metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
        } elseif {$m == $lo || $m == $hi} {
            R metal$m [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        } else {
            R metal$m [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]
        }
        if {$m < $hi} {
            R via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

proc hwire {layer x0 x1 y w} { R $layer [expr {min($x0, $x1)}] [expr {$y - $w / 2}] [expr {max($x0, $x1)}] [expr {$y + $w / 2}] }
proc vwire {layer x y0 y1 w} { R $layer [expr {$x - $w / 2}] [expr {min($y0, $y1)}] [expr {$x + $w / 2}] [expr {max($y0, $y1)}] }

proc new_cell {name mirrored} {
    load $name
    set ::flip $mirrored
}

proc close_cell {name} {
    select top cell
    set ::bbox($name) [box values]
    set ::flip 0
}

# place a cell so that its origin lands on (x, y)
proc place {name x y} {
    lassign $::bbox($name) llx lly
    box values [snap [expr {$x + $llx}]]um [snap [expr {$y + $lly}]]um [snap [expr {$x + $llx}]]um [snap [expr {$y + $lly}]]um
    getcell $name
}

# site geometry shared by every finger stack (local y = 0 on the substrate rail)
set mu_x0 1.16
set mu_x1 [expr {$mu_x0 + $finger_l + 0.68}]
set mu_y0 1.05
set mu_top [expr {$mu_y0 + ($unit_fingers - 1) * $finger_pitch + $finger_w}]
set trim_top [expr {$mu_y0 + ($trim_rows - 1) * $finger_pitch + $finger_w}]
set source_x [expr {$mu_x0 + 0.15}]
set drain_x [expr {$mu_x1 - 0.15}]
set vg_stack_x 6.0
set vss_stack_y {0.9 1.8 2.7 3.6}
set vg_stack_y 6.9
set nc_stack_y 11.5

proc fingers {n} {
    set list {}
    for {set k 0} {$k < $n} {incr k} { lappend list $k }
    return $list
}

# substrate rail with a p tap under it, and a tap between neighbouring stacks that also keeps the thick-oxide
# layer in one piece across the site boundary
proc substrate_rail {{top ""}} {
    if {$top eq ""} { set top $::mu_top }
    R metal1 0 0.08 $::site_w 0.42
    R hvpsd 0.2 0.1 [expr {$::site_w - 0.2}] 0.4
    R hvpsc 0.3 0.17 [expr {$::site_w - 0.3}] 0.33
    R hvpsd -0.95 0.1 0.95 [expr {$top + 0.75}]
    R hvpsc -0.08 0.17 0.08 [expr {$top + 0.68}]
    R metal1 -0.1 0.08 0.1 [expr {$top + 0.73}]
}

# fingers at the given positions under one gate plate, contacted along its bottom edge; the drains are joined
# in a bar or left as one pad each, and so are the sources, whose bar runs down to the substrate rail
proc finger_stack {positions drains {sources bar}} {
    global mu_x0 mu_x1 mu_y0 source_x drain_x finger_w finger_pitch
    set first [expr {$mu_y0 + [lindex $positions 0] * $finger_pitch}]
    set top [expr {$mu_y0 + [lindex $positions end] * $finger_pitch + $finger_w}]
    foreach k $positions {
        set y0 [expr {$mu_y0 + $k * $finger_pitch}]
        set y1 [expr {$y0 + $finger_w}]
        R hvndiff $mu_x0 $y0 $mu_x1 $y1
        dcol hvndc $source_x [expr {$y0 + 0.07}] [expr {$y1 - 0.07}]
        dcol hvndc $drain_x [expr {$y0 + 0.07}] [expr {$y1 - 0.07}]
    }
    R poly [expr {$mu_x0 + 0.34}] 0.6 [expr {$mu_x1 - 0.34}] [expr {$top + 0.18}]
    R polycont [expr {$mu_x0 + 0.49}] 0.67 [expr {$mu_x1 - 0.49}] 0.83
    R metal1 [expr {$mu_x0 + 0.44}] 0.64 [expr {$mu_x1 - 0.44}] 0.86
    if {$sources eq "bar"} {
        R metal1 [expr {$source_x - 0.11}] 0.08 [expr {$source_x + 0.11}] [expr {$top - 0.02}]
    }
    if {$drains eq "bar"} {
        R metal1 [expr {$drain_x - 0.08}] [expr {$first + 0.02}] [expr {$drain_x + 0.08}] [expr {$top - 0.02}]
    }
    return $top
}

proc strap_stacks {{nets {VSS VG}}} {
    if {"VSS" in $nets} {
        foreach y $::vss_stack_y { stack $::source_x $y 1 4 }
    }
    vwire metal1 $::vg_stack_x 0.64 [expr {$::vg_stack_y + 0.145}] 0.22
    stack $::vg_stack_x $::vg_stack_y 1 4
}

# unit: twelve-finger mirror transistor, select logic and double switches
proc unit_cell {name mirrored} {
    global logic_l logic_nw logic_pw cell_switch_w cell_keeper_w drain_x
    new_cell $name $mirrored
    substrate_rail
    set mu_top [finger_stack [fingers $::unit_fingers] bar]
    strap_stacks

    # logic rows
    set h 0.425
    set brk 0.51
    set xd [expr {$drain_x - 4 * $h}]
    set xc [expr {$xd - 4 * $h - $brk}]
    set xb [expr {$xc - 6 * $h - $brk}]
    set xa [expr {$xb - 6 * $h - $brk}]
    foreach {k base n} [list a $xa 3 b $xb 3 c $xc 2 d $xd 4] {
        for {set i 0} {$i <= $n} {incr i} { set node($k$i) [expr {$base + 2 * $i * $h}] }
        for {set i 1} {$i <= $n} {incr i} { set gate($k$i) [expr {$base + (2 * $i - 1) * $h}] }
    }
    set yn [expr {$mu_top + 1.25}]
    set ynt [expr {$yn + $logic_nw}]
    set ydt [expr {$yn + $cell_switch_w}]
    set nwell_y0 [expr {$ydt + 0.65}]
    set yp [expr {$nwell_y0 + 0.62}]
    set ypt [expr {$yp + $logic_pw}]
    set ykt [expr {$yp + $cell_keeper_w}]
    set y1 [expr {$ynt + 0.31}]
    set y2 [expr {$y1 + 0.48}]
    set y3 [expr {$y2 + 0.48}]
    set tap_y [expr {$ypt + 0.63}]
    set rail_y [expr {$mu_top + 0.6}]

    # VSS rail over a p tap below the n row
    R metal1 [expr {$::source_x - 0.1}] [expr {$rail_y - 0.2}] [expr {$drain_x - 0.26}] [expr {$rail_y + 0.2}]
    R hvpsd 1.5 [expr {$rail_y - 0.15}] [expr {$drain_x - 0.49}] [expr {$rail_y + 0.15}]
    R hvpsc 1.6 [expr {$rail_y - 0.08}] [expr {$drain_x - 0.59}] [expr {$rail_y + 0.08}]
    R metal1 [expr {$::source_x - 0.11}] [expr {$mu_top - 0.02}] [expr {$::source_x + 0.11}] [expr {$rail_y + 0.2}]

    # n diffusions: a nand, b nor to ENC with NEXT, c nor to ENF, d double switches
    R hvndiff [expr {$node(a0) - 0.15}] $yn [expr {$node(a3) + 0.15}] $ynt
    R hvndiff [expr {$node(b0) - 0.15}] $yn [expr {$node(b3) + 0.15}] $ynt
    R hvndiff [expr {$node(c0) - 0.15}] $yn [expr {$node(c2) + 0.15}] $ynt
    R hvndiff [expr {$node(d0) - 0.15}] $yn [expr {$node(d4) + 0.15}] $ydt
    foreach k {a0 a2 a3 b0 b1 b2 b3 c0 c1 c2} { dcol hvndc $node($k) [expr {$yn + 0.07}] [expr {$ynt - 0.07}] }
    foreach k {d0 d1 d2 d3 d4} { dcol hvndc $node($k) [expr {$yn + 0.07}] [expr {$ydt - 0.07}] }

    # p diffusions in the n well, n tap above them
    R nwell [expr {$node(a0) - 0.86}] $nwell_y0 [expr {$node(d3) + 0.91}] [expr {$tap_y + 0.95}]
    R hvpdiff [expr {$node(a0) - 0.15}] $yp [expr {$node(a3) + 0.15}] $ypt
    R hvpdiff [expr {$node(b0) - 0.15}] $yp [expr {$node(b3) + 0.15}] $ypt
    R hvpdiff [expr {$node(c0) - 0.15}] $yp [expr {$node(c2) + 0.15}] $ypt
    R hvpdiff [expr {$node(d1) - 0.15}] $yp [expr {$node(d3) + 0.15}] $ykt
    foreach k {a0 a1 a2 a3 b0 b2 b3 c0 c2} { dcol hvpdc $node($k) [expr {$yp + 0.07}] [expr {$ypt - 0.07}] }
    foreach k {d1 d2 d3} { dcol hvpdc $node($k) [expr {$yp + 0.07}] [expr {$ykt - 0.07}] }
    R hvnsd [expr {$node(a0) - 0.15}] [expr {$tap_y - 0.15}] [expr {$node(d3) + 0.15}] [expr {$tap_y + 0.15}]
    R hvnsc [expr {$node(a0) - 0.05}] [expr {$tap_y - 0.08}] [expr {$node(d3) + 0.05}] [expr {$tap_y + 0.08}]
    R metal1 [expr {$node(a0) - 0.21}] [expr {$tap_y - 0.2}] [expr {$node(d3) + 0.3}] [expr {$tap_y + 0.2}]

    # gates
    set pbot [expr {$yn - 0.18}]
    foreach k {a1 a2 a3 b1 b2 b3 c1 c2} { vwire poly $gate($k) $pbot [expr {$ypt + 0.18}] $logic_l }
    foreach k {d2 d3} { vwire poly $gate($k) $pbot [expr {$ykt + 0.18}] $logic_l }
    vwire poly $gate(d1) $pbot [expr {$y2 + 0.15}] $logic_l
    vwire poly $gate(d4) $pbot [expr {$y3 + 0.15}] $logic_l
    foreach {k y} [list a1 $y1 a2 $y1 a3 $y3 b1 $y2 b2 $y2 b3 $y3 c1 $y3 c2 $y1 d1 $y2 d2 $y2 d3 $y3 d4 $y3] {
        pcont $gate($k) $y
    }

    # supplies
    foreach k {a2 b0 b2 c0 c2} { vwire metal1 $node($k) [expr {$rail_y + 0.2}] [expr {$yn + 0.1}] 0.16 }
    foreach k {a0 a2 b2 c0} { vwire metal1 $node($k) [expr {$ypt - 0.1}] [expr {$tap_y - 0.1}] 0.16 }
    vwire metal1 $node(d2) [expr {$ykt - 0.1}] [expr {$tap_y - 0.1}] 0.16

    # SELB
    vwire metal1 $node(a0) [expr {$ynt - 0.1}] [expr {$y3 + 0.15}] 0.16
    vwire metal1 $node(a1) [expr {$y3 - 0.15}] [expr {$yp + 0.1}] 0.16
    hwire metal1 [expr {$node(a0) - 0.08}] [expr {$gate(a3) + 0.15}] $y3 0.3
    vwire metal1 $gate(a3) [expr {$y1 - 0.15}] [expr {$y3 + 0.15}] 0.3
    stack $gate(a3) $y1 1 2
    stack $gate(c2) $y1 1 2
    hwire metal2 [expr {$gate(a3) - 0.145}] [expr {$gate(c2) + 0.145}] $y1 0.2

    # SEL
    vwire metal1 $node(a3) [expr {$yn + 0.1}] [expr {$ypt - 0.1}] 0.16
    hwire metal1 [expr {$node(a3) - 0.08}] [expr {$gate(b1) + 0.15}] $y2 0.3

    # ENC
    vwire metal1 $node(b0) [expr {$y3 - 0.15}] [expr {$yp + 0.1}] 0.16
    vwire metal1 $node(b1) [expr {$ynt - 0.1}] [expr {$y3 + 0.15}] 0.16
    hwire metal1 [expr {$node(b0) - 0.08}] [expr {$gate(b3) + 0.15}] $y3 0.3
    vwire metal1 $gate(b3) [expr {$y2 - 0.15}] [expr {$y3 + 0.15}] 0.3
    foreach k {b3 d1 d2} { stack $gate($k) $y2 1 2 }
    hwire metal2 [expr {$gate(b3) - 0.145}] [expr {$gate(d2) + 0.145}] $y2 0.2

    # NEXT
    vwire metal1 $node(b3) [expr {$yn + 0.1}] [expr {$ypt - 0.1}] 0.16
    set next_y [expr {$yp + 0.63}]
    vwire metal1 $node(b3) [expr {$next_y - 0.145}] [expr {$next_y + 0.145}] 0.22

    # ENF
    vwire metal1 $node(c1) [expr {$ynt - 0.1}] [expr {$y2 + 0.15}] 0.16
    vwire metal1 $node(c2) [expr {$y2 - 0.15}] [expr {$yp + 0.1}] 0.16
    hwire metal1 [expr {$node(c1) - 0.08}] [expr {$node(c2) + 0.08}] $y2 0.3
    vwire metal1 $node(c2) [expr {$y3 - 0.145}] [expr {$y3 + 0.145}] 0.22
    foreach x [list $node(c2) $gate(d3) $gate(d4)] { stack $x $y3 1 2 }
    hwire metal2 [expr {$node(c2) - 0.145}] [expr {$gate(d4) + 0.145}] $y3 0.2

    # MIDC, MIDF and the unit's drain
    vwire metal1 $node(d1) [expr {$ydt - 0.1}] [expr {$yp + 0.1}] 0.16
    vwire metal1 $node(d3) [expr {$ydt - 0.1}] [expr {$yp + 0.1}] 0.16
    vwire metal1 $drain_x [expr {$mu_top - 0.1}] [expr {$yn + 0.1}] 0.16

    # NC and NF to their straps
    set ns_y [expr {$yn + 0.5}]
    vwire metal1 $node(d0) [expr {$ns_y - 0.145}] [expr {$ns_y + 0.145}] 0.22
    stack $node(d0) $ns_y 1 2
    vwire metal2 $node(d0) [expr {$::nc_stack_y - 0.145}] [expr {$ns_y + 0.145}] 0.2
    stack $node(d0) $::nc_stack_y 2 4
    vwire metal1 $node(d4) [expr {$ns_y - 0.145}] [expr {$ns_y + 0.145}] 0.22
    stack $node(d4) $ns_y 1 4

    # VDDA to its strap
    foreach x [list [expr {$node(a3) + 0.09}] [expr {$node(d0) + 0.5}] [expr {$node(d3) - 0.24}]] {
        stack $x $tap_y 1 4
    }

    # pins for the channel: ROW, COL, PREV twice, NEXT
    foreach k {a1 a2} { stack $gate($k) $y1 1 3 flat }
    stack $gate(b2) $y2 1 3 flat
    stack $gate(c1) $y3 1 3 flat
    stack $node(b3) $next_y 1 3 flat
    set ::nc_x $node(d0)
    set ::nf_x $node(d4)
    set ::pins [list ROW $gate(a1) $y1 COL $gate(a2) $y1 PREV $gate(b2) $y2 PREV $gate(c1) $y3 NEXT $node(b3) $next_y]
    close_cell $name
}

# half a reference quarter: drains and gates on VG
proc ref_cell {name mirrored} {
    new_cell $name $mirrored
    substrate_rail
    set top [finger_stack [fingers $::ref_half_fingers] bar]
    R metal1 [expr {$::drain_x - 0.08}] 0.64 [expr {$::drain_x + 0.08}] [expr {$top - 0.02}]
    R metal1 [expr {$::mu_x0 + 0.44}] 0.64 [expr {$::drain_x + 0.08}] 0.86
    strap_stacks
    close_cell $name
}

# Dummy with every terminal on VSS: the unit's outline and gate plate over one diffusion, so each site is one
# device in the extracted netlist rather than twelve, which the DC benches would evaluate at every iteration
proc dummy_cell {name mirrored {mu_top ""}} {
    global mu_x0 mu_x1 mu_y0 source_x drain_x
    if {$mu_top eq ""} { set mu_top $::mu_top }
    new_cell $name $mirrored
    substrate_rail $mu_top
    R hvndiff $mu_x0 $mu_y0 $mu_x1 $mu_top
    dcol hvndc $source_x [expr {$mu_y0 + 0.07}] [expr {$mu_top - 0.07}]
    dcol hvndc $drain_x [expr {$mu_y0 + 0.07}] [expr {$mu_top - 0.07}]
    R poly [expr {$mu_x0 + 0.34}] 0.6 [expr {$mu_x1 - 0.34}] [expr {$mu_top + 0.18}]
    R polycont [expr {$mu_x0 + 0.49}] 0.67 [expr {$mu_x1 - 0.49}] 0.83
    R metal1 [expr {$mu_x0 + 0.44}] 0.64 [expr {$mu_x1 - 0.44}] 0.86
    R metal1 [expr {$source_x - 0.11}] 0.08 [expr {$source_x + 0.11}] [expr {$mu_top - 0.02}]
    R metal1 [expr {$drain_x - 0.08}] 0.08 [expr {$drain_x + 0.08}] [expr {$mu_top - 0.02}]
    R metal1 [expr {$source_x - 0.11}] 0.64 [expr {$drain_x + 0.08}] 0.86
    close_cell $name
}

# Trim units span two site columns: the lower pair of fingers on the left, the upper pair beside it on the
# right. Each unit's mid node crosses the tap between the columns on metal2, and each upper drain runs to its
# segment's track beside the right column, which rises to the segment bus.
proc dt_track_x {index} { return [expr {$::site_w + $::mu_x1 + 0.06 + $index * 0.42}] }
proc dt_bus_y {seg} { return [expr {$::trim_top + 1.89 + $seg * 0.5}] }

proc trim_cell {name segments} {
    global site_w mu_y0 finger_pitch finger_w source_x drain_x trim_top
    new_cell $name 0
    set positions {}
    set k 0
    foreach seg $segments {
        if {$seg ne "-"} { lappend positions [expr {2 * $k}] [expr {2 * $k + 1}] }
        incr k
    }

    # lower fingers, sources on the rail
    substrate_rail $trim_top
    finger_stack $positions pads
    strap_stacks

    # upper fingers
    set ::origin_x $site_w
    substrate_rail $trim_top
    finger_stack $positions pads pads
    strap_stacks VG
    set ::origin_x 0

    set present [lsort -unique [lsearch -all -inline -not -exact $segments -]]
    set k 0
    foreach seg $segments {
        if {$seg ne "-"} {
            set y0 [expr {$mu_y0 + 2 * $k * $finger_pitch}]
            set y1 [expr {$y0 + $finger_pitch + $finger_w}]
            set ym [expr {($y0 + $y1) / 2}]
            set upper_source [expr {$site_w + $source_x}]
            set upper_drain [expr {$site_w + $drain_x}]

            # mid node
            R metal1 [expr {$drain_x - 0.08}] [expr {$y0 + 0.02}] [expr {$drain_x + 0.08}] [expr {$y1 - 0.02}]
            R metal1 [expr {$upper_source - 0.08}] [expr {$y0 + 0.02}] [expr {$upper_source + 0.08}] [expr {$y1 - 0.02}]
            stack $drain_x $ym 1 2
            stack $upper_source $ym 1 2
            hwire metal2 [expr {$drain_x - 0.1}] [expr {$upper_source + 0.1}] $ym 0.29

            # drains to the segment track
            set x [dt_track_x [lsearch -exact $present $seg]]
            foreach y [list [expr {$y0 + $finger_w / 2}] [expr {$y1 - $finger_w / 2}]] {
                stack $upper_drain $y 1 2
                hwire metal2 [expr {$upper_drain - 0.145}] [expr {$x + 0.145}] $y 0.29
                stack $x $y 2 3
                lappend low($seg) $y
            }
        }
        incr k
    }
    foreach seg $present {
        set x [dt_track_x [lsearch -exact $present $seg]]
        vwire metal3 $x [expr {[tcl::mathfunc::min {*}$low($seg)] - 0.145}] [expr {[dt_bus_y $seg] + 0.145}] 0.2
        stack $x [dt_bus_y $seg] 3 4
    }
    close_cell $name
}

# trim switches: per segment an on switch from VG and an off clamp to VSS, gates carried up to the port tracks
proc trim_port_y {t} { return [expr {$::trim_top + 1.69 + $t * 0.5}] }

proc switch_cell {name} {
    global trim_on_w trim_off_w
    new_cell $name 0
    substrate_rail $::trim_top
    set yb 6.0
    for {set i 0} {$i < 6} {incr i} {
        set bx [expr {2.0 + $i * 3.1}]
        R hvndiff $bx $yb [expr {$bx + 1.13}] [expr {$yb + $trim_on_w}]
        R hvndiff [expr {$bx + 1.43}] $yb [expr {$bx + 2.56}] [expr {$yb + $trim_off_w}]
        foreach x [list [expr {$bx + 0.15}] [expr {$bx + 0.98}]] {
            dcol hvndc $x [expr {$yb + 0.07}] [expr {$yb + $trim_on_w - 0.07}]
        }
        foreach x [list [expr {$bx + 1.58}] [expr {$bx + 2.41}]] {
            dcol hvndc $x [expr {$yb + 0.07}] [expr {$yb + $trim_off_w - 0.07}]
        }
        R metal1 [expr {$bx + 0.9}] [expr {$yb + 0.02}] [expr {$bx + 1.66}] [expr {$yb + $trim_off_w - 0.02}]
        stack [expr {$bx + 0.15}] [expr {$yb + 1.0}] 1 4
        vwire metal1 [expr {$bx + 2.41}] 0.3 [expr {$yb + 0.1}] 0.16

        # DT up to its bus
        set dx [expr {$bx + 0.98}]
        stack $dx [expr {$yb + 1.6}] 1 3
        vwire metal3 $dx [expr {$yb + 1.455}] [expr {[dt_bus_y $i] + 0.145}] 0.2
        stack $dx [dt_bus_y $i] 3 4

        # gates to the port tracks
        foreach {gx top t} [list [expr {$bx + 0.565}] [expr {$yb + $trim_on_w + 0.18}] [expr {2 * $i}] \
                                 [expr {$bx + 1.995}] [expr {$yb + $trim_off_w + 0.18}] [expr {2 * $i + 1}]] {
            set ty [trim_port_y $t]
            vwire poly $gx [expr {$yb - 0.18}] [expr {$ty + 0.15}] 0.45
            pcont $gx $ty
            stack $gx $ty 1 2
            set ::trim_pad($t) [list $gx $ty]
        }
    }
    close_cell $name
}

# row placement: rows 1 and 3 are mirrored onto the channel they share with rows 0 and 2, and shifted by half a
# pin pitch so that the pin drops of facing rows interleave
set row_mirror {0 1 0 1}
set columns 15
set spine_column 7
proc site_column {col} { return [expr {$col < 4 ? $col + 3 : $col + 4}] }
proc site_x {row j} { return [expr {$::edge_w + $j * $::site_w + ($row % 2) * $::odd_row_shift}] }

set row_y0 10.0
set row_y(0) $row_y0
set row_y(1) [expr {$row_y0 + 2 * $site_h + $channel_h}]
set middle_y [expr {$row_y(1) - 0.5}]
set row_y(2) [expr {$middle_y + $middle_h}]
set row_y(3) [expr {$row_y(2) + 2 * $site_h + $channel_h}]
set channel_y(0) [expr {$row_y(0) + $site_h}]
set channel_y(1) [expr {$row_y(2) + $site_h}]
set centre_x [expr {$edge_w + ($spine_column + 0.5) * $site_w}]

# physical y of a site's local y
proc site_y {row y} {
    if {[lindex $::row_mirror $row]} { return [expr {$::row_y($row) - $y}] }
    return [expr {$::row_y($row) + $y}]
}

proc place_rows {} {
    global columns spine_column
    set ref_columns [list 1 2 [expr {$columns - 3}] [expr {$columns - 2}]]
    for {set row 0} {$row < 4} {incr row} {
        set m [lindex $::row_mirror $row]
        for {set j 0} {$j < $columns} {incr j} {
            if {$j == $spine_column || $j == 0 || $j == $columns - 1} {
                set cell dummy$m
            } elseif {$j in $ref_columns} {
                set cell [expr {$row in {0 3} ? "ref$m" : "dummy$m"}]
            } else {
                set cell unit$m
            }
            place igl_coarse_array_$cell [site_x $row $j] $::row_y($row)
        }
    }

    # dummy rows share the substrate rail of rows 0 and 3, the middle strip that of row 1
    for {set j 0} {$j < $columns} {incr j} {
        place igl_coarse_array_dummy1 [site_x 0 $j] [expr {$::row_y(0) + 0.5}]
        place igl_coarse_array_dummy0 [site_x 3 $j] [expr {$::row_y(3) - 0.5}]
        set slot [expr {$j - $spine_column}]
        if {$slot == 0} {
            set cell switches
        } elseif {$j == 0 || $j == $columns - 1} {
            set cell dummy_tall
        } elseif {$slot > 0 && $slot % 2 == 1} {
            set cell trim[expr {($slot + 1) / 2}]
        } elseif {$slot < 0 && $slot % 2 == 0} {
            set cell trim-[expr {-$slot / 2}]
        } else {
            # right column of a trim slot
            continue
        }
        place igl_coarse_array_$cell [site_x 1 $j] $::middle_y
    }
}

# segment buses and port tracks across the middle strip
proc draw_trim_wiring {} {
    global spine_column middle_y
    set x0 [expr {[site_x 1 [expr {$spine_column - 6}]] + [dt_track_x 0] - 0.145}]
    set x1 [expr {[site_x 1 [expr {$spine_column + 5}]] + [dt_track_x 4] + 0.145}]
    for {set seg 0} {$seg < 6} {incr seg} {
        hwire metal4 $x0 $x1 [expr {$middle_y + [dt_bus_y $seg]}] 0.2
    }
    set xs [site_x 1 $spine_column]
    for {set t 0} {$t < 12} {incr t} {
        lassign $::trim_pad($t) gx ty
        set port [expr {$t % 2 ? "TRIMB" : "TRIM"}][expr {$t / 2}]
        set y [expr {$middle_y + $ty}]
        hwire metal2 0 [expr {$xs + $gx + 0.145}] $y 0.2
        label_port $port metal2 0 [expr {$y - 0.1}] 0.6 [expr {$y + 0.1}]
    }
}

# nets of the cell at each code, as in spice/igl_coarse_array.spice
proc code_nets {code} {
    set row [expr {$code / 8}]
    set col [expr {$row % 2 ? 7 - $code % 8 : $code % 8}]
    set prev [expr {$code == 0 ? "VSS" : "CHAIN[expr {$code - 1}]"}]
    set next [expr {$code == 31 ? "" : "CHAIN$code"}]
    return [dict create ROW ROW$row COL COL$col PREV $prev NEXT $next]
}

set track_nets {}
foreach prefix {ROW COL CHAIN} count {4 8 31} {
    for {set i 0} {$i < $count} {incr i} { lappend track_nets $prefix$i }
}

# channel tracks: metal2 and metal4 alternate, so two tracks share each height
proc track {channel net} {
    set k [lsearch -exact $::track_nets $net]
    set y [expr {$::channel_y($channel) + 0.7 + ($k / 2) * $::track_pitch}]
    return [list $y [expr {$k % 2 ? 4 : 2}]]
}

proc draw_channels {} {
    global track_nets edge_w site_w
    set x1 [expr {$edge_w + 12 * $site_w}]
    foreach net $track_nets {
        set k [lsearch -exact $track_nets $net]
        set xj [expr {1.5 + $k * $::track_pitch}]
        foreach channel {0 1} {
            lassign [track $channel $net] y m
            hwire metal$m [expr {$xj - 0.145}] $x1 $y 0.2
            stack $xj $y [expr {min($m, 3)}] [expr {max($m, 3)}]
        }
        lassign [track 0 $net] ya
        lassign [track 1 $net] yb
        if {$k < 12} { set ya 0.0; label_port $net metal3 [expr {$xj - 0.1}] 0.0 [expr {$xj + 0.1}] 0.6 }
        vwire metal3 $xj [expr {$ya - 0.145}] [expr {$yb + 0.145}] 0.2
    }
}

# pin drops from every unit onto its channel tracks
proc draw_pin_drops {} {
    global code_site pins
    for {set code 0} {$code < 32} {incr code} {
        lassign [lindex $code_site $code] row col
        set x0 [site_x $row [site_column $col]]
        set nets [code_nets $code]
        foreach {pin px py} $pins {
            set net [dict get $nets $pin]
            set x [expr {$x0 + $px}]
            set y [site_y $row $py]
            if {$net eq ""} {
                vwire metal3 $x [expr {$y - 0.4}] [expr {$y + 0.4}] 0.2
                continue
            }
            if {$net eq "VSS"} {
                set ty [site_y $row [expr {[lindex [dict get $::strap_y VSS] 0] + 1.5}]]
                set m 4
            } else {
                lassign [track [expr {$row / 2}] $net] ty m
            }
            vwire metal3 $x [expr {min($y, $ty) - 0.145}] [expr {max($y, $ty) + 0.145}] 0.2
            stack $x $ty [expr {min($m, 3)}] [expr {max($m, 3)}]
        }
    }
}


proc label_port {name layer x0 y0 x1 y1} {
    R $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# straps: one metal4 strap a net along each row and across the middle strip, metal5 trunks at the spine
proc trunk_x {net} {
    global trunk_w trunk_gap centre_x
    set order {VG NC VSS NF VDDA}
    set total [expr {$trunk_gap * ([llength $order] - 1)}]
    foreach n $order { set total [expr {$total + $trunk_w($n)}] }
    set x [expr {$centre_x - $total / 2}]
    foreach n $order {
        if {$n eq $net} { return [list $x [expr {$x + $trunk_w($n)}]] }
        set x [expr {$x + $trunk_w($n) + $trunk_gap}]
    }
}

# strap of a net on a row or on the middle strip, as {y0 y1} in physical y
proc row_strap {row net} {
    lassign [dict get $::strap_y $net] y0 w
    set a [site_y $row $y0]
    set b [site_y $row [expr {$y0 + $w}]]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

proc middle_strap {net} {
    lassign [dict get $::middle_strap_y $net] y0 w
    set y0 [expr {$::middle_y + $y0}]
    return [list $y0 [expr {$y0 + $w}]]
}

proc draw_straps {} {
    global strap_nets columns site_w trunk_top
    set trunk_top 0.0
    foreach net $strap_nets {
        lassign [trunk_x $net] tx0 tx1
        set spans {}
        for {set row 0} {$row < 4} {incr row} {
            set x0 [site_x $row 0]
            lappend spans $x0 [expr {$x0 + $columns * $site_w}] {*}[row_strap $row $net]
        }
        if {[dict exists $::middle_strap_y $net]} {
            lappend spans [site_x 1 0] [expr {[site_x 1 0] + $columns * $site_w}] {*}[middle_strap $net]
        }
        foreach {x0 x1 y0 y1} $spans {
            R metal4 $x0 $y0 $x1 $y1
            R via4 [expr {$tx0 + 0.1}] [expr {$y0 + 0.1}] [expr {$tx1 - 0.1}] [expr {$y1 - 0.1}]
            set trunk_top [expr {max($trunk_top, $y1)}]
        }
    }
    foreach net $strap_nets {
        lassign [trunk_x $net] tx0 tx1
        R metal5 $tx0 0 $tx1 $trunk_top
        label_port $net metal5 $tx0 0 $tx1 1.0
    }
}

# the strap network as a tree from each port: trunk segments, then strap segments outwards from the trunk
proc strap_report {path} {
    global strap_nets sheet_ohm trunk_w code_site pins
    set fh [open $path w]
    puts $fh "# igl_coarse_array straps: squares times sheet resistance, metal4 and metal5 at [set sheet_ohm(metal4)] ohm/sq (typical)"
    puts $fh "# metal1 rails in parallel and via resistance are left out; a reference quarter is taken at its two halves' midpoint"
    puts $fh "# segment NET FROM TO LAYER LENGTH_UM WIDTH_UM SQUARES OHM"

    # connection points: name, row or middle, x
    set conn_x [dict create VSS $::source_x VG $::vg_stack_x NC $::nc_x NF $::nf_x]
    foreach net {VSS VG NC NF} {
        set points {}
        for {set code 0} {$code < 32} {incr code} {
            lassign [lindex $code_site $code] row col
            lappend points ${net}_u$code $row [expr {[site_x $row [site_column $col]] + [dict get $conn_x $net]}]
        }
        if {$net in {VSS VG}} {
            set j [expr {$::columns - 3}]
            foreach {quarter row j0} [list 0 0 1 1 0 $j 2 3 1 3 3 $j] {
                set x [expr {([site_x $row $j0] + [site_x $row [expr {$j0 + 1}]]) / 2 + [dict get $conn_x $net]}]
                lappend points ${net}_q$quarter $row $x
            }
        }
        set strap_w [lindex [dict get $::strap_y $net] 1]
        lassign [trunk_x $net] tx0 tx1
        set tx [expr {($tx0 + $tx1) / 2}]

        # trunk from the port upwards
        set joints {}
        for {set row 0} {$row < 4} {incr row} {
            lassign [row_strap $row $net] y0 y1
            lappend joints [expr {($y0 + $y1) / 2}] ${net}_r$row
        }
        if {[dict exists $::middle_strap_y $net]} {
            lassign [middle_strap $net] y0 y1
            lappend joints [expr {($y0 + $y1) / 2}] ${net}_m
        }
        set joints [lsort -real -stride 2 -index 0 $joints]
        set from $net
        set y 0.0
        foreach {jy node} $joints {
            set r [segment $fh $net $from $node metal5 [expr {$jy - $y}] $trunk_w($net)]
            set path_ohm($node) [expr {$r + ($from eq $net ? 0 : $path_ohm($from))}]
            set from $node
            set y $jy
        }

        # row straps, left and right of the trunk
        for {set row 0} {$row < 4} {incr row} {
            foreach side {-1 1} {
                set list {}
                foreach {node r x} $points {
                    if {$r == $row && ($x - $tx) * $side > 0} { lappend list [expr {abs($x - $tx)}] $node }
                }
                set from ${net}_r$row
                set d 0.0
                foreach {dist node} [lsort -real -stride 2 -index 0 $list] {
                    set r [segment $fh $net $from $node metal4 [expr {$dist - $d}] $strap_w]
                    set path_ohm($node) [expr {$path_ohm($from) + $r}]
                    set from $node
                    set d $dist
                }
            }
        }
        foreach {node r x} $points { lappend ::path_lines [format "path %s %s %.4f" $net $node $path_ohm($node)] }
        if {[dict exists $::middle_strap_y $net]} {
            lappend ::path_lines [format "path %s %s %.4f" $net ${net}_m $path_ohm(${net}_m)]
        }
    }
    puts $fh "# path NET NODE OHM_FROM_PORT (u: unit by code, q: reference quarter, m: trim fingers and switches)"
    puts $fh [join $::path_lines \n]
    close $fh
}

proc segment {fh net from to layer length width} {
    set squares [expr {$length / $width}]
    set ohm [expr {$squares * $::sheet_ohm($layer)}]
    puts $fh [format "segment %s %s %s %s %.2f %.2f %.3f %.4f" $net $from $to $layer $length $width $squares $ohm]
    return $ohm
}


# build
drc off
file mkdir $out_dir
foreach m {0 1} {
    unit_cell igl_coarse_array_unit$m $m
    ref_cell igl_coarse_array_ref$m $m
    dummy_cell igl_coarse_array_dummy$m $m
}
dummy_cell igl_coarse_array_dummy_tall 0 $trim_top
foreach slot {1 2 3} segments $trim_right {
    trim_cell igl_coarse_array_trim$slot $segments
    set left [lreverse $segments]
    if {$slot == 3} { lset left [lsearch -exact $left 0] - }
    trim_cell igl_coarse_array_trim-$slot $left
}
switch_cell igl_coarse_array_switches

load ${top}_sites
place_rows
draw_trim_wiring
draw_channels
draw_pin_drops
draw_straps
set path_lines {}
strap_report $out_dir/igl_coarse_array_straps.txt

# Written hierarchically, Magic reports parent and child disagreeing on the thick-oxide layer where sites meet,
# so the GDS is written flat.
flatten $top
load $top
select top cell
puts "$top: [box values] um"
gds write $out_dir/$top.gds
quit -noprompt
