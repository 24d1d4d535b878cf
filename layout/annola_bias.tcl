# nfet pair, in units of two 7.2 um by 0.6 um fingers
set pair_width 7.2
set pair_length 0.6
set pair_pattern {wide wide unit wide wide}
set pair_repeats 4
set pair_rows 2

# pfet diode and mirror, 5 um by 1 um fingers
set pfet_width 5
set pfet_length 1
set pfet_pattern {diode mirror mirror diode diode mirror mirror diode}
set pfet_repeats 2

# start-up
set pullup_width 0.42
set pullup_length 20
set sense_fingers 2
set start_width 0.42
set start_length 1

# degeneration resistor and pbias filter
set rs_width 4
set rs_length 5
set filter_width 22
set filter_length 22

# pitches
set finger_pitch 0.89
set island_gap 0.34
set pair_row_pitch 10.0
set pfet_pitch 1.85
set strap_pitch 0.8
set nets {degeneration nbias kick pbias vdd}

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

# taps: diffusion with contacts along the middle, m1 over them, and the
# contacts held back by inset at the ends where another tap joins
proc tap {kind x0 y0 x1 y1 {inset 0}} {
    if {$kind eq "n"} {set diff nsd; set contact nsc} else {set diff psd; set contact psc}
    rect $diff $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 0.085}] [expr {$y0 + 0.085}] [expr {$x1 - 0.085}] [expr {$y1 - 0.085}]
    if {$x1 - $x0 > $y1 - $y0} {
        set c [list [expr {$x0 + 0.165 + $inset}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165 - $inset}] [expr {$y1 - 0.165}]]
        set m [list [expr {$x0 + 0.105}] [expr {$y0 + 0.135}] [expr {$x1 - 0.105}] [expr {$y1 - 0.135}]]
    } else {
        set c [list [expr {$x0 + 0.165}] [expr {$y0 + 0.165 + $inset}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165 - $inset}]]
        set m [list [expr {$x0 + 0.135}] [expr {$y0 + 0.105}] [expr {$x1 - 0.135}] [expr {$y1 - 0.105}]]
    }
    rect $contact {*}$c
    rect mcon {*}$c
    rect m1 {*}$m
}

proc htap {kind x0 x1 y {inset 0}} {
    tap $kind $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}] $inset
}

proc vtap {kind x y0 y1 {inset 0}} {
    tap $kind [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1 $inset
}

proc strap {net} {
    return [expr {$::strap_x + [lsearch $::nets $net] * $::strap_pitch}]
}

# horizontal m2 from x to the net's strap, on either side of it
proc wire {net x y {half 0.13}} {
    set s [strap $net]
    rect m2 [expr {min($x, $s - 0.19)}] [expr {$y - $half}] [expr {max($x, $s + 0.19)}] [expr {$y + $half}]
    via2 $s $y
    lappend ::reach($net) $y
}

cellname rename (UNNAMED) annola_bias
load annola_bias

# floor plan
set ring_low 0.5
set array_x 1.5
set pair_y 5.5
set pfet_y 25.5
set pullup_y 30.5
set well_bottom 21.2
set well_top 32.6
set ring_high 34.5

# Each row repeats the pattern, which is symmetric, so both nets share one
# centroid. Neighbouring units of one net merge into one device and share
# their source diffusion; a unit beside the other net's stands apart, since
# the two sources differ.
set row_units {}
for {set k 0} {$k < $pair_repeats} {incr k} {lappend row_units {*}$pair_pattern}
set islands {}
foreach unit $row_units {
    if {[llength $islands] && [lindex $islands end 0] eq $unit} {
        lset islands end 1 [expr {[lindex $islands end 1] + 2}]
    } else {
        lappend islands [list $unit 2]
    }
}
set islands [list {dummy 2} {*}$islands {dummy 2}]
set half_height [expr {$pair_width / 2}]

# nfet rows: tracks for vss, degeneration, pbias and nbias, and a gate bar on top
set track_offset {vss -2.4 degeneration -0.8 pbias 0.8 nbias 2.4}
set source_net {unit vss wide degeneration}
set drain_net {unit nbias wide pbias}
for {set r 0} {$r < $pair_rows} {incr r} {
    set y [expr {$pair_y + $r * $pair_row_pitch}]
    set x $array_x
    set index 0
    set gate_x0 {}
    foreach island $islands {
        lassign $island kind fingers
        set width [expr {$fingers * $finger_pitch + 0.29}]
        set centre [expr {$x + $width / 2}]
        device pair_${r}_$index $centre $y nfet_01v8 w $pair_width l $pair_length nf $fingers guard 0
        if {$kind eq "dummy"} {
            rect m1 [expr {$centre - $width / 2 + 0.03}] [expr {$y - 3.99}] [expr {$centre + $width / 2 - 0.03}] [expr {$y + 3.99}]
            via1 $centre [expr {$y + [dict get $track_offset vss]}]
        } else {
            for {set k 0} {$k <= $fingers} {incr k} {
                set column [expr {$centre + ($k - $fingers / 2.0) * $finger_pitch}]
                set net [dict get [expr {$k % 2 == 0 ? $source_net : $drain_net}] $kind]
                via1 $column [expr {$y + [dict get $track_offset $net]}]
            }
            if {$gate_x0 eq ""} {set gate_x0 [expr {$centre - $width / 2 + 0.32}]}
            set gate_x1 [expr {$centre + $width / 2 - 0.32}]
        }
        set x [expr {$x + $width + $island_gap}]
        incr index
    }
    set pair_end [expr {$x - $island_gap}]
    set strap_x [expr {$pair_end + 1.5}]
    foreach net {degeneration pbias nbias} {
        rect m2 [expr {$array_x - 0.1}] [expr {$y + [dict get $track_offset $net] - 0.2}] \
            [expr {$strap_x - 0.2}] [expr {$y + [dict get $track_offset $net] + 0.2}]
        wire $net [expr {$strap_x - 0.2}] [expr {$y + [dict get $track_offset $net]}] 0.2
    }
    set vss_y [expr {$y + [dict get $track_offset vss]}]
    rect m2 [expr {$ring_low - 0.16}] [expr {$vss_y - 0.2}] $pair_end [expr {$vss_y + 0.2}]
    via1 $ring_low $vss_y
    set bar_y [expr {$y + 3.91}]
    rect m1 $gate_x0 [expr {$y + 3.76}] $gate_x1 [expr {$y + 4.06}]
    via1 [expr {$gate_x1 - 0.13}] $bar_y
    wire nbias [expr {$gate_x1 - 0.13}] $bar_y
}

# substrate tap between the rows
htap p [expr {$ring_low - 0.25}] [expr {$pair_end - 0.5}] [expr {$pair_y + $pair_row_pitch / 2}] 0.6

# pfet row, dummies at both ends; sources on vdd, drains on pbias or nbias
set pfet_units {}
for {set k 0} {$k < $pfet_repeats} {incr k} {lappend pfet_units {*}$pfet_pattern}
set pfet_units [list dummy {*}$pfet_units dummy]
set pfet_track {vdd -1.5 diode 0 mirror 1.5}
set pfet_x [expr {$array_x + 1.0}]
for {set c 0} {$c < [llength $pfet_units]} {incr c} {
    set x [expr {$pfet_x + $c * $pfet_pitch}]
    set kind [lindex $pfet_units $c]
    device pfet_$c $x $pfet_y pfet_01v8 w $pfet_width l $pfet_length nf 1 guard 0
    if {$kind eq "dummy"} {
        rect m1 [expr {$x - 0.76}] [expr {$pfet_y - 2.935}] [expr {$x + 0.76}] [expr {$pfet_y + 2.935}]
        via1 $x [expr {$pfet_y + [dict get $pfet_track vdd]}]
        continue
    }
    via1 [expr {$x - 0.645}] [expr {$pfet_y + [dict get $pfet_track vdd]}]
    via1 [expr {$x + 0.645}] [expr {$pfet_y + [dict get $pfet_track $kind]}]
}
set pfet_end [expr {$pfet_x + ([llength $pfet_units] - 1) * $pfet_pitch}]
foreach {net kind} {vdd vdd pbias diode nbias mirror} {
    wire $net [expr {$pfet_x - 0.5}] [expr {$pfet_y + [dict get $pfet_track $kind]}]
}

# pbias bar over the top gate contacts; the diode's gate and drain meet at the strap
set bar_y [expr {$pfet_y + 2.9}]
set bar_x1 [expr {$pfet_end - $pfet_pitch + 0.48}]
rect m1 [expr {$pfet_x + $pfet_pitch - 0.48}] [expr {$pfet_y + 2.705}] $bar_x1 [expr {$pfet_y + 3.1}]
via1 [expr {$bar_x1 - 0.13}] $bar_y
wire pbias [expr {$bar_x1 - 0.13}] $bar_y

# pullup, source to the top n-tap and drain out to kick
set x [expr {$pfet_x + 12.0}]
device pullup $x $pullup_y pfet_01v8 w $pullup_width l $pullup_length nf 1 guard 0
set end [expr {$pullup_length / 2 + 0.145}]
rect m1 [expr {$x - $end - 0.75}] [expr {$pullup_y - 0.21}] [expr {$x - $end + 0.115}] [expr {$pullup_y + 0.21}]
rect m1 [expr {$x - $end - 0.75}] [expr {$pullup_y - 0.21}] [expr {$x - $end - 0.45}] [expr {$well_top - 0.5}]
rect m1 [expr {$x + $end - 0.115}] [expr {$pullup_y - 0.21}] [expr {$x + $end + 0.75}] [expr {$pullup_y + 0.21}]
via1 [expr {$x + $end + 0.6}] $pullup_y
wire kick [expr {$x + $end + 0.6}] $pullup_y
via1 $x [expr {$pullup_y + 0.53}]
wire nbias $x [expr {$pullup_y + 0.53}]

# n-well and its taps to vdd
set well_right [expr {$pfet_end + 1.6}]
rect nwell [expr {$array_x - 0.3}] $well_bottom $well_right $well_top
foreach y [list [expr {$well_bottom + 0.8}] [expr {$well_top - 0.6}]] {
    htap n $array_x [expr {$well_right - 0.3}] $y
    via1 [expr {$well_right - 0.6}] $y
    wire vdd [expr {$well_right - 0.6}] $y
}

# start-up sense, two fingers of the pair with the drain on kick
set x [expr {$strap_x + [llength $nets] * $strap_pitch + 1.5}]
set y $pair_y
device sense $x $y nfet_01v8 w $pair_width l $pair_length nf $sense_fingers guard 0 botc 0
foreach side {-1 1} {
    set column [expr {$x + $side * $finger_pitch}]
    rect m1 [expr {$column - 0.115}] $ring_low [expr {$column + 0.115}] [expr {$y - $half_height}]
}
via1 $x [expr {$y - 2.5}]
wire kick $x [expr {$y - 2.5}]
rect m1 [expr {$x - 0.725}] [expr {$y + 3.76}] [expr {$x + 0.725}] [expr {$y + 4.06}]
via1 [expr {$x - 0.4}] [expr {$y + 3.91}]
wire nbias [expr {$x - 0.4}] [expr {$y + 3.91}]
set sense_x $x

# start-up switch: drain on pbias to the left, gate on kick, source to its
# own port. Its drain and source are brought out on li, since the
# generator's m1 on them comes within 0.14 um of the gate pad's corners.
set x [expr {$sense_x + 4.0}]
set y [expr {$pair_y + 1.0}]
device start $x $y nfet_01v8 w $start_width l $start_length nf 1 guard 0 viasrc 0 viadrn 0
foreach side {-1 1} {
    set near [expr {$x + $side * 0.28}]
    set far [expr {$x + $side * 1.3}]
    set pad [expr {$x + $side * 1.1}]
    rect li [expr {min($near, $far)}] [expr {$y - 0.115}] [expr {max($near, $far)}] [expr {$y + 0.115}]
    rect mcon [expr {$pad - 0.085}] [expr {$y - 0.085}] [expr {$pad + 0.085}] [expr {$y + 0.085}]
}
via1 [expr {$x - 1.1}] $y
wire pbias [expr {$x - 1.1}] $y
rect m1 [expr {$x - 0.24}] [expr {$y + 0.185}] [expr {$x + 0.24}] [expr {$y + 0.62}]
via1 $x [expr {$y + 0.46}]
wire kick $x [expr {$y + 0.46}]
set start_return_at [list [expr {$x + 1.1}] $y]
rect m1 [expr {$x + 0.8}] [expr {$y - 0.3}] [expr {$x + 1.4}] [expr {$y + 0.3}]

# degeneration resistor, vss end down to the ring
set x [expr {$sense_x + 9.0}]
set y [expr {$pair_y + 0.5}]
device rs $x $y res_high_po_5p73 w $rs_width l $rs_length wmin $rs_width wmax $rs_width guard 0
set half [expr {$rs_width / 2 - 0.02}]
rect m1 [expr {$x - $half}] $ring_low [expr {$x + $half}] [expr {$y - 2.475}]
via1 $x [expr {$y + 2.8}]
wire degeneration $x [expr {$y + 2.8}] 0.2

# pbias filter, top plate on pbias and bottom plate on vdd
set filter_x [expr {[strap vdd] + 1.6 + 11.93}]
set filter_y [expr {$ring_high - 1.1 - 11.2}]
device filter $filter_x $filter_y cap_mim_m3_1 w $filter_width l $filter_length
set plate_left [expr {$filter_x - 11.93}]
rect m3 [strap vdd] [expr {$filter_y - 2.0}] $plate_left [expr {$filter_y + 2.0}]
lappend reach(vdd) $filter_y
rect m4 [expr {[strap pbias] - 0.2}] [expr {$filter_y - 6.0}] [expr {$filter_x - 10.0}] [expr {$filter_y - 4.0}]
via3 [strap pbias] [expr {$filter_y - 5.0}]
lappend reach(pbias) [expr {$filter_y - 5.0}]
set right [expr {$filter_x + 11.93 + 1.0}]

# vss guard ring
htap p [expr {$ring_low - 0.25}] [expr {$right + 0.25}] $ring_low
htap p [expr {$ring_low - 0.25}] [expr {$right + 0.25}] $ring_high
vtap p $ring_low [expr {$ring_low - 0.25}] [expr {$ring_high + 0.25}] 0.6
vtap p $right [expr {$ring_low - 0.25}] [expr {$ring_high + 0.25}] 0.6

# straps
foreach net [array names reach] {
    set ys [lsort -real $reach($net)]
    rect m3 [expr {[strap $net] - 0.19}] [expr {[lindex $ys 0] - 0.19}] [expr {[strap $net] + 0.19}] [expr {[lindex $ys end] + 0.19}]
}

# ports, and labels on the inner nets
proc terminal {name layer x y} {
    box [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $name c $layer
}
foreach net {pbias vdd} {
    terminal $net m3 [strap $net] [lindex [lsort -real $reach($net)] 0]
    port make
}
terminal vss m1 $ring_low $ring_high
port make
terminal start_return m1 {*}$start_return_at
port make
foreach net {nbias kick degeneration} {
    terminal $net m3 [strap $net] [lindex [lsort -real $reach($net)] 0]
}

save annola_bias
gds write annola_bias
quit -noprompt
