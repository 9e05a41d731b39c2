# chroma-span core from the sky130A device generators, run by make layout
units microns
snap internal
drc off
load core

# ---------------------------------------------------------------------------
# drawing helpers, in microns

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Vias from metal level bottom to top over one box. Each metal is drawn 0.1 um
# wider than the box, and metal5 0.35 um, since it must enclose via4 by 0.31 um.
proc stack {x1 y1 x2 y2 bottom top} {
    set metals {_ metal1 metal2 metal3 metal4 metal5}
    set vias {_ via1 via2 via3 via4}
    for {set level $bottom} {$level <= $top} {incr level} {
        set margin [expr {$level == 5 ? 0.35 : 0.1}]
        rect [lindex $metals $level] [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect [lindex $vias $level] $x1 $y1 $x2 $y2
    }
}

# via1 on a 0.23 um stripe, with the metal1 pad that via.5a wants
proc stripe_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc device {name type args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select clear
}

# Every generated cell is symmetric about its own origin, so placing by the
# centre of the bounding box puts the origin at (x, y).
proc place {name x y {angle 0}} {
    select cell $name
    if {$angle != 0} {rotate $angle}
    set bounds [select bbox]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}]
    select clear
}

# metal4 riser with a via3 at each bus it taps
proc riser {x1 x2 y1 y2 taps} {
    rect metal4 $x1 $y1 $x2 $y2
    foreach y $taps {
        rect via3 [expr {($x1 + $x2) / 2.0 - 0.16}] [expr {$y - 0.16}] [expr {($x1 + $x2) / 2.0 + 0.16}] [expr {$y + 0.16}]
    }
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------------------
# MIM capacitors
# The generator stops at 30 um a side, so each 54 um square is a 2 x 2 array
# of 27 um units (25 um units for Cc's 50 um). The array joins its units only
# by column, so we bridge the bottom plates in metal3 across the gaps and join
# the top plates with a metal4 bar below or above the array.

proc mim_array {name x y unit bar} {
    device $name cap_mim_m3_1 w $unit l $unit nx 2 ny 2
    place $name $x $y
    set half [expr {$unit + 2.46}]
    set plate [expr {$unit + 1.0}]
    rect metal3 [expr {$x - 0.6}] [expr {$y - $plate}] [expr {$x + 0.6}] [expr {$y + $plate}]
    rect metal3 [expr {$x - $half}] [expr {$y - 0.6}] [expr {$x + $half}] [expr {$y + 0.6}]
    set left [expr {$x - ($unit + 4.52) / 2.0}]
    set right [expr {$x + ($unit + 1.6) / 2.0}]
    set stub [expr {$unit + 1.6}]
    if {$bar eq "none"} {
        return
    } elseif {$bar eq "below"} {
        set y1 [expr {$y - $stub - 1.2}]
        set y2 [expr {$y - $stub - 0.4}]
        set end [expr {$y - $stub}]
    } else {
        set y1 [expr {$y + $stub + 0.4}]
        set y2 [expr {$y + $stub + 1.2}]
        set end [expr {$y + $stub}]
    }
    rect metal4 [expr {$left - 0.26}] $y1 [expr {$left + 0.26}] $end
    rect metal4 [expr {$right - 0.26}] $y1 [expr {$right + 0.26}] $end
    rect metal4 [expr {$left - 0.26}] $y1 [expr {$right + 0.26}] $y2
}

# top plate columns of an array, as x ranges
proc mim_columns {x unit} {
    return [list [expr {$x - $unit - 2.065}] [expr {$x - 2.455}] [expr {$x + 0.995}] [expr {$x + $unit + 0.605}]]
}

# ---------------------------------------------------------------------------
# RF transistors
# nfet_01v8 with 2 um fingers at l = 0.15, on a 0.48 um pitch, with one dummy
# finger at each end of the diffusion. Stripes are numbered 0 to nf from the
# left. Inside the dummies odd stripes are sources and even ones drains, and
# both outer stripes are sources, so every dummy sits on its device's source.
# With an odd finger count the last dummy is then an off device from the drain
# to the source, which the schematic carries as well. At this length the
# generator alternates the gate pads between a top row (odd fingers) and a
# bottom row (even fingers). Both rows get a metal1 bar, and the bars meet in a
# side stripe that leaves over the ring's side, which has no metal1.

# The device is flattened so that each dummy's pad can lose its mcon. The bar
# then passes over the pad, and li ties the dummy's gate to its outer stripe,
# as in the mirror rows, so LVS drops the shorted dummies.
proc rf_fet {name x y fingers} {
    device $name nfet_01v8 w 2 l 0.15 nf $fingers guard 1 viagb 100 viagt 100
    place $name $x $y
    select cell $name
    flatten -doinplace
    select clear
    set last [expr {$fingers - 1}]
    foreach finger [list 0 $last] outer [list 0 $fingers] {
        set centre [expr {$x + ($finger - $last / 2.0) * 0.48}]
        set row [expr {$finger % 2 ? 1 : -1}]
        set pad [expr {$y + $row * 1.275}]
        box [expr {$centre - 0.145}] [expr {$pad - 0.115}] [expr {$centre + 0.145}] [expr {$pad + 0.115}]
        erase mcon
        erase metal1
        rect li [expr {$centre - 0.165}] [expr {$pad - 0.085}] [expr {$centre + 0.165}] [expr {$pad + 0.085}]
        set stripe [rf_stripe $x $fingers $outer]
        if {$outer == 0} {
            set left [expr {$stripe - 0.085}]
            set right [expr {$stripe + 0.15}]
        } else {
            set left [expr {$stripe - 0.15}]
            set right [expr {$stripe + 0.085}]
        }
        rect li $left [expr {$y + $row * 1.0}] $right [expr {$y + $row * 1.36}]
    }
}

proc rf_stripe {x fingers k} {
    return [expr {$x + ($k - $fingers / 2.0) * 0.48}]
}

# 0 for a source stripe, 1 for a drain stripe
proc rf_net {fingers k} {
    if {$k == 0 || $k == $fingers} {return 0}
    return [expr {$k % 2 ? 0 : 1}]
}

# whether an outer stripe's strap merges with its neighbour's (met2.3a)
proc rf_merges {fingers k} {
    if {$k == 0} {return [expr {[rf_net $fingers 1] == 0}]}
    if {$k == $fingers} {return [expr {[rf_net $fingers [expr {$fingers - 1}]] == 0}]}
    return 0
}

# gate bars and side stripe, returning the end of the exit stub
proc rf_gate {x y fingers side} {
    set half [expr {$fingers * 0.24}]
    if {$side eq "left"} {
        set outer [expr {$x - $half - 0.445}]
        set inner [expr {$x - $half - 0.275}]
        set far [expr {$x + $half - 0.095}]
        set exit [expr {$x - $half - 1.3}]
    } else {
        set outer [expr {$x + $half + 0.445}]
        set inner [expr {$x + $half + 0.275}]
        set far [expr {$x - $half + 0.095}]
        set exit [expr {$x + $half + 1.3}]
    }
    rect metal1 $far [expr {$y + 1.16}] $outer [expr {$y + 1.39}]
    rect metal1 $far [expr {$y - 1.39}] $outer [expr {$y - 1.16}]
    rect metal1 $outer [expr {$y - 1.39}] $inner [expr {$y + 1.39}]
    rect metal1 $exit [expr {$y - 0.3}] $inner [expr {$y + 0.3}]
    return $exit
}

# straps from every source (net 0) or drain (net 1) stripe to y_end
proc rf_straps {x y fingers net y_end} {
    set via_y [expr {$net ? $y + 0.58 : $y - 0.58}]
    set start [expr {$net ? $y + 0.42 : $y - 0.42}]
    for {set k 0} {$k <= $fingers} {incr k} {
        if {[rf_net $fingers $k] != $net} continue
        set stripe [rf_stripe $x $fingers $k]
        stripe_via $stripe $via_y
        set left [expr {$stripe - 0.15}]
        set right [expr {$stripe + 0.15}]
        if {[rf_merges $fingers $k]} {
            if {$k == 0} {set right [expr {$right + 0.48}]} else {set left [expr {$left - 0.48}]}
        }
        rect metal2 $left $start $right $y_end
    }
}

# Source plate of an RF device or replica, in metal2 to metal level top from y1
# up to 2 um under the device's centre line, clear of its ring and bottom gate
# bar. Each inner source stripe takes a via1 column over its lower 1.1 um and a
# strap down into the plate, with a via2 column and a metal3 strip on the strap.
# The plate and the columns stay off the rest of the fingers, because covering
# them as well put about 8 fF more on casc and 5 fF on D1 and cost 0.03 dB of
# S21 at ss_hot. An outer stripe only ties its dummy, so it keeps one via1.
proc rf_source_plate {x y fingers x1 x2 y1 top} {
    set y2 [expr {$y - 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        if {[rf_net $fingers $k] != 0} continue
        set stripe [rf_stripe $x $fingers $k]
        set left [expr {$stripe - 0.15}]
        set right [expr {$stripe + 0.15}]
        if {$k == 0 || $k == $fingers} {
            stripe_via $stripe [expr {$y - 0.58}]
            if {[rf_merges $fingers $k]} {
                if {$k == 0} {set right [expr {$right + 0.48}]} else {set left [expr {$left - 0.48}]}
            }
            rect metal2 $left $y1 $right [expr {$y - 0.42}]
            continue
        }
        rect metal1 [expr {$stripe - 0.13}] [expr {$y - 0.93}] [expr {$stripe + 0.13}] [expr {$y + 0.23}]
        rect via1 [expr {$stripe - 0.13}] [expr {$y - 0.9}] [expr {$stripe + 0.13}] [expr {$y + 0.2}]
        rect metal2 $left $y1 $right [expr {$y + 0.23}]
        if {$top > 2} {
            rect via2 [expr {$stripe - 0.14}] [expr {$y2 - 0.5}] [expr {$stripe + 0.14}] [expr {$y - 1.0}]
            rect metal3 [expr {$stripe - 0.17}] $y1 [expr {$stripe + 0.17}] [expr {$y - 0.95}]
        }
    }
    rect metal2 $x1 $y1 $x2 $y2
    if {$top > 2} {
        stack [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 2 $top
    }
}

# ---------------------------------------------------------------------------
# Mirror transistors
# 5 um fingers at l = 1 on a 1.29 um pitch, with gate pads on top only, so the
# sources can drop straight onto the ring's metal1. The outermost finger at
# each end is a dummy with its gate on the outer stripe. Between the dummies,
# odd stripes are sources and even ones drains, and each drain stripe serves
# the two fingers beside it, so devices interleave in pairs of fingers.

proc mirror_row {name type x y fingers} {
    device $name $type w 5 l 1 nf $fingers topc 1 botc 0 guard 1 viagb 100
    place $name $x $y
}

proc mirror_stripe {x fingers k} {
    return [expr {$x + ($k - $fingers / 2.0) * 1.29}]
}

proc mirror_finger {x fingers j} {
    return [expr {$x + ($j - ($fingers - 1) / 2.0) * 1.29}]
}

# stripe bottom, gate pad and ring, from the row centre
proc mirror_levels {type} {
    if {$type eq "nfet_01v8"} {
        return {bottom -2.655 pad 2.505 ring_top -3.015}
    }
    return {bottom -2.68 pad 2.525 ring_top -3.04}
}

# drains lists the bus of each drain stripe from the left, and buses the bus
# centre lines
proc mirror_wire {type x y fingers drains buses gate_bus} {
    set levels [mirror_levels $type]
    set bottom [expr {$y + [dict get $levels bottom]}]
    set pad [expr {$y + [dict get $levels pad]}]
    set ring [expr {$y + [dict get $levels ring_top]}]

    # sources and outer stripes
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k == 0 || $k == $fingers || $k % 2 == 1} {
            set stripe [mirror_stripe $x $fingers $k]
            rect metal1 [expr {$stripe - 0.115}] [expr {$ring - 0.05}] [expr {$stripe + 0.115}] $bottom
        }
    }

    # dummy gates to the outer stripes
    set left [mirror_stripe $x $fingers 0]
    set right [mirror_stripe $x $fingers $fingers]
    rect metal1 [expr {$left - 0.115}] [expr {$pad - 0.3}] [expr {$left + 0.845}] [expr {$pad + 0.23}]
    rect metal1 [expr {$right - 0.845}] [expr {$pad - 0.3}] [expr {$right + 0.115}] [expr {$pad + 0.23}]

    # gate bar over the active fingers, widened upward over the ring for vias
    set first [expr {[mirror_finger $x $fingers 1] - 0.48}]
    set last [expr {[mirror_finger $x $fingers [expr {$fingers - 2}]] + 0.48}]
    rect metal1 $first $pad $last [expr {$pad + 0.53}]

    # drains
    set index 0
    for {set k 2} {$k <= $fingers - 2} {incr k 2} {
        set stripe [mirror_stripe $x $fingers $k]
        set line [lindex $buses [lindex $drains $index]]
        stripe_via $stripe [expr {$y + 1.73}]
        rect metal2 [expr {$stripe - 0.15}] [expr {$y + 1.57}] [expr {$stripe + 0.15}] [expr {$line + 0.25}]
        rect via2 [expr {$stripe - 0.14}] [expr {$line - 0.14}] [expr {$stripe + 0.14}] [expr {$line + 0.14}]
        incr index
    }

    # gate to its bus from the middle source stripe
    set stripe [mirror_stripe $x $fingers [expr {$fingers / 2 + ($fingers / 2) % 2 - 1}]]
    set line [lindex $buses $gate_bus]
    rect metal1 [expr {$stripe - 0.2}] [expr {$pad + 0.1}] [expr {$stripe + 0.2}] [expr {$pad + 0.53}]
    rect via1 [expr {$stripe - 0.13}] [expr {$pad + 0.18}] [expr {$stripe + 0.13}] [expr {$pad + 0.44}]
    rect metal2 [expr {$stripe - 0.15}] [expr {$pad + 0.1}] [expr {$stripe + 0.15}] [expr {$line + 0.25}]
    rect via2 [expr {$stripe - 0.14}] [expr {$line - 0.14}] [expr {$stripe + 0.14}] [expr {$line + 0.14}]
}

# ---------------------------------------------------------------------------
# Floor plan
# Six columns on a 62 um pitch (x = 31 to 341) and three rows. The signal runs
# left to right, with rfin on the left edge, rfout on the right edge and the
# inductor ports on the top edge. The bottom row is the vdd decoupling on one
# vss2 plate. A channel at y = 58.7 to 60.3 carries a metal1 vss1 line for the
# bias and filter returns, and the bias lines in metal2.
#
# Each feedback capacitor sits at its gate with the gate on its bottom plate,
# so Cf1's plate is g1, and Cc's and Cf2's plates are one g2 plane. D1 runs
# in metal4 to Cc's top plate and D2 in metal4 up to Cm.
#
# vss1 is one metal5 plate over stage 1, the bias block and stage 2, with the
# Rs1 legs, both replica degenerations and Cdec1 stacked up into it. Its pin
# sits in the middle, over the bias block, so that Rs1 and replica2's
# degeneration, 150 um apart, both stay close to it. The vss2 pin is a metal4
# plate over the Rs2 legs, with a metal4 strap to Cg3's plate, which carries
# Rcm and the snubber, and metal3 to the decoupling plates.
#
# The sources of M1, M2 and both replicas land on plates under their devices,
# with vias on every source stripe. The plates of M1 and M2 run in metal2 to
# metal4 down onto the source heads of the Rs1 and Rs2 legs, with wings beside
# the outer legs, under the vss1 plate. Rf2's end stacks and the wires onto Cm
# follow rf2_length and cm_side.
#
#   top     Cin    Cf1      Cc     Cf2      Cm, Rcm  Cout
#   middle  Cdec1  stage 1  bias   stage 2  Cg3      Rdamp, filter2
#   bottom  R1s    Cdec_a   Cdec_b Cdec_c   Cdec_d   Cdec_e
#           filter1

set bottom_row 29
set top_row 159
set right_edge 372
set top_edge 189

# sizes that the wiring follows
set rf2_length 5.4
set cm_side 13

# ---------------------------------------------------------------------------
# top row

# Cin, rfin on the bottom plate
mim_array xcin 31 $top_row 27 below
pin rfin 1 metal3 0 150 2 168

# Cf1, g1 on the bottom plate
mim_array xcf1 93 $top_row 27 below

# Cc, g2 on the bottom plate, ld1 on the top plate
mim_array xcc 155 $top_row 25 below
pin ld1 3 metal4 138 185.4 148 $top_edge

# Cf2, g2 on the bottom plate, bridged to Cc's
mim_array xcf2 217 $top_row 27 below
rect metal3 182.0 140 188.0 178

# Cout, rfout on the bottom plate
mim_array xcout 341 $top_row 27 above
pin lm 6 metal4 336 188.2 346 $top_edge
pin rfout 2 metal3 370 150 $right_edge 168

# ---------------------------------------------------------------------------
# bottom row

mim_array xcdec_a 93 $bottom_row 27 none
mim_array xcdec_b 155 $bottom_row 27 none
mim_array xcdec_c 217 $bottom_row 27 none
mim_array xcdec_d 279 $bottom_row 27 above
mim_array xcdec_e 341 $bottom_row 27 above
foreach x {124 186 248 310} {
    rect metal3 [expr {$x - 2}] 5 [expr {$x + 2}] 53
}

# vdd trunk over Cdec_a to Cdec_c
rect metal5 0 36 320 44
pin vdd 8 metal5 0 36 2 44
foreach x {93 155 217} {
    foreach {left right} [mim_columns $x 27] {
        rect via4 [expr {$left + 1}] 37 [expr {$right - 1}] 43
    }
}

# Cdec_d and Cdec_e share the damp bar
rect metal4 293 58.0 325.5 58.8

# ---------------------------------------------------------------------------
# channel

rect metal1 0 58.7 $right_edge 60.3
rect metal2 0 58.7 127 59.2
pin iref 7 metal2 0 58.7 1.5 59.2
rect metal2 49 59.7 114 60.2
rect metal2 182 59.7 347 60.2

# ---------------------------------------------------------------------------
# Cdec1 and the R1s legs

mim_array xcdec1 31 94 27 below
pin vdd1 4 metal4 0 100 2.5 108
rect metal4 5 64.2 15 65.0

# bottom plate to the vss1 trunk
rect metal3 36 60.6 40 66.2
stack 36.1 60.7 39.9 61.7 1 3
rect metal1 36 58.7 40 61.8

foreach name {xr1s_a xr1s_b xr1s_c xr1s_d} x {8 15.5 23 30.5} {
    device $name res_high_po_5p73 w 5.73 l 4.1 guard 0
    place $name $x 49
    stack [expr {$x - 2.2}] 51.3 [expr {$x + 2.2}] 52.8 1 4
    rect metal4 [expr {$x - 2.3}] 51.2 [expr {$x + 2.3}] 65.0
    stack [expr {$x - 2.2}] 45.2 [expr {$x + 2.2}] 46.7 1 5
    rect metal5 [expr {$x - 2.55}] 43 [expr {$x + 2.55}] 47.05
}

# filter1, replica1 on the top plate
device xfilter1 cap_mim_m3_1 w 22 l 22
place xfilter1 48 20
rect metal4 50 30 52 60.3
stack 50.1 59.7 51.9 60.2 2 4
rect metal4 59.43 31 59.91 61.9
stack 59.0 60.8 60.4 61.8 1 4
rect metal1 58.9 58.7 60.5 61.9

# ---------------------------------------------------------------------------
# stage 1

rf_fet xm1 93 118 62
set exit [rf_gate 93 118 62 left]
stack [expr {$exit - 1.1}] 117.6 [expr {$exit - 0.1}] 118.4 1 4

# g1 from Cin's bar to M1's gate and up to Cf1's bottom plate
rect metal4 45 129.2 66.6 130.0
rect metal4 62.0 117.6 62.9 130.0
rect metal4 62.0 117.6 [expr {$exit}] 118.4
rect via3 64.3 129.3 66.1 129.9
rect metal3 64.0 128.9 66.4 131.5

# drains, then D1 in metal4 to Cc's top plate
rf_straps 93 118 62 1 121.0
rect metal2 77.9 120.2 108.1 121.0
rect via2 84.2 120.36 101.8 120.84
rect metal3 84 120.26 105.0 124.9
rect via3 85.0 122.0 101.0 124.6
rect metal4 84 121.8 142.0 124.8
rect metal4 139.98 121.8 142.0 132.0

# source plate down to the Rs1 heads
rf_source_plate 93 118 62 77.9 108.1 114.2 4

# Rs1 legs, sources on the outer terminals
# The generators offer only the five standard widths, so wmin and wmax are set
# to the schematic's width.
foreach name {xrs1_a xrs1_b} x {90 96} {
    device $name res_high_po_5p73 w 30.16 l 0.51 wmin 30.16 wmax 30.16 guard 0
    place $name $x 98.92 90
}
rect via1 87.9 84.1 89.6 113.7
rect metal2 87.8 84.0 89.7 115.8
rect via1 96.4 84.1 98.1 113.7
rect metal2 96.3 84.0 98.2 115.8
rect metal1 90.23 83.86 95.77 113.98
rect metal1 91.0 58.7 95.0 84.0
rect metal1 92.4 113.9 93.6 116.33

# Source heads up to the plate, with metal3 and metal4 wings beside the legs.
# Each wing's metal3 stops 1.2 um under the plate, because where metal3 over
# 3 um wide meets the plate, the strips beside the join come within 0.37 um of
# it (met3.3c).
stack 87.9 84.1 89.6 115.5 2 4
stack 96.4 84.1 98.1 115.5 2 4
stack 70.1 84.1 89.6 112.9 3 4
stack 96.4 84.1 109.3 112.9 3 4
rect metal4 70.0 113.0 89.7 115.6
rect metal4 96.3 113.0 109.4 115.6

# ground ends of both legs straight up to the vss1 plate
stack 90.5 84.2 95.5 113.6 1 5

# replica1, a three-finger slice of M1 in its own ring
rf_fet xreplica1 111.35 118 5
set exit [rf_gate 111.35 118 5 right]
stack [expr {$exit - 0.3}] 117.7 [expr {$exit + 0.2}] 118.3 1 2
rect metal2 [expr {$exit - 0.4}] 117.6 [expr {$exit + 0.3}] 121.0
rf_straps 111.35 118 5 1 121.0
rect metal2 110.9 120.2 [expr {$exit + 0.3}] 121.0
rf_source_plate 111.35 118 5 109.9 112.6 111.4 4
rect metal1 108.3 116.1 109.8 116.33
rect metal1 108.3 119.67 109.8 119.9

# replica1 line to the channel and the bias
rect via2 113.1 120.36 113.7 120.84
rect metal3 113.0 59.6 113.8 120.9
rect via2 113.1 59.8 113.7 60.1
rect metal4 113.0 84.3 127.8 85.1
rect via3 113.24 84.54 113.56 84.86

# rdegen1 under the replica, its ground end up to the vss1 plate
device xrdegen1 res_high_po_2p85 w 3.02 l 0.51 wmin 3.02 wmax 3.02 guard 0
place xrdegen1 111.35 111.0
rect via1 110.45 111.5 111.85 113.0
rect metal2 110.35 111.4 111.95 115.8
rect metal1 110.15 58.7 112.55 110.5
stack 110.2 103.0 112.4 110.5 1 5

# Rf1 from Cf1's bar down to D1
device xrf1 res_high_po_2p85 w 2.85 l 1.25 guard 0
place xrf1 104 125.5
stack 103.1 126.4 104.9 127.8 1 4
rect metal4 103.0 126.3 105.0 130.0
stack 103.1 123.2 104.9 124.6 1 4

# Rb1 from g1 down to the replica1 line
device xrb1 res_high_po_1p41 w 1.41 l 20.5 guard 0
place xrb1 66 100
rect via1 65.5 110.4 66.5 112.1
rect metal2 65.4 110.3 66.6 118.5
stack 65.5 117.7 66.5 118.3 2 4
rect via1 65.5 87.9 66.5 89.6
rect metal2 65.4 59.7 66.6 89.7

# vss1 plate, with Cdec1's bottom plate brought up at its right edge
rect metal5 59.9 66.0 125.0 114.0
rect metal5 59.9 100.8 247.0 114.0
rect metal5 125.0 78.0 236.0 114.0
rect metal4 59.94 66.0 63.6 114.0
rect via4 60.6 66.6 62.9 113.4
pin vss1 9 metal5 150 101.5 164 113.5

# ---------------------------------------------------------------------------
# bias
# The bottom row holds the nfet reference and both sinks, with their drain
# stripes in a common-centroid order (bus 0 is iref, 1 pmirror1, 2 pmirror2).
# Each pfet diode and its source share two rows above, with the diode's
# stripes (bus 0) placed symmetrically among the source's (bus 1).

mirror_row xmirror_n nfet_01v8 155 68.5 26
mirror_wire nfet_01v8 155 68.5 26 {0 1 2 0 1 2 2 1 0 2 1 0} {72.6 73.6 74.6} 0
foreach {name y} {xmirror_p1a 78.8 xmirror_p1b 88.1} {
    mirror_row $name pfet_01v8 155 $y 24
    mirror_wire pfet_01v8 155 $y 24 {1 1 1 0 1 1 1 0 1 1 1} [list [expr {$y + 4.1}] [expr {$y + 5.1}]] 0
}
foreach {name y} {xmirror_p2a 97.4 xmirror_p2b 106.7} {
    mirror_row $name pfet_01v8 155 $y 38
    mirror_wire pfet_01v8 155 $y 38 {1 1 1 1 1 0 1 1 1 1 1 1 0 1 1 1 1 1} [list [expr {$y + 4.1}] [expr {$y + 5.1}]] 0
}
foreach y {72.6 73.6 74.6 82.9 83.9 92.2 93.2 101.5 102.5 110.8 111.8} {
    rect metal3 125.9 [expr {$y - 0.3}] 182.8 [expr {$y + 0.3}]
}

# risers from the buses
riser 126.0 126.6 58.6 72.9 {72.6}
stack 126.0 58.7 126.6 59.2 2 4
riser 127.2 127.8 83.6 93.5 {83.9 93.2}
riser 128.4 129.0 73.3 92.5 {73.6 82.9 92.2}
riser 181.0 181.6 74.3 111.1 {74.6 101.5 110.8}
riser 182.2 182.8 59.6 112.1 {102.5 111.8}
stack 182.2 59.8 182.8 60.2 2 4

# nfet ring to the vss1 trunk. The strap stays under 3 um wide, since a wider
# one needs 0.28 um to the source stripes (m1.3ab).
rect metal1 153.6 58.7 156.4 65.35

# pfet rings to the vdd rail
foreach y {78.8 88.1 97.4 106.7} {
    set ring [expr {$y - 3.155}]
    rect metal1 170 [expr {$ring - 0.115}] 184.5 [expr {$ring + 0.115}]
    rect metal1 183.3 [expr {$ring - 0.35}] 184.5 [expr {$ring + 0.35}]
    rect via1 183.5 [expr {$ring - 0.25}] 184.3 [expr {$ring + 0.25}]
}
rect metal2 183.4 74.5 184.4 104.0
stack 183.3 74.6 184.5 75.8 2 5
rect metal5 183.0 36 184.8 76.15

# ---------------------------------------------------------------------------
# stage 2, M3 stacked on M2

rf_fet xm2 217 115.8 102
rf_fet xm3 217 121 102

# g2 from the Cc and Cf2 plate, down the left side to M2's gate
set exit [rf_gate 217 115.8 102 left]
stack [expr {$exit - 1.0}] 115.4 $exit 116.2 1 4
rect metal4 189.4 106.3 191.2 130.0
rect via3 189.5 129.3 191.1 129.9
rect metal3 189.3 129.1 191.3 131.5

# g3 from M3's gate to Cg3's bar
set exit [rf_gate 217 121 102 right]
stack $exit 120.6 [expr {$exit + 1.0}] 121.4 1 4
rect metal4 242.7 120.5 243.9 123.8
rect metal4 242.7 123.0 263.5 123.8

# casc
rf_straps 217 115.8 102 1 118.9
rf_straps 217 121 102 0 118.0
rect metal2 192.3 118.0 241.7 118.9

# M3 drains, then D2 in metal4 up to Cm and the ld2 pin. The riser overlaps
# Cm's top plate, whose left edge lies cm_side/2 + 0.53 um left of its centre,
# by 0.88 um.
rf_straps 217 121 102 1 124.0
rect metal2 192.3 123.2 241.7 124.0
rect via2 206.2 123.36 239.8 123.84
rect metal3 200.8 123.26 240 125.8
rect via3 233.5 124.4 239.5 125.6
rect metal4 233.0 124.2 251.5 126.0
rect metal4 247.0 124.2 [expr {259 - $cm_side / 2.0 + 0.35}] $top_edge
pin ld2 5 metal4 247.0 187.4 251.5 $top_edge

# M2's source plate down to the Rs2 heads
rf_source_plate 217 115.8 102 192.3 241.7 111.5 4

# rings of M2 and M3 joined at both ends, and to the vss1 line
rect metal1 191.975 117.47 192.275 119.33
rect metal1 241.725 117.47 242.025 119.33
rect metal1 186.5 113.9 192.1 114.13
rect metal1 186.5 58.7 187.5 114.13

# Rs2 legs, vss2 on the inner terminals
foreach name {xrs2_a xrs2_b xrs2_c xrs2_d} x {208 214 220 226} {
    device $name res_high_po_5p73 w 30.16 l 0.51 wmin 30.16 wmax 30.16 guard 0
    place $name $x 95.92 90
}
foreach {x1 x2} {205.725 207.77 214.23 216.275 217.725 219.77 226.23 228.275} {
    rect via1 [expr {$x1 + 0.17}] 81.1 [expr {$x2 - 0.17}] 110.8
}
rect metal2 205.8 80.9 207.7 112.8
rect metal2 214.3 80.9 219.7 112.8
rect metal2 226.3 80.9 228.2 112.8
rect metal1 208.23 80.86 213.77 110.98
rect metal1 220.23 80.86 225.77 110.98
stack 208.4 81.1 213.6 110.8 1 4
stack 220.4 81.1 225.6 110.8 1 4
rect metal3 206 56.9 228 81.2

# Source heads in metal3 up to the plate, clear of the vss2 metal3 below, with
# wings beside the outer legs whose metal3 stops under the plate as at Rs1.
# The left wing stops short of Rb2's g2 bar, which a wing over it loaded with
# 3 fF.
foreach {x1 x2} {205.9 207.6 214.4 219.6 226.4 228.1} {
    stack $x1 81.9 $x2 111.6 2 3
}
stack 201.7 81.9 205.5 110.3 3 4
rect metal3 205.0 81.8 206.0 110.4
rect metal4 201.6 110.4 205.6 111.7
stack 228.5 81.9 237.5 110.3 3 4
rect metal3 228.0 81.8 229.0 110.4
rect metal4 228.4 110.4 237.6 111.7

# vss2 plate over the legs, down to Cdec_c's plate, and the strap to Cg3's
rect metal4 206.0 58.0 228.0 111.0
rect via3 206.5 60.0 227.5 80.5
rect metal4 206.0 59.6 292.0 63.4
rect via3 267.0 60.0 291.0 63.0
pin vss2 10 metal4 212 62 222 72

# replica2, a four-finger slice of M2
rf_fet xreplica2 245.19 115.8 6
set exit [rf_gate 245.19 115.8 6 right]
stack [expr {$exit - 0.3}] 115.5 [expr {$exit + 0.3}] 116.1 1 2
rect metal2 [expr {$exit - 0.4}] 115.4 [expr {$exit + 0.4}] 118.9
rf_straps 245.19 115.8 6 1 118.9
rect metal2 244.5 118.0 [expr {$exit + 0.4}] 118.9
rf_source_plate 245.19 115.8 6 243.5 246.8 108.9 2
rect metal1 241.8 113.9 243.4 114.13
rect metal1 241.8 117.47 243.4 117.7

# replica2 line down to the channel
rect via2 246.7 118.26 247.3 118.64
rect metal3 246.6 59.6 247.4 118.9
rect via2 246.7 59.8 247.3 60.1

# rdegen2 under the replica, its ground end up to the vss1 bus
device xrdegen2 res_high_po_5p73 w 4.53 l 0.51 wmin 4.53 wmax 4.53 guard 0
place xrdegen2 245.19 108.5
rect via1 243.5 109.0 246.9 110.5
rect metal2 243.4 108.9 247.0 112.8
rect metal1 241.6 106.2 243.5 108.2
rect metal1 241.6 106.2 242.5 114.13
stack 243.3 100.2 246.0 107.9 1 5

# Rb2 from g2 down to the replica2 line
device xrb2 res_high_po_1p41 w 1.41 l 20.5 guard 0
place xrb2 200.5 96
rect via1 200.0 106.4 201.0 108.1
rect metal2 189.3 106.3 201.1 108.2
stack 189.5 106.4 191.1 108.1 2 4
rect via1 200.0 83.9 201.0 85.6
rect metal2 199.9 59.7 201.1 85.7

# Rf2 from Cf2's bar down to D2. The end stacks follow its length, whose head
# centres sit l/2 + 1 um either side of x = 207.
device xrf2 res_high_po_2p85 w 2.85 l $rf2_length guard 0
place xrf2 207 127.6 90
set head [expr {$rf2_length / 2.0 + 1.0}]
stack [expr {207 - $head - 0.9}] 126.4 [expr {207 - $head + 0.9}] 128.8 1 3
rect metal3 200.8 123.26 [expr {207 - $head + 1.1}] 129.0
stack [expr {207 + $head - 0.9}] 126.4 [expr {207 + $head + 0.9}] 128.8 1 4
rect metal4 [expr {207 + $head - 1.0}] 126.3 [expr {207 + $head + 1.0}] 130.0

# Rg3 from vdd to g3, wired in metal2 only, because metal3 here would sit
# within 1.34 um of Cg3's capm (capm.11). g3 goes up to M3's gate stack and
# vdd goes left to where a metal5 drop fits.
device xrg3 res_high_po_1p41 w 1.41 l 2 guard 0
place xrg3 249.8 100
rect via1 249.3 101.2 250.3 102.8
rect metal2 249.1 101.1 250.3 120.6
rect metal2 242.7 119.8 250.3 120.6
rect via1 249.3 97.2 250.3 98.8
rect metal2 238 97.1 250.4 98.9
stack 238.2 97.2 239.8 98.8 2 5
rect metal5 238.1 36 239.9 98.9

# ---------------------------------------------------------------------------
# Cg3, its plate tied down to Cdec_d

mim_array xcg3 279 94 27 above
rect metal3 266 56.9 292 66.2

# ---------------------------------------------------------------------------
# Cm, and the Rcm legs to Cg3's plate

device xcm cap_mim_m3_1 w $cm_side l $cm_side
place xcm 259 172

foreach name {xrcm_a xrcm_b xrcm_c} x {275 281 287} {
    device $name res_high_po_5p73 w 30.16 l 0.51 wmin 30.16 wmax 30.16 guard 0
    place $name $x 147 90
}
rect metal1 275.23 131.94 280.77 162.06
stack 275.4 132.2 280.6 161.8 1 3
stack 287.4 132.2 289.1 161.8 1 3
rect metal3 275.3 121.9 280.7 132.3
rect metal3 287.3 121.9 289.2 132.3
rect metal1 281.23 131.94 286.77 162.06
stack 272.9 132.2 274.6 161.8 1 2
stack 281.4 132.2 286.6 161.8 1 2
rect metal2 272.8 161.8 274.7 163.3
rect metal2 281.3 161.8 286.7 163.3
rect metal2 266.0 162.3 286.7 163.3
rect via2 266.2 162.5 267.4 163.1

# Rcm link onto Cm's bottom plate, whose lower edge lies cm_side/2 + 0.2 um
# under its centre
rect metal3 264 162.3 267.78 [expr {172 - $cm_side / 2.0 + 0.05}]

# ---------------------------------------------------------------------------
# Rdamp legs and filter2

foreach name {xrdamp_a xrdamp_b xrdamp_c} x {322 328 334} {
    device $name res_high_po_5p73 w 30.16 l 0.51 wmin 30.16 wmax 30.16 guard 0
    place $name $x 85 90
}
rect metal1 322.23 69.94 327.77 100.06
stack 322.4 70.2 327.6 99.8 1 4
stack 334.4 70.2 336.1 99.8 1 4
rect metal4 322.3 58.0 327.7 70.3
rect metal4 334.3 58.0 336.2 70.3
rect metal1 328.23 69.94 333.77 100.06
stack 328.4 70.2 333.6 99.8 1 2
stack 319.9 70.2 321.6 99.8 1 2
rect metal2 319.8 99.8 321.7 100.4
rect metal2 328.3 99.8 333.7 100.4
rect metal2 316 100.3 333.7 101.3
stack 316.1 99.6 317.9 101.4 2 5
rect metal5 316 36 318 101.5

device xfilter2 cap_mim_m3_1 w 22 l 22
place xfilter2 356 78
stack 345.2 59.8 346.8 60.2 2 4
rect metal4 345.1 59.7 346.9 67.5
rect metal4 367.43 60.3 367.91 67.0
stack 367.0 60.4 368.4 61.4 1 4
rect metal1 366.9 58.7 368.5 61.5

# ---------------------------------------------------------------------------
# probe labels
# Benches probe the gates, the sources and M2's drain. A label in the top cell keeps each net's name in the
# extraction, also in a copy that a planted fault has changed.

proc probe {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
}
probe g1 metal4 50 129.4 50.4 129.8
probe g2 metal4 190.1 125.0 190.5 125.4
probe g3 metal4 255 123.2 255.4 123.6
probe casc metal2 200 118.25 200.4 118.65
probe s1 metal2 80 115.2 80.4 115.6
probe s2 metal2 195 112.2 195.4 112.6

# ---------------------------------------------------------------------------
# output snubber, Rsnub from lm to Csnub on Cg3's plate

device xrsnub res_high_po_5p73 w 12.07 l 0.51 wmin 12.07 wmax 12.07 guard 0
place xrsnub 335 121
stack 332 121.5 338 123.0 1 4
rect metal4 324.98 122.9 338.1 123.7
rect metal4 324.98 122.9 325.5 130.5
stack 330 119.0 340 120.4 1 4

device xcsnub cap_mim_m3_1 w 7 l 7
place xcsnub 316 114
rect metal4 313.5 118.2 331 120.5
rect metal4 313.5 116.5 317.5 120.5
rect metal3 308 111 312 117

# ---------------------------------------------------------------------------
# Save before any check. A GDS written after drc in the same session can lose
# the poly resistor marker (86/20).

# drop Magic's empty start-up cell
catch {cellname delete (UNNAMED)}
writeall force
save core
gds write core.gds
quit -noprompt
