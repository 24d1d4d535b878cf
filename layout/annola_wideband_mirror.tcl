# unit fingers of each kind: width, length, source, drain, gate
# Row n holds the nfets on vss, row p the pfets on vdd; a dummy has every
# terminal on its row's rail.
set kinds {
    sink {1.98 0.5 vss cascode_p buffer_reference}
    sink_lowpower {1.95 0.5 vss sink_switched buffer_reference}
    buffer_diode {5 0.5 vss buffer_reference buffer_reference}
    cascode_n_diode {2.5 0.15 cascode_n_level cascode_n cascode_n}
    cascode_n_bottom {2.5 0.15 vss cascode_n_level cascode_n_level}
    cascode_p_short {2 0.15 cascode_p cascode_mid normal_mode_late}
    sink_switch {2 0.15 sink_switched cascode_p switch_gate}
    core_diode {2.5 0.15 vdd follower_level core_bias}
    core_cascode {2.5 0.15 follower_level core_bias cascode_p}
    cascode_n_leg {2.5 0.15 vdd cascode_n core_bias}
    buffer_on {2.75 1 vdd buffer_reference pbias}
    buffer_sw {2.75 1 vdd buffer_leg pbias}
    buffer_switch {5 0.15 buffer_leg buffer_reference switch_gate}
    dummy_sink {1.98 0.5}
    dummy_diode {5 0.5}
    dummy_short {2.5 0.15}
    dummy_long {2.75 1}
}

# rows, as runs of fingers at one pitch: first centre, pitch, kinds
set n_runs {
    {2.0 1.4 {dummy_sink sink_lowpower sink sink buffer_diode dummy_diode}}
    {10.4 1.0 {dummy_short
        cascode_n_bottom cascode_n_bottom cascode_n_bottom cascode_n_bottom cascode_n_bottom cascode_n_bottom
        cascode_n_bottom cascode_n_bottom cascode_n_bottom cascode_n_bottom cascode_n_bottom cascode_n_bottom
        cascode_n_diode cascode_n_diode cascode_n_diode cascode_n_diode
        cascode_n_bottom cascode_n_bottom cascode_n_bottom cascode_n_bottom cascode_n_bottom cascode_n_bottom
        cascode_n_bottom cascode_n_bottom cascode_n_bottom cascode_n_bottom cascode_n_bottom cascode_n_bottom
        dummy_short}}
    {40.9 1.0 {sink_switch cascode_p_short}}
}
set p_runs {
    {2.0 1.0 {dummy_short cascode_n_leg core_diode core_diode core_diode core_diode core_cascode core_cascode
        core_diode core_diode core_diode core_diode cascode_n_leg dummy_short}}
    {16.6 1.85 {dummy_long buffer_sw buffer_on buffer_sw buffer_sw buffer_on buffer_sw buffer_on buffer_sw dummy_long}}
    {34.75 1.0 {buffer_switch}}
}

# rows and their m2 tracks, source and drain tracks inside each row and the
# gate tracks between the rows
set ring_low 0.5
set n_y 3.7
set p_y 12.1
set tap_y 15.35
set well_bottom 9.2
set well_top 15.9
set n_tracks {cascode_n 2.78 buffer_reference 3.24 cascode_p 3.7 sink_switched 4.16 cascode_mid 4.16 cascode_n_level 4.62}
set n_gate_tracks {buffer_reference 6.9 cascode_n 7.35 cascode_n_level 7.8 normal_mode_late 8.25 switch_gate 8.75}
set p_gate_tracks {switch_gate 8.75 pbias 9.2 cascode_p 9.65 core_bias 10.1}
set p_tracks {follower_level 11.18 core_bias 11.64 cascode_n 12.1 buffer_reference 12.56 buffer_leg 13.02}

# mode inverters
set inverter_n_width 0.84
set inverter_p_width 1.68
set inverter_length 0.15
set inverter_p_y 10.6
set levels {5.45 5.95 6.45}

# res_high_po segments, 0.35 um wide
set resistor_pitch 0.83
set filter_segment 8.775
set fixed_segment 2.95
set switched_segment 3.75
set resistor_y 1.5

# MIMs
set hold_side 22.23
set kick_side 14.5
set mim_y 17.8

# straps
set strap_x 43.9
set strap_pitch 0.8
set nets {follower_level cascode_n cascode_n_level buffer_leg pbias cascode_p cascode_mid buffer_reference buffer_bias core_bias normal_mode_late switch_gate}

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
# centre 0.155 um beyond the channel's, toward the contact, but only 0.095 um
# below a pfet's, whose n-well reaches 0.31 um past the uncontacted end.
proc device {name x y type args} {
    set sides [dict merge {topc 1 botc 1} $args]
    set shift [expr {$type eq "pfet_01v8" && ![dict get $sides topc] ? 0.095 : 0.155}]
    set y [expr {$y + $shift * ([dict get $sides topc] - [dict get $sides botc])}]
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

# taps: diffusion with contacts along the middle and m1 over them
proc tap {kind x0 y0 x1 y1} {
    if {$kind eq "n"} {set diff nsd; set contact nsc} else {set diff psd; set contact psc}
    rect $diff $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 0.085}] [expr {$y0 + 0.085}] [expr {$x1 - 0.085}] [expr {$y1 - 0.085}]
    if {$x1 - $x0 > $y1 - $y0} {
        set c [list [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]]
        set m [list [expr {$x0 + 0.105}] [expr {$y0 + 0.135}] [expr {$x1 - 0.105}] [expr {$y1 - 0.135}]]
    } else {
        set c [list [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]]
        set m [list [expr {$x0 + 0.135}] [expr {$y0 + 0.105}] [expr {$x1 - 0.135}] [expr {$y1 - 0.105}]]
    }
    rect $contact {*}$c
    rect mcon {*}$c
    rect m1 {*}$m
}

proc htap {kind x0 x1 y} {
    tap $kind $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

proc vtap {kind x y0 y1} {
    tap $kind [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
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

# horizontal m4 from x to the net's strap, for the parts right of the straps
proc high_wire {net x y} {
    set s [strap $net]
    rect m4 [expr {min($x, $s) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $s) + 0.2}] [expr {$y + 0.2}]
    via3 $s $y
    lappend ::reach($net) $y
}

# each track is one m2 wire from its leftmost via to the strap; a net
# without a strap joins its own vias only
proc track_via {net x y} {
    via1 $x $y
    set key [list $net $y]
    if {![info exists ::track_start($key)] || $x < $::track_start($key)} {set ::track_start($key) $x}
    if {![info exists ::track_end($key)] || $x > $::track_end($key)} {set ::track_end($key) $x}
}

cellname rename (UNNAMED) annola_wideband_mirror
load annola_wideband_mirror

# Both rows face the gap between them: row n has its gate contacts on top and
# its vss sources run down to the guard ring, row p has them below and its
# vdd sources run up to the n-tap. A run of fingers on one gate net gets a
# tooth of m1 from each gate contact to its gate track and a bar along it.
foreach row {n p} {
    set y [set ${row}_y]
    set runs [set ${row}_runs]
    set tracks [set ${row}_tracks]
    set gate_tracks [set ${row}_gate_tracks]
    set side [expr {$row eq "n" ? 1 : -1}]
    set rail [expr {$row eq "n" ? $ring_low : $tap_y}]
    set type [expr {$row eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set contacts [expr {$row eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set bars {}
    set index 0
    foreach run $runs {
        lassign $run x0 pitch members
        set previous ""
        foreach kind $members {
            set x $x0
            set x0 [expr {$x0 + $pitch}]
            lassign [dict get $kinds $kind] w l source drain gate
            # Tcl halves an integer size to an integer, so the sizes are made real first.
            set w [expr {double($w)}]
            set l [expr {double($l)}]
            device ${row}_$index $x $y $type w $w l $l nf 1 guard 0 {*}$contacts
            incr index
            set strip [expr {$l / 2 + 0.145}]
            set pad_half [expr {max(0.145, $l / 2 - 0.02)}]
            if {$row eq "n"} {
                set pad0 [expr {$y + $w / 2 + 0.16}]
                set pad1 [expr {$y + $w / 2 + 0.39}]
            } else {
                set pad0 [expr {$y - $w / 2 - 0.435}]
                set pad1 [expr {$y - $w / 2 - 0.205}]
            }
            set edge [expr {$y - $side * $w / 2}]
            if {$source eq ""} {
                rect m1 [expr {$x - $strip - 0.115}] [expr {min($rail, $pad0)}] [expr {$x + $strip + 0.115}] [expr {max($rail, $pad1)}]
                set previous ""
                continue
            }
            foreach net [list $source $drain] offset [list -$strip $strip] {
                set sx [expr {$x + $offset}]
                if {$net eq "vss" || $net eq "vdd"} {
                    rect m1 [expr {$sx - 0.115}] [expr {min($rail, $edge)}] [expr {$sx + 0.115}] [expr {max($rail, $edge)}]
                } else {
                    track_via $net $sx [dict get $tracks $net]
                }
            }
            set gy [dict get $gate_tracks $gate]
            rect m1 [expr {$x - $pad_half}] [expr {min($pad0, $gy - 0.16)}] [expr {$x + $pad_half}] [expr {max($pad1, $gy + 0.16)}]
            if {$gate eq $previous} {
                lset bars end 2 [expr {$x + $pad_half}]
            } else {
                lappend bars [list $gate [expr {$x - $pad_half}] [expr {$x + $pad_half}]]
            }
            set previous $gate
        }
    }
    foreach bar $bars {
        lassign $bar gate a b
        set gy [dict get $gate_tracks $gate]
        rect m1 $a [expr {$gy - 0.16}] $b [expr {$gy + 0.16}]
        track_via $gate [expr {$b - 0.145}] $gy
    }
}
foreach key [array names track_start] {
    lassign $key net y
    if {$net in $nets} {
        wire $net [expr {$track_start($key) - 0.16}] $y
    } else {
        rect m2 [expr {$track_start($key) - 0.16}] [expr {$y - 0.13}] [expr {$track_end($key) + 0.16}] [expr {$y + 0.13}]
    }
}

# mode inverters, pfet over nfet on one poly line, in signal order from the
# straps; the kick stage drives its capacitor on its own
set inverters {
    {switch_gate normal_mode_late 1 2}
    {normal_mode switch_gate 0 1}
    {low_power normal_mode 2 0}
    {normal_mode kick_drive 0 1}
}
set inverter_x [expr {[strap [lindex $nets end]] + 1.8}]
set p_bottom [expr {$inverter_p_y - $inverter_p_width / 2}]
set n_top [expr {$n_y + $inverter_n_width / 2}]
set pad [expr {$n_top + 0.275}]
set x $inverter_x
set index 0
foreach inverter $inverters {
    lassign $inverter input output input_level output_level
    set input_level [lindex $levels $input_level]
    set output_level [lindex $levels $output_level]
    device inverter_p_$index $x $inverter_p_y pfet_01v8 w $inverter_p_width l $inverter_length nf 1 guard 0 topc 0 botc 0
    device inverter_n_$index $x $n_y nfet_01v8 w $inverter_n_width l $inverter_length nf 1 guard 0 topc 1 botc 0
    rect poly [expr {$x - 0.075}] [expr {$n_top + 0.3}] [expr {$x + 0.075}] [expr {$p_bottom - 0.02}]
    rect m1 [expr {$x - 0.335}] [expr {$inverter_p_y + $inverter_p_width / 2}] [expr {$x - 0.105}] $tap_y
    rect m1 [expr {$x - 0.335}] $ring_low [expr {$x - 0.105}] [expr {$n_y - $inverter_n_width / 2}]
    rect m1 [expr {$x + 0.105}] [expr {$n_top - 0.3}] [expr {$x + 0.53}] $n_top
    rect m1 [expr {$x + 0.105}] $p_bottom [expr {$x + 0.53}] [expr {$p_bottom + 0.3}]
    rect m1 [expr {$x + 0.3}] [expr {$n_top - 0.3}] [expr {$x + 0.53}] [expr {$p_bottom + 0.3}]
    rect m1 [expr {$x - 0.6}] [expr {$pad - 0.115}] $x [expr {$pad + 0.115}]
    rect m1 [expr {$x - 0.6}] [expr {$pad - 0.115}] [expr {$x - 0.37}] [expr {$input_level + 0.16}]
    via1 [expr {$x - 0.485}] $input_level
    via1 [expr {$x + 0.415}] $output_level
    set at($input) [list [expr {$x - 0.485}] $input_level]
    set at($output) [list [expr {$x + 0.415}] $output_level]
    set x [expr {$x + 2.0}]
    incr index
}
set inverter_end [expr {$x - 2.0}]
wire normal_mode_late [expr {[lindex $at(normal_mode_late) 0] + 0.16}] [lindex $at(normal_mode_late) 1]
wire switch_gate [expr {[lindex $at(switch_gate) 0] + 0.16}] [lindex $at(switch_gate) 1]
rect m2 [expr {$inverter_x + 2.0 - 0.645}] [expr {[lindex $levels 0] - 0.13}] \
    [expr {$inverter_end - 0.325}] [expr {[lindex $levels 0] + 0.13}]
set low_power_at $at(low_power)

# kick_drive up to the kick capacitor's bottom plate
set kick_drive_x [expr {$inverter_end + 1.0}]
set kick_drive_y [expr {$mim_y - 0.55}]
lassign $at(kick_drive) kx ky
rect m2 [expr {$kx - 0.16}] [expr {$ky - 0.13}] [expr {$kick_drive_x + 0.13}] [expr {$ky + 0.13}]
rect m2 [expr {$kick_drive_x - 0.13}] [expr {$ky - 0.13}] [expr {$kick_drive_x + 0.13}] $kick_drive_y
via2 $kick_drive_x $kick_drive_y
rect m3 [expr {$kick_drive_x - 0.19}] [expr {$kick_drive_y - 0.19}] [expr {$kick_drive_x + 0.19}] [expr {$mim_y + 0.1}]

# n-well and its tap to vdd along the top of the pfets
set well_right [expr {$inverter_end + 1.1}]
rect nwell 1.3 $well_bottom $well_right $well_top
htap n 1.6 [expr {$well_right - 0.3}] $tap_y

# res_high_po arrays, one segment per poly stripe at the kit's pitch. The
# filter's four segments run in series with their ends on top; the cascode_p
# segments run from core_bias through two fixed and two switched segments.
# Each array has a dummy segment at both ends, tied to vss.
set resistor_x [expr {$well_right + 1.8}]
proc segments {name x0 y0 l count} {
    set total [expr {$l + 4.16}]
    set width [expr {($count - 1) * $::resistor_pitch}]
    device $name [expr {$x0 + $width / 2}] [expr {$y0 + $total / 2}] res_high_po_0p35 w 0.35 l $l nx $count guard 0
    set xs {}
    for {set k 0} {$k < $count} {incr k} {lappend xs [expr {$x0 + $k * $::resistor_pitch}]}
    return $xs
}
proc head {y0 l end} {
    set top [expr {$y0 + $l + 4.16}]
    return [expr {$end eq "top" ? $top - 1.05 : $y0 + 1.05}]
}
proc jumper {xa xb y} {
    rect m1 [expr {$xa - 0.125}] [expr {$y - 0.4}] [expr {$xb + 0.125}] [expr {$y + 0.4}]
}
proc tie {x y0 l} {
    rect m1 [expr {$x - 0.125}] $::ring_low [expr {$x + 0.125}] [expr {$y0 + $l + 4.16 - 0.03}]
}
# a lone via stack needs a longer m3 pad for the minimum area
proc stack {net x y} {
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.35}] [expr {$x + 0.19}] [expr {$y + 0.35}]
    via3 $x $y
    high_wire $net $x $y
}

set filter [segments filter [expr {$resistor_x + 0.175}] $resistor_y $filter_segment 6]
lassign $filter dummy_left f1 f2 f3 f4 dummy_right
set filter_top [expr {$resistor_y + $filter_segment + 4.16}]
jumper $f1 $f2 [head $resistor_y $filter_segment bottom]
jumper $f2 $f3 [head $resistor_y $filter_segment top]
jumper $f3 $f4 [head $resistor_y $filter_segment bottom]
tie $dummy_left $resistor_y $filter_segment
tie $dummy_right $resistor_y $filter_segment
stack buffer_reference $f1 [expr {$filter_top - 1.6}]
stack buffer_bias $f4 [expr {$filter_top - 0.6}]

set cascode_x [expr {$dummy_right + 1.2}]
set fixed [segments cascode_fixed $cascode_x $resistor_y $fixed_segment 3]
set switched [segments cascode_switched [expr {[lindex $fixed end] + $resistor_pitch}] $resistor_y $switched_segment 3]
lassign $fixed dummy_left fa fb
lassign $switched sa sb dummy_right
jumper $fa $fb [head $resistor_y $fixed_segment top]
jumper $fb $sa [head $resistor_y $fixed_segment bottom]
jumper $sa $sb [head $resistor_y $switched_segment top]
tie $dummy_left $resistor_y $fixed_segment
tie $dummy_right $resistor_y $switched_segment
stack core_bias $fa [expr {$resistor_y + 0.3}]
stack cascode_mid $sa [expr {$resistor_y + 1.1}]
stack cascode_p $sb [expr {$resistor_y + 1.9}]
set right [expr {$dummy_right + 1.4}]

# buffer_bias hold, two units beside each other above the rows. The bottom
# plates (vss) join across the gap and reach the guard ring at the left; the
# top plates join below the units on m4, on the way to the buffer_bias strap.
# The generator draws each unit with a bottom-plate m4 strip at its right, so
# the top-plate links come in from below.
set hold_m3 [expr {$hold_side + 1.86}]
set hold_left 1.0
set hold_pitch [expr {$hold_m3 + 1.2}]
device hold [expr {$hold_left + ($hold_pitch + $hold_m3) / 2}] [expr {$mim_y + ($hold_side + 0.4) / 2}] \
    cap_mim_m3_1 w $hold_side l $hold_side nx 2 ny 1
set hold_top [expr {$mim_y + $hold_side + 0.4}]
rect m3 [expr {$hold_left + $hold_m3 - 0.5}] $mim_y [expr {$hold_left + $hold_pitch + 0.5}] $hold_top
rect m3 0.2 [expr {$mim_y + 1.0}] [expr {$hold_left + 0.5}] [expr {$hold_top - 1.0}]
for {set y [expr {$mim_y + 2.0}]} {$y < $hold_top - 1.5} {set y [expr {$y + 4.0}]} {
    via2 $ring_low $y
    via1 $ring_low $y
}
set link_y [expr {$mim_y - 1.5}]
set links {}
foreach k {0 1} {
    set lx [expr {$hold_left + $k * $hold_pitch + $hold_side / 2}]
    rect m4 [expr {$lx - 1.0}] [expr {$link_y - 0.2}] [expr {$lx + 1.0}] [expr {$mim_y + 2.0}]
    lappend links $lx
}
high_wire buffer_bias [lindex $links 0] $link_y

# core_bias kick, top plate on core_bias and bottom plate on kick_drive
set kick_m3 [expr {$kick_side + 1.86}]
set kick_left [expr {$hold_left + $hold_pitch + $hold_m3 + 1.6}]
device kick [expr {$kick_left + $kick_m3 / 2}] [expr {$mim_y + ($kick_side + 0.4) / 2}] cap_mim_m3_1 w $kick_side l $kick_side
set kick_link [expr {$kick_left + 4.0}]
rect m4 [expr {$kick_link - 1.0}] [expr {$link_y - 0.2}] [expr {$kick_link + 1.0}] [expr {$mim_y + 2.0}]
high_wire core_bias $kick_link $link_y

# vss guard ring
set ring_high [expr {$hold_top + 0.9}]
htap p [expr {$ring_low - 0.25}] [expr {$right + 0.25}] $ring_low
htap p [expr {$ring_low - 0.25}] [expr {$right + 0.25}] $ring_high
vtap p $ring_low [expr {$ring_low - 0.25}] [expr {$ring_high + 0.25}]
vtap p $right [expr {$ring_low - 0.25}] [expr {$ring_high + 0.25}]

# straps, each at least 0.64 um long for the m3 minimum area
foreach net [array names reach] {
    set ys [lsort -real $reach($net)]
    set y0 [expr {[lindex $ys 0] - 0.19}]
    set y1 [expr {max([lindex $ys end] + 0.19, $y0 + 0.64)}]
    rect m3 [expr {[strap $net] - 0.19}] $y0 [expr {[strap $net] + 0.19}] $y1
}

# ports
proc terminal {name layer x y} {
    box [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $name c $layer
}
foreach net {pbias core_bias cascode_p cascode_n follower_level buffer_bias} {
    terminal $net m3 [strap $net] [lindex [lsort -real $reach($net)] 0]
}
terminal vdd m1 2.0 $tap_y
terminal vss m1 $ring_low $ring_low
terminal low_power m2 {*}$low_power_at

save annola_wideband_mirror
gds write annola_wideband_mirror
quit -noprompt
