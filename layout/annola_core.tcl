# M1/M2 is painted as 120 dual-gate stacks (source, M1 gate, shared island, M2 gate, drain), each finger 2.25 um
# wide, in two rows of 60 with neighbours mirrored so that they share source and drain strips. Row B is row A
# mirrored about the M1 gate bus that both rows share, so every M1 finger runs 0.34 um from its diffusion to that
# bus and every M2 finger the same distance to its own row's bus. Each stack keeps its shared island to itself,
# uncontacted, as in xstack1..xstack120: Magic apportions a joined node's junction area to every finger that
# borders it, so islands joined across stacks would be extracted with many times their real area.
#
# Coordinates are in um; the origin is the corner of row B's first source strip on the shared bus side.

drc off
load annola_core

# sizes from the schematic
set nstacks 120 ;  set finger_w 2.25 ;  set gate_l 0.15 ;# xstack1..: one M1 and one M2 finger each
set rb_w 0.35  ;  set rb_l 15.2                        ;# xrb
set rcascode_n 2                                       ;# xrcascode1.., in parallel
set rcascode_w 5.73 ;  set rcascode_l 0.51
set rfix_w 5.73 ;  set rfix_l 2.25                     ;# xrfix, vdd to drain
set rsw_w 5.73  ;  set rsw_l 3.3                       ;# xrsw, switched to drain
set sw_nf 20    ;  set sw_finger_w 5.0                 ;# xsw: w 100 in 20 fingers
set cin_side 23.0 ;  set ccas_side 22.0 ;  set ctune_side 4.0
set ndecouple 4 ;  set decouple_side 30.0              ;# xdecouple units, two to a row

# drawing helpers
proc um {v} { return [format %.3fum $v] }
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

# A res_high_po: the kit's generator for its width (0.35, 0.69, 1.41, 2.85 or 5.73), or for another width the
# 0.35 um one without its check (which would hold w at 0.35). Magic's rules need l >= 0.51 (a body of 0.35).
proc resistor {w l} {
    set kind 0p35
    foreach fixed {0p35 0p69 1p41 2p85 5p73} {
        if {abs($w - [string map {p .} $fixed]) < 0.005} { set kind $fixed }
    }
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$kind w $w l $l guard 0]
}

# Extents of the generated cells about their origin, read from the generators' drawings.
# MIM of side a: capm x -a/2-0.73 .. a/2-0.73; metal3 x +-(a/2+0.93), y +-(a/2+0.2); metal4 top plate
# x -a/2-0.535 .. a/2-0.925, y +-(a/2-0.195).
proc mim_m3 {a} { return [list [expr {-$a/2 - 0.93}] [expr {-$a/2 - 0.2}] [expr {$a/2 + 0.93}] [expr {$a/2 + 0.2}]] }
proc mim_m4 {a} { return [list [expr {-$a/2 - 0.535}] [expr {-$a/2 + 0.195}] [expr {$a/2 - 0.925}] [expr {$a/2 - 0.195}]] }

# The generator also draws, even with bconnect 0, a metal4 strip on the bottom plate along the right edge,
# x a/2+0.43 .. a/2+0.91, y +-(a/2+0.14). Metal4 that joins top plates must keep 0.3 clear of it.
proc mim_strip {a} { return [list [expr {$a/2 + 0.43}] [expr {-$a/2 - 0.14}] [expr {$a/2 + 0.91}] [expr {$a/2 + 0.14}]] }

# res_high_po of width w >= 1 and length l: the metal1 heads span x +-(w/2-0.02) and y from l/2-0.025 to
# l/2+2.02 (and the mirror); the implant (rpm) spans x +-(w/2+0.2), y +-(l/2+2.28).
proc res_head {w l} { return [list [expr {$w/2 - 0.02}] [expr {$l/2 - 0.025}] [expr {$l/2 + 2.02}]] }

# A p-tap strip on vss: psd, contacts, li and metal1 over the whole box (at least 0.5 um across).
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set c [expr {($y1 + $y2)/2}]
        rect psc [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
        rect li [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
    } else {
        set c [expr {($x1 + $x2)/2}]
        rect psc [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
        rect li [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}

# M1/M2 stacks, in two rows of 60 about the shared M1 gate bus
set L $gate_l ;  set W $finger_w
set wsd 0.29        ;# contacted source or drain strip (0.145 from gate to contact centre)
set wx 0.25         ;# shared island: the diffusion beyond a gate that Magic's poly.7 asks for
set pitch [expr {$wsd + 2*$L + $wx}]   ;# strip to strip
set row_stacks [expr {$nstacks/2}]
set nstrips [expr {$row_stacks + 1}]   ;# strip k: source when k is even, drain when odd
set xend [expr {$row_stacks*$pitch + $wsd}]
proc strip_x {k} { global pitch; return [expr {$k*$pitch}] }

# Each row is drawn in offsets from its edge on the shared bus: row A above the gap, row B mirrored below it.
set gap 2.25
set row_a [list $gap 1] ;  set row_b [list 0 -1]
proc ry {row d} { return [expr {[lindex $row 0] + [lindex $row 1]*$d}] }

# Each gate bus sits 0.21 beyond the other gate's end caps, which reach 0.13 past the diffusion.
set bx1 -0.3 ;  set bx2 [expr {$xend + 0.3}]
set casc_x1 -2.5     ;# left end of the cascode_gate metal1, where the two M2 buses join
set band_w [expr {($W - 0.4)/2}]        ;# source band beside the shared bus, drain band on the far side

# Cin's top-plate links cross row B to the shared bus. Row B's drain band keeps only metal2 under them, so that
# the gate couples as little as it can to the drain past the cascode.
set cin_x {13.0 39.5} ;  set link_w 3.0
lassign [mim_m4 $cin_side] tx1 - tx2 -
set link_x {}
set link_holes {}
foreach cx $cin_x {
    set lc [expr {$cx + ($tx1 + $tx2)/2}]
    lappend link_x $lc
    lappend link_holes [expr {$lc - $link_w/2 - 0.5}] [expr {$lc + $link_w/2 + 0.5}]
}

# A metal2 and metal3 strap with via2 along it; metal3 and via2 skip the x ranges listed in holes.
proc strap {x1 y1 x2 y2 {holes {}}} {
    rect metal2 $x1 $y1 $x2 $y2
    set ya [expr {min($y1, $y2) + 0.1}] ;  set yb [expr {max($y1, $y2) - 0.1}]
    set a $x1
    foreach {h1 h2} [concat $holes [list $x2 $x2]] {
        rect metal3 $a $y1 $h1 $y2
        rect via2 [expr {$a + 0.1}] $ya [expr {$h1 - 0.1}] $yb
        set a $h2
    }
}

foreach row [list $row_a $row_b] {
    rect ndiff 0 [ry $row 0] $xend [ry $row $W]
    for {set k 0} {$k < $row_stacks} {incr k} {
        set xa [expr {[strip_x $k] + $wsd}]
        set ga [list $xa [expr {$xa + $L}]]
        set gb [list [expr {$xa + $L + $wx}] [expr {$xa + 2*$L + $wx}]]
        if {$k % 2 == 0} { set g1 $ga ; set g2 $gb } else { set g2 $ga ; set g1 $gb }
        rect poly [lindex $g1 0] [ry $row -0.34] [lindex $g1 1] [ry $row [expr {$W + 0.13}]]   ;# M1, to the shared bus
        rect poly [lindex $g2 0] [ry $row -0.13] [lindex $g2 1] [ry $row [expr {$W + 0.34}]]   ;# M2, to the row's own bus
    }

    # M2 gate bus: poly, a row of poly contacts, li and metal1
    rect poly $bx1 [ry $row [expr {$W + 0.34}]] $bx2 [ry $row [expr {$W + 0.705}]]
    set c1 [ry $row [expr {$W + 0.455}]] ;  set c2 [ry $row [expr {$W + 0.625}]]
    rect pc [expr {$bx1 + 0.08}] $c1 [expr {$bx2 - 0.08}] $c2
    rect li $bx1 $c1 $bx2 $c2
    rect mcon [expr {$bx1 + 0.08}] $c1 [expr {$bx2 - 0.08}] $c2
    rect metal1 $casc_x1 [ry $row [expr {$W + 0.395}]] $bx2 [ry $row [expr {$W + 1.5}]]

    # strips: contacts, li, metal1, and via1 to the source band or the drain band
    for {set k 0} {$k < $nstrips} {incr k} {
        set s1 [strip_x $k] ;  set c1 [expr {$s1 + 0.06}] ;  set c2 [expr {$c1 + 0.17}]
        rect ndc $c1 [ry $row 0.06] $c2 [ry $row [expr {$W - 0.06}]]
        rect li $c1 [ry $row -0.02] $c2 [ry $row [expr {$W + 0.02}]]
        rect mcon $c1 [ry $row 0.06] $c2 [ry $row [expr {$W - 0.06}]]
        rect metal1 [expr {$s1 + 0.015}] [ry $row 0] [expr {$s1 + $wsd - 0.015}] [ry $row $W]
        if {$k % 2 == 0} {
            rect via1 [expr {$s1 + 0.015}] [ry $row 0.1] [expr {$s1 + $wsd - 0.015}] [ry $row [expr {$band_w - 0.1}]]
        } else {
            rect via1 [expr {$s1 + 0.015}] [ry $row [expr {$W - $band_w + 0.1}]] [expr {$s1 + $wsd - 0.015}] [ry $row [expr {$W - 0.1}]]
        }
    }

    # substrate tap beyond the M2 bus
    ptap -5.0 [ry $row [expr {$W + 2.0}]] [expr {$xend + 0.6}] [ry $row [expr {$W + 2.5}]]
}
lab cascode_gate metal1 $bx1 [ry $row_a [expr {$W + 0.395}]] $bx2 [ry $row_a [expr {$W + 1.5}]]

# The two M2 buses join in metal1 round the left end of the shared bus.
rect metal1 $casc_x1 [ry $row_b [expr {$W + 1.5}]] [expr {$casc_x1 + 1.6}] [ry $row_a [expr {$W + 1.5}]]

# Shared M1 gate bus: poly across the gap, four rows of poly contacts, li over them and metal1 over the gap.
# The bus has no metal2: it would run alongside the source bands on either side. The mcon rows stop short
# of the via stacks that come down from Cin, so that no via1 sits on an mcon.
set gbus1 0.34 ;  set gbus2 [expr {$gap - 0.34}]
rect poly $bx1 $gbus1 $bx2 $gbus2
set pc_rows 4
set pc_y0 [expr {($gbus1 + $gbus2)/2 - ($pc_rows*0.17 + ($pc_rows - 1)*0.19)/2}]
set mcon_x [list [expr {$bx1 + 0.08}]]
foreach lc $link_x { lappend mcon_x [expr {$lc - $link_w/2 - 0.1}] [expr {$lc + $link_w/2 + 0.1}] }
lappend mcon_x [expr {$bx2 - 0.08}]
for {set r 0} {$r < $pc_rows} {incr r} {
    set c1 [expr {$pc_y0 + $r*0.36}] ;  set c2 [expr {$c1 + 0.17}]
    rect pc [expr {$bx1 + 0.08}] $c1 [expr {$bx2 - 0.08}] $c2
    foreach {m1 m2} $mcon_x { rect mcon $m1 $c1 $m2 $c2 }
}
rect li $bx1 $pc_y0 $bx2 [expr {$pc_y0 + $pc_rows*0.36 - 0.19}]
set gate_m1 [list $bx1 0.2 $bx2 [expr {$gap - 0.2}]]
rect metal1 {*}$gate_m1
lab gate metal1 {*}$gate_m1

# Source bands beside the shared bus and drain bands on the far side of each row, metal2 and metal3 together.
# Both source bands join the source exit at the left. Both drain bands run on past the right end of the
# device to a riser beside it, which climbs to the drain bus; row A's band also joins the drain exit above.
set dexit [expr {$xend - 3.0}]                  ;# left edge of the drain's way up to the drain bus
set driser [list [expr {$xend + 1.0}] [expr {$xend + 4.0}]]
set src_exit [list -6.0 -5.1 -0.6 [ry $row_a $W]]   ;# 5.4 um wide out to the source port
foreach m {metal2 metal3} { rect $m {*}$src_exit }
rect via2 -5.9 [expr {[lindex $src_exit 1] + 0.1}] -0.7 [expr {[lindex $src_exit 3] - 0.1}]
lab source metal3 -6.0 [lindex $src_exit 1] -5.0 [lindex $src_exit 3]
foreach row [list $row_a $row_b] {
    strap -0.6 [ry $row 0] $xend [ry $row $band_w]
}
strap 0 [ry $row_a [expr {$W - $band_w}]] [lindex $driser 1] [ry $row_a $W]
strap 0 [ry $row_b [expr {$W - $band_w}]] [lindex $driser 1] [ry $row_b $W] $link_holes

# Cin (4 x 23 x 23) and RB
set cin [mim $cin_side]
set cin_y {-17.6 -42.6}
foreach cx $cin_x { foreach cy $cin_y { place $cin $cx $cy } }
lassign [mim_m3 $cin_side] mx1 my1 mx2 my2
lassign [mim_m4 $cin_side] tx1 ty1 tx2 ty2
set cy_top [lindex $cin_y 0] ;  set cy_bot [lindex $cin_y 1]
set cin_bottom [expr {$cy_bot + $my1}]

# The top plates (gate) join in narrow metal4 links, each over a slightly wider metal3 link of the bottom
# plates (in), so that gate wiring outside the plates faces in rather than the substrate.
foreach lc $link_x {
    rect metal4 [expr {$lc - $link_w/2}] [expr {$cy_bot + $ty2 - 1.0}] [expr {$lc + $link_w/2}] [expr {$cy_top + $ty1 + 1.0}]
    rect metal3 [expr {$lc - $link_w/2 - 0.5}] [expr {$cy_bot + $my2 - 1.0}] [expr {$lc + $link_w/2 + 0.5}] [expr {$cy_top + $my1 + 1.0}]
    # Upper plate across row B to the shared bus. The via stack stays in the gap between the source bands,
    # with its metal3 0.34 clear of them.
    vias 1 4 [expr {$lc - $link_w/2 + 0.06}] [expr {$gbus1 + 0.06}] [expr {$lc + $link_w/2 - 0.06}] [expr {$gbus2 - 0.06}]
    rect metal4 [expr {$lc - $link_w/2}] [expr {$cy_top + $ty2 - 1.0}] [expr {$lc + $link_w/2}] $gbus2
}

# bottom plates across to the second column and out to the in port
set in_m3 [list -6.0 [expr {$cy_bot - 1.5}] [expr {[lindex $cin_x 1] + $mx1 + 1.0}] [expr {$cy_bot + 1.5}]]
rect metal3 {*}$in_m3
lab in metal3 -6.0 [lindex $in_m3 1] -5.0 [lindex $in_m3 3]

# RB, upright to the left of Cin: top head up to the first top plate, bottom head to core_bias
set rb [resistor $rb_w $rb_l]
set rbx -3.0 ;  set rby -15.6
place $rb $rbx $rby
set rb_top [expr {$rby + $rb_l/2 + 2.05}] ;  set rb_bot [expr {$rby - $rb_l/2 - 2.05}]
rect metal1 [expr {$rbx - 0.4}] [expr {$rb_top - 1.8}] [expr {$rbx + 0.4}] $rb_top
vias 1 4 [expr {$rbx - 0.3}] [expr {$rb_top - 1.6}] [expr {$rbx + 0.3}] [expr {$rb_top - 0.2}]
rect metal4 [expr {$rbx - 0.36}] [expr {$rb_top - 1.66}] [expr {[lindex $cin_x 0] + $tx1 + 1.0}] [expr {$rb_top - 0.14}]
rect metal1 [expr {$rbx - 0.4}] $rb_bot [expr {$rbx + 0.4}] [expr {$rb_bot + 1.8}]
vias 1 2 [expr {$rbx - 0.3}] [expr {$rb_bot + 0.2}] [expr {$rbx + 0.3}] [expr {$rb_bot + 1.6}]
rect metal2 -6.0 [expr {$rb_bot + 0.14}] [expr {$rbx + 0.36}] [expr {$rb_bot + 1.66}]
lab core_bias metal2 -6.0 [expr {$rb_bot + 0.14}] -5.0 [expr {$rb_bot + 1.66}]

# cascode gate: xrcascode and Ccas (2 x 22 x 22)
set rc [resistor $rcascode_w $rcascode_l]
lassign [res_head $rcascode_w $rcascode_l] hx hin hout
set rcy [expr {8.3 + $hout}]
set ccy 27.5
set ccas [mim $ccas_side]
set ccas_at [list [list 13.5 $ccy] [list 39.5 $ccy]]
foreach at $ccas_at { place $ccas {*}$at }
lassign [mim_m4 $ccas_side] tx1 ty1 tx2 ty2
for {set n 0} {$n < $rcascode_n} {incr n} {
    # units side by side above the device; rpm 1.0 apart
    set rcx [expr {3.7 + $n*($rcascode_w + 1.4)}]
    place $rc $rcx $rcy
    # bottom head down to the M2 gate bus, in metal2 over the tap strip
    vias 1 2 [expr {$rcx - $hx + 0.3}] [expr {$rcy - $hout + 0.2}] [expr {$rcx + $hx - 0.3}] [expr {$rcy - $hin - 0.2}]
    vias 1 2 [expr {$rcx - $hx + 0.3}] 5.2 [expr {$rcx + $hx - 0.3}] 5.85
    rect metal2 [expr {$rcx - $hx + 0.24}] 5.14 [expr {$rcx + $hx - 0.24}] [expr {$rcy - $hin - 0.14}]
    # top head up to metal4, to Ccas1's top plate
    vias 1 4 [expr {$rcx - $hx + 0.3}] [expr {$rcy + $hin + 0.2}] [expr {$rcx + $hx - 0.3}] [expr {$rcy + $hout - 0.2}]
    rect metal4 [expr {$rcx - $hx + 0.24}] [expr {$rcy + $hin + 0.14}] [expr {$rcx + $hx - 0.24}] [expr {$ccy + $ty1 + 1.0}]
}

# the two top plates joined above Ccas1's bottom-plate strip, and out to the left edge
rect metal4 [expr {13.5 - 8.0}] [expr {$ccy + $ty2 - 1.0}] [expr {13.5 + 6.0}] 40.3
rect metal4 [expr {39.5 - 8.0}] [expr {$ccy + $ty2 - 1.0}] [expr {39.5 + 6.0}] 40.3
rect metal4 [expr {13.5 - 8.0}] 39.3 [expr {39.5 + 6.0}] 40.3
rect metal4 -6.0 [expr {$ccy - 2.0}] [expr {13.5 + $tx1 + 1.0}] [expr {$ccy + 2.0}]
lab cascode_bias metal4 -6.0 [expr {$ccy - 2.0}] -5.0 [expr {$ccy + 2.0}]

# bottom plates (vss) joined, up to the ring
lassign [mim_m3 $ccas_side] mx1 my1 mx2 my2
rect metal3 [expr {13.5 + $mx2 - 1.0}] [expr {$ccy + $my1}] [expr {39.5 + $mx1 + 1.0}] [expr {$ccy + $my2}]
rect metal3 [expr {13.5 + $mx1}] [expr {$ccy + $my2 - 1.0}] [expr {39.5 + $mx2}] 40.5

# drain: route, tuning capacitor, shunt resistors, switch
# The bus passes 1.4 under Ccas2's plate, a little over the 1.34 that Magic's capm.11 asks from unrelated metal3.
set dbus [list $dexit 11.4 126.5 14.9]
lassign $dbus - dy1 - dy2
strap $dexit [ry $row_a [expr {$W - $band_w}]] $xend $dy2
strap [lindex $driser 0] [ry $row_b $W] [lindex $driser 1] $dy2
strap {*}$dbus
lab drain metal3 125.5 $dy1 126.5 $dy2

# xctune: top plate (drain) down to the bus through via3, bottom plate (vss) up to the ring
set ctune [mim $ctune_side]
set ctx 67.5 ;  set cty 25.5
place $ctune $ctx $cty
lassign [mim_m4 $ctune_side] tx1 ty1 tx2 ty2
rect metal4 60.0 [expr {$dy1 + 0.6}] 66.0 [expr {$cty + $ty1 + 1.0}]
rect via3 60.1 [expr {$dy1 + 0.7}] 65.9 [expr {$dy2 - 0.2}]
lassign [mim_m3 $ctune_side] mx1 my1 mx2 my2
rect metal3 [expr {$ctx + $mx1}] [expr {$cty + $my2 - 1.0}] [expr {$ctx + $mx2}] 40.5

# xrfix (vdd above, drain below) and xrsw (switched above, drain below), upright over the bus
set rfix [resistor $rfix_w $rfix_l]
set rsw [resistor $rsw_w $rsw_l]
lassign [res_head $rfix_w $rfix_l] fx fin fout
lassign [res_head $rsw_w $rsw_l] sx sin sout
set rfx 82.0 ;  set rfy [expr {18.0 + $fout}]
set rsx 89.5 ;  set rsy [expr {17.5 + $sout}]
place $rfix $rfx $rfy
place $rsw $rsx $rsy
foreach {x y hx hin hout} [list $rfx $rfy $fx $fin $fout $rsx $rsy $sx $sin $sout] {
    rect metal1 [expr {$x - $hx}] [expr {$dy1 + 0.6}] [expr {$x + $hx}] [expr {$y - $hout + 1.0}]
    vias 1 2 [expr {$x - $hx + 0.1}] [expr {$dy1 + 0.7}] [expr {$x + $hx - 0.1}] [expr {$dy2 - 0.2}]
}

# xsw: pfet w 5 x 20 fingers, painted, in an n-well tied to vdd
set px0 97.0 ;  set py0 19.5
set swl $gate_l ;  set sww $sw_finger_w
set psw [expr {($sw_nf + 1)*$wsd + $sw_nf*$swl}]
set pp [expr {$wsd + $swl}]
rect nwell [expr {$px0 - 1.0}] [expr {$py0 - 1.6}] [expr {$px0 + $psw + 1.0}] [expr {$py0 + $sww + 1.0}]
rect pdiff $px0 $py0 [expr {$px0 + $psw}] [expr {$py0 + $sww}]
for {set j 0} {$j < $sw_nf} {incr j} {
    set g [expr {$px0 + $wsd + $j*$pp}]
    rect poly $g [expr {$py0 - 0.13}] [expr {$g + $swl}] [expr {$py0 + $sww + 0.1}]
}
rect poly [expr {$px0 + $wsd}] [expr {$py0 + $sww + 0.075}] [expr {$px0 + $psw - $wsd}] [expr {$py0 + $sww + 0.52}]
set gc1 [expr {$py0 + $sww + 0.26}] ;  set gc2 [expr {$gc1 + 0.17}]
rect pc [expr {$px0 + $wsd + 0.08}] $gc1 [expr {$px0 + $psw - $wsd - 0.08}] $gc2
rect li [expr {$px0 + $wsd}] $gc1 [expr {$px0 + $psw - $wsd}] $gc2
rect mcon [expr {$px0 + $wsd + 0.08}] $gc1 [expr {$px0 + $psw - $wsd - 0.08}] $gc2
set lp_m1 [list [expr {$px0 + $wsd}] [expr {$gc1 - 0.03}] [expr {$px0 + $psw - $wsd}] [expr {$py0 + $sww + 1.0}]]
rect metal1 {*}$lp_m1
for {set j 0} {$j <= $sw_nf} {incr j} {
    set s1 [expr {$px0 + $j*$pp}] ;  set c1 [expr {$s1 + 0.06}] ;  set c2 [expr {$c1 + 0.17}]
    rect pdc $c1 [expr {$py0 + 0.06}] $c2 [expr {$py0 + $sww - 0.06}]
    rect li $c1 [expr {$py0 - 0.02}] $c2 [expr {$py0 + $sww + 0.02}]
    rect mcon $c1 [expr {$py0 + 0.06}] $c2 [expr {$py0 + $sww - 0.06}]
    if {$j % 2 == 0} {
        rect metal1 [expr {$s1 + 0.015}] [expr {$py0 - 0.6}] [expr {$s1 + $wsd - 0.015}] [expr {$py0 + $sww}]
    } else {
        rect metal1 [expr {$s1 + 0.015}] $py0 [expr {$s1 + $wsd - 0.015}] [expr {$py0 + $sww}]
        rect via1 [expr {$s1 + 0.015}] [expr {$py0 + 1.5}] [expr {$s1 + $wsd - 0.015}] [expr {$py0 + 3.5}]
    }
}

# n-tap under the switch, and the vdd bar over it that the source strips join
rect nsd $px0 [expr {$py0 - 1.2}] [expr {$px0 + $psw}] [expr {$py0 - 0.7}]
rect nsc [expr {$px0 + 0.2}] [expr {$py0 - 1.035}] [expr {$px0 + $psw - 0.2}] [expr {$py0 - 0.865}]
rect li [expr {$px0 + 0.12}] [expr {$py0 - 1.035}] [expr {$px0 + $psw - 0.12}] [expr {$py0 - 0.865}]
rect mcon [expr {$px0 + 0.2}] [expr {$py0 - 1.035}] [expr {$px0 + $psw - 0.2}] [expr {$py0 - 0.865}]
rect metal1 $px0 [expr {$py0 - 1.3}] 116.0 [expr {$py0 - 0.6}]

# switched: drain strips' metal2 strap out to xrsw's top head
set sw_m2 [list [expr {$rsx - $sx + 0.24}] [expr {$py0 + 1.44}] [expr {$px0 + $psw}] [expr {$py0 + 3.56}]]
rect metal2 {*}$sw_m2
vias 1 2 [expr {$rsx - $sx + 0.3}] [expr {$rsy + $sin + 0.2}] [expr {$rsx + $sx - 0.3}] [expr {$rsy + $sout - 0.2}]
rect metal2 [expr {$rsx - $sx + 0.24}] [expr {$rsy + $sin + 0.14}] [expr {$rsx + $sx - 0.24}] [expr {$py0 + 3.56}]
lab switched metal2 {*}$sw_m2

# low_power: gate bus up to metal2, out to the right edge
vias 1 2 [expr {$px0 + $psw - 1.2}] [expr {$py0 + $sww + 0.5}] [expr {$px0 + $psw - $wsd - 0.1}] [expr {$py0 + $sww + 0.9}]
rect metal2 [expr {$px0 + $psw - 1.26}] [expr {$py0 + $sww + 0.44}] 126.5 [expr {$py0 + $sww + 0.96}]
lab low_power metal2 125.5 [expr {$py0 + $sww + 0.44}] 126.5 [expr {$py0 + $sww + 0.96}]

# supply decoupling (30 x 30 units, vdd top, vss bottom)
set dec [mim $decouple_side]
lassign [mim_m3 $decouple_side] mx1 my1 mx2 my2
lassign [mim_m4 $decouple_side] tx1 ty1 tx2 ty2
set dpx [expr {$mx2 - $mx1 + 1.5}] ;  set dpy [expr {$my2 - $my1 + 1.5}]

# the top row sits under the drain bus; further rows go downwards, and the ring with them
set dx0 [expr {59.0 - $mx1}] ;  set dtop -5.6
set rows [expr {($ndecouple + 1)/2}]
set dy0 [expr {$dtop - ($rows - 1)*$dpy}]
set dec_at {}
for {set n 0} {$n < $ndecouple} {incr n} {
    lappend dec_at [list [expr {$dx0 + ($n % 2)*$dpx}] [expr {$dtop - ($n / 2)*$dpy}]]
}
foreach at $dec_at { place $dec {*}$at }
set ring_bottom [expr {min($cin_bottom, $dy0 + $my1) - 2.3}]
rect metal3 [expr {$dx0 + $mx1}] $ring_bottom [expr {$dx0 + $dpx + $mx2}] [expr {$dtop + $my2}]

# top plates (vdd): down each column, then a metal4 bar above the top row's bottom-plate strips out to the right edge
lassign [mim_strip $decouple_side] sx1 sy1 sx2 sy2
set vbar [list [expr {$dx0 - 10.0}] [expr {$dtop + $sy2 + 0.36}] 126.5 [expr {$dtop + $sy2 + 1.86}]]
foreach cx [list $dx0 [expr {$dx0 + $dpx}]] {
    rect metal4 [expr {$cx + $tx1}] [expr {$dy0 + $ty1}] [expr {$cx + $tx2}] [expr {$dtop + $ty2}]
    rect metal4 [expr {$cx - 10.0}] [expr {$dtop + $ty2 - 1.0}] [expr {$cx + 5.0}] [lindex $vbar 3]
}
rect metal4 {*}$vbar
lab vdd metal4 125.5 [lindex $vbar 1] 126.5 [lindex $vbar 3]

# vdd up to xrfix's top head and the switch's vdd bar
rect metal4 112.0 [lindex $vbar 1] 116.0 37.5
rect metal4 [expr {$rfx - $fx}] 34.0 116.0 37.5
rect metal4 [expr {$rfx - $fx}] [expr {$rfy + $fin + 0.14}] [expr {$rfx + $fx}] 37.5
vias 1 4 [expr {$rfx - $fx + 0.3}] [expr {$rfy + $fin + 0.2}] [expr {$rfx + $fx - 0.3}] [expr {$rfy + $fout - 0.2}]
vias 1 4 112.3 [expr {$py0 - 1.24}] 115.7 [expr {$py0 - 0.66}]

# vss guard ring round the block
set ring [list -6.0 $ring_bottom 126.5 40.5]
lassign $ring rx1 ry1 rx2 ry2
ptap $rx1 $ry1 $rx2 [expr {$ry1 + 1.0}]
ptap $rx1 [expr {$ry2 - 1.0}] $rx2 $ry2
ptap $rx1 $ry1 [expr {$rx1 + 1.0}] $ry2
ptap [expr {$rx2 - 1.0}] $ry1 $rx2 $ry2
lab vss metal1 $rx1 $ry1 [expr {$rx1 + 1.0}] [expr {$ry1 + 1.0}]

# vss metal3 (MIM bottom plates) down to the ring
vias 1 3 [expr {$dx0 + $mx1 + 0.3}] [expr {$ry1 + 0.2}] [expr {$dx0 + $dpx + $mx2 - 0.3}] [expr {$ry1 + 0.8}]
vias 1 3 [expr {13.5 + $mx1 + 0.5}] [expr {$ry2 - 0.8}] [expr {39.5 + $mx2 - 0.5}] [expr {$ry2 - 0.2}]
vias 1 3 [expr {$ctx - 8.0}] [expr {$ry2 - 0.8}] [expr {$ctx + 8.0}] [expr {$ry2 - 0.2}]

select top cell
gds write annola_core.gds
