# The four transistors are painted as rows of 2.5 um fingers stacked in one column: M1w (2 rows of 77), M2w (1 row
# of 32), M4w (2 rows of 48) and M3w (6 rows of 64), from the bottom up. Every finger meets a poly gate bus at
# each end, and each device's buses meet in a metal1 spine at one end; M3w's rows share the bus between them.
# The sources and drains leave each row on two metal2 bands over its diffusion, and combs of metal3 straps join
# the bands to metal3 bars between the devices: vss, drain_n, stage, drain_p and vdd from the bottom up.
#
# Coordinates are in um; the origin is the lower left corner of M1w's first row of diffusion.

drc off
load annola_wideband_core

# sizes from the schematic
set finger_w 2.5 ;  set gate_l 0.15
set m1_rows 2  ;  set m1_per_row 77       ;# xm1: nf 154
set m2_rows 1  ;  set m2_per_row 32       ;# xm2: nf 32
set m4_rows 2  ;  set m4_per_row 48       ;# xm4: nf 96
set m3_rows 6  ;  set m3_per_row 64       ;# xm3: nf 384
set sw_nf 20   ;  set sw_finger_w 5.0     ;# xswitch: w 100 in 20 fingers
set couple_side 31.0 ;  set zero_side 12.5 ;  set cascode_side 22.0
set follower_side 31.5 ;  set level_side 30.0 ;  set decouple_side 30.0
set rf_w 5.73 ;  set fixed_l 1.24 ;  set bypassed_l 1.68 ;  set switched_l 0.66
set bias_w 0.35 ;  set bias_l 1.54
set fbias_w 1.41 ;  set fbias_l 1.18

# drawing helpers
proc on_grid {v} { return [expr {round($v * 200) / 200.0}] }
proc um {v} { return [format %.3fum [on_grid $v]] }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc lab {text layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $text c $layer
}

# Vias from metal `from` up to metal `to` over one box, with every metal between grown 0.06 around the cuts.
proc vias {from to x1 y1 x2 y2} {
    set g 0.06
    for {set m $from} {$m < $to} {incr m} {
        rect metal$m [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
        rect via$m $x1 $y1 $x2 $y2
        rect metal[expr {$m + 1}] [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }
}

# A kit device from Magic's generator, with its origin (the device's centre) at x y.
proc place {gname x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $gname child 0 0
}
proc mim {side} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side bconnect 0]
}
proc resistor {w l} {
    set kind 0p35
    foreach fixed {0p35 0p69 1p41 2p85 5p73} {
        if {abs($w - [string map {p .} $fixed]) < 0.005} { set kind $fixed }
    }
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$kind w $w l $l guard 0]
}

# Extents of the generated MIM of side a about its origin: the metal3 bottom plate, the metal4 top plate, and
# the metal4 strip that the generator draws on the bottom plate along its right edge even with bconnect 0.
# Metal3 of another net keeps 1.34 from the capm layer, which lies 0.2 inside the bottom plate's left, top and
# bottom edges and 1.66 inside its right edge.
proc mim_m3 {a} { return [list [expr {-$a/2 - 0.93}] [expr {-$a/2 - 0.2}] [expr {$a/2 + 0.93}] [expr {$a/2 + 0.2}]] }
proc mim_m4 {a} { return [list [expr {-$a/2 - 0.535}] [expr {-$a/2 + 0.195}] [expr {$a/2 - 0.925}] [expr {$a/2 - 0.195}]] }
proc mim_strip {a} { return [list [expr {$a/2 + 0.43}] [expr {-$a/2 - 0.14}] [expr {$a/2 + 0.91}] [expr {$a/2 + 0.14}]] }
proc mim_at {cell a x y} {
    place $cell $x $y
    set r {}
    foreach p [list mim_m3 mim_m4 mim_strip] {
        lassign [$p $a] x1 y1 x2 y2
        lappend r [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return $r
}

# A res_high_po head's metal1, inside the generator's own: x +-hx, y from l/2 + hin to l/2 + hout about the centre.
proc head {w l x y side} {
    if {$w < 1} { set hx 0.4 ; set hin 0.25 ; set hout 2.05 } else { set hx [expr {$w/2 - 0.05}] ; set hin 0.05 ; set hout 2.0 }
    if {$side eq "top"} {
        return [list [expr {$x - $hx}] [expr {$y + $l/2 + $hin}] [expr {$x + $hx}] [expr {$y + $l/2 + $hout}]]
    }
    return [list [expr {$x - $hx}] [expr {$y - $l/2 - $hout}] [expr {$x + $hx}] [expr {$y - $l/2 - $hin}]]
}

# A substrate or well tap strip: diffusion, contacts, li and metal1 over the whole box (at least 0.5 um across).
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd ; set cut psc } else { set diff nsd ; set cut nsc }
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set c [expr {($y1 + $y2)/2}]
        rect $cut [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
        rect li [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
    } else {
        set c [expr {($x1 + $x2)/2}]
        rect $cut [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
        rect li [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}

# device rows
set L $gate_l ;  set W $finger_w
set wsd 0.29                        ;# contacted source or drain strip
set pitch [expr {$wsd + $L}]
set band_w [expr {($W - 0.4)/2}]    ;# source band on the lower half of a row, drain band on the upper half
set row_pitch [expr {$W + 4.1}]     ;# gate bus, tap strip and gate bus between two rows
set neck 0.34                       ;# poly from the diffusion to its gate bus
# Metal1 gate buses reach bus_w from the poly bus's inner edge. M1w's are wide and carry two rows of contacts
# for its gate resistance; the others are narrow with one row, since their gates' capacitance to the well and
# the drains costs more NF than their resistance.
set m1_bus_w 1.16 ;  set bus_w 0.56
set boundary_extra 2.0              ;# more between M2w and M4w, where the n-well begins
set m3_lift 13.0                    ;# between M4w and M3w, which keeps M3w's top where the MIMs above need it
proc row_end {n} { global pitch wsd ; return [expr {$n*$pitch + $wsd}] }

# One row of n fingers with its diffusion's lower left corner at 0 y: diffusion, fingers, both poly buses with
# their contacts up to li and mcon, the strips, and via1 from source strips to the lower band and from drain
# strips to the upper band. The metal1 gate buses are left to the caller.
proc mos_row {kind y n {contact_rows 1}} {
    global L W wsd pitch band_w neck
    set xend [row_end $n]
    if {$kind eq "n"} { set diff ndiff ; set dc ndc } else { set diff pdiff ; set dc pdc }
    rect $diff 0 $y $xend [expr {$y + $W}]
    for {set k 0} {$k < $n} {incr k} {
        set g [expr {$k*$pitch + $wsd}]
        rect poly $g [expr {$y - 0.4}] [expr {$g + $L}] [expr {$y + $W + 0.4}]
    }
    set bx1 -0.3 ;  set bx2 [expr {$xend + 0.3}]
    # each bus: poly with one or two rows of contacts, li and mcon over them
    set bus_h [expr {0.365 + ($contact_rows - 1)*0.36}]
    foreach {p1 p2 side} [list [expr {$y - $neck - $bus_h}] [expr {$y - $neck}] -1 \
                               [expr {$y + $W + $neck}] [expr {$y + $W + $neck + $bus_h}] 1] {
        rect poly $bx1 $p1 $bx2 $p2
        for {set c 0} {$c < $contact_rows} {incr c} {
            set d [expr {0.115 + $c*0.36}]
            if {$side > 0} { set c1 [expr {$p1 + $d}] } else { set c1 [expr {$p2 - $d - 0.17}] }
            set c2 [expr {$c1 + 0.17}]
            rect pc [expr {$bx1 + 0.08}] $c1 [expr {$bx2 - 0.08}] $c2
            rect li $bx1 $c1 $bx2 $c2
            rect mcon [expr {$bx1 + 0.08}] $c1 [expr {$bx2 - 0.08}] $c2
        }
    }
    for {set k 0} {$k <= $n} {incr k} {
        set s1 [expr {$k*$pitch}] ;  set c1 [expr {$s1 + 0.06}] ;  set c2 [expr {$c1 + 0.17}]
        rect $dc $c1 [expr {$y + 0.06}] $c2 [expr {$y + $W - 0.06}]
        rect li $c1 [expr {$y - 0.02}] $c2 [expr {$y + $W + 0.02}]
        # metal1 only under the strip's own band, so that neighbouring strips do not face each other and no band
        # crosses the other net's metal1; li carries the far half of the strip
        if {$k % 2 == 0} { set m1 $y ; set m2 [expr {$y + $band_w}] } else { set m1 [expr {$y + $W - $band_w}] ; set m2 [expr {$y + $W}] }
        rect mcon $c1 [expr {$m1 + 0.06}] $c2 [expr {$m2 - 0.06}]
        rect metal1 [expr {$s1 + 0.015}] $m1 [expr {$s1 + $wsd - 0.015}] $m2
        rect via1 [expr {$s1 + 0.015}] [expr {$m1 + 0.1}] [expr {$s1 + $wsd - 0.015}] [expr {$m2 - 0.1}]
    }
    rect metal2 0 $y $xend [expr {$y + $band_w}]
    rect metal2 0 [expr {$y + $W - $band_w}] $xend [expr {$y + $W}]
}

# A device of rows from y0 up. The spine joins the metal1 gate buses at the left or right end; a metal1 tie bar
# at the other end joins the tap strips of the gaps below, between and above the rows. Straps of the net below
# (lower_net) reach up from the bar below to the top row, straps of the net above down to the bottom row; each
# lands by via2 on the band of its own kind in every row. Returns the spine's box and the tie bar's box.
set strap_w 0.8 ;  set strap_pitch 6.4
proc device {kind y0 rows n spine lower_band {bus_w 0.56} {shared 0} {reach_below 1.5} {contact_rows 1} {spine_x1 -2.6} {reach_above 1.5}} {
    global W row_pitch band_w strap_w strap_pitch neck
    set xend [row_end $n]
    set pitch_y [expr {$shared ? $W + 1.5 : $row_pitch}]
    set ytop [expr {$y0 + ($rows - 1)*$pitch_y}]
    if {$spine eq "left"} { set mx1 -2.6 ; set mx2 [expr {$xend + 0.3}] } else { set mx1 -0.3 ; set mx2 [expr {$xend + 1.3}] }
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + $r*$pitch_y}]
        mos_row $kind $y $n $contact_rows
        if {!$shared || $r == 0} {
            rect metal1 $mx1 [expr {$y - $neck - $bus_w}] $mx2 [expr {$y - $neck - 0.055}]
        }
        if {!$shared || $r == $rows - 1} {
            rect metal1 $mx1 [expr {$y + $W + $neck + 0.055}] $mx2 [expr {$y + $W + $neck + $bus_w}]
        } else {
            # one bus between two rows: both rows' contact rows under one metal1 strip
            rect poly -0.3 [expr {$y + $W + $neck}] [expr {$xend + 0.3}] [expr {$y + $pitch_y - $neck}]
            rect metal1 $mx1 [expr {$y + $W + $neck + 0.055}] $mx2 [expr {$y + $pitch_y - $neck - 0.055}]
        }
    }
    set sy1 [expr {$y0 - $neck - $bus_w}] ;  set sy2 [expr {$ytop + $W + $neck + $bus_w}]
    if {$spine eq "left"} {
        set sp [list $spine_x1 $sy1 -1.6 $sy2]
        set tie [list [expr {$xend + 1.0}] [expr {$y0 - 2.3}] [expr {$xend + 2.0}] [expr {$ytop + $W + 2.3}]]
    } else {
        set sp [list [expr {$xend + 0.3}] $sy1 [expr {$xend + 1.3}] $sy2]
        set tie [list -2.6 [expr {$y0 - 2.3}] -1.6 [expr {$ytop + $W + 2.3}]]
    }
    rect metal1 {*}$sp
    rect metal1 {*}$tie

    # comb straps, alternating, the net below first
    set nstraps [expr {int(($xend - 0.2)/$strap_pitch)}]
    for {set j 0} {$j < $nstraps} {incr j} {
        set x1 [expr {0.2 + $j*$strap_pitch}] ;  set x2 [expr {$x1 + $strap_w}]
        if {$x2 > $xend - 0.1} { break }
        set lower [expr {$j % 2 == 0}]
        if {$lower} {
            rect metal3 $x1 [expr {$y0 - $reach_below}] $x2 [expr {$ytop + $W}]
        } else {
            rect metal3 $x1 $y0 $x2 [expr {$ytop + $W + $reach_above}]
        }
        # the lower net's band is the source band when lower_band is "source"
        set on_source [expr {$lower == ($lower_band eq "source")}]
        for {set r 0} {$r < $rows} {incr r} {
            set y [expr {$y0 + $r*$pitch_y}]
            if {$on_source} { set b1 $y } else { set b1 [expr {$y + $W - $band_w}] }
            rect via2 [expr {$x1 + 0.1}] [expr {$b1 + 0.1}] [expr {$x2 - 0.1}] [expr {$b1 + $band_w - 0.1}]
        }
    }
    return [list $sp $tie]
}

# rows from the bottom up
set y_m1 0.0
set y_m2 [expr {$y_m1 + $m1_rows*$row_pitch}]
set y_m4 [expr {$y_m2 + $m2_rows*$row_pitch + $boundary_extra}]
set y_m3 [expr {$y_m4 + $m4_rows*$row_pitch + $m3_lift}]
set top_m1 [expr {$y_m2 - $row_pitch + $W}]
set top_m2 [expr {$y_m4 - $boundary_extra - $row_pitch + $W}]
set top_m4 [expr {$y_m4 + ($m4_rows - 1)*$row_pitch + $W}]
set top_m3 [expr {$y_m3 + ($m3_rows - 1)*($W + 1.5) + $W}]
set end_m1 [row_end $m1_per_row] ;  set end_m2 [row_end $m2_per_row]
set end_m4 [row_end $m4_per_row] ;  set end_m3 [row_end $m3_per_row]

lassign [device n $y_m1 $m1_rows $m1_per_row left source $m1_bus_w 0 1.5 2 -5.0] m1_spine m1_tie
lassign [device n $y_m2 $m2_rows $m2_per_row right source $bus_w] m2_spine m2_tie
lassign [device p $y_m4 $m4_rows $m4_per_row right drain $bus_w 0 1.5 1 -2.6 [expr {$y_m3 - 2.5 - $top_m4}]] m4_spine m4_tie
# M4w's tie bar climbs to M3w's lowest tap strip, its only way to vdd
rect metal1 -2.6 [lindex $m4_tie 3] -1.6 [expr {$y_m3 - 1.8}]
lassign [device p $y_m3 $m3_rows $m3_per_row left drain $bus_w 1] m3_spine m3_tie

# tap strips in the gaps: p below the n-well, n inside it
# Tap strips lie between the devices, where one strip serves both, and not between the rows of a device, where
# they would add to the gate's capacitance.
proc gap_tap {kind y x1 x2} { tap $kind $x1 $y $x2 [expr {$y + 0.5}] }
set m1_tie_x2 [lindex $m1_tie 2] ;  set m3_tie_x2 [lindex $m3_tie 2]
gap_tap p [expr {$y_m1 - 2.3}] -1.3 $m1_tie_x2
gap_tap p [expr {$y_m2 - 2.3}] -2.6 $m1_tie_x2
gap_tap p [expr {$top_m2 + 1.8}] -2.6 [expr {$end_m2 + 1.3}]
gap_tap n [expr {$y_m4 - 2.3}] -2.6 [expr {$end_m4 + 1.3}]
gap_tap n [expr {$y_m3 - 2.3}] -2.6 $m3_tie_x2
gap_tap n [expr {$top_m3 + 1.8}] -1.3 $m3_tie_x2
set well_y1 [expr {$y_m4 - 2.8}]
set well_y2 [expr {$top_m3 + 2.8}]
rect nwell -3.0 $well_y1 [expr {$m3_tie_x2 + 0.5}] $well_y2

# bars between the devices, metal3
set bar_x2 [expr {$m1_tie_x2 + 0.2}]
set vss_bar [list -0.3 [expr {$y_m1 - 3.6}] $bar_x2 [expr {$y_m1 - 1.0}]]
set drain_n_bar [list -0.3 [expr {$top_m1 + 1.0}] $bar_x2 [expr {$y_m2 - 1.0}]]
set stage_bar [list -0.3 [expr {$top_m2 + 1.0}] 38.0 [expr {$y_m4 - 1.0}]]
set drain_p_bar [list -0.3 [expr {$top_m4 + 1.0}] [expr {$m3_tie_x2 + 0.2}] [expr {$y_m3 - 1.0}]]
set vdd_bar [list -36.0 [expr {$top_m3 + 1.0}] 98.0 [expr {$top_m3 + 3.6}]]
foreach b [list $vss_bar $drain_n_bar $stage_bar $drain_p_bar $vdd_bar] { rect metal3 {*}$b }

# the tie bars of M1w and M3w reach their supply bars
vias 1 3 [expr {$end_m1 + 1.1}] [expr {$y_m1 - 3.5}] [expr {$end_m1 + 1.9}] [expr {$y_m1 - 2.4}]
rect metal1 [expr {$end_m1 + 1.0}] [expr {$y_m1 - 3.6}] [expr {$end_m1 + 2.0}] [expr {$y_m1 - 2.0}]
vias 1 3 [expr {$end_m3 + 1.1}] [expr {$top_m3 + 2.4}] [expr {$end_m3 + 1.9}] [expr {$top_m3 + 3.5}]
rect metal1 [expr {$end_m3 + 1.0}] [expr {$top_m3 + 2.0}] [expr {$end_m3 + 2.0}] [expr {$top_m3 + 3.6}]

# gate_m3 at the middle of M3w's spine, where its gate-resistance estimate is fed
lassign $m3_spine x1 y1 x2 y2
lab gate_m3 metal1 $x1 [expr {($y1 + $y2)/2 - 0.5}] $x2 [expr {($y1 + $y2)/2 + 0.5}]
lab stage metal3 36.0 [lindex $stage_bar 1] 38.0 [lindex $stage_bar 3]
lab vdd metal3 90.0 [lindex $vdd_bar 1] 98.0 [lindex $vdd_bar 3]

# coupling MIMs: top plates (in) joined by metal4 links, bottom plates (gate_p) by metal3 links, in a column
# left of the devices with a gap level with M1w's spine for the in bar
set couple [mim $couple_side]
set cpx -22.0
set couple_y {-13.0 20.0 53.0}
set couple_boxes {}
foreach cy $couple_y { lappend couple_boxes [mim_at $couple $couple_side $cpx $cy] }
for {set n 0} {$n < [llength $couple_y] - 1} {incr n} {
    lassign [lindex $couple_boxes $n] m3a m4a
    lassign [lindex $couple_boxes [expr {$n + 1}]] m3b m4b
    rect metal4 [expr {$cpx - 8.0}] [expr {[lindex $m4a 3] - 1.0}] [expr {$cpx + 4.0}] [expr {[lindex $m4b 1] + 1.0}]
    rect metal3 [expr {$cpx - 9.0}] [expr {[lindex $m3a 3] - 1.0}] [expr {$cpx + 5.0}] [expr {[lindex $m3b 1] + 1.0}]
}
lassign [lindex $couple_boxes 0] m3a m4a sa
lassign [lindex $couple_boxes 1] m3b m4b sb
set in_bar [list [expr {$cpx}] [expr {[lindex $sa 3] + 0.3}] -1.6 [expr {[lindex $sb 1] - 0.3}]]
rect metal4 {*}$in_bar
vias 1 4 -2.5 [expr {[lindex $in_bar 1] + 0.1}] -1.7 [expr {[lindex $in_bar 3] - 0.1}]
lab gate_p metal3 [expr {$cpx - 9.0}] [expr {[lindex $m3a 3] - 0.5}] [expr {$cpx + 5.0}] [expr {[lindex $m3b 1] + 0.5}]

# in bus under the devices, from M1w's spine to the RF row and the switch
set in_bus [list -5.0 -7.2 14.0 -6.2]
rect metal1 -5.0 [lindex $in_bus 1] -4.0 [lindex $m1_spine 3]
rect metal1 {*}$in_bus
lab in metal1 -5.0 -5.0 -4.0 -3.0

# RF in one row of 5.73 um segments with a dummy at each end, in the order of the chain from in:
# switched (top head in, bottom rf_switch), bypassed2, bypassed1, fixed2, fixed1 (bottom head feedback).
set rf_y -12.5
set rf_pitch [expr {$rf_w + 1.4}]
set rf_parts [list [list $switched_l dummy] [list $switched_l switched] [list $bypassed_l bypassed2] \
    [list $bypassed_l bypassed1] [list $fixed_l fixed2] [list $fixed_l fixed1] [list $fixed_l dummy]]
set rf_x {}
for {set n 0} {$n < [llength $rf_parts]} {incr n} {
    set x [expr {3.9 + $n*$rf_pitch}]
    lappend rf_x $x
    place [resistor $rf_w [lindex $rf_parts $n 0]] $x $rf_y
}
proc rf_head {n side} {
    global rf_w rf_parts rf_x rf_y
    return [head $rf_w [lindex $rf_parts $n 0] [lindex $rf_x $n] $rf_y $side]
}
# bridges: joints on alternate sides
foreach {a b side} {1 2 bottom 2 3 top 3 4 bottom 4 5 top} {
    lassign [rf_head $a $side] x1 y1 - y2
    lassign [rf_head $b $side] - y3 x4 y4
    rect metal1 $x1 [expr {min($y1, $y3)}] $x4 [expr {max($y2, $y4)}]
}
set rf_switch_node [rf_head 1 bottom]
set rf_mid_node [rf_head 3 bottom]
# switched part's top head up to the in bus
lassign [rf_head 1 top] x1 y1 x2 y2
rect metal1 $x1 $y1 [expr {$x1 + 2.0}] [lindex $in_bus 3]
# feedback at fixed1's bottom head
lassign [rf_head 5 bottom] x1 y1 x2 y2
rect metal1 $x1 [expr {$y1 - 1.0}] $x2 $y2
lab feedback metal1 $x1 [expr {$y1 - 1.0}] $x2 $y1

# dummies: both heads joined on metal1 beside the body and up to the vss bar
foreach n [list 0 [expr {[llength $rf_parts] - 1}]] {
    lassign [rf_head $n top] tx1 ty1 tx2 ty2
    lassign [rf_head $n bottom] bx1 by1 bx2 by2
    rect metal1 $tx1 $by1 $tx2 $by2
    rect metal1 $tx1 $ty1 $tx2 $ty2
    rect metal1 $tx1 $by1 [expr {$tx1 + 0.6}] $ty2
    vias 1 3 [expr {$tx1 + 0.2}] [expr {$ty2 - 1.4}] [expr {$tx2 - 0.2}] [expr {$ty2 - 0.2}]
    rect metal3 [expr {$tx1 + 0.14}] [expr {$ty2 - 1.46}] [expr {$tx2 - 0.14}] [lindex $vss_bar 3]
}
set vss_x2 [expr {[lindex $rf_x end] + 3.0}]
rect metal3 [lindex $vss_bar 2] [lindex $vss_bar 1] $vss_x2 [lindex $vss_bar 3]

# feedback zero below the RF row: top plate on rf_mid, bottom plate on rf_switch
set zero_at {28.0 -24.0}
lassign [mim_at [mim $zero_side] $zero_side {*}$zero_at] zm3 zm4
lassign $rf_mid_node x1 y1 x2 y2
vias 1 4 [expr {[lindex $zero_at 0] - 2.0}] [expr {$y1 + 0.15}] [expr {[lindex $zero_at 0] + 2.0}] [expr {$y2 - 0.15}]
rect metal4 [expr {[lindex $zero_at 0] - 2.06}] [expr {[lindex $zm4 3] - 1.0}] [expr {[lindex $zero_at 0] + 2.06}] [expr {$y2 - 0.09}]
lassign $rf_switch_node x1 y1 x2 y2
vias 1 3 [expr {$x2 - 2.2}] [expr {$y1 + 0.15}] [expr {$x2 - 0.2}] [expr {$y2 - 0.15}]
rect metal3 [expr {$x2 - 2.26}] [expr {[lindex $zm3 3] - 1.0}] [expr {[lindex $zm3 0] + 1.5}] [expr {$y2 - 0.09}]

# xswitch: nfet w 5 x 20 fingers, painted, in a p-well isolated by a deep n-well. The body tap under the
# fingers joins the source strips on the in bar. The n-well ring overlaps the deep n-well by 1.2 inside and
# 0.6 outside, and its tap on the left side goes to vdd.
set sx0 0.0 ;  set sy0 -26.0
set sww $sw_finger_w
set sxend [expr {$sw_nf*$pitch + $wsd}]
rect ndiff $sx0 $sy0 [expr {$sx0 + $sxend}] [expr {$sy0 + $sww}]
for {set k 0} {$k < $sw_nf} {incr k} {
    set g [expr {$sx0 + $k*$pitch + $wsd}]
    rect poly $g [expr {$sy0 - 0.13}] [expr {$g + $L}] [expr {$sy0 + $sww + 0.4}]
}
set gb1 [expr {$sx0 + $wsd}] ;  set gb2 [expr {$sx0 + $sxend - $wsd}]
rect poly $gb1 [expr {$sy0 + $sww + 0.34}] $gb2 [expr {$sy0 + $sww + 0.705}]
set c1 [expr {$sy0 + $sww + 0.455}] ;  set c2 [expr {$c1 + 0.17}]
rect pc [expr {$gb1 + 0.08}] $c1 [expr {$gb2 - 0.08}] $c2
rect li $gb1 $c1 $gb2 $c2
rect mcon [expr {$gb1 + 0.08}] $c1 [expr {$gb2 - 0.08}] $c2
set lp_m1 [list $gb1 [expr {$sy0 + $sww + 0.395}] $gb2 [expr {$sy0 + $sww + 1.2}]]
rect metal1 {*}$lp_m1
lab low_power metal1 {*}$lp_m1
for {set k 0} {$k <= $sw_nf} {incr k} {
    set s1 [expr {$sx0 + $k*$pitch}] ;  set c1 [expr {$s1 + 0.06}] ;  set c2 [expr {$c1 + 0.17}]
    rect ndc $c1 [expr {$sy0 + 0.06}] $c2 [expr {$sy0 + $sww - 0.06}]
    rect li $c1 [expr {$sy0 - 0.02}] $c2 [expr {$sy0 + $sww + 0.02}]
    rect mcon $c1 [expr {$sy0 + 0.06}] $c2 [expr {$sy0 + $sww - 0.06}]
    if {$k % 2 == 0} {
        rect metal1 [expr {$s1 + 0.015}] [expr {$sy0 - 1.4}] [expr {$s1 + $wsd - 0.015}] [expr {$sy0 + $sww}]
    } else {
        rect metal1 [expr {$s1 + 0.015}] $sy0 [expr {$s1 + $wsd - 0.015}] [expr {$sy0 + $sww}]
        rect via1 [expr {$s1 + 0.015}] [expr {$sy0 + 1.5}] [expr {$s1 + $wsd - 0.015}] [expr {$sy0 + 3.5}]
    }
}
tap p $sx0 [expr {$sy0 - 1.4}] [expr {$sx0 + $sxend}] [expr {$sy0 - 0.9}]
rect metal1 [expr {$sx0 - 1.1}] [expr {$sy0 - 1.4}] $sx0 [expr {$sy0 - 0.9}]
rect metal2 $sx0 [expr {$sy0 + 1.44}] [expr {$sx0 + $sxend}] [expr {$sy0 + 3.56}]

# well: isolated region 1.2 round the switch, deep n-well 1.2 beyond, ring to 0.6 beyond that
set iso [list [expr {$sx0 - 1.2}] [expr {$sy0 - 2.6}] [expr {$sx0 + $sxend + 1.2}] [expr {$sy0 + $sww + 2.4}]]
lassign $iso ix1 iy1 ix2 iy2
rect dnwell [expr {$ix1 - 1.2}] [expr {$iy1 - 1.2}] [expr {$ix2 + 1.2}] [expr {$iy2 + 1.2}]
rect nwell [expr {$ix1 - 1.8}] [expr {$iy1 - 1.8}] [expr {$ix2 + 1.8}] $iy1
rect nwell [expr {$ix1 - 1.8}] $iy2 [expr {$ix2 + 1.8}] [expr {$iy2 + 1.8}]
rect nwell [expr {$ix1 - 1.8}] $iy1 $ix1 $iy2
rect nwell $ix2 $iy1 [expr {$ix2 + 1.8}] $iy2
set ring_tap [list [expr {$ix1 - 1.15}] [expr {$iy1 - 1.2}] [expr {$ix1 - 0.65}] [expr {$iy2 + 1.2}]]
tap n {*}$ring_tap

# in: the in bar up to the in bus on metal2
vias 1 2 [expr {$sx0 - 0.99}] [expr {$sy0 - 1.34}] [expr {$sx0 - 0.41}] [expr {$sy0 - 0.96}]
rect metal2 [expr {$sx0 - 1.05}] [expr {$sy0 - 1.4}] [expr {$sx0 - 0.35}] [lindex $in_bus 3]
vias 1 2 [expr {$sx0 - 0.99}] [expr {[lindex $in_bus 1] + 0.1}] [expr {$sx0 - 0.41}] [expr {[lindex $in_bus 3] - 0.1}]

# rf_switch: the drain band up to the bridge under the switched part and bypassed2
lassign $rf_switch_node x1 y1 x2 y2
set dr [list [expr {$x1 + 0.15}] [expr {$sy0 + 1.44}] [expr {$x1 + 0.95}] [expr {$y2 - 0.09}]]
rect metal2 {*}$dr
vias 1 2 [expr {$x1 + 0.21}] [expr {$y1 + 0.15}] [expr {$x1 + 0.89}] [expr {$y2 - 0.15}]

# the ring tap to vdd: a metal1 stub out to a via stack under the vdd strap on metal5
set strap_x {-5.2 -3.5}
lassign $ring_tap tx1 ty1 tx2 ty2
rect metal1 [lindex $strap_x 0] [expr {$ty2 - 1.8}] $tx2 $ty2
vias 1 4 [expr {[lindex $strap_x 0] + 0.1}] [expr {$ty2 - 1.7}] [expr {[lindex $strap_x 1] - 0.1}] [expr {$ty2 - 0.1}]

# xbias: one row left of the coupling column, dummy, xbias1, xbias2, dummy. xbias1's bottom head is core_bias,
# the two top heads are the joint and xbias2's bottom head is gate_p. The dummies' heads join a vss line below.
set bias_y -20.0
set bias_x {-46.0 -44.25 -42.5 -40.75}
set bias_cell [resistor $bias_w $bias_l]
foreach x $bias_x { place $bias_cell $x $bias_y }
proc bias_head {n side} { global bias_w bias_l bias_x bias_y ; return [head $bias_w $bias_l [lindex $bias_x $n] $bias_y $side] }
foreach n {0 1 2 3} { foreach side {top bottom} { rect metal1 {*}[bias_head $n $side] } }
lassign [bias_head 1 top] x1 y1 - y2
lassign [bias_head 2 top] - - x2 -
rect metal1 $x1 [expr {$y2 - 0.5}] $x2 $y2
lassign [bias_head 1 bottom] x1 y1 x2 y2
lab core_bias metal1 $x1 $y1 $x2 $y2
lassign [bias_head 2 bottom] x1 y1 x2 y2
vias 1 3 [expr {$x1 + 0.06}] [expr {$y1 + 0.2}] [expr {$x2 - 0.06}] [expr {$y2 - 0.2}]
lassign [lindex $couple_boxes 0] m3a
rect metal3 [expr {$x1}] [expr {$y1 + 0.14}] [expr {[lindex $m3a 0] + 1.0}] [expr {$y2 - 0.14}]
set bias_vss [list -49.5 [expr {$bias_y - $bias_l/2 - 3.0}] [expr {[lindex [bias_head 3 top] 2] + 0.3}] [expr {$bias_y - $bias_l/2 - 2.5}]]
rect metal1 {*}$bias_vss
foreach {n outer} {0 left 3 right} {
    lassign [bias_head $n top] x1 - x2 ty2
    if {$outer eq "left"} { set sx [expr {$x1 - 0.3}] } else { set sx $x2 }
    rect metal1 $sx [lindex $bias_vss 1] [expr {$sx + 0.3}] $ty2
}

# follower coupling: top plate (stage) from the stage bar on metal4, bottom plate (out) to the follower's bias
set fc_at {60.0 18.0}
lassign [mim_at [mim $follower_side] $follower_side {*}$fc_at] fcm3 fcm4
lassign $stage_bar - sy1 sx2 sy2
rect via3 [expr {$sx2 - 1.4}] [expr {$sy1 + 0.2}] [expr {$sx2 - 0.2}] [expr {$sy2 - 0.2}]
rect metal4 [expr {$sx2 - 1.5}] [expr {$sy1 + 0.1}] [expr {[lindex $fcm4 0] + 2.0}] [expr {$sy2 - 0.1}]

# cascode gates: each spine out on metal1 to a via stack, then metal4 to its MIM's top plate
set route_x {38.6 40.4}
lassign $route_x rx1 rx2
set cn_at {66.0 -14.0}
lassign [mim_at [mim $cascode_side] $cascode_side {*}$cn_at] cnm3 cnm4
set cn_y [list [expr {$y_m2 + 0.1}] [expr {$y_m2 + 2.4}]]
rect metal1 [lindex $m2_spine 2] [lindex $cn_y 0] $rx2 [lindex $cn_y 1]
lab cascode_n metal1 [expr {$rx1 - 3.0}] [lindex $cn_y 0] [expr {$rx1 - 1.0}] [lindex $cn_y 1]
vias 1 4 [expr {$rx1 + 0.1}] [expr {[lindex $cn_y 0] + 0.1}] [expr {$rx2 - 0.1}] [expr {[lindex $cn_y 1] - 0.1}]
rect metal4 $rx1 [expr {[lindex $cnm4 3] - 1.0}] $rx2 [lindex $cn_y 1]
rect metal4 $rx1 [expr {[lindex $cnm4 3] - 1.0}] [expr {[lindex $cnm4 0] + 2.0}] [expr {[lindex $cnm4 3] + 0.2}]

set cp_at {55.0 48.0}
lassign [mim_at [mim $cascode_side] $cascode_side {*}$cp_at] cpm3 cpm4
set cp_y [list [expr {$y_m4 + $row_pitch + 0.1}] [expr {$y_m4 + $row_pitch + 2.4}]]
rect metal1 [lindex $m4_spine 2] [lindex $cp_y 0] $rx2 [lindex $cp_y 1]
lab cascode_p metal1 [expr {$rx1 - 3.0}] [lindex $cp_y 0] [expr {$rx1 - 1.0}] [lindex $cp_y 1]
vias 1 4 [expr {$rx1 + 0.1}] [expr {[lindex $cp_y 0] + 0.1}] [expr {$rx2 - 0.1}] [expr {[lindex $cp_y 1] - 0.1}]
rect metal4 $rx1 [lindex $cp_y 0] $rx2 [lindex $cp_y 1]
rect metal4 $rx1 [lindex $cp_y 0] $rx2 [expr {[lindex $cpm4 1] + 1.0}]
rect metal4 $rx1 [lindex $cp_y 1] $rx2 [expr {[lindex $cpm4 1] + 1.0}]
rect metal4 $rx1 [expr {[lindex $cpm4 1] - 0.2}] [expr {[lindex $cpm4 0] + 2.0}] [expr {[lindex $cpm4 1] + 1.0}]

# cascode_p's bottom plate up to the vdd bar, cascode_n's joins the vss bar
rect metal3 [expr {[lindex $cp_at 0] - 5.0}] [expr {[lindex $cpm3 3] - 1.0}] [expr {[lindex $cp_at 0] + 5.0}] [lindex $vdd_bar 3]
rect metal3 $vss_x2 [lindex $vss_bar 1] [expr {[lindex $cnm3 0] + 1.0}] [lindex $vss_bar 3]
rect metal3 [expr {[lindex $cnm3 0]}] [lindex $vss_bar 1] [expr {[lindex $cnm3 0] + 1.0}] [expr {[lindex $cnm3 3] - 1.0}]

# the follower's bias: dummy, xfollower_bias2, xfollower_bias1, dummy. xfollower_bias2's bottom head is out,
# the top heads the joint and xfollower_bias1's bottom head follower_level; the dummies' heads join a vss
# line above the row.
set fb_y 14.0
set fb_pitch [expr {$fbias_w + 1.4}]
set fb_x {}
for {set n 0} {$n < 4} {incr n} { lappend fb_x [expr {80.0 + $n*$fb_pitch}] }
set fb_cell [resistor $fbias_w $fbias_l]
foreach x $fb_x { place $fb_cell $x $fb_y }
proc fb_head {n side} { global fbias_w fbias_l fb_x fb_y ; return [head $fbias_w $fbias_l [lindex $fb_x $n] $fb_y $side] }
foreach n {0 1 2 3} { foreach side {top bottom} { rect metal1 {*}[fb_head $n $side] } }
lassign [fb_head 1 top] x1 - - y2
lassign [fb_head 2 top] - - x2 -
rect metal1 $x1 [expr {$y2 - 0.6}] $x2 $y2
lassign [fb_head 1 bottom] x1 y1 x2 y2
vias 1 3 [expr {$x1 + 0.1}] [expr {$y1 + 0.2}] [expr {$x2 - 0.1}] [expr {$y2 - 0.2}]
set out_m3 [list [expr {[lindex $fcm3 2] - 1.0}] [expr {$y1 + 0.14}] [expr {$x2 - 0.04}] [expr {$y2 - 0.14}]]
rect metal3 {*}$out_m3
lab out metal3 [expr {[lindex $fcm3 2] + 0.5}] [lindex $out_m3 1] [expr {[lindex $fcm3 2] + 1.5}] [lindex $out_m3 3]

# follower_level: two MIMs in a column right of the row, top plates joined on metal4
set level_cell [mim $level_side]
set fl_x 110.0
set fl_y {2.0 34.0}
set fl_boxes {}
foreach y $fl_y { lappend fl_boxes [mim_at $level_cell $level_side $fl_x $y] }
lassign [lindex $fl_boxes 0] flm3a flm4a
lassign [lindex $fl_boxes 1] flm3b flm4b
rect metal4 [expr {$fl_x - 8.0}] [expr {[lindex $flm4a 3] - 1.0}] [expr {$fl_x + 4.0}] [expr {[lindex $flm4b 1] + 1.0}]
rect metal3 [expr {$fl_x - 9.0}] [expr {[lindex $flm3a 3] - 1.0}] [expr {$fl_x + 5.0}] [expr {[lindex $flm3b 1] + 1.0}]
lassign [fb_head 2 bottom] x1 y1 x2 y2
vias 1 4 [expr {$x1 + 0.1}] [expr {$y1 + 0.2}] [expr {$x2 - 0.1}] [expr {$y2 - 0.2}]
set fl_m4 [list [expr {$x1 + 0.04}] [expr {$y1 + 0.14}] [expr {[lindex $flm4a 0] + 2.0}] [expr {$y2 - 0.14}]]
rect metal4 {*}$fl_m4
rect metal4 [expr {[lindex $flm4a 0]}] [lindex $fl_m4 1] [expr {[lindex $flm4a 0] + 2.0}] [expr {[lindex $flm4a 3] - 1.0}]
lab follower_level metal4 [expr {$x2 + 1.0}] [lindex $fl_m4 1] [expr {$x2 + 2.0}] [lindex $fl_m4 3]

# follower dummies: outer straps, a vss line above, and metal3 to the second follower_level unit's bottom plate
set fb_vss [list [expr {[lindex [fb_head 0 top] 0] - 0.3}] [expr {[lindex [fb_head 0 top] 3] + 0.5}] \
    [expr {[lindex [fb_head 3 top] 2] + 2.0}] [expr {[lindex [fb_head 0 top] 3] + 1.3}]]
rect metal1 {*}$fb_vss
foreach {n outer} {0 left 3 right} {
    lassign [fb_head $n top] x1 - x2 ty2
    lassign [fb_head $n bottom] - by1 - -
    if {$outer eq "left"} { set sx [expr {$x1 - 0.3}] } else { set sx $x2 }
    rect metal1 $sx $by1 [expr {$sx + 0.3}] [lindex $fb_vss 3]
}
lassign $fb_vss x1 y1 x2 y2
vias 1 3 [expr {$x2 - 1.6}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
rect metal3 [expr {$x2 - 1.66}] [expr {$y1 + 0.04}] [expr {[lindex $flm3b 0] + 1.0}] [expr {[lindex $flm3b 1] + 1.5}]

# supply decoupling above the devices: bottom plates (vss) joined along the row, each top plate (vdd) down to
# the vdd bar on metal4
set dec_cell [mim $decouple_side]
set dec_y [expr {[lindex $vdd_bar 3] + 18.0}]
set dec_x {-20.0 14.0 48.0 82.0}
set dec_boxes {}
foreach x $dec_x { lappend dec_boxes [mim_at $dec_cell $decouple_side $x $dec_y] }
lassign [lindex $dec_boxes 0] dm3
rect metal3 [lindex $dm3 0] [expr {$dec_y - 4.0}] [lindex [lindex $dec_boxes end 0] 2] [expr {$dec_y + 4.0}]
foreach x $dec_x b $dec_boxes {
    lassign $b m3 m4
    rect metal4 [expr {$x - 10.0}] [expr {[lindex $vdd_bar 1] + 0.1}] [expr {$x - 4.0}] [expr {[lindex $m4 1] + 1.0}]
    rect via3 [expr {$x - 9.9}] [expr {[lindex $vdd_bar 1] + 0.2}] [expr {$x - 4.1}] [expr {[lindex $vdd_bar 3] - 0.2}]
}

# vdd down to the switch's ring tap on a metal5 strap
lassign $strap_x vx1 vx2
vias 3 4 [expr {$vx1 + 0.1}] [expr {[lindex $vdd_bar 1] + 0.2}] [expr {$vx2 - 0.1}] [expr {[lindex $vdd_bar 3] - 0.2}]
rect via4 [expr {$vx1 + 0.21}] [expr {[lindex $vdd_bar 1] + 0.31}] [expr {$vx2 - 0.21}] [expr {[lindex $vdd_bar 3] - 0.31}]
lassign $ring_tap tx1 ty1 tx2 ty2
rect via4 [expr {$vx1 + 0.21}] [expr {$ty2 - 1.5}] [expr {$vx2 - 0.21}] [expr {$ty2 - 0.3}]
rect metal5 $vx1 [expr {$ty2 - 1.8}] $vx2 [lindex $vdd_bar 3]

# vss guard ring round the block
set ring {-51.0 -35.0 130.0 110.0}
lassign $ring rx1 ry1 rx2 ry2
tap p $rx1 $ry1 $rx2 [expr {$ry1 + 1.0}]
tap p $rx1 [expr {$ry2 - 1.0}] $rx2 $ry2
tap p $rx1 $ry1 [expr {$rx1 + 1.0}] $ry2
tap p [expr {$rx2 - 1.0}] $ry1 $rx2 $ry2
lab vss metal1 $rx1 $ry1 [expr {$rx1 + 1.0}] [expr {$ry1 + 1.0}]
rect metal1 $rx1 [lindex $bias_vss 1] [expr {[lindex $bias_vss 0] + 0.5}] [lindex $bias_vss 3]

# MIM bottom plates on vss down to the ring: the decoupling row up, follower_level right, cascode_n down
foreach b $dec_boxes {
    lassign [lindex $b 0] x1 y1 x2 y2
    set cx [expr {($x1 + $x2)/2}]
    rect metal3 [expr {$cx - 6.0}] [expr {$y2 - 1.0}] [expr {$cx + 6.0}] $ry2
    vias 1 3 [expr {$cx - 5.9}] [expr {$ry2 - 0.8}] [expr {$cx + 5.9}] [expr {$ry2 - 0.2}]
}
foreach b $fl_boxes {
    lassign [lindex $b 0] x1 y1 x2 y2
    set cy [expr {($y1 + $y2)/2}]
    rect metal3 [expr {$x2 - 1.0}] [expr {$cy - 6.0}] $rx2 [expr {$cy + 6.0}]
    vias 1 3 [expr {$rx2 - 0.8}] [expr {$cy - 5.9}] [expr {$rx2 - 0.2}] [expr {$cy + 5.9}]
}
lassign $cnm3 x1 y1 x2 y2
set cx [expr {($x1 + $x2)/2}]
rect metal3 [expr {$cx - 6.0}] $ry1 [expr {$cx + 6.0}] [expr {$y1 + 1.0}]
vias 1 3 [expr {$cx - 5.9}] [expr {$ry1 + 0.2}] [expr {$cx + 5.9}] [expr {$ry1 + 0.8}]

select top cell
gds write annola_wideband_core.gds
