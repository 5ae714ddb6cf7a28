# rb_opamp layout: the kit's device generators, our own wires, and the trim DAC from its own script

drc off
if {![info exists gds_file]} {set gds_file build/layout/rb_opamp.gds}
if {![info exists trimdac_file]} {set trimdac_file layout/rb_trimdac.tcl}

# trim DAC
# Drawn first, before our helpers are defined, so that neither script's procs replace the other's in use.
source $trimdac_file
rb_trimdac_draw

# helpers, in um on the 5 nm grid

proc grid {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    set xa [grid [expr {min($x0, $x1)}]]
    set xb [grid [expr {max($x0, $x1)}]]
    set ya [grid [expr {min($y0, $y1)}]]
    set yb [grid [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer x0 x1 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc vwire {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.38
    square m3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

proc pin {name layer x y} {
    set gx [grid $x]
    set gy [grid $y]
    box values ${gx}um ${gy}um ${gx}um ${gy}um
    label $name center $layer
    port make
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

proc nfet {args} {magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}$args guard 0}
proc pfet {args} {magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 {*}$args guard 0}

# tap ring on the centre line x0 y0 x1 y1, with a full metal1 ring
proc tap_ring {x0 y0 x1 y1 diffusion contact} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect $diffusion [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
        rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
        rect m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
        rect $contact [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
        rect mcon [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $diffusion [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
        rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
        rect m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
        rect $contact [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
    }
}

# Metal1 over a whole dummy (or a column of them), so that its gate, drain and source are one net.
proc dummy_sheet {x y l w gate_contact {rows 1} {pitch 0}} {
    set hx [expr {$l / 2.0 + 0.26}]
    set hy [expr {$w / 2.0 + $gate_contact + 0.115 + ($rows - 1) * $pitch / 2.0}]
    rect m1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

cellname create rb_opamp
load rb_opamp

# The generators centre a device on its origin. Finger pitch is l + 0.29, row pitch w + 1.09 for
# an nfet, gate contacts sit w/2 + 0.275 (nfet) or w/2 + 0.32 (pfet) from the centre, and the
# drain and source strips alternate from a drain at the left end.

# tail and sink: bias units w=1.2 l=3, M5 is fingers 7 and 8 of every row, M7 the rest
set bias_pitch 3.29
set bias_row 2.29
set bias_end [expr {8 * $bias_pitch}]
set bias_bottom [expr {-2 * $bias_row}]
set bias_top [expr {2 * $bias_row}]
set dummy_y [expr {3 * $bias_row}]
set bias_dummy_x [expr {$bias_end + 2.8}]
place [nfet w 1.2 l 3 nf 16 m 5] bias 0 0
place [nfet w 1.2 l 3 nf 16 m 1] bias_dummy_top 0 $dummy_y
place [nfet w 1.2 l 3 nf 16 m 1] bias_dummy_bottom 0 [expr {-$dummy_y}]
place [nfet w 1.2 l 3 nf 1 m 7] bias_dummy_left [expr {-$bias_dummy_x}] 0
place [nfet w 1.2 l 3 nf 1 m 7] bias_dummy_right $bias_dummy_x 0

# bias gates: a metal1 line along each row of gate contacts, joined at both ends
set line_end [expr {$bias_end + 0.715}]
rect m1 [expr {-$line_end}] [expr {$bias_bottom - 0.99}] $line_end [expr {$bias_bottom - 0.76}]
for {set r 0} {$r < 4} {incr r} {
    set y [expr {($r - 2) * $bias_row}]
    rect m1 [expr {-$line_end}] [expr {$y + 0.76}] $line_end [expr {$y + $bias_row - 0.76}]
}
rect m1 [expr {-$line_end}] [expr {$bias_top + 0.76}] $line_end [expr {$bias_top + 0.99}]
foreach side {-1 1} {
    rect m1 [expr {$side * ($bias_end + 0.315)}] [expr {$bias_bottom - 0.99}] \
        [expr {$side * $line_end}] [expr {$bias_top + 0.99}]
}

# bias dummies
foreach y [list $dummy_y [expr {-$dummy_y}]] {
    rect m1 [expr {-$bias_end - 0.115}] [expr {$y - 0.99}] [expr {$bias_end + 0.115}] [expr {$y + 0.99}]
}
foreach side {-1 1} {
    dummy_sheet [expr {$side * $bias_dummy_x}] 0 3 1.2 0.275 7 $bias_row
    foreach y [list $dummy_y [expr {-$dummy_y}]] {
        rect m1 [expr {$side * ($bias_end + 0.1)}] [expr {$y - 0.99}] \
            [expr {$side * ($bias_dummy_x - 1.7)}] [expr {$y + 0.99}]
    }
}

# bias ring
set bias_ring_x 31.6
set bias_ring_y 8.6
tap_ring [expr {-$bias_ring_x}] [expr {-$bias_ring_y}] $bias_ring_x $bias_ring_y psd psc
foreach side {-1 1} {
    foreach y {-3.5 3.5} {
        rect m1 [expr {$side * ($bias_dummy_x + 1.6)}] [expr {$y - 0.3}] \
            [expr {$side * ($bias_ring_x + 0.1)}] [expr {$y + 0.3}]
    }
}

# bias drains and sources: a metal2 column on each strip
# sources go down to the bottom dummies, drains out to a metal3 bus above the ring, tail up to the pair
set out_bus_y 9.7
set tail_y 10.4
for {set j 0} {$j <= 16} {incr j} {
    set x [expr {($j - 8) * $bias_pitch}]
    for {set r 0} {$r < 5} {incr r} {
        via1 $x [expr {($r - 2) * $bias_row}]
    }
    if {$j % 2} {
        vwire m2 $x [expr {-$dummy_y}] $bias_top 0.3
        via1 $x [expr {-$dummy_y}]
    } elseif {$j == 8} {
        vwire m2 $x $bias_bottom $tail_y 0.3
    } else {
        vwire m2 $x $bias_bottom $out_bus_y 0.3
        via2 $x $out_bus_y
    }
}

# input pair: rows ABBA over BAAB, A = M1 (x, inn), B = M2 (y, inp), w=3.5 l=3.5 fingers
# Each row is one generator of six fingers, so the end fingers are dummies at the pair's own pitch on the
# row's diffusion. A dummy shares its inner strip with a drain (x in the top row, y in the bottom), so its outer
# strip goes on that drain too and its gate on vss. That leaves an off device on x or y, which the schematic
# lists. A gate on the drain would invert the channel and put its capacitance on x and y.
# The wiring is drawn point-symmetric about the centre of the pair with x and y, inn and inp swapped, so each
# half sees the same coupling.
set pair_y 18.4
set pair_pitch 3.79
set pair_row 2.94
set top_row [expr {$pair_y + $pair_row}]
set bottom_row [expr {$pair_y - $pair_row}]
set pair_end [expr {3 * $pair_pitch}]
place [nfet w 3.5 l 3.5 nf 6 m 1] pair_top 0 $top_row
place [nfet w 3.5 l 3.5 nf 6 m 1] pair_bottom 0 $bottom_row

# pair dummies: a metal1 strap from the drain strip across to the outer strip, and the gate contact away from
# the channel straight out to the pair's ring (vss)
# The straps stay narrow, because metal1 over 3 um wide needs 0.28 um to the last unit's gate contact.
set pair_ring_x 14
set pair_ring_y 5.9
foreach side {-1 1} {
    set x [expr {$side * ($pair_end - 0.5 * $pair_pitch)}]
    foreach sign {1 -1} {
        set row [expr {$pair_y + $sign * $pair_row}]
        rect m1 [expr {$side * (2 * $pair_pitch - 0.115)}] [expr {$row - 0.2}] \
            [expr {$side * ($pair_end + 0.115)}] [expr {$row + 0.2}]
        rect m1 [expr {$x - 0.25}] [expr {$row + $sign * 1.91}] \
            [expr {$x + 0.25}] [expr {$pair_y + $sign * ($pair_ring_y - 0.2)}]
    }
}

# pair gates: inn and inp lines in the channel between the rows, inn entering from the left, inp from the right
set inn_y [expr {$pair_y + 0.35}]
set inp_y [expr {$pair_y - 0.35}]
set gate_end 14.5
set gate_reach [expr {1.5 * $pair_pitch - 0.8 + 0.16}]
hwire m2 [expr {-$gate_end}] $gate_reach $inn_y 0.32
hwire m2 [expr {-$gate_reach}] $gate_end $inp_y 0.32
for {set i 0} {$i < 4} {incr i} {
    set x [expr {($i - 1.5) * $pair_pitch}]
    set line [expr {$i == 0 || $i == 3 ? $inn_y : $inp_y}]
    rect m1 [expr {$x - 0.95}] [expr {$line - 0.16}] [expr {$x - 0.65}] [expr {$pair_y + 0.9}]
    via1 [expr {$x - 0.8}] $line
    set line [expr {$i == 0 || $i == 3 ? $inp_y : $inn_y}]
    rect m1 [expr {$x + 0.65}] [expr {$pair_y - 0.9}] [expr {$x + 0.95}] [expr {$line + 0.16}]
    via1 [expr {$x + 0.8}] $line
}

# pair drains: metal2 up from the top row and down from the bottom row along their own strips, clear of every
# gate, to metal3 collectors outside the rows
# The outer drains (x above, y below) take the nearer collector and the middle drain the farther one. x joins
# its spine at the left and y at the right.
set side_x 13
set near [expr {$pair_row + 2.9}]
set far [expr {$pair_row + 4.5}]
foreach sign {1 -1} {
    set row [expr {$pair_y + $sign * $pair_row}]
    foreach x [list [expr {-2 * $pair_pitch}] 0 [expr {2 * $pair_pitch}]] {
        set to [expr {$pair_y + $sign * ($x == 0 ? $far : $near)}]
        via1 $x [expr {$row + $sign * 1.3}]
        vwire m2 $x [expr {$row + $sign * 1.3}] $to 0.28
        via2 $x $to
    }
    hwire m3 [expr {-$sign * $side_x}] [expr {$sign * 2 * $pair_pitch}] [expr {$pair_y + $sign * $near}] 0.4
    hwire m3 [expr {$sign * $side_x}] 0 [expr {$pair_y + $sign * $far}] 0.4
}

# tail: the source strips of both rows joined on metal3 across the channel, then down on metal2 to M5
# Each riser runs on through the top row's collectors too, so x and y cross the tail equally often.
set tail_top [expr {2 * $pair_y - $tail_y}]
foreach x [list [expr {-$pair_pitch}] $pair_pitch] {
    via1 $x $top_row
    via1 $x $bottom_row
    via2 $x [expr {$top_row - 2.0}]
    via2 $x [expr {$bottom_row + 2.0}]
    vwire m3 $x [expr {$bottom_row + 2.0}] [expr {$top_row - 2.0}] 0.3
    vwire m2 $x [expr {$top_row - 2.0}] $tail_top 0.28
    vwire m2 $x $tail_y [expr {$bottom_row + 2.0}] 0.28
}
hwire m2 [expr {-$pair_pitch - 0.14}] [expr {$pair_pitch + 0.14}] $tail_y 0.3

# pair ring, tied to the bias ring
tap_ring [expr {-$pair_ring_x}] [expr {$pair_y - $pair_ring_y}] $pair_ring_x [expr {$pair_y + $pair_ring_y}] psd psc
foreach side {-1 1} {
    rect m1 [expr {$side * 11.7}] $bias_ring_y [expr {$side * 12.3}] [expr {$pair_y - $pair_ring_y}]
}

# mirror: M3 and M4 w=5 l=2 as fingers ABBA (A = M3), dummies at the ends, all gates on x
# Its n-well keeps 5.3 um from the pair's gates, with its lower edge straight across above the top row, so
# every finger of a row sees the well at one distance and the two halves alike.
set mirror_y [expr {$top_row + 2.19 + 5.3 + 4.2}]
set mirror_pitch 2.29
set mirror_gate [expr {$mirror_y - 2.82}]
set mirror_dummy_x 6.4
set mirror_ring_x 8.5
set mirror_ring_y 3.75
place [pfet w 5 l 2 nf 4 m 1] mirror 0 $mirror_y
foreach side {-1 1} {
    place [pfet w 5 l 2 nf 1 m 1] mirror_dummy_$side [expr {$side * $mirror_dummy_x}] $mirror_y
    dummy_sheet [expr {$side * $mirror_dummy_x}] $mirror_y 2 5 0.32
}
rect m1 -4.415 [expr {$mirror_gate - 0.115}] 4.415 [expr {$mirror_gate + 0.115}]

# mirror tracks: x lowest, so that the diode ties from the gate line cross no other track
set mx_track [expr {$mirror_y - 1.5}]
set my_track $mirror_y
set mvdd_track [expr {$mirror_y + 1.5}]
foreach i {0 3} {
    set x [expr {($i - 1.5) * $mirror_pitch}]
    via1 $x $mirror_gate
    vwire m2 $x $mirror_gate $mx_track 0.3
}
hwire m2 [expr {-$side_x}] [expr {2 * $mirror_pitch + 0.16}] $mx_track 0.4
hwire m2 -0.16 $side_x $my_track 0.4
hwire m2 [expr {-$mirror_ring_x}] $mirror_ring_x $mvdd_track 0.4
via1 [expr {-2 * $mirror_pitch}] $mx_track
via1 [expr {2 * $mirror_pitch}] $mx_track
via1 0 $my_track
via1 [expr {-$mirror_pitch}] $mvdd_track
via1 $mirror_pitch $mvdd_track

# mirror well and ring
foreach side {-1 1} {
    via1 [expr {$side * $mirror_ring_x}] $mvdd_track
    rect m1 [expr {$side * ($mirror_dummy_x + 1.1)}] [expr {$mirror_y - 0.3}] \
        [expr {$side * ($mirror_ring_x + 0.1)}] [expr {$mirror_y + 0.3}]
}
tap_ring [expr {-$mirror_ring_x}] [expr {$mirror_y - $mirror_ring_y}] $mirror_ring_x [expr {$mirror_y + $mirror_ring_y}] nsd nsc
rect nwell -9.0 [expr {$mirror_y - 4.2}] 9.0 [expr {$mirror_y + 4.2}]

# second stage: M6 w=30 l=2 as six fingers, drains at the even strips
set m6_x 22
set m6_y 38.5
set m6_pitch 2.29
set m6_gate [expr {$m6_y - 2.82}]
set m6_ring_x 8.0
set m6_ring_y 3.75
set out_track [expr {$m6_y - 1.5}]
set m6_vdd_track [expr {$m6_y + 1.5}]
set out_x 46.5
place [pfet w 5 l 2 nf 6 m 1] m6 $m6_x $m6_y
rect m1 [expr {$m6_x - 6.705}] [expr {$m6_gate - 0.115}] [expr {$m6_x + 6.705}] [expr {$m6_gate + 0.115}]
via1 [expr {$m6_x - 2.5 * $m6_pitch}] $m6_gate
hwire m2 $side_x [expr {$m6_x - 2.5 * $m6_pitch}] $m6_gate 0.32
hwire m2 [expr {$m6_x - 3 * $m6_pitch - 0.16}] $out_x $out_track 0.4
hwire m2 [expr {$m6_x - $m6_ring_x}] [expr {$m6_x + $m6_ring_x}] $m6_vdd_track 0.4
for {set j 0} {$j <= 6} {incr j} {
    via1 [expr {$m6_x + ($j - 3) * $m6_pitch}] [expr {$j % 2 ? $m6_vdd_track : $out_track}]
}

# M6 well and ring
foreach side {-1 1} {
    via1 [expr {$m6_x + $side * $m6_ring_x}] $m6_vdd_track
}
tap_ring [expr {$m6_x - $m6_ring_x}] [expr {$m6_y - $m6_ring_y}] [expr {$m6_x + $m6_ring_x}] [expr {$m6_y + $m6_ring_y}] nsd nsc
rect nwell [expr {$m6_x - $m6_ring_x - 0.5}] [expr {$m6_y - 4.2}] [expr {$m6_x + $m6_ring_x + 0.5}] [expr {$m6_y + 4.2}]
rect m1 [expr {$mirror_ring_x - 0.3}] [expr {$mirror_y + $mirror_ring_y}] [expr {$mirror_ring_x + 0.3}] $m6_y
rect m1 [expr {$mirror_ring_x - 0.3}] [expr {$m6_y - 0.3}] [expr {$m6_x - $m6_ring_x}] [expr {$m6_y + 0.3}]

# summing nodes: x on metal3 at the left of the pair, y at the right
via2 [expr {-$side_x}] $mx_track
via2 $side_x $my_track
via2 $side_x $m6_gate
vwire m3 [expr {-$side_x}] 11.0 $mx_track 0.5
vwire m3 $side_x 11.0 $m6_gate 0.5

# Cc: top plate (m4) on y, bottom plate (m3) on cz
# It keeps 1.34 um of clearance to any other metal3, the out bus and y included.
set cc_x 26.6
set cc_y 22.8
place [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2] cc $cc_x $cc_y
via3 $side_x $cc_y
hwire m4 $side_x [expr {$cc_x - 11.0}] $cc_y 0.5

# Rz: the generator's serpentine, both ends at the bottom
# Magic reports l = 6 legs x 15.59 - 4.16 + 5 bends x 0.13 = 90.03, the schematic's 90.
set rz_x 42.5
set rz_y 19.5
set rz_end [expr {$rz_y - 6.7}]
place [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 15.59 nx 6 snake 1 guard 0] rz $rz_x $rz_y
foreach side {-1 1} {
    set x [expr {$rz_x + $side * 2.075}]
    rect mcon [expr {$x - 0.085}] [expr {$rz_y - 7.7}] [expr {$x + 0.085}] [expr {$rz_y - 5.7}]
    rect m1 [expr {$x - 0.16}] [expr {$rz_y - 7.76}] [expr {$x + 0.16}] [expr {$rz_y - 5.64}]
    via1 $x $rz_end
    set x2 [expr {$x + $side * 0.6}]
    hwire m2 $x $x2 $rz_end 0.32
    via2 $x2 $rz_end
}
hwire m3 [expr {$cc_x + 11.9}] [expr {$rz_x - 2.675}] $rz_end 0.5
hwire m3 [expr {$rz_x + 2.675}] $out_x $rz_end 0.5

# out: M7 bus, Rz and M6
hwire m3 [expr {-$bias_end - 0.25}] [expr {$out_x + 0.25}] $out_bus_y 0.6
vwire m3 $out_x $out_bus_y $out_track 0.5
via2 $out_x $out_track

# channel to the DAC: a metal3 bus a net, reached on metal4 from the core and on metal2 from the DAC
set bus_width {vss 0.8 vdd 0.8 vbn 0.5 x 0.5 y 0.5}
set bus_y {vss -9.7 vdd -11.1 vbn -12.3 x -13.3 y -14.3}

# The DAC goes under the channel with the midpoint of its x and y stubs on the centre line.
set dac_height [lindex $::rb_trimdac_size 1]
set dac_x [grid [expr {-([lindex [dict get $::rb_trimdac_pins x] 0] + [lindex [dict get $::rb_trimdac_pins y] 0]) / 2.0}]]
set dac_y [grid [expr {[dict get $bus_y y] - 0.25 - 1.0 - $dac_height}]]
place rb_trimdac dac $dac_x $dac_y
dict for {net end} $::rb_trimdac_pins {
    lassign $end x y
    dict set dac_pin $net [list [expr {$dac_x + $x}] [expr {$dac_y + $y}]]
}

# vbn from the end of the bias gates on the side of the DAC's vbn stub
set vbn_side [expr {[lindex [dict get $dac_pin vbn] 0] < 0 ? -1 : 1}]
set vbn_x [expr {$vbn_side * 33.5}]
via1 [expr {$vbn_side * ($bias_end + 0.515)}] 0
hwire m2 [expr {$vbn_side * ($bias_end + 0.515)}] $vbn_x 0 0.32
via2 $vbn_x 0
vwire m3 $vbn_x -8.0 0 0.5

# vdd from the mirror well down the left side
set vdd_x -35.5
set vdd_y [expr {$mirror_y + 2}]
hwire m1 [expr {-$mirror_ring_x}] $vdd_x $vdd_y 0.6
via1 [expr {$vdd_x + 0.6}] $vdd_y
hwire m2 [expr {$vdd_x + 0.6}] $vdd_x $vdd_y 0.32
via2 $vdd_x $vdd_y
vwire m3 $vdd_x -8.0 $vdd_y 0.5

# drops from the core
# A vss drop from the bias ring that lands beside the DAC's own vss riser would leave a metal2 notch, so such a drop is left out.
foreach x {-24 -8 8 24} {
    if {abs($x - [lindex [dict get $dac_pin vss] 0]) < 1.0} continue
    via1 $x [expr {-$bias_ring_y}]
    vwire m2 $x [expr {-$bias_ring_y}] [dict get $bus_y vss] 0.32
    via2 $x [dict get $bus_y vss]
    dict lappend reach vss $x
}
foreach {x net} [list $vdd_x vdd $vbn_x vbn [expr {-$side_x}] x $side_x y] {
    set top [expr {$net eq "x" || $net eq "y" ? 11.0 : -8.0}]
    via3 $x $top
    vwire m4 $x [dict get $bus_y $net] $top 0.5
    via3 $x [dict get $bus_y $net]
    dict lappend reach $net $x
}

# risers from the DAC and the buses
foreach net {vss vdd vbn x y} {
    lassign [dict get $dac_pin $net] x y
    vwire m2 $x [expr {$y - 0.2}] [dict get $bus_y $net] 0.5
    via2 $x [dict get $bus_y $net]
    dict lappend reach $net $x
}
foreach net {vss vdd vbn x y} {
    set xs [lsort -real [dict get $reach $net]]
    hwire m3 [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}] [dict get $bus_y $net] [dict get $bus_width $net]
}

# trim inputs
foreach net {t0 t1 t2 t3 t4 t5 rnd} {
    lassign [dict get $dac_pin $net] x y
    vwire m2 $x [expr {$y - 2.0}] [expr {$y + 0.2}] 0.5
    pin $net m2 $x [expr {$y - 1.8}]
}

# ports
pin inn m2 [expr {0.2 - $gate_end}] $inn_y
pin inp m2 [expr {$gate_end - 0.2}] $inp_y
pin out m3 $out_x 30
pin vbn m3 $vbn_x -4
pin vdd m3 $vdd_x 20
pin vss m1 [expr {-$bias_ring_x}] [expr {-$bias_ring_y}]

gds write $gds_file
quit -noprompt
