# fold_demo: parallel nfet units, a swapped pair, an odd width, a dummy, a MOS cap and a MIM
cellname rename (UNNAMED) fold_demo
load fold_demo
snap internal

set length 9.0
set pitch 4.0
set left_bus {g -2.0 a -3.0 b -4.0 c -5.0 vss -6.0}
set right_bus {vss 11.5 b 12.5 c 13.5}

proc um {value} { return "${value}um" }

proc paint_box {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via_at {x y} {
    paint_box metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# name w left right gate
set devices {
    u1 2 a vss g
    u2 2 a vss g
    u3 2 a vss g
    u4 2 a vss g
    s1 2 b c g
    s2 2 c b g
    w1 1 a vss g
    dm 2 vss vss vss
    mc 2 vss vss g
}

set y 0.0
set row 0
foreach {name width left right gate} $devices {
    box [um 0] [um $y] [um 0] [um $y]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $width l $length nf 1 m 1 guard 0
    set cx [expr {($length + 0.58) / 2.0}]
    set cy [expr {$y + ($width + 0.88) / 2.0}]
    set edge [expr {$length / 2.0 + 0.145}]

    set xl [dict get $left_bus $left]
    paint_box metal1 [expr {$xl - 0.2}] [expr {$cy - 0.2}] [expr {$cx - $edge + 0.1}] [expr {$cy + 0.2}]
    via_at $xl $cy

    set xr [dict get $right_bus $right]
    paint_box metal1 [expr {$cx + $edge - 0.1}] [expr {$cy - 0.2}] [expr {$xr + 0.2}] [expr {$cy + 0.2}]
    via_at $xr $cy

    set xg [dict get $left_bus $gate]
    set gy0 [expr {$cy + $width / 2.0 + 0.16}]
    set gy1 [expr {$cy + $width / 2.0 + 0.39}]
    paint_box metal1 [expr {$xg - 0.2}] $gy0 [expr {$cx - 4.3}] $gy1
    via_at $xg [expr {$gy1 - 0.2}]

    set y [expr {$y + $pitch}]
    incr row
}
set top $y

# straps joining the right buses to the left ones
set strap_y [expr {$top + 0.5}]
foreach net {vss b c} {
    set xl [dict get $left_bus $net]
    set xr [dict get $right_bus $net]
    paint_box metal1 [expr {$xl - 0.2}] [expr {$strap_y - 0.2}] [expr {$xr + 0.2}] [expr {$strap_y + 0.2}]
    via_at $xl $strap_y
    via_at $xr $strap_y
    set strap_y [expr {$strap_y + 1.0}]
}
set bus_top [expr {$strap_y}]

# substrate tap on vss
set tap_y -2.0
paint_box psd -6.6 [expr {$tap_y - 1.6}] -5.4 [expr {$tap_y + 0.6}]
paint_box li -6.4 [expr {$tap_y - 1.4}] -5.6 [expr {$tap_y + 0.4}]
paint_box psc -6.3 [expr {$tap_y - 1.3}] -5.7 [expr {$tap_y - 0.7}]
paint_box mcon -6.3 [expr {$tap_y - 0.3}] -5.7 [expr {$tap_y + 0.3}]
paint_box metal1 -6.4 [expr {$tap_y - 0.4}] -5.6 [expr {$tap_y + 0.4}]
paint_box via1 -6.13 [expr {$tap_y - 0.13}] -5.87 [expr {$tap_y + 0.13}]

# vertical buses
foreach {net x} $left_bus {
    set bottom [expr {$net eq "vss" ? $tap_y - 0.4 : 0.0}]
    paint_box metal2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $bus_top
}
foreach {net x} $right_bus {
    paint_box metal2 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] $bus_top
}

# port labels on the left buses
foreach {net x} $left_bus {
    box [um [expr {$x - 0.2}]] [um [expr {$bus_top - 0.4}]] [um [expr {$x + 0.2}]] [um $bus_top]
    label $net c metal2
}

# MIM cap, both plates reached on metal4
box [um 18] [um 0] [um 18] [um 0]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cm w 10 l 10
set mx [expr {18 + 5.93}]
set my 5.2
box [um [expr {$mx - 1}]] [um [expr {$my - 1}]] [um [expr {$mx + 1}]] [um [expr {$my + 1}]]
label ct c metal4
box [um [expr {$mx + 5.45}]] [um [expr {$my - 1}]] [um [expr {$mx + 5.89}]] [um [expr {$my + 1}]]
label cb c metal4

# two-finger pfet in its own guard ring
set cx [expr {18 + 6.86}]
set cy [expr {14 + 1.83}]
box [um 18] [um 14] [um 18] [um 14]
magic::gencell sky130::sky130_fd_pr__pfet_01v8 pf w 2 l 6 nf 2 m 1 guard 1
paint_box metal1 [expr {$cx - 0.2}] [expr {$cy + 1.205}] [expr {$cx + 0.2}] [expr {$cy + 1.435}]
via_at $cx $cy
paint_box metal2 [expr {$cx - 0.2}] [expr {$cy - 0.2}] [expr {$cx + 0.2}] [expr {$cy + 3.5}]
box [um [expr {$cx - 0.2}]] [um [expr {$cy + 3.1}]] [um [expr {$cx + 0.2}]] [um [expr {$cy + 3.5}]]
label p c metal2
foreach side {-1 1} {
    set xs [expr {$cx + $side * 6.29}]
    via_at $xs $cy
    paint_box metal2 [expr {$xs - 0.2}] [expr {$cy - 3.5}] [expr {$xs + 0.2}] [expr {$cy + 0.2}]
    via_at $xs [expr {$cy - 3.3}]
}
via_at [expr {$cx - 3.0}] [expr {$cy - 1.32}]
paint_box metal2 [expr {$cx - 3.2}] [expr {$cy - 5.0}] [expr {$cx - 2.8}] [expr {$cy - 1.12}]
box [um [expr {$cx - 3.2}]] [um [expr {$cy - 5.0}]] [um [expr {$cx - 2.8}]] [um [expr {$cy - 4.6}]]
label pg c metal2
paint_box metal1 [expr {$cx - 6.49}] [expr {$cy - 3.5}] [expr {$cx + 6.49}] [expr {$cy - 3.1}]
paint_box li [expr {$cx + 2.8}] [expr {$cy - 3.6}] [expr {$cx + 3.4}] [expr {$cy - 1.745}]
paint_box mcon [expr {$cx + 2.95}] [expr {$cy - 3.45}] [expr {$cx + 3.25}] [expr {$cy - 3.15}]
box [um [expr {$cx + 5.0}]] [um [expr {$cy - 3.5}]] [um [expr {$cx + 5.4}]] [um [expr {$cy - 3.1}]]
label vdd c metal1

# res_high_po on the substrate
box [um 34] [um 14] [um 34] [um 14]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rs w 0.35 l 10 guard 0
set ox 34.175
set oy 21.08
box [um [expr {$ox - 0.1}]] [um [expr {$oy + 5.0}]] [um [expr {$ox + 0.1}]] [um [expr {$oy + 7.0}]]
label r1 c metal1
box [um [expr {$ox - 0.1}]] [um [expr {$oy - 7.0}]] [um [expr {$ox + 0.1}]] [um [expr {$oy - 5.0}]]
label r2 c metal1

load fold_demo
select top cell
drc check
drc catchup
puts "DRC_COUNT [drc list count total]"
gds write build/fold_demo/fold_demo.gds
quit -noprompt
