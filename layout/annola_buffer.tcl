# device sizes
set follow_w 2.5
set follow_l 0.15
set follow_nf 24
set sink_w 5
set sink_l 0.5
set sink_nf 10
set gate_w 5.73
set gate_l 0.51

# spacing and strap sizes, um
set row_gap 0.6
set column_gap 0.5
set strap_h 2.0
set margin 1.0

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Magic's box around a generated device is its pwell, which the generators
# draw 0.18 um outside the tap ring, so the ring's outer half sizes are returned.
proc ring_size {name} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    list [expr {($x1 - $x0) / 2.0 - 0.18}] [expr {($y1 - $y0) / 2.0 - 0.18}]
}

proc place {name x y} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}]um [expr {$y - ($y1 - $y0) / 2.0}]um
    select clear
}

proc on_grid {value} {
    expr {round($value * 100) / 100.0}
}

proc port_label {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# The nfet generator stretches gates shorter than 0.19 um for the staggered
# gate contacts, so its finger pitch is the longer of l and 0.19 plus 0.29 um.
proc finger_pitch {l} {
    expr {max($l, 0.19) + 0.29}
}

cellname rename (UNNAMED) annola_buffer
load annola_buffer
units microns
snap internal

# devices
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xfollow w $follow_w l $follow_l \
    nf $follow_nf guard 1 viagr 100
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xsink w $sink_w l $sink_l \
    nf $sink_nf guard 1 viagt 100 viagb 100
# Magic will not place a cell on an exact copy of itself, so the gate
# units are generated apart and only brought side by side by place.
foreach unit {xgate1 xgate2 xgate3} x {0 20 40} {
    box ${x}um 0 ${x}um 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $unit w $gate_w l $gate_l guard 1 viagb 100
}

# placement: follower at the origin, sink below it, gate resistor units side by side left of both
lassign [ring_size xfollow] fx fy
lassign [ring_size xsink] sx sy
lassign [ring_size xgate1] rx ry

set follow_half [expr {$follow_w / 2.0}]
set sink_half [expr {$sink_w / 2.0}]
set gate_strip_y0 [expr {$follow_half + 0.16}]
set gate_strip_y1 [expr {$follow_half + 0.48}]
set plate_half [expr {$gate_w / 2.0 - 0.02}]
# resistor terminal plates are 2.045 um tall and end 0.71 um inside the ring
set plate_center [expr {$ry - 0.71 - 1.0225}]

set ys [on_grid [expr {-($fy + $row_gap + $sy)}]]
set xr [on_grid [expr {-(max($fx, $sx) + $column_gap + $rx)}]]
set xr_outer [expr {$xr - 2 * $rx - $column_gap}]
set xr_far [expr {$xr_outer - 2 * $rx - $column_gap}]
set yr [on_grid [expr {($gate_strip_y0 + $gate_strip_y1) / 2.0 - $plate_center}]]
place xfollow 0 0
place xsink 0 $ys
place xgate1 $xr $yr
place xgate2 $xr_outer $yr
place xgate3 $xr_far $yr

set left [expr {$xr_far - $rx - $margin}]
set right [expr {$sx + $margin}]
set vdd_y0 [expr {$fy + 0.3}]
set vdd_y1 [expr {$vdd_y0 + $strap_h}]
set vss_y1 [expr {$ys - $sy + 0.2}]
set vss_y0 [expr {$vss_y1 - $strap_h}]

# follower drains to vdd at the top half, sources to out at the bottom half
set pitch [finger_pitch $follow_l]
for {set i 0} {$i <= $follow_nf} {incr i} {
    set x [expr {($i - $follow_nf / 2.0) * $pitch}]
    rect m1 [expr {$x - 0.13}] -$follow_half [expr {$x + 0.13}] $follow_half
    if {$i % 2 == 0} {
        rect via1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] [expr {$follow_half - 0.1}]
    } else {
        rect via1 [expr {$x - 0.13}] [expr {0.1 - $follow_half}] [expr {$x + 0.13}] -0.3
    }
}
set follow_x1 [expr {$follow_nf / 2.0 * $pitch + 0.16}]
rect m2 -$follow_x1 0.2 $follow_x1 $vdd_y1

# follower gate: strips over the contact rows, joined over the left ring
rect m1 -$fx $gate_strip_y0 [expr {$follow_x1 - 0.045}] $gate_strip_y1
rect m1 -$fx -$gate_strip_y1 [expr {$follow_x1 - 0.045}] -$gate_strip_y0
rect m1 -$fx -$gate_strip_y1 [expr {0.3 - $fx}] $gate_strip_y1
rect m1 [expr {$xr_far - $plate_half}] $gate_strip_y0 -$fx $gate_strip_y1

# sink drains to out at the top half, sources to vss at the bottom half
set pitch [finger_pitch $sink_l]
for {set i 0} {$i <= $sink_nf} {incr i} {
    set x [expr {($i - $sink_nf / 2.0) * $pitch}]
    rect m1 [expr {$x - 0.13}] [expr {$ys - $sink_half}] [expr {$x + 0.13}] [expr {$ys + $sink_half}]
    if {$i % 2 == 0} {
        rect via1 [expr {$x - 0.13}] [expr {$ys + 0.1 - $sink_half}] [expr {$x + 0.13}] [expr {$ys - 0.3}]
    } else {
        rect via1 [expr {$x - 0.13}] [expr {$ys + 0.3}] [expr {$x + 0.13}] [expr {$ys + $sink_half - 0.1}]
    }
}
set sink_x1 [expr {$sink_nf / 2.0 * $pitch + 0.16}]
rect m2 -$sink_x1 $vss_y0 $sink_x1 [expr {$ys - 0.2}]

# sink gate: strips over the contact rows, joined over the right ring to buffer_bias
set y0 [expr {$sink_half + 0.16}]
set y1 [expr {$sink_half + 0.48}]
rect m1 [expr {0.045 - $sink_x1}] [expr {$ys + $y0}] $sx [expr {$ys + $y1}]
rect m1 [expr {0.045 - $sink_x1}] [expr {$ys - $y1}] $sx [expr {$ys - $y0}]
rect m1 [expr {$sx - 0.3}] [expr {$ys - $y1}] $sx [expr {$ys + $y1}]
rect m1 $sx [expr {$ys - 0.5}] $right [expr {$ys + 0.5}]

# out: one plate over the follower's sources and the sink's drains, out to the right edge
rect m2 [expr {-max($sink_x1, $follow_x1)}] [expr {$ys + 0.2}] $right -0.2

# vdd strap above the follower
rect m2 -$fx $vdd_y0 $right $vdd_y1

# vss strap below the sink, on the sink's bottom ring, with the other rings tied to it
rect m1 $left $vss_y0 $right $vss_y1
rect m2 $left $vss_y0 $right $vss_y1
rect via1 [expr {$left + 0.2}] [expr {$vss_y0 + 0.2}] [expr {$right - 0.2}] [expr {$vss_y1 - 0.4}]
set tie_x [expr {min($fx, $sx)}]
rect m1 [expr {$tie_x - 0.17}] [expr {$ys + $sy - 0.2}] $tie_x [expr {0.2 - $fy}]
foreach x [list $xr_far $xr_outer $xr] {
    set x0 [expr {$x - $rx + 0.2}]
    rect m1 $x0 $vss_y1 [expr {$x0 + 0.4}] [expr {$yr - $ry + 0.2}]
}

# in: along the lower plates and out over the far unit's left ring
set y0 [expr {$yr - $plate_center - 0.5}]
set y1 [expr {$yr - $plate_center + 0.5}]
rect m1 $left $y0 $xr $y1

# ports
port_label in m1 $left $y0 [expr {$left + 0.6}] $y1
port_label out m2 [expr {$right - 0.6}] [expr {$ys + 0.2}] $right -0.2
port_label buffer_bias m1 [expr {$right - 0.6}] [expr {$ys - 0.5}] $right [expr {$ys + 0.5}]
port_label vdd m2 [expr {$right - 0.6}] $vdd_y0 $right $vdd_y1
port_label vss m2 [expr {$right - 0.6}] $vss_y0 $right $vss_y1

save annola_buffer
gds write annola_buffer
quit -noprompt
