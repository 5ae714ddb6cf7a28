# Trim DAC of the op-amp core (circuits/rb_trimdac.spice) as the Magic cell rb_trimdac

# Unit array, top row first: 0 to 5 are units of bit k, M of the diode xmd,
# R the rounding unit and X an inner dummy. Every group is point-symmetric
# about bit 0 in the middle, so a linear gradient cancels in each of them.
proc rb_trimdac_map {} {
    return {
        {M 4 5 5 5}
        {3 5 M M 4}
        {4 M 5 5 2}
        {5 5 3 4 M}
        {M 2 4 5 5}
        {5 5 5 M 3}
        {3 M M 5 5}
        {5 4 1 4 4}
        {M R 0 X M}
        {4 4 1 4 5}
        {5 5 M M 3}
        {3 M 5 5 5}
        {5 5 4 2 M}
        {M 4 3 5 5}
        {2 5 5 M 4}
        {4 M M 5 3}
        {5 5 5 4 M}
    }
}

proc rb_trimdac_um {value} {
    return "[format %.3f [expr {round($value * 200) / 200.0}]]um"
}

proc rb_trimdac_rect {layer x1 y1 x2 y2} {
    box values [rb_trimdac_um $x1] [rb_trimdac_um $y1] [rb_trimdac_um $x2] [rb_trimdac_um $y2]
    paint $layer
}

# Via pads are longer along x (h) or along y (v)
proc rb_trimdac_pad {layer x y long short direction} {
    if {$direction eq "h"} {
        set dx [expr {$long / 2.0}]
        set dy [expr {$short / 2.0}]
    } else {
        set dx [expr {$short / 2.0}]
        set dy [expr {$long / 2.0}]
    }
    rb_trimdac_rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc rb_trimdac_via1 {x y {metal1 h} {metal2 h}} {
    rb_trimdac_pad metal1 $x $y 0.32 0.26 $metal1
    rb_trimdac_pad metal2 $x $y 0.32 0.26 $metal2
    rb_trimdac_pad via1 $x $y 0.26 0.26 h
}

proc rb_trimdac_via2 {x y {metal2 h}} {
    rb_trimdac_pad metal2 $x $y 0.37 0.28 $metal2
    rb_trimdac_pad metal3 $x $y 0.33 0.33 h
    rb_trimdac_pad via2 $x $y 0.28 0.28 h
}

# Tap ring 0.53 wide inside the given box, with contacts, li and metal1 all round
proc rb_trimdac_ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set tap nsd
        set contact nsc
        rb_trimdac_rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    } else {
        set tap psd
        set contact psc
    }
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + 0.53}]] \
        [list $x1 [expr {$y2 - 0.53}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.53}] $y2] \
        [list [expr {$x2 - 0.53}] $y1 $x2 $y2]]
    foreach {layer inset} [list $tap 0 locali 0.08 metal1 0.08 $contact 0.18 mcon 0.18] {
        foreach side $sides {
            lassign $side a b c d
            rb_trimdac_rect $layer [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        }
    }
}

proc rb_trimdac_busier {a b} {
    return [expr {[llength $b] - [llength $a]}]
}

proc rb_trimdac_place {cell x y} {
    getcell $cell child 0 0 parent [rb_trimdac_um $x] [rb_trimdac_um $y]
}

# Metal2 stub from y1 to y2 with its port label at the end on the cell's edge
proc rb_trimdac_pin {name x y1 y2} {
    rb_trimdac_rect metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    if {$y1 == 0} {
        set y_end 0
        box values [rb_trimdac_um [expr {$x - 0.3}]] 0um [rb_trimdac_um [expr {$x + 0.3}]] 0.6um
    } else {
        set y_end $y2
        box values [rb_trimdac_um [expr {$x - 0.3}]] [rb_trimdac_um [expr {$y2 - 0.6}]] \
            [rb_trimdac_um [expr {$x + 0.3}]] [rb_trimdac_um $y2]
    }
    label $name FreeSans 0.3 0 0 0 c metal2
    port make
    dict set ::rb_trimdac_pins $name [list [format %.3f $x] [format %.3f $y_end]]
}

# Creates and draws rb_trimdac, with its lower-left corner at (0, 0), and sets
# ::rb_trimdac_size and ::rb_trimdac_pins. It edits the new cell through
# magic::pushstack and pops back at the end, which loads the caller's window
# cell again; a caller that was editing a subcell of it must select it again.
proc rb_trimdac_draw {} {
    if {[cellname list exists rb_trimdac] != 0} {
        error "rb_trimdac exists already in this session"
    }
    set units [units]
    set ::rb_trimdac_pins [dict create]
    cellname create rb_trimdac
    magic::pushstack rb_trimdac
    pushbox
    set failed [catch {rb_trimdac_body} message options]
    popbox
    magic::popstack
    units {*}$units
    if {$failed} {
        return -options $options $message
    }
    return rb_trimdac
}

proc rb_trimdac_body {} {
    set units [units]

    # Device cells
    set nfet sky130::sky130_fd_pr__nfet_01v8
    set pfet sky130::sky130_fd_pr__pfet_01v8
    set unit [magic::gencell_makecell $nfet w 2 l 9 nf 1 m 1 guard 0 topc 1 botc 0 polycov 90 viagate 90]
    set bias [magic::gencell_makecell $nfet w 1.2 l 3 nf 1 m 1 guard 0 topc 1 botc 0]
    set mirror [magic::gencell_makecell $pfet w 2 l 6 nf 2 m 1 guard 0 topc 1 botc 0]
    set mirror_dummy [magic::gencell_makecell $pfet w 2 l 6 nf 1 m 1 guard 0 topc 1 botc 0]
    set switch [magic::gencell_makecell $nfet w 0.42 l 0.5 nf 2 m 1 guard 0 topc 0 botc 1]
    set inverter_n [magic::gencell_makecell $nfet w 0.42 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0]
    set inverter_p [magic::gencell_makecell $pfet w 0.84 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0]

    # Floorplan, bottom to top
    set ring_left 12.0
    set x_array 18.02
    set column_pitch 10.55
    set row_pitch 3.2
    set x_vu [expr {$x_array + 6 * $column_pitch + 6.0}]
    set ring_right [expr {$x_vu + 5.4}]
    set y_pmos 2.96
    set y_nmos 8.025
    set y_switch 9.625
    set y_bus 10.825
    set y_sink 13.6
    set sink_pitch 1.4
    set sink_nets {sr s0 s1 s2 s3 s4 s5}
    set array_bottom [expr {$y_sink + $sink_pitch * ([llength $sink_nets] - 1) + 1.45}]
    set y_array [expr {$array_bottom + 2.515}]
    set array_top [expr {$y_array + 60.115}]
    set y_bias [expr {$array_top + 1.585}]
    set x_bias [expr {$ring_right - 3.02}]
    set y_mirror [expr {$array_top + 3.935}]
    set x_mirror 46.545
    set mirror_right [expr {$x_mirror + 34.545}]
    set top [expr {$array_top + 8.495}]
    set channel [dict create vss 0.3 x 3.3 vdd 6.3 y 9.3]

    # Rings
    rb_trimdac_ring n $ring_left 1.0 50.0 4.915
    rb_trimdac_ring p $ring_left 6.3 $ring_right [expr {$array_bottom + 0.53}]
    rb_trimdac_ring p $ring_left $array_bottom $ring_right $array_top
    rb_trimdac_ring p [expr {$ring_right - 6.04}] [expr {$array_top - 0.53}] $ring_right [expr {$array_top + 3.7}]
    rb_trimdac_ring n $ring_left [expr {$array_top + 1.395}] $mirror_right [expr {$array_top + 6.47}]

    # Capacitance from x to y costs the most phase margin, so vdd sits between
    # them on the buses and in the channel.
    set bus_nets {x vdd y}
    set bus_y [dict create]
    foreach net $bus_nets {
        dict set bus_y $net [expr {$y_bus + 0.7 * [dict size $bus_y]}]
    }
    foreach net $sink_nets {
        dict set bus_y $net [expr {$y_sink + $sink_pitch * [lsearch $sink_nets $net]}]
    }
    set bus_span [dict create x [dict get $channel x] y [dict get $channel y] vdd [dict get $channel vdd]]

    # Inverters and steering pairs, one slice a bit and one for rnd
    foreach name {t0 t1 t2 t3 t4 t5 rnd} index {0 1 2 3 4 5 6} {
        set x [expr {15.5 + 5.0 * $index}]
        set lane_true [expr {$x + 1.3}]
        set lane_complement [expr {$x - 1.3}]
        if {$name eq "rnd"} {
            set strips {vdd sr y}
        } else {
            set strips [list y s[string index $name 1] x]
        }

        # inverter pmos
        rb_trimdac_place $inverter_p $x $y_pmos
        rb_trimdac_rect metal1 [expr {$lane_complement - 0.16}] [expr {$y_pmos - 0.31}] [expr {$x - 0.28}] [expr {$y_pmos - 0.05}]
        rb_trimdac_via1 $lane_complement [expr {$y_pmos - 0.18}] h v
        rb_trimdac_rect metal1 [expr {$x - 0.23}] [expr {$y_pmos + 0.445}] [expr {$lane_true + 0.16}] [expr {$y_pmos + 0.705}]
        rb_trimdac_via1 $lane_true [expr {$y_pmos + 0.575}] h v
        rb_trimdac_rect metal1 [expr {$x + 0.28}] 1.2 [expr {$x + 0.51}] [expr {$y_pmos - 0.5}]

        # inverter nmos
        rb_trimdac_place $inverter_n $x $y_nmos
        rb_trimdac_rect metal1 [expr {$lane_complement - 0.16}] [expr {$y_nmos - 0.285}] [expr {$x - 0.28}] [expr {$y_nmos - 0.025}]
        rb_trimdac_via1 $lane_complement [expr {$y_nmos - 0.155}] h v
        rb_trimdac_rect metal1 [expr {$x - 0.23}] [expr {$y_nmos + 0.215}] [expr {$lane_true + 0.16}] [expr {$y_nmos + 0.475}]
        rb_trimdac_via1 $lane_true [expr {$y_nmos + 0.345}] h v
        rb_trimdac_rect metal1 [expr {$x + 0.28}] 6.5 [expr {$x + 0.51}] [expr {$y_nmos - 0.3}]

        # steering pair, complement gate on the left
        rb_trimdac_place $switch $x $y_switch
        rb_trimdac_rect metal1 [expr {$lane_complement - 0.16}] [expr {$y_switch - 0.475}] [expr {$x - 0.165}] [expr {$y_switch - 0.215}]
        rb_trimdac_via1 $lane_complement [expr {$y_switch - 0.345}] h v
        rb_trimdac_rect metal1 [expr {$x + 0.165}] [expr {$y_switch - 0.475}] [expr {$lane_true + 0.16}] [expr {$y_switch - 0.215}]
        rb_trimdac_via1 $lane_true [expr {$y_switch - 0.345}] h v

        # gate lanes and the pin
        rb_trimdac_rect metal2 [expr {$lane_complement - 0.15}] [expr {$y_pmos - 0.34}] [expr {$lane_complement + 0.15}] [expr {$y_switch - 0.185}]
        rb_trimdac_rect metal2 [expr {$lane_true - 0.15}] 1.5 [expr {$lane_true + 0.15}] [expr {$y_switch - 0.185}]
        rb_trimdac_pin $name $lane_true 0 2.0

        # drains and the shared source up to the buses
        foreach net $strips offset {-0.79 0 0.79} {
            set x_strip [expr {$x + $offset}]
            set y [dict get $bus_y $net]
            rb_trimdac_rect metal1 [expr {$x_strip - 0.115}] [expr {$y_switch + 0.2}] [expr {$x_strip + 0.115}] [expr {$y + 0.16}]
            rb_trimdac_via1 $x_strip $y v h
            dict lappend bus_span $net $x_strip
        }
    }

    # Unit array and its ring of dummies
    set net_of {0 s0 1 s1 2 s2 3 s3 4 s4 5 s5 R sr M vu}
    set units_of [dict create]
    set vu_rows {}
    for {set row 0} {$row < 19} {incr row} {
        set y [expr {$y_array + $row_pitch * $row}]
        if {$row == 0 || $row == 18} {
            set line {X X X X X X X}
        } else {
            set line [concat X [lindex [rb_trimdac_map] [expr {17 - $row}]] X]
        }
        set ends {}
        foreach symbol $line column {0 1 2 3 4 5 6} {
            set x [expr {$x_array + $column_pitch * $column}]
            rb_trimdac_place $unit $x $y
            if {$symbol eq "X"} {
                rb_trimdac_rect metal1 [expr {$x - 4.76}] [expr {$y - 1.155}] [expr {$x + 4.76}] [expr {$y + 1.235}]
                continue
            }
            set net [dict get $net_of $symbol]
            rb_trimdac_via1 $x [expr {$y + 1.12}] h h
            lappend ends $x
            if {$net eq "vu"} {
                set x_drain [expr {$x - 4.645}]
                rb_trimdac_rect metal1 [expr {$x - 4.76}] [expr {$y - 1.13}] [expr {$x - 4.53}] [expr {$y + 1.30}]
                rb_trimdac_via1 $x_drain [expr {$y + 1.12}] v h
                lappend ends $x_drain
            } else {
                dict update units_of $column column_units {
                    dict lappend column_units $net $y
                }
            }
        }
        if {[llength $ends] > 0} {
            set y_track [expr {$y + 1.12}]
            set x_first [lindex [lsort -real $ends] 0]
            rb_trimdac_rect metal2 [expr {$x_first - 0.16}] [expr {$y_track - 0.13}] [expr {$x_vu + 0.185}] [expr {$y_track + 0.13}]
            rb_trimdac_via2 $x_vu $y_track
            lappend vu_rows $y_track
        }
    }

    # Sink tracks: one metal3 track a net in each column, down to its bus. s5
    # runs over the drains between two vss shields, because at mid-scale
    # anything that couples it to the lower bits couples x to y. The others
    # follow to the right, busiest first, on metal1 jumpers from the drains.
    # The dummy column carries no tracks, so the first column needs no left shield.
    set track_pitch 1.5
    set shield_low [expr {$array_bottom + 0.265}]
    set shield_high [expr {$array_top - 0.265}]
    dict for {column nets} $units_of {
        set x [expr {$x_array + $column_pitch * $column}]
        set x_drain [expr {$x - 4.645}]
        set order [list s5 [dict get $nets s5]]
        dict unset nets s5
        lappend order {*}[lsort -stride 2 -index 1 -command rb_trimdac_busier $nets]
        set x_track $x_drain
        foreach {net ys} $order {
            foreach y $ys {
                set y_jumper [expr {$y - 0.155}]
                if {$net eq "s5"} {
                    rb_trimdac_via1 $x_track $y_jumper v h
                } else {
                    rb_trimdac_rect metal1 [expr {$x - 4.76}] [expr {$y_jumper - 0.13}] [expr {$x_track + 0.16}] [expr {$y_jumper + 0.13}]
                    rb_trimdac_via1 $x_track $y_jumper h h
                }
                rb_trimdac_via2 $x_track $y_jumper
            }
            set y_top [expr {[tcl::mathfunc::max {*}$ys] - 0.155}]
            set y_low [dict get $bus_y $net]
            rb_trimdac_rect metal3 [expr {$x_track - 0.15}] [expr {$y_low - 0.165}] [expr {$x_track + 0.15}] [expr {$y_top + 0.165}]
            rb_trimdac_via2 $x_track $y_low
            dict lappend bus_span $net $x_track
            set x_track [expr {$x_track + ($net eq "s5" ? 2 : 1) * $track_pitch}]
        }

        set shields [expr {$x_drain + $track_pitch}]
        if {$column > 1} {
            lappend shields [expr {$x_drain - 1.6}]
        }
        foreach x_shield $shields {
            rb_trimdac_rect metal3 [expr {$x_shield - 0.15}] [expr {$shield_low - 0.165}] [expr {$x_shield + 0.15}] [expr {$shield_high + 0.165}]
            foreach y [list $shield_low $shield_high] {
                rb_trimdac_via1 $x_shield $y h h
                rb_trimdac_via2 $x_shield $y
            }
        }
    }

    # Buses
    foreach net [concat $bus_nets $sink_nets] {
        set span [lsort -real [dict get $bus_span $net]]
        set y [dict get $bus_y $net]
        rb_trimdac_rect metal2 [expr {[lindex $span 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $span end] + 0.2}] [expr {$y + 0.15}]
    }

    # Sources run down each column on metal1 over a tap strip, which keeps
    # every unit within the 15 um latch-up distance of a substrate tap.
    for {set column 0} {$column < 7} {incr column} {
        set x [expr {$x_array + $column_pitch * $column}]
        set y1 [expr {$array_bottom + 0.515}]
        set y2 [expr {$array_top - 0.53}]
        set x_end [expr {$x + 4.76}]
        if {$column < 6} {
            rb_trimdac_rect psd [expr {$x + 5.07}] $y1 [expr {$x + 5.48}] $y2
            foreach layer {psc mcon} {
                rb_trimdac_rect $layer [expr {$x + 5.195}] [expr {$y1 + 0.1}] [expr {$x + 5.365}] [expr {$y2 - 0.1}]
            }
            rb_trimdac_rect locali [expr {$x + 5.195}] [expr {$array_bottom + 0.08}] [expr {$x + 5.365}] [expr {$array_top - 0.08}]
            set x_end [expr {$x + 5.48}]
        }
        rb_trimdac_rect metal1 [expr {$x + 4.53}] [expr {$array_bottom + 0.08}] $x_end [expr {$array_top - 0.08}]
    }

    # Mirror: four pairs of pfet units, each pair on one source, with the two
    # output units (vu) among the six diode units (pg) as AABAABAA
    set pg_strips {}
    set vu_strips {}
    foreach pair {0 1 2 3} outputs {{} left right {}} {
        set x [expr {$x_mirror + 13.2 * ($pair - 1.5)}]
        rb_trimdac_place $mirror $x $y_mirror
        rb_trimdac_rect metal1 [expr {$x - 0.115}] [expr {$array_top + 1.495}] [expr {$x + 0.115}] [expr {$y_mirror - 1.0}]
        foreach side {left right} offset {-6.29 6.29} {
            if {$side in $outputs} {
                lappend vu_strips [expr {$x + $offset}]
            } else {
                lappend pg_strips [expr {$x + $offset}]
            }
        }
    }
    foreach side {-1 1} {
        set x [expr {$x_mirror + 30.025 * $side}]
        rb_trimdac_place $mirror_dummy $x $y_mirror
        if {$side < 0} {
            rb_trimdac_rect metal1 [expr {$ring_left + 0.08}] [expr {$y_mirror - 1.18}] [expr {$x + 3.26}] [expr {$y_mirror + 1.255}]
        } else {
            rb_trimdac_rect metal1 [expr {$x - 3.26}] [expr {$y_mirror - 1.18}] [expr {$mirror_right - 0.08}] [expr {$y_mirror + 1.255}]
        }
    }
    rb_trimdac_rect metal1 [expr {$x_mirror - 25.925}] [expr {$y_mirror + 1.025}] [expr {$x_mirror + 25.925}] [expr {$y_mirror + 1.255}]
    foreach x $pg_strips {
        rb_trimdac_via1 $x [expr {$y_mirror + 0.45}] v h
    }
    foreach x $vu_strips {
        rb_trimdac_via1 $x [expr {$y_mirror - 0.45}] v h
    }
    foreach x [list [expr {$x_mirror - 22.0}] [expr {$x_mirror + 22.0}]] {
        rb_trimdac_via1 $x [expr {$y_mirror + 1.14}] h v
        rb_trimdac_rect metal2 [expr {$x - 0.13}] [expr {$y_mirror + 0.45}] [expr {$x + 0.13}] [expr {$y_mirror + 1.14}]
    }
    set x_pg [expr {$x_bias - 1.645}]
    rb_trimdac_rect metal2 [expr {[lindex $pg_strips 0] - 0.16}] [expr {$y_mirror + 0.32}] [expr {$x_pg + 0.13}] [expr {$y_mirror + 0.58}]
    rb_trimdac_rect metal2 [expr {[lindex $vu_strips 0] - 0.16}] [expr {$y_mirror - 0.58}] [expr {$x_vu + 0.185}] [expr {$y_mirror - 0.32}]
    rb_trimdac_via2 $x_vu [expr {$y_mirror - 0.45}]
    lappend vu_rows [expr {$y_mirror - 0.45}]

    # Bias unit xmf, in its own ring on top of the array's
    rb_trimdac_place $bias $x_bias $y_bias
    rb_trimdac_via1 $x_pg [expr {$y_bias - 0.155}] v v
    rb_trimdac_rect metal2 [expr {$x_pg - 0.13}] [expr {$y_bias - 0.155}] [expr {$x_pg + 0.13}] [expr {$y_mirror + 0.58}]
    rb_trimdac_rect metal1 [expr {$x_bias + 1.53}] [expr {$array_top - 0.45}] [expr {$x_bias + 1.76}] [expr {$y_bias - 0.5}]
    rb_trimdac_via1 [expr {$x_bias + 0.9}] [expr {$y_bias + 0.72}] h v
    rb_trimdac_pin vbn [expr {$x_bias + 0.9}] [expr {$y_bias + 0.6}] $top

    # vu spine
    set ys [lsort -real $vu_rows]
    rb_trimdac_rect metal3 [expr {$x_vu - 0.2}] [expr {[lindex $ys 0] - 0.165}] [expr {$x_vu + 0.2}] [expr {[lindex $ys end] + 0.165}]

    # Channel on the left up to the top pins
    set ring_taps [list vss [list [expr {$y_array + 9 * $row_pitch}] $y_nmos] vdd [list $y_pmos $y_mirror]]
    dict for {net ys} $ring_taps {
        foreach y $ys {
            rb_trimdac_via1 [expr {$ring_left + 0.265}] $y v h
            rb_trimdac_rect metal2 [expr {[dict get $channel $net] - 0.2}] [expr {$y - 0.13}] [expr {$ring_left + 0.425}] [expr {$y + 0.13}]
            rb_trimdac_via2 [dict get $channel $net] $y
        }
    }
    foreach net {x y vdd} {
        rb_trimdac_via2 [dict get $channel $net] [dict get $bus_y $net]
    }
    set lows [dict create vss $y_nmos vdd $y_pmos x [dict get $bus_y x] y [dict get $bus_y y]]
    dict for {net x} $channel {
        rb_trimdac_rect metal3 [expr {$x - 0.3}] [expr {[dict get $lows $net] - 0.165}] [expr {$x + 0.3}] [expr {$top - 2.0}]
        rb_trimdac_via2 $x [expr {$top - 2.2}] v
        rb_trimdac_pin $net $x [expr {$top - 2.5}] $top
    }

    # Extent
    select top cell
    units microns
    lassign [box values] x1 y1 x2 y2
    units {*}$units
    select clear
    if {abs($x1) > 0.001 || abs($y1) > 0.001 || abs($y2 - $top) > 0.001} {
        error "rb_trimdac spans ($x1, $y1) to ($x2, $y2), not (0, 0) to the top pins"
    }

    # The p+ implant that goes out around the right-hand tap rings reaches
    # 0.125 um past the drawn tap, so the abutment box takes it in.
    set width [expr {$x2 + 0.125}]
    box values 0um 0um [rb_trimdac_um $width] [rb_trimdac_um $top]
    units internal
    property FIXED_BBOX [box values]
    units {*}$units
    set ::rb_trimdac_size [list [format %.3f $width] [format %.3f $top]]
}
