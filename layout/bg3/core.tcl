# chroma-span band-group-3 core from the IHP SG13G2 device generators, run by make layout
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

proc wipe {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    erase $layer
}

# Vias from metal level bottom to top over one box. Metal1 to metal5 are drawn
# 0.1 um past the box, TopMetal1 0.4 um.
proc stack {x1 y1 x2 y2 bottom top} {
    set metals {_ metal1 metal2 metal3 metal4 metal5 metal6}
    set vias {_ via1 via2 via3 via4 via5}
    for {set level $bottom} {$level <= $top} {incr level} {
        set margin [expr {$level == 6 ? 0.4 : 0.1}]
        rect [lindex $metals $level] [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect [lindex $vias $level] $x1 $y1 $x2 $y2
    }
}

proc device {name type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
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

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc probe {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
}

# ---------------------------------------------------------------------------
# MIM capacitors
# The generator stops at 30 um unless told otherwise, and the kit allows a
# single 45 um square. The bottom plate (Metal5) reaches 0.6 um past the
# capacitor and the top plate (TopMetal1) stops 0.2 um inside it.

proc mim {name x y size} {
    device $name cap_cmim w $size l $size wmax $size lmax $size
    place $name $x $y
}

# ---------------------------------------------------------------------------
# Poly resistors
# Each head is a Metal2 strip from l/2 + 0.055 to l/2 + 0.425 um off the
# centre, as wide as the body less 0.14 um.

proc resistor {name type x y w l {angle 0}} {
    device $name $type w $w l $l wmin $w bar 0 guard 0
    place $name $x $y $angle
}

# Legs stacked on a pitch of l + 1.2 um. Neighbouring heads share one Metal2
# band with a via2 row under Metal3, so the bands alternate between the two
# nets. Returns the band centres from the bottom.
proc leg_stack {names x y w l} {
    set pitch [expr {$l + 1.2}]
    set half [expr {$w / 2.0 - 0.07}]
    set head [expr {$l / 2.0 + 0.24}]
    set bands {}
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        set centre [expr {$y + $i * $pitch}]
        resistor [lindex $names $i] rppd $x $centre $w $l
        if {$i == 0} {lappend bands [expr {$centre - $head}]}
        if {$i < $count - 1} {
            set lo [expr {$centre + $l / 2.0 + 0.055}]
            set hi [expr {$centre + $pitch - $l / 2.0 - 0.055}]
            rect metal2 [expr {$x - $half}] $lo [expr {$x + $half}] $hi
            lappend bands [expr {($lo + $hi) / 2.0}]
        } else {
            lappend bands [expr {$centre + $head}]
        }
    }
    foreach band $bands {
        rect metal3 [expr {$x - $half}] [expr {$band - 0.185}] [expr {$x + $half}] [expr {$band + 0.185}]
        rect via2 [expr {$x - $half + 0.1}] [expr {$band - 0.1}] [expr {$x + $half - 0.1}] [expr {$band + 0.1}]
    }
    return $bands
}

# ---------------------------------------------------------------------------
# RF transistors
# sg13_lv_nmos rows of 2 um fingers at l = 0.13 on a 0.51 um pitch, with one
# dummy finger at each end. Stripes are numbered 0 to nf from the left; odd
# stripes and both outer stripes are sources, the other even ones drains. The
# generator puts a gate pad at both ends of every finger, 0.08 um apart, so
# each row of pads gets a Metal1 and a Metal2 bar (M1.b, M2.d). The device is
# flattened so that each dummy's pads can be cut back and tied to its outer
# stripe, which makes the dummy a shorted device that LVS drops. Rows stack on
# a 3.18 um pitch and share their guard rings.

proc rf_finger {nf j} {return [expr {($j - ($nf - 1) / 2.0) * 0.51}]}
proc rf_stripe {nf k} {return [expr {($k - $nf / 2.0) * 0.51}]}

proc rf_row {name x y nf} {
    device $name sg13_lv_nmos w 2 l 0.13 nf $nf guard 1
    place $name $x $y
    select cell $name
    flatten -doinplace
    select clear
    # drop the generator's port labels, which would name nets in the top cell
    set half [expr {$nf * 0.255 + 1.0}]
    box [expr {$x - $half}] [expr {$y - 2.1}] [expr {$x + $half}] [expr {$y + 2.1}]
    erase labels
    set last [expr {$nf - 1}]
    foreach s {1 -1} {
        set lo [expr {$y + $s * 1.115}]
        set hi [expr {$y + $s * 1.325}]
        foreach dummy [list 0 $last] inner [list 1 [expr {$nf - 2}]] outer [list 0 $nf] side {1 -1} {
            set fd [expr {$x + [rf_finger $nf $dummy]}]
            set fi [expr {$x + [rf_finger $nf $inner]}]
            set so [expr {$x + [rf_stripe $nf $outer]}]
            wipe via1 [expr {$fd - 0.2}] [expr {$y + $s * 1.0}] [expr {$fd + 0.2}] [expr {$y + $s * 1.4}]
            wipe metal2 [expr {$fd - 0.2}] [expr {$y + $s * 1.0}] [expr {$fd + 0.2}] [expr {$y + $s * 1.4}]
            wipe metal1 [expr {$fd + $side * 0.13}] $lo [expr {$fi - $side * 0.155}] $hi
            rect metal1 [expr {$fd - $side * 0.215}] $lo [expr {$fd + $side * 0.13}] $hi
            rect metal1 [expr {$so - 0.13}] [expr {$y + $s * 0.93}] [expr {$so + 0.13}] $hi
        }
        set f1 [expr {$x + [rf_finger $nf 1]}]
        set f2 [expr {$x + [rf_finger $nf [expr {$nf - 2}]]}]
        rect metal1 [expr {$f1 - 0.155}] $lo [expr {$f2 + 0.155}] $hi
        rect metal2 [expr {$f1 - 0.1}] [expr {$y + $s * 1.075}] [expr {$f2 + 0.1}] [expr {$y + $s * 1.365}]
    }

    # drain bus above the row's centre line, source bus below, in Metal3
    set left [expr {$x + [rf_stripe $nf 0] - 0.1}]
    set right [expr {$x + [rf_stripe $nf $nf] + 0.1}]
    rect metal3 $left [expr {$y + 0.15}] $right [expr {$y + 0.75}]
    rect metal3 $left [expr {$y - 0.75}] $right [expr {$y - 0.15}]
    for {set k 0} {$k <= $nf} {incr k} {
        set stripe [expr {$x + [rf_stripe $nf $k]}]
        if {$k % 2 == 0 && $k != 0 && $k != $nf} {
            rect via2 [expr {$stripe - 0.1}] [expr {$y + 0.25}] [expr {$stripe + 0.1}] [expr {$y + 0.65}]
        } else {
            rect via2 [expr {$stripe - 0.1}] [expr {$y - 0.65}] [expr {$stripe + 0.1}] [expr {$y - 0.25}]
        }
    }
}

# gate bars of a row out to a Metal2 spine at one side
proc rf_gate_exit {x y nf side spine} {
    set edge [expr {$x + $side * ([rf_finger $nf [expr {$nf - 2}]] + 0.1)}]
    foreach s {1 -1} {
        rect metal2 $edge [expr {$y + $s * 1.075}] $spine [expr {$y + $s * 1.365}]
    }
}

# both outer stripes to the guard ring, for a body on the source
proc rf_body_tie {x y nf} {
    set half [expr {$nf * 0.255}]
    rect metal1 [expr {$x - $half - 0.5}] [expr {$y - 0.93}] [expr {$x - $half}] [expr {$y + 0.93}]
    rect metal1 [expr {$x + $half}] [expr {$y - 0.93}] [expr {$x + $half + 0.5}] [expr {$y + 0.93}]
}

# Metal4 comb over a device's rows: straps 0.66 um wide on a 0.9 um pitch, 0.24 um apart as
# M4.e asks beside lines wider than 0.39 um, alternately drain and source, each with a via3 on
# its own bus of every row. Drain straps run up to y_drain, source straps down to y_source.
proc rf_comb {x rows half y_drain y_source} {
    set count [expr {int(floor(($half - 0.6) / 0.9))}]
    set lowest [lindex $rows 0]
    set highest [lindex $rows end]
    for {set i [expr {-$count}]} {$i <= $count} {incr i} {
        set centre [expr {$x + $i * 0.9}]
        if {($i + $count) % 2 == 0} {
            rect metal4 [expr {$centre - 0.33}] [expr {$lowest + 0.15}] [expr {$centre + 0.33}] $y_drain
            foreach row $rows {
                rect via3 [expr {$centre - 0.25}] [expr {$row + 0.3}] [expr {$centre + 0.25}] [expr {$row + 0.6}]
            }
        } else {
            rect metal4 [expr {$centre - 0.33}] $y_source [expr {$centre + 0.33}] [expr {$highest - 0.15}]
            foreach row $rows {
                rect via3 [expr {$centre - 0.25}] [expr {$row - 0.6}] [expr {$centre + 0.25}] [expr {$row - 0.3}]
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Bias transistors
# Fingers of 5 um with a gate pad row at both ends and drain and source buses
# in Metal3 as for the RF rows. Even stripes are sources, tied to the ring.

proc bias_pitch {l} {return [expr {$l + 0.38}]}

proc bias_fet {name type x y nf l} {
    device $name $type w 5 l $l nf $nf guard 1
    place $name $x $y
    set pitch [bias_pitch $l]
    set half [expr {$nf * $pitch / 2.0}]
    rect metal3 [expr {$x - $half - 0.1}] [expr {$y + 0.3}] [expr {$x + $half + 0.1}] [expr {$y + 1.5}]
    rect metal3 [expr {$x - $half - 0.1}] [expr {$y - 1.5}] [expr {$x + $half + 0.1}] [expr {$y - 0.3}]
    for {set k 0} {$k <= $nf} {incr k} {
        set stripe [expr {$x - $half + $k * $pitch}]
        if {$k % 2 == 0} {
            rect via2 [expr {$stripe - 0.1}] [expr {$y - 1.4}] [expr {$stripe + 0.1}] [expr {$y - 0.4}]
        } else {
            rect via2 [expr {$stripe - 0.1}] [expr {$y + 0.4}] [expr {$stripe + 0.1}] [expr {$y + 1.4}]
        }
    }
    # outer source stripes to the ring
    rect metal1 [expr {$x - $half - 0.5}] [expr {$y - 2.3}] [expr {$x - $half}] [expr {$y + 2.3}]
    if {$nf % 2 == 0} {
        rect metal1 [expr {$x + $half}] [expr {$y - 2.3}] [expr {$x + $half + 0.5}] [expr {$y + 2.3}]
    }
    # A bar on the pads would sit too close to the stripes (M2.b) and the
    # ring (M1.e), so the top pads join in Metal3 over a via2 each.
    for {set j 0} {$j < $nf} {incr j} {
        set finger [expr {$x - $half + ($j + 0.5) * $pitch}]
        rect via2 [expr {$finger - 0.1}] [expr {$y + 2.62}] [expr {$finger + 0.1}] [expr {$y + 2.82}]
        # the 0.28 um pads of a short gate are below the Metal2 minimum area (M2.d)
        if {$l < 1} {
            foreach s {1 -1} {
                rect metal2 [expr {$finger - 0.14}] [expr {$y + $s * 2.575}] [expr {$finger + 0.14}] [expr {$y + $s * 3.1}]
            }
        }
    }
    rect metal3 [expr {$x - $half + 0.2}] [expr {$y + 2.6}] [expr {$x + $half - 0.2}] [expr {$y + 2.84}]
}

# a drain that is also its gate: Metal3 from the bus to a via2 on the gate bar,
# at the stripe between the first two fingers
proc bias_diode {x y nf l} {
    set pitch [bias_pitch $l]
    set stripe [expr {$x - $nf * $pitch / 2.0 + $pitch}]
    rect metal3 [expr {$stripe - 0.15}] [expr {$y + 0.3}] [expr {$stripe + 0.15}] [expr {$y + 2.84}]
}

# ---------------------------------------------------------------------------
# Floor plan
# Three rows of 45 um capacitors on a 50 um pitch. The signal capacitors run
# along the top from Cin at the left edge to Cout at the right edge, the
# decoupling sits along the bottom with its bottom plates joined into the vss2
# plate, and the stages and the bias fill the middle band, each stage stacked
# from its degeneration up to its drain plate in the row above.
#
#   top     Cin    Cf1    Cc     Cf2    Cm, Rcm  Cout
#   middle  R1s    stage1 bias   stage2 Cg3      snubber, Rdamp
#   bottom  Cdec1  Cdec_a Cdec_b Cdec_c Cdec_d   Cdec_e

set right_edge 300
set top_edge 182

# ---------------------------------------------------------------------------
# capacitors

mim xcin 25 157 45
mim xcf1 75 157 45
mim xcc 125 157 41
mim xcf2 175 157 45
mim xcout 275 157 45
mim xcdec1 25 25 45
foreach name {xcdec_a xcdec_b xcdec_c xcdec_d xcdec_e} x {75 125 175 225 275} {
    mim $name $x 25 45
}
mim xcg3 225 108 45

pin rfin 1 metal5 0 150 2 165
pin rfout 2 metal5 298 150 $right_edge 165

# Cf1 and Cc share D1 on their bottom plates
rect metal5 98 145 104 170
pin ld1 3 metal5 70 180 80 $top_edge

pin vdd1 4 metal6 0 20 3 30

# decoupling: top plates a to c on vdd, d and e on damp, bottom plates on vss2
foreach x {100 150 250} {
    rect metal6 [expr {$x - 2.8}] 20 [expr {$x + 2.8}] 30
}
foreach x {100 150 200 250} {
    rect metal5 [expr {$x - 2}] 20 [expr {$x + 2}] 30
}
pin vdd 8 metal6 120 0 130 3

# ---------------------------------------------------------------------------
# vss1
# One Metal5 trunk under the bias row joins Cdec1's bottom plate, the bias
# returns, both filter capacitors and a 16 um riser to the Rs1 plate. The pin
# sits on that plate over the Rs1 legs, since stage 1's whole current returns
# there. About 15 squares of Metal5 (1.3 ohm) lie between the pin and the trunk,
# which the replicas' 110 and 73 ohm resistors and Cdec1 see instead.

rect metal5 2 48 48 51
rect metal5 2 50 156 58
rect metal5 36 58 52 116.2
rect metal5 47 112 82 116.2
pin vss1 9 metal5 56 112.5 68 115.7

# ---------------------------------------------------------------------------
# R1s legs, vdd1 on the outer bands and vdd on the middle one

set bands [leg_stack {xr1s_a xr1s_b} 24 63 10 0.5]
foreach band [list [lindex $bands 0] [lindex $bands 2]] {
    rect via3 19.3 [expr {$band - 0.1}] 19.9 [expr {$band + 0.1}]
}
rect metal4 19.2 [expr {[lindex $bands 0] - 0.2}] 20.0 [expr {[lindex $bands 2] + 0.2}]
rect metal4 14 62.4 20.0 65.6
stack 14.5 62.5 17.5 65.5 4 6
rect metal6 14.1 40 17.9 66
set middle [lindex $bands 1]
rect via3 27.6 [expr {$middle - 0.1}] 28.4 [expr {$middle + 0.1}]
rect metal4 27.5 [expr {$middle - 0.25}] 34.1 [expr {$middle + 0.25}]
stack 31 62.5 34 65.5 4 6
rect metal6 30.6 62.1 57 65.9
rect metal6 53 40 57 65.9

# ---------------------------------------------------------------------------
# stage 1

set m1_rows {119.32 122.5}
foreach name {xm1_a xm1_b} row $m1_rows {
    rf_row $name 62 $row 32
    rf_gate_exit 62 $row 32 -1 52.44
}
rect metal2 52.44 117.9 52.94 124.0

# Rs1 legs under M1, s1 on the middle band
set bands [leg_stack {xrs1_a xrs1_b} 62 113.5 27 0.5]
rf_comb 62 $m1_rows 8.26 126.5 [expr {[lindex $bands 1] - 0.35}]
for {set i -8} {$i <= 8} {incr i} {
    set centre [expr {62 + $i * 0.9}]
    if {($i + 8) % 2 == 1} {
        set band [lindex $bands 1]
        rect via3 [expr {$centre - 0.25}] [expr {$band - 0.1}] [expr {$centre + 0.25}] [expr {$band + 0.1}]
    } else {
        foreach band [list [lindex $bands 0] [lindex $bands 2]] {
            rect metal4 [expr {$centre - 0.25}] [expr {$band - 0.25}] [expr {$centre + 0.25}] [expr {$band + 0.25}]
            rect via3 [expr {$centre - 0.1}] [expr {$band - 0.1}] [expr {$centre + 0.1}] [expr {$band + 0.1}]
            rect via4 [expr {$centre - 0.1}] [expr {$band - 0.1}] [expr {$centre + 0.1}] [expr {$band + 0.1}]
        }
    }
}
probe s1 metal3 60 [expr {[lindex $bands 1] - 0.1}] 60.4 [expr {[lindex $bands 1] + 0.1}]

# M1's ring drops onto the top vss1 head of Rs1
rect metal1 70.0 115.6 70.75 117.81

# D1 collector under Cf1's bottom plate
rect metal4 54 126 70 137
rect via4 54.5 134.5 69.5 136.5

# g1 from Cin's top plate down to M1's gate spine
stack 41 119 46 123 2 6
rect metal6 40.6 118.6 46.4 135.5
rect metal2 46 119 52.94 123
probe g1 metal2 52.44 120 52.94 120.4

# Rf1 from g1 up to Cf1's top plate
resistor xrf1 rppd 50.5 129 2 1.3
rect metal2 49.6 119 51.4 128.3
rect metal2 49.57 129.7 51.43 131.6
stack 49.7 130.2 51.3 131.6 2 6
rect metal6 49.3 129.8 55 137

# replica1, a two-finger slice of M1 beside it
rf_row xreplica1 80 119.32 4
rect via2 79.9 120.44 80.1 120.64
rect metal3 79.85 119.47 80.15 120.7
rect metal3 81.0 119.47 84.3 120.07
rect via3 83.6 119.57 84.2 119.97

# rdegen1 under the replica, rsource1 on its top head, vss1 on the bottom one
resistor xrdegen1 rppd 80 114.5 2 0.6
rect metal4 79.6 114.8 80.4 119.1
rect via3 79.7 118.62 80.3 119.12
stack 79.5 114.94 80.5 115.14 2 3
rect via3 79.5 114.94 80.5 115.14
stack 79.3 113.86 80.7 114.06 2 5
rect metal1 78.1 113.8 78.6 117.8
rect metal1 78.1 113.8 79.3 114.1

# Rb1 from g1 down to the replica1 line
resistor xrb1 rhigh 44 113 1 3.2
rect metal2 43.6 114.7 44.4 119
rect metal2 43.6 110.5 44.4 111.3
rect via2 43.7 110.6 44.3 111.2
rect metal3 43.6 110.5 84.3 111.3
rect via3 83.6 110.6 84.2 111.2

# replica1 line from the replica down to psource1, with filter1 on it
rect metal4 83.5 88.0 84.3 120.1
rect metal4 83.5 88.0 98.7 88.8
rect metal4 83.5 112.0 102.1 115.0
mim xfilter1 100 100 20
rect metal6 98.6 109 102.4 115.4
stack 99 112 102 115 4 6
rect metal5 89.4 58 91 90

# ---------------------------------------------------------------------------
# bias
# The nfet reference and both sinks share one gate bar (iref). Each pfet diode
# shares its gate bar with its source, and the sinks' drains rise in Metal4.

foreach name {xreference xsink1 xsink2} x {96 104.5 113} {
    bias_fet $name sg13_lv_nmos $x 64 4 1
    rect metal1 [expr {$x - 1}] 57.2 [expr {$x + 1}] 60.95
    stack [expr {$x - 0.9}] 57.0 [expr {$x + 0.9}] 57.8 1 5
}
bias_diode 96 64 4 1
rect metal3 93.5 66.6 115.5 66.84
rect metal3 93.6 66.5 94.2 70.8
rect metal3 0 69.8 94.2 70.8
pin iref 7 metal3 0 69.8 1 70.8

foreach {name x nf} {xpdiode1 92 3 xpsource1 106 20 xpdiode2 119.5 2 xpsource2 129 12} {
    bias_fet $name sg13_lv_pmos $x 80 $nf 0.5
    rect metal1 [expr {$x - 0.6}] 83.05 [expr {$x + 0.6}] 86.6
    stack [expr {$x - 0.5}] 85.5 [expr {$x + 0.5}] 86.5 1 6
}
rect metal6 90 84.6 136 87.4
bias_diode 92 80 3 0.5
bias_diode 119.5 80 2 0.5
rect metal3 91 82.6 114.5 82.84
rect metal3 119 82.6 134.7 82.84

# pmirror1 and pmirror2
rect via3 102.0 64.6 102.6 65.2
rect metal4 101.9 64.5 102.7 74.3
rect metal4 92.2 73.5 102.7 74.3
rect metal4 92.2 73.5 93.0 81.2
rect via3 92.3 80.6 92.9 81.2
rect via3 114.6 64.6 115.2 65.2
rect metal4 114.5 64.5 115.3 76.3
rect metal4 114.5 75.5 120.3 76.3
rect metal4 119.5 75.5 120.3 81.2
rect via3 119.6 80.6 120.2 81.2

# psource1's drain to the replica1 line
rect via3 98.0 80.6 98.6 81.2
rect metal4 97.9 80.5 98.7 88.8

# psource2's drain to the replica2 line, with filter2 on it
rect via3 133.6 80.6 134.2 81.2
rect metal4 133.5 80.5 134.3 89.4
rect metal4 127.0 88.6 148.8 89.4
mim xfilter2 128 100 20
rect metal6 125.6 109 129.4 115.4
stack 126 112 129 115 4 6
rect metal4 127 88.6 128 115
rect metal5 137 58 138.6 90

# replica2, a two-finger slice of M2 beside it
rf_row xreplica2 152 92.32 4
rect via2 151.9 93.44 152.1 93.64
rect metal3 151.85 92.47 152.15 93.7
rect metal3 148 92.47 151.0 93.07
rect via3 148.1 92.57 148.7 92.97
rect metal4 148.0 88.6 148.8 93.1

resistor xrdegen2 rppd 152 87.5 3 0.6
rect metal4 151.6 87.8 152.4 92.1
rect via3 151.7 91.62 152.3 92.12
stack 151.5 87.94 152.5 88.14 2 3
rect via3 151.5 87.94 152.5 88.14
stack 151.0 86.86 153.0 87.06 2 5
rect metal5 150.5 58 153.5 87.2
rect metal1 149.8 86.8 150.3 90.81
rect metal1 149.8 86.8 151.0 87.1

# Rb2 from the replica2 line up to g2
resistor xrb2 rhigh 147 97 1 3.2
stack 146.6 95.06 147.4 95.26 2 3
rect via3 146.6 95.06 147.4 95.26
rect metal4 146.5 88.6 147.5 95.4
rect metal2 146.6 98.6 157.1 99.1

# ---------------------------------------------------------------------------
# stage 2, M3 above M2

set m2_rows {92.32 95.5}
foreach name {xm2_a xm2_b} row $m2_rows {
    rf_row $name 175 $row 52
    rf_gate_exit 175 $row 52 -1 157.1
}
rect metal2 157.1 90.9 157.6 99.6

# M2's ring and replica2's ring to rdegen2's vss1 head
rect metal1 149.8 89.9 161.5 90.81

# Rs2 legs under M2, s2 on the second and fourth bands
set bands [leg_stack {xrs2_a xrs2_b xrs2_c xrs2_d} 175 83.2 32.8 0.5]
# two strips, since Metal5 wider than 30 um needs slits (Slt.c.M5)
rect metal5 158 48 172.0 89.2
rect metal5 172.6 48 192 89.2
rf_comb 175 $m2_rows 13.36 100.5 [expr {[lindex $bands 1] - 0.35}]
for {set i -14} {$i <= 14} {incr i} {
    set centre [expr {175 + $i * 0.9}]
    if {($i + 14) % 2 == 1} {
        foreach band [list [lindex $bands 1] [lindex $bands 3]] {
            rect via3 [expr {$centre - 0.25}] [expr {$band - 0.1}] [expr {$centre + 0.25}] [expr {$band + 0.1}]
        }
    } else {
        foreach band [list [lindex $bands 0] [lindex $bands 2] [lindex $bands 4]] {
            rect metal4 [expr {$centre - 0.25}] [expr {$band - 0.25}] [expr {$centre + 0.25}] [expr {$band + 0.25}]
            rect via3 [expr {$centre - 0.1}] [expr {$band - 0.1}] [expr {$centre + 0.1}] [expr {$band + 0.1}]
            rect via4 [expr {$centre - 0.1}] [expr {$band - 0.1}] [expr {$centre + 0.1}] [expr {$band + 0.1}]
        }
    }
}
probe s2 metal3 170 [expr {[lindex $bands 1] - 0.1}] 170.4 [expr {[lindex $bands 1] + 0.1}]
pin vss2 10 metal5 176 60 186 70

# g2 from Cc's top plate to M2's gate spine, and Rf2 from g2 to Cf2's top plate
rect metal6 140 95.5 145.3 137.5
rect metal6 140 95.5 158.4 100.5
stack 154.5 96.5 157.5 99.5 2 6
probe g2 metal2 157.1 93 157.6 93.4
resistor xrf2 rppd 150 128 2 4.4
rect metal2 149.07 130.255 150.93 131.6
stack 149.3 130.5 150.7 131.5 2 6
rect metal6 148.9 130.1 156 137
rect metal2 149.07 122.4 150.93 125.745
stack 149.3 122.5 150.7 123.9 2 6
rect metal6 145 122.1 151.1 124.3

# M3 in its own p-well, body on casc
set m3_rows {105.78 108.96 112.14 115.32 118.5}
foreach name {xm3_a xm3_b xm3_c xm3_d xm3_e} row $m3_rows {
    rf_row $name 175 $row 42
    rf_gate_exit 175 $row 42 1 187.11
    rf_body_tie 175 $row 42
}
rf_comb 175 $m3_rows 10.81 127.5 98.0

# casc plate between the two devices
rect metal4 161.5 98.0 188.5 100.5
probe casc metal4 170 98.5 170.4 98.9

# D2 collector under Cf2's bottom plate, and the ld2 pin
rect metal4 163 126 187 137
rect via4 163.5 134.5 186.5 136.5
pin ld2 5 metal5 170 180 180 $top_edge

# Isolated p-well: nBuLay 2.8 um past the device's p-well, and an n-well ring
# 2 um wide across its edge with an n-tap strip on vdd. The well's junction to
# nBuLay loads casc and is not in the extraction, so the box stays as tight as
# the rules allow.
set well {163.32 103.73 186.68 120.55}
lassign $well wx1 wy1 wx2 wy2
rect dnwell [expr {$wx1 - 2.8}] [expr {$wy1 - 2.8}] [expr {$wx2 + 2.8}] [expr {$wy2 + 2.8}]
rect nwell [expr {$wx1 - 3.8}] [expr {$wy1 - 3.8}] [expr {$wx2 + 3.8}] [expr {$wy1 - 1.8}]
rect nwell [expr {$wx1 - 3.8}] [expr {$wy2 + 1.8}] [expr {$wx2 + 3.8}] [expr {$wy2 + 3.8}]
rect nwell [expr {$wx1 - 3.8}] [expr {$wy1 - 3.8}] [expr {$wx1 - 1.8}] [expr {$wy2 + 3.8}]
rect nwell [expr {$wx2 + 1.8}] [expr {$wy1 - 3.8}] [expr {$wx2 + 3.8}] [expr {$wy2 + 3.8}]
rect ntap 188.8 102.5 190.15 121.5
rect ntapc 189.2 103 189.9 121
rect metal1 189.3 96 189.9 103.2
rect metal1 189.3 96 194 97

# g3 from M3's gate bars to Cg3's top plate in one wide step. Cg3 sits right
# beside M3 because inductance in this path lowers K at ff_cold.
rect metal2 186.61 104 198.43 120
stack 191 105 195 119 2 6
rect metal6 190.6 104.6 204 119.4
probe g3 metal2 196 110 196.4 110.4

# Rg3 from vdd to g3, with vdd brought up from Cdec_c's top plate
resistor xrg3 rppd 198 100 1 2.6
rect metal2 197.57 101.355 198.43 104.5
rect metal2 193.9 95.4 198.43 98.645
stack 194 95.5 197 98.5 1 6
rect metal6 193.6 40 197.3 98.9

# Cg3's bottom plate down to Cdec_d's, part of the vss2 plate
rect metal5 202 48 222 85
rect metal5 226 48 248 85

# bias vdd bar down to Cdec_b's top plate
rect metal6 130 40 134 87.4

# ---------------------------------------------------------------------------
# output match: Cm on D2, Rcm to Cg3's plate

mim xcm 210 170 13.7
rect metal5 198 165 201.2 175
rect via5 199.6 165.5 200.8 174.5
rect metal6 199.2 165.1 204 174.9
resistor xrcm rppd 231 150 30 0.5
stack 216.2 150.39 245.8 150.59 2 3
rect metal3 210.4 150.29 216.2 152.5
stack 210.5 150.4 213.5 152.4 3 5
rect metal5 208 150.3 215.5 163
stack 216.2 149.41 245.8 149.61 2 5
rect metal5 216.1 131 245.9 149.71

# ---------------------------------------------------------------------------
# output snubber, Rsnub from lm to Csnub on the vss2 plate

resistor xrsnub rppd 262 124 4 0.5
rect metal2 260.07 124.305 263.93 128.2
stack 260.2 126 263.8 128 2 6
rect metal6 259.8 125.6 264.2 135.5
rect metal2 260.07 119.4 263.93 123.695
stack 260.2 119.5 263.8 121.5 2 6
rect metal6 259.8 114 264.2 121.9
mim xcsnub 262 112 5.8
rect metal5 248 109 259 115
pin lm 6 metal6 270 179 280 $top_edge

# ---------------------------------------------------------------------------
# Rdamp from vdd to the damp plates

resistor xrdamp rppd 275 62 22 0.5
rect metal2 264.07 59.0 285.93 61.695
stack 264.5 57.3 285.5 59.3 2 6
rect metal6 264.1 45 285.9 59.7
rect metal2 264.07 62.305 285.93 65.2
stack 264.5 64 285.5 66 2 6
rect metal6 193.6 63.6 286 66.4

# ---------------------------------------------------------------------------
# Save before any check. A GDS written after drc in the same session can lose
# the resistor markers.

catch {cellname delete (UNNAMED)}
writeall force
save core
gds write core_magic.gds
quit -noprompt
