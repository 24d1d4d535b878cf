# pfet units on pbias, 5 um by 1 um each
set unit_width 5
set unit_length 1
set replica_on_units 7
set replica_sw_units 23
set buffer_on_units 6
set buffer_sw_units 6
set balance_early_units 4
set balance_late_units 4
set array_rows 3

# series switches, in 5 um fingers at minimum length
set switch_width 5
set switch_length 0.15
set replica_switch_fingers 4
set buffer_switch_fingers 2

# mode inverters
set inverter_n_width 0.84
set inverter_p_width 1.68
set inverter_length 0.15

# replica of the core, and the buffer diode
set replica_fingers 12
set replica_width 2.25
set replica_length 0.15
set replica_shared 0.30
set replica_strip 0.29
set buffer_diode_width 5
set buffer_diode_length 0.5

# core_bias filter
set filter_width 22
set filter_length 22

# cascode bias leg
set cascode_on_units 2
set cascode_sw_units 1
set cascode_switch_fingers 1
set cascode_finger_width 5
set cascode_length 0.15
set cascode_diode_fingers 8
set cascode_level_fingers 8

# pitches
set unit_pitch 1.85
set row_pitch 6.18
set track_pitch 0.46
set strap_pitch 0.8
set nets {vdd core_bias replica_leg buffer_bias buffer_leg cascode_bias cascode_leg normal_mode normal_mode_late pbias switch_gate}

# Magic's grid is 5 nm, and a contact that loses a grid step to rounding gets no cut.
proc grid {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# The generators place a cell by its lower left corner, so the centre of the
# bounding box is moved to (x, y). A gate contact on one side only puts that
# centre 0.155 um beyond the channel's, toward the contact.
proc device {name x y type args} {
    set sides [dict merge {topc 1 botc 1} $args]
    set y [expr {$y + 0.155 * ([dict get $sides topc] - [dict get $sides botc])}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    set b [box values]
    set scale [cif scale out]
    set left [expr {$x - ([lindex $b 2] - [lindex $b 0]) * $scale / 2}]
    set bottom [expr {$y - ([lindex $b 3] - [lindex $b 1]) * $scale / 2}]
    move to [grid $left] [grid $bottom]
    select clear
}

proc contact_strip {x0 y0 x1 y1} {
    set c [expr {($x0 + $x1) / 2}]
    rect ndc [expr {$c - 0.085}] [expr {$y0 + 0.06}] [expr {$c + 0.085}] [expr {$y1 - 0.06}]
    rect li [expr {$c - 0.085}] [expr {$y0 - 0.02}] [expr {$c + 0.085}] [expr {$y1 + 0.02}]
    rect mcon [expr {$c - 0.085}] [expr {$y0 + 0.06}] [expr {$c + 0.085}] [expr {$y1 - 0.06}]
    rect m1 [expr {$c - 0.115}] $y0 [expr {$c + 0.115}] $y1
}

# horizontal tap, 0.5 um of diffusion with a contacted m1 line along it
proc tap {kind x0 x1 y} {
    if {$kind eq "n"} {set diff nsd; set contact nsc} else {set diff psd; set contact psc}
    rect $diff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.06}] [expr {$y - 0.115}] [expr {$x1 - 0.06}] [expr {$y + 0.115}]
}

proc track {net y} {
    return [expr {$y + ([lsearch $::nets $net] - 4) * $::track_pitch}]
}

proc strap {net} {
    return [expr {$::strap_x + [lsearch $::nets $net] * $::strap_pitch}]
}

# horizontal m2 from x to the net's strap, on either side of it
proc wire {net x y} {
    set s [strap $net]
    rect m2 [expr {min($x, $s - 0.19)}] [expr {$y - 0.13}] [expr {max($x, $s + 0.19)}] [expr {$y + 0.13}]
    via2 $s $y
    lappend ::reach($net) $y
}

cellname rename (UNNAMED) annola_mirror
load annola_mirror

# interleave the units over the rows
set legs [list \
    [list $replica_on_units core_bias vdd] \
    [list $replica_sw_units replica_leg vdd] \
    [list $cascode_on_units cascode_bias vdd] \
    [list $cascode_sw_units cascode_leg vdd] \
    [list $buffer_on_units buffer_bias vdd] \
    [list $buffer_sw_units buffer_leg vdd] \
    [list $balance_early_units normal_mode normal_mode] \
    [list $balance_late_units normal_mode_late normal_mode_late]]
set total 0
foreach leg $legs {incr total [lindex $leg 0]}
set placed [lrepeat [llength $legs] 0]
set order {}
for {set k 0} {$k < $total} {incr k} {
    set best 0
    set lag -1e9
    for {set d 0} {$d < [llength $legs]} {incr d} {
        set due [expr {[lindex $legs $d 0] * ($k + 1.0) / $total - [lindex $placed $d]}]
        if {$due > $lag + 1e-9} {set lag $due; set best $d}
    }
    lappend order $best
    lset placed $best [expr {[lindex $placed $best] + 1}]
}
set per_row [expr {($total + $array_rows - 1) / $array_rows}]
set columns [expr {$per_row + 2}]

# floor plan
set array_x 2.0
set switch_y 13.2
set array_y [expr {$switch_y + $row_pitch + 0.5}]
set top_y [expr {$array_y + ($array_rows - 1) * $row_pitch}]
set strap_x [expr {$array_x + ($columns - 1) * $unit_pitch + 1.8}]
set inverter_x [expr {$strap_x + [llength $nets] * $strap_pitch + 1.2}]
set right [expr {$inverter_x + 5.0}]
set replica_y 2.0
set well_bottom 9.0
set well_top [expr {$top_y + 4.15}]

# pfet rows, dummies at both ends
for {set r 0} {$r < $array_rows} {incr r} {
    set y [expr {$array_y + $r * $row_pitch}]
    set used {}
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$array_x + $c * $unit_pitch}]
        set slot [expr {$r * $per_row + $c - 1}]
        device unit_${r}_$c $x $y pfet_01v8 w $unit_width l $unit_length nf 1 guard 0
        if {$c == 0 || $c == $columns - 1 || $slot >= $total} {
            rect m1 [expr {$x - 0.76}] [expr {$y - 2.935}] [expr {$x + 0.76}] [expr {$y + 2.935}]
            via1 $x [track vdd $y]
            lappend used vdd
            continue
        }
        lassign [lrange [lindex $legs [lindex $order $slot]] 1 2] drain source
        via1 [expr {$x - 0.645}] [track $source $y]
        via1 [expr {$x + 0.645}] [track $drain $y]
        lappend used $source $drain
    }
    foreach net [lsort -unique $used] {
        wire $net [expr {$array_x - 0.3}] [track $net $y]
    }
}

# pbias bars between the rows; a unit needs only one of its two gate contacts
for {set r 0} {$r < $array_rows - 1} {incr r} {
    set y [expr {$array_y + ($r + 0.5) * $row_pitch}]
    set units [expr {$r == 0 ? $per_row : min($per_row, $total - ($r + 1) * $per_row)}]
    set x0 [expr {$array_x + $unit_pitch - 0.48}]
    set x1 [expr {$array_x + $units * $unit_pitch + 0.48}]
    rect m1 $x0 [expr {$y - $row_pitch / 2 + 2.705}] $x1 [expr {$y + $row_pitch / 2 - 2.705}]
    for {set c 1} {$c <= $units} {incr c} {via1 [expr {$array_x + $c * $unit_pitch}] $y}
    wire pbias $x0 $y
}

# series switches
set switches [list \
    [list $replica_switch_fingers core_bias replica_leg] \
    [list $buffer_switch_fingers buffer_bias buffer_leg] \
    [list $cascode_switch_fingers cascode_bias cascode_leg]]
set x $array_x
set used {}
foreach switch $switches {
    lassign $switch fingers drain source
    for {set f 0} {$f < $fingers} {incr f} {
        device switch_${source}_$f $x $switch_y pfet_01v8 w $switch_width l $switch_length nf 1 guard 0 botc 0
        via1 [expr {$x - 0.22}] [track $source $switch_y]
        via1 [expr {$x + 0.22}] [track $drain $switch_y]
        lappend used $source $drain
        set x [expr {$x + 1.0}]
    }
}
foreach net [lsort -unique $used] {
    wire $net [expr {$array_x - 0.5}] [track $net $switch_y]
}
set y [expr {$switch_y + 2.9}]
rect m1 [expr {$array_x - 0.145}] [expr {$switch_y + 2.705}] [expr {$x - 1.0 + 0.145}] [expr {$switch_y + 3.1}]
for {set s $array_x} {$s < $x - 0.5} {set s [expr {$s + 1.0}]} {via1 $s $y}
wire switch_gate [expr {$array_x - 0.2}] $y

# n-well and its taps to vdd
rect nwell [expr {$array_x - 1.6}] $well_bottom $right $well_top
rect nwell [expr {$inverter_x - 1.0}] 6.5 $right $well_bottom
tap n [expr {$array_x - 1.2}] [expr {$right - 0.4}] 9.55
tap n [expr {$array_x - 1.2}] [strap vdd] [expr {$top_y + 3.65}]
foreach y [list 9.55 [expr {$top_y + 3.65}]] {
    via1 [strap vdd] $y
    via2 [strap vdd] $y
    lappend reach(vdd) $y
}

# replica of the core: source, M1r gate, shared column, M2r gate, drain.
# Neighbouring stacks are mirrored so that they share source and drain strips.
# Each shared column runs on past the finger ends, narrowed to keep clear of
# the poly, and a diffusion bridge round the end of the strip between two
# columns joins them: over each source strip and under each drain strip. All
# shared columns are then one uncontacted net, which LVS needs, and so M1r is
# fed from below only and M2r from above only.
# The top edge stays 4.5 um above replica_y, where the cascode diodes' bar meets the M2r bus.
set x0 1.5
set y1 [expr {$replica_y + 4.5}]
set y0 [expr {$y1 - $replica_width}]
set pitch [expr {$replica_strip + 2 * $replica_length + $replica_shared}]
set x1 [expr {$x0 + $replica_fingers * $pitch + $replica_strip}]
set clear 0.075
set notch 0.27
set bridge 0.15
set bus_low [expr {$y0 - $notch - $bridge - $clear}]
set bus_high [expr {$y1 + $notch + $bridge + $clear}]
set gate_left [expr {$x0 - 0.9}]
rect ndiff $x0 $y0 $x1 $y1
for {set f 0} {$f < $replica_fingers} {incr f} {
    set a [expr {$x0 + $f * $pitch + $replica_strip}]
    set b [expr {$a + $replica_length + $replica_shared}]
    lassign [expr {$f % 2 == 0 ? [list $a $b] : [list $b $a]}] m1r m2r
    rect poly $m1r [expr {$bus_low - 0.37}] [expr {$m1r + $replica_length}] [expr {$y1 + 0.13}]
    rect poly $m2r [expr {$y0 - 0.13}] [expr {$m2r + $replica_length}] [expr {$bus_high + 0.37}]
    set c0 [expr {$a + $replica_length + $clear}]
    set c1 [expr {$b - $clear}]
    rect ndiff $c0 [expr {$y0 - $notch - $bridge}] $c1 $y0
    rect ndiff $c0 $y1 $c1 [expr {$y1 + $notch + $bridge}]
}
set sources {}
set drains {}
for {set k 0} {$k <= $replica_fingers} {incr k} {
    set s0 [expr {$x0 + $k * $pitch}]
    set s1 [expr {$s0 + $replica_strip}]
    set inner [expr {$k > 0 && $k < $replica_fingers}]
    set reach0 [expr {$s0 - $replica_length - $replica_shared + $clear}]
    set reach1 [expr {$s1 + $replica_length + $replica_shared - $clear}]
    if {$k % 2 == 0} {
        lappend sources [expr {$s0 + $replica_strip / 2}]
        rect poly [expr {$k > 0 ? $s0 - $replica_length : $s0}] [expr {$bus_low - 0.37}] \
            [expr {$k < $replica_fingers ? $s1 + $replica_length : $s1}] [expr {$y0 - $clear}]
        if {$inner} {rect ndiff $reach0 [expr {$y1 + $notch}] $reach1 [expr {$y1 + $notch + $bridge}]}
    } else {
        lappend drains [expr {$s0 + $replica_strip / 2}]
        rect poly $s0 [expr {$y1 + $clear}] $s1 [expr {$bus_high + 0.37}]
        rect ndiff $reach0 [expr {$y0 - $notch - $bridge}] $reach1 [expr {$y0 - $notch}]
    }
    contact_strip $s0 $y0 $s1 $y1
}

# gate buses, M1r below on core_bias and M2r above on cascode_bias. The
# contacts sit on the outer side of each bus to clear the bridges by 0.19 um.
set bus_low [expr {$bus_low - 0.185}]
set bus_high [expr {$bus_high + 0.185}]
foreach {a b y out} [list $gate_left [expr {$x1 + 0.3}] $bus_low -1 [expr {$x0 - 0.3}] [expr {$x1 + 0.3}] $bus_high 1] {
    set c [expr {$y + 0.02 * $out}]
    rect poly $a [expr {$y - 0.185}] $b [expr {$y + 0.185}]
    rect pc [expr {$a + 0.08}] [expr {$c - 0.085}] [expr {$b - 0.08}] [expr {$c + 0.085}]
    rect li $a [expr {$c - 0.085}] $b [expr {$c + 0.085}]
    rect mcon [expr {$a + 0.08}] [expr {$c - 0.085}] [expr {$b - 0.08}] [expr {$c + 0.085}]
    rect m1 [expr {$a + 0.02}] [expr {$y - 0.16}] [expr {$b - 0.02}] [expr {$y + 0.16}]
}

set core_track [expr {$y0 + 0.3}]
set return_track [expr {$y0 + 1.65}]
foreach x $drains {via1 $x $core_track}
foreach x $sources {via1 $x $return_track}
set stub [expr {$gate_left + 0.3}]
via1 $stub $bus_low
rect m2 [expr {$stub - 0.13}] $bus_low [expr {$stub + 0.13}] $core_track
wire core_bias [expr {$stub - 0.13}] $core_track
rect m2 0.2 [expr {$return_track - 0.13}] [expr {[lindex $sources end] + 0.16}] [expr {$return_track + 0.13}]
for {set x [expr {$x0 + 0.3}]} {$x < $x1} {set x [expr {$x + 1.0}]} {via1 $x $bus_high}
wire cascode_bias $x0 $bus_high

# buffer diode, drain to gate, source down to the substrate tap
set x [expr {$x1 + 3.6}]
set y [expr {$replica_y + $buffer_diode_width / 2.0}]
set top [expr {$y + $buffer_diode_width / 2.0}]
set half [expr {$buffer_diode_length / 2 + 0.26}]
device buffer_diode $x $y nfet_01v8 w $buffer_diode_width l $buffer_diode_length nf 1 guard 0 botc 0
rect m1 $x [expr {$top - 0.1}] [expr {$x + $half}] [expr {$top + 0.39}]
rect m1 [expr {$x - $half}] 0.3 [expr {$x - $half + 0.23}] [expr {$top - $buffer_diode_width}]
via1 [expr {$x + $half - 0.115}] [expr {$replica_y + 2.0}]
wire buffer_bias [expr {$x + $half - 0.115}] [expr {$replica_y + 2.0}]
set cascode_x [expr {$x + 2.1}]

# mode inverters, pfet over nfet on one poly line, in signal order from the straps
set inverters {
    {switch_gate normal_mode_late 6.3 6.8}
    {normal_mode switch_gate 5.8 6.3}
    {low_power normal_mode 6.8 5.8}
}
set p_y 8.0
set n_y 4.48
set p_bottom [expr {$p_y - $inverter_p_width / 2}]
set n_top [expr {$n_y + $inverter_n_width / 2}]
set pad [expr {$n_top + 0.275}]
set x $inverter_x
foreach inverter $inverters {
    lassign $inverter input output input_level output_level
    device inverter_p_$output $x $p_y pfet_01v8 w $inverter_p_width l $inverter_length nf 1 guard 0 topc 0 botc 0
    device inverter_n_$output $x $n_y nfet_01v8 w $inverter_n_width l $inverter_length nf 1 guard 0 topc 1 botc 0
    rect poly [expr {$x - 0.075}] [expr {$n_top + 0.3}] [expr {$x + 0.075}] [expr {$p_bottom - 0.02}]
    rect m1 [expr {$x - 0.335}] [expr {$p_y + $inverter_p_width / 2}] [expr {$x - 0.105}] 9.665
    rect m1 [expr {$x - 0.335}] 0.3 [expr {$x - 0.105}] [expr {$n_y - $inverter_n_width / 2}]
    rect m1 [expr {$x + 0.105}] [expr {$n_top - 0.3}] [expr {$x + 0.53}] $n_top
    rect m1 [expr {$x + 0.105}] $p_bottom [expr {$x + 0.53}] [expr {$p_bottom + 0.3}]
    rect m1 [expr {$x + 0.3}] [expr {$n_top - 0.3}] [expr {$x + 0.53}] [expr {$p_bottom + 0.3}]
    rect m1 [expr {$x - 0.6}] [expr {$pad - 0.115}] $x [expr {$pad + 0.115}]
    rect m1 [expr {$x - 0.6}] [expr {$pad - 0.115}] [expr {$x - 0.37}] [expr {$input_level + 0.16}]
    via1 [expr {$x - 0.485}] $input_level
    via1 [expr {$x + 0.415}] $output_level
    set last($output) [list [expr {$x + 0.575}] $output_level]
    set x [expr {$x + 2.0}]
}
foreach net {normal_mode_late switch_gate normal_mode} {
    wire $net {*}$last($net)
}
set x [expr {$inverter_x + 4.0 - 0.485}]
rect m2 [expr {$x - 0.16}] 6.67 [expr {$right - 0.2}] 6.93
set low_power_at [list [expr {$right - 0.4}] 6.8]

# core_bias filter, bottom plates on vss and top plates on core_bias
set filter_x [expr {$right + 27.0}]
set filter_y 24.6
device filter $filter_x $filter_y cap_mim_m3_1 w $filter_width l $filter_length nx 2 ny 2
# the generator brings both plates out on m4 strips 1.6 um beyond the plates
set high_y [expr {$filter_y + $filter_length + 1.6}]
set low_y [expr {$filter_y - $filter_length - 1.6}]
foreach {a b} {-13.52 -13.0 11.54 12.06} {
    rect m4 [expr {$filter_x + $a}] $high_y [expr {$filter_x + $b}] [expr {$high_y + 0.4}]
}
foreach {a b} {-1.12 -0.6 23.94 24.46} {
    rect m4 [expr {$filter_x + $a}] [expr {$low_y - 0.4}] [expr {$filter_x + $b}] $low_y
}
rect m4 [expr {[strap core_bias] - 0.2}] [expr {$high_y + 0.4}] [expr {$filter_x + 12.06}] [expr {$high_y + 1.0}]
via3 [strap core_bias] [expr {$high_y + 0.7}]
lappend reach(core_bias) [expr {$high_y + 0.7}]
set vss_x [expr {$right + 0.8}]
rect m4 [expr {$vss_x - 0.2}] [expr {$low_y - 1.0}] [expr {$filter_x + 24.46}] [expr {$low_y - 0.4}]
via3 $vss_x 0.3
via2 $vss_x 0.3
via1 $vss_x 0.3
# a lone via stack needs a larger m3 pad for the minimum area
rect m3 [expr {$vss_x - 0.25}] 0.05 [expr {$vss_x + 0.25}] 0.55

# substrate tap along the bottom, the only connection of vss
tap p 0.2 [expr {$vss_x + 0.3}] 0.3

# cascode bias leg: its pfet units are in the rows and its switch in the
# switch row; here are the two stacked diodes, one unit per finger, with each
# group's drains joined to its gate bar
set y [expr {$replica_y - 1.0 + $cascode_finger_width / 2.0}]
set top [expr {$y + $cascode_finger_width / 2.0}]
set level_track [expr {$top - 0.8}]
set x $cascode_x
foreach {group fingers drain source} [list diode $cascode_diode_fingers cascode_bias cascode_level \
        level $cascode_level_fingers cascode_level vss] {
    set first $x
    for {set f 0} {$f < $fingers} {incr f} {
        device cascode_${group}_$f $x $y nfet_01v8 w $cascode_finger_width l $cascode_length nf 1 guard 0 botc 0
        rect m1 [expr {$x + 0.105}] [expr {$top - 0.1}] [expr {$x + 0.335}] [expr {$top + 0.3}]
        if {$source eq "vss"} {
            rect m1 [expr {$x - 0.335}] 0.3 [expr {$x - 0.105}] [expr {$top - $cascode_finger_width}]
        } else {
            via1 [expr {$x - 0.22}] $level_track
        }
        set x [expr {$x + 1.0}]
    }
    set bar_top [expr {$drain eq "cascode_bias" ? $bus_high + 0.16 : $top + 0.6}]
    rect m1 [expr {$first - 0.145}] [expr {$top + 0.205}] [expr {$x - 1.0 + 0.145}] $bar_top
    if {$drain eq "cascode_bias"} {
        for {set s $first} {$s < $x - 0.5} {set s [expr {$s + 1.0}]} {via1 $s $bus_high}
    } else {
        for {set s $first} {$s < $x - 0.5} {set s [expr {$s + 1.0}]} {via1 [expr {$s + 0.22}] $level_track}
    }
}
rect m2 [expr {$cascode_x - 0.38}] [expr {$level_track - 0.13}] [expr {$x - 1.0 + 0.38}] [expr {$level_track + 0.13}]

# straps
foreach net [array names reach] {
    set ys [lsort -real $reach($net)]
    rect m3 [expr {[strap $net] - 0.19}] [expr {[lindex $ys 0] - 0.19}] [expr {[strap $net] + 0.19}] [expr {[lindex $ys end] + 0.19}]
}

# ports
proc terminal {name layer x y} {
    box [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $name c $layer
}
foreach net {vdd core_bias buffer_bias cascode_bias pbias} {
    terminal $net m3 [strap $net] [lindex [lsort -real $reach($net)] 0]
}
terminal replica_return m2 0.35 $return_track
terminal vss m1 0.5 0.3
terminal low_power m2 {*}$low_power_at

save annola_mirror
gds write annola_mirror
quit -noprompt
