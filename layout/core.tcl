# thimble core layout

# Coordinates are in um. Each npn13G2 is placed by the centre of its first
# emitter finger, so the pin geometry below is the PCell's own.

set build build/layout

# read the kit's npn13G2 PCells as they are
gds readonly true
gds rescale false
foreach nx {1 4 8} {
    gds read $build/npn13G2_nx$nx.gds
}
cellname create core
load core
box values 0 0 0 0

# paint helpers
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

set vias {}
set enclosure {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6} via6 {m6 m7}}

# Cuts are painted last, so that no later metal breaks them. Magic draws each
# cut array 5 nm inside the area, so both metals get 60 nm more for the
# endcap rules, and TopMetal1 gets 0.35 um more for TV1.d.
proc via {type x0 y0 x1 y1} {
    lassign [dict get $::enclosure $type] lower upper
    set grow 0.06
    rect $lower [expr {min($x0, $x1) - $grow}] [expr {min($y0, $y1) - $grow}] [expr {max($x0, $x1) + $grow}] [expr {max($y0, $y1) + $grow}]
    if {$type eq "via5"} { set grow 0.35 }
    rect $upper [expr {min($x0, $x1) - $grow}] [expr {min($y0, $y1) - $grow}] [expr {max($x0, $x1) + $grow}] [expr {max($y0, $y1) + $grow}]
    lappend ::vias [list $type $x0 $y0 $x1 $y1]
}

proc stack {from to x0 y0 x1 y1} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x0 $y0 $x1 $y1
    }
}

proc pin {name layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    label $name c $layer
}

# device placement, with a left-right flip for the right half
proc npn {name nx x y flip} {
    box values 0 0 0 0
    if {$flip} {
        getcell npn13G2_nx$nx h child 0 0 parent $x $y
    } else {
        getcell npn13G2_nx$nx child 0 0 parent $x $y
    }
    identify $name
    select clear
    set ::device($name) [list $nx $x $y $flip]
}

# device-local rectangles and vias
proc local {name lx0 ly0 lx1 ly1} {
    lassign $::device($name) nx x y flip
    if {$flip} {
        return [list [expr {$x - $lx1}] [expr {$y + $ly0}] [expr {$x - $lx0}] [expr {$y + $ly1}]]
    }
    return [list [expr {$x + $lx0}] [expr {$y + $ly0}] [expr {$x + $lx1}] [expr {$y + $ly1}]]
}
proc drect {name layer lx0 ly0 lx1 ly1} {
    rect $layer {*}[local $name $lx0 $ly0 $lx1 $ly1]
}
proc dvia {name type lx0 ly0 lx1 ly1} {
    via $type {*}[local $name $lx0 $ly0 $lx1 $ly1]
}
proc dstack {name from to lx0 ly0 lx1 ly1} {
    stack $from $to {*}[local $name $lx0 $ly0 $lx1 $ly1]
}

# PCell pin geometry: emitter Metal2 and both bars span the fingers
proc span {name} {
    set nx [lindex $::device($name) 0]
    return [list -0.925 [expr {($nx - 1) * 1.85 + 0.925}]]
}

# emitter to a plate on Metal3 or Metal4, in the lower part of the emitter so
# that a collector strap above keeps the 0.6 um wide-metal space
proc emitter_plate {name bottom {layer m3}} {
    lassign [span $name] e0 e1
    dstack $name 2 [string index $layer end] [expr {$e0 + 0.06}] -0.72 [expr {$e1 - 0.06}] 0.04
    drect $name $layer $e0 $bottom $e1 0.1
}

# collector bar widened upward on Metal1 and taken to Metal3
proc collector_tap {name top level} {
    lassign [span $name] e0 e1
    drect $name m1 $e0 1.02 $e1 $top
    dstack $name 1 $level [expr {$e0 + 0.06}] 1.08 [expr {$e1 - 0.06}] [expr {$top - 0.06}]
}

# Via1 along the whole base bar into a Metal2 plate below it, which runs out
# past both ends of the bar by reach0 and reach1; the plate keeps 0.25 um from
# the emitter's Metal2
proc base_plate {name reach0 reach1 {bottom -2.0}} {
    lassign [span $name] e0 e1
    drect $name m2 [expr {$e0 - $reach0}] $bottom [expr {$e1 + $reach1}] -1.04
    lappend ::vias [list via1 {*}[local $name [expr {$e0 + 0.025}] -1.24 [expr {$e1 - 0.025}] -1.04]]
}

# substrate ring of a device: contacts on all four sides under a Metal1 strap
proc ring_strap {name} {
    set nx [lindex $::device($name) 0]
    set right [expr {($nx - 1) * 1.85 + 3.15}]
    foreach {x0 y0 x1 y1} [list -3.15 -3.13 $right -2.63  -3.15 3.08 $right 3.58 \
                               -3.15 -3.13 -2.65 3.58  [expr {$right - 0.5}] -3.13 $right 3.58] {
        drect $name psd $x0 $y0 $x1 $y1
        drect $name m1 $x0 $y0 $x1 $y1
    }
    foreach {x0 y0 x1 y1} [list -3.0 -3.03 [expr {$right - 0.15}] -2.73  -3.0 3.18 [expr {$right - 0.15}] 3.48 \
                               -3.05 -2.48 -2.75 2.93  [expr {$right - 0.4}] -2.48 [expr {$right - 0.1}] 2.93] {
        drect $name psc $x0 $y0 $x1 $y1
    }
}

# outer extent of a device's ring
proc ring_extent {name} {
    set nx [lindex $::device($name) 0]
    lassign [local $name -3.15 0 [expr {($nx - 1) * 1.85 + 3.15}] 0] x0 y0 x1
    return [list $x0 $x1]
}

# row of substrate contacts under a Metal1 strap
proc tie_row {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    rect psc [expr {min($x0, $x1) + 0.15}] [expr {$y0 + 0.15}] [expr {max($x0, $x1) - 0.15}] [expr {$y1 - 0.15}]
}

# fill exclusion, added to the GDS by layout/nofill.py
set nofill {}
proc nofill {x0 y0 x1 y1} {
    lappend ::nofill [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# shorted dummy: collector, base and emitter to a Metal3 plate on ground
proc dummy {name x y flip} {
    npn $name 1 $x $y $flip
    drect $name m1 0.9 1.01 1.9 1.25
    drect $name m1 0.9 -1.26 1.9 -1.02
    drect $name m1 1.4 -1.26 1.9 1.25
    dstack $name 1 3 1.45 -0.7 1.85 0.7
    dvia $name via2 -0.865 -0.72 0.865 0.71
    drect $name m3 -0.925 -0.9 2.0 0.9
}

# Floorplan
#   rows, bottom to top: driver (y = 0), common emitter (ce), cascode (cas)
#   units are placed ABBA about x = 0, the right half flipped
set gap 1.0
set ce 29.7
set cas [expr {$ce + 8.2}]
set half8 9.625
set half4 5.925
set half1 3.15

set c6 [expr {$half1 + $gap + $half8}]
set c4 [expr {$c6 + 2 * $half8 + $gap}]
set cdummy [expr {$c4 + $half8 + $gap + $half1}]
set c1 [expr {$half1 + $gap + $half4}]
set cdrvdummy [expr {$c1 + $half4 + $gap + $half1}]

# output row: Q4 Q6 Q12 Q7 Q5, p n ref n p
npn Q4 8 [expr {-$c4 - 6.475}] $ce 0
npn Q6 8 [expr {-$c6 - 6.475}] $ce 0
npn Q12 1 0 $ce 0
npn Q7 8 [expr {$c6 + 6.475}] $ce 1
npn Q5 8 [expr {$c4 + 6.475}] $ce 1
dummy D3 [expr {-$cdummy}] $ce 1
dummy D4 $cdummy $ce 0

# cascode row, each unit above its own common-emitter unit
npn Q8 8 [expr {-$c4 - 6.475}] $cas 0
npn Q10 8 [expr {-$c6 - 6.475}] $cas 0
npn Q11 8 [expr {$c6 + 6.475}] $cas 1
npn Q9 8 [expr {$c4 + 6.475}] $cas 1
dummy D5 [expr {-$cdummy}] $cas 1
dummy D6 $cdummy $cas 0

# driver row: Q1 Q3 Q2 with the reference on the axis
npn Q1 4 [expr {-$c1 - 2.775}] 0 0
npn Q3 1 0 0 0
npn Q2 4 [expr {$c1 + 2.775}] 0 1
dummy D1 [expr {-$cdrvdummy}] 0 1
dummy D2 $cdrvdummy 0 0

# Resistors, drawn by Magic's generators without bar contacts
proc resistor {name type cx cy params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params bar 0 guard 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$cx - ($x1 - $x0) / 2.0}] [expr {$cy - ($y1 - $y0) / 2.0}]
    select clear
}

# Driver emitter resistors, in identical rsil strips: four for each driver
# and one for the reference, which keeps the 1:4 ratio by construction. Each
# end has two rows of contacts (end_contact_size 0.5), and four strips give a
# driver 64 contacts an end for its mean current at 0.11 mA a contact.
# rtop and rbottom are the centres of the upper and lower contact rows.
set rlength 62.7
set rwidth 3
set rpitch 4.0
set rtop -6.5
set rdrv [expr {$rtop - $rlength / 2.0 - 0.37}]
set rbottom [expr {$rdrv - $rlength / 2.0 - 0.37}]
set rends {end_contact_size 0.5 res_to_endcont 0.37 vias 0}
set strips {R3 0}
foreach k {1 2 3 4} left {R1 R5 R6 R7} right {R2 R8 R9 R10} {
    lappend strips $left [expr {-$k * $rpitch}] $right [expr {$k * $rpitch}]
}
foreach {name cx} $strips {
    resistor $name rsil $cx $rdrv [list w $rwidth l $rlength {*}$rends]
}

# two rows of Via1 over each end's contacts
foreach {name cx} $strips {
    foreach cy [list $rtop $rbottom] {
        via via1 [expr {$cx - $rwidth / 2.0 + 0.1}] [expr {$cy - 0.305}] [expr {$cx + $rwidth / 2.0 - 0.1}] [expr {$cy + 0.305}]
    }
}

# the groups' centres and half widths
set rx 10.0
set rgroup [expr {1.5 * $rpitch + $rwidth / 2.0}]

# output reference's base resistor in the cascode row's centre slot
set r4 [expr {$ce + 9.3}]
resistor R4 rppd 0 $r4 {w 0.5 l 8.7}

# Ground
#   one bus on Metal3 to Metal5 between the driver and output rows, which
#   every emitter plate joins
set bus0 2.8
set bus1 11.2
set edge [expr {$cdummy + 7.7}]
foreach layer {m3 m4 m5} {
    rect $layer [expr {-$edge}] $bus0 $edge $bus1
}
stack 3 5 [expr {-$edge + 0.3}] [expr {$bus0 + 0.3}] [expr {$edge - 0.3}] [expr {$bus1 - 0.3}]
pin gnd m5 [expr {-$edge}] $bus0 [expr {-$edge + 2}] $bus1
pin gnd m5 [expr {$edge - 2}] $bus0 $edge $bus1

# substrate ties under the bus
rect psd -44 4.95 44 6.05
rect psc -43.8 5.15 43.8 5.85
rect m1 -43.8 5.15 43.8 7.0
stack 1 3 -43.7 6.2 43.7 6.9

# output units and their reference: emitters straight down to the bus on
# Metal4, which keeps the plates further from the base lines
foreach name {Q4 Q6 Q12 Q7 Q5 D3 D4} {
    if {$name in {D3 D4}} {
        drect $name m3 -0.925 [expr {$bus1 - $ce}] 2.0 0.9
    } else {
        emitter_plate $name [expr {$bus1 - $ce}] m4
    }
}

# outer risers: the cascode dummies, the rings' straps, the upper tie row and
# the decoupling capacitors' top plates
set riser0 [expr {$cdummy + 2.6}]
set riser1_out [expr {$cdummy + 4.7}]
foreach side {-1 1} {
    rect m3 [expr {$side * $riser0}] $bus1 [expr {$side * $riser1_out}] [expr {$cas + 5.2}]
}
foreach name {D5 D6} {
    lassign [local $name -0.925 -0.9 2.0 0.9] x0 y0 x1 y1
    rect m3 $x0 $y0 [expr {$x0 < 0 ? -$riser0 : $riser0}] $y1
}

# driver resistors' return: a Metal3 line below them and two risers, each
# wide enough for one driver's peak current
set riser1 [expr {$cdrvdummy + 4.0}]
set return0 [expr {$rbottom - 5.8}]
rect m3 [expr {-$riser1 - 6.2}] $return0 [expr {$riser1 + 6.2}] [expr {$rbottom + 0.4}]
foreach side {-1 1} {
    rect m3 [expr {$side * $riser1}] $return0 [expr {$side * ($riser1 + 6.2)}] $bus0
}
set landing [list R1 $rgroup R3 [expr {$rwidth / 2.0}] R2 $rgroup]
foreach {name half} $landing {
    set cx [expr {$name eq "R1" ? -$rx : ($name eq "R2" ? $rx : 0)}]
    rect m2 [expr {$cx - $half}] [expr {$rbottom - 1.3}] [expr {$cx + $half}] [expr {$rbottom + 0.37}]
    via via2 [expr {$cx - $half + 0.06}] [expr {$rbottom - 1.2}] [expr {$cx + $half - 0.06}] [expr {$rbottom + 0.08}]
}
foreach name {D1 D2} {
    lassign [local $name -0.925 -0.9 2.0 0.9] x0 y0 x1 y1
    rect m3 $x0 $y0 [expr {$x0 < 0 ? -$riser1 : $riser1}] $y1
}

# substrate ties on three sides of the resistors, into the return line, so
# that the strips' body terminal is the substrate they sit on
set tie_x [expr {$rx + $rgroup + 2.5}]
set tie_low [expr {$rbottom - 2.2}]
tie_row [expr {-$tie_x - 0.6}] $tie_low [expr {$tie_x + 0.6}] [expr {$tie_low + 0.6}]
foreach side {-1 1} {
    tie_row [expr {$side * $tie_x}] $tie_low [expr {$side * ($tie_x + 0.6)}] [expr {$rtop + 0.5}]
}
stack 1 3 [expr {-$tie_x + 0.1}] [expr {$tie_low + 0.11}] [expr {$tie_x - 0.1}] [expr {$tie_low + 0.49}]

# Driver
# emitters to their resistors on Metal3; the Metal2 landing above each
# resistor holds enough Via2 for the driver's peak current
foreach {name res} {Q1 R1 Q2 R2 Q3 R3} {
    set half [dict get $landing $res]
    set cx [expr {$res eq "R1" ? -$rx : ($res eq "R2" ? $rx : 0)}]
    emitter_plate $name -1.5
    rect m3 [expr {$cx - $half - 0.06}] [expr {$rtop - 0.4}] [expr {$cx + $half + 0.06}] -1.0
    rect m2 [expr {$cx - $half}] [expr {$rtop - 0.37}] [expr {$cx + $half}] [expr {$rtop + 1.3}]
    via via2 [expr {$cx - $half + 0.06}] [expr {$rtop - 0.08}] [expr {$cx + $half - 0.06}] [expr {$rtop + 1.2}]
}
pin edp m3 [expr {-$rx - 0.5}] -3 [expr {-$rx + 0.5}] -2
pin edn m3 [expr {$rx - 0.5}] -3 [expr {$rx + 0.5}] -2
pin erd m3 -0.4 -3 0.4 -2

# collectors dp and dn up to TopMetal1 and out to the side edges below the
# ground bus, where they carry less capacitance than on Metal2
foreach {name net side} {Q1 dp -1 Q2 dn 1} {
    collector_tap $name 2.6 2
    lassign [span $name] e0 e1
    dstack $name 2 5 [expr {$e0 + 0.06}] 1.08 [expr {$e0 + 1.6}] 1.7
    dvia $name via5 [expr {$e0 + 0.06}] 1.08 [expr {$e0 + 1.6}] 1.7
    lassign [local $name [expr {$e0 - 0.3}] 0.41 [expr {$e0 + 1.95}] 2.05] x0 y0 x1 y1
    rect m6 $x0 $y0 $x1 $y1
    rect m6 [expr {$side * $edge}] -1.2 [expr {$side > 0 ? $x0 : $x1}] 0.44
    pin $net m6 [expr {$side * $edge}] -1.2 [expr {$side * ($edge - 1)}] 0.44
}

# bases with Via1 along the whole bar, out to the side edges on a Metal2
# channel between the driver row and the resistors
set bottom [expr {$return0 - 0.6}]
set channel0 -4.5
set channel1 -3.5
foreach {name net side} {Q1 bdp -1 Q2 bdn 1} {
    base_plate $name 0 0
    drect $name m2 -0.9 $channel0 0.1 -1.04
    lassign [local $name -0.9 0 0.1 0] x0 y0 x1 y1
    rect m2 [expr {$side * $edge}] $channel0 [expr {$side > 0 ? $x0 : $x1}] $channel1
    pin $net m2 [expr {$side * $edge}] $channel0 [expr {$side * ($edge - 1)}] $channel1
}

# reference diode: collector and base joined on Metal1, and out to the bottom
# edge on Metal4 beside the resistors
drect Q3 m1 -2.4 1.01 -0.9 1.25
drect Q3 m1 -2.4 -1.26 -0.9 -1.02
drect Q3 m1 -2.4 -1.26 -1.9 1.25
dstack Q3 1 4 -2.34 -0.4 -1.96 0.4
drect Q3 m4 -2.4 [expr {$bottom}] -1.9 0.46
pin refd m4 {*}[local Q3 -2.4 $bottom -1.9 [expr {$bottom + 0.5}]]
nofill [expr {-$riser1 - 6.2}] $bottom [expr {$riser1 + 6.2}] $bus0
nofill [expr {-$edge}] -1.2 $edge 2.05

# Output stage
# common-emitter collectors up to their own cascode's emitter on Metal3
set strap_top [expr {$cas - $ce + 0.1}]
foreach {unit cascode} {Q4 Q8 Q6 Q10 Q7 Q11 Q5 Q9} {
    collector_tap $unit 2.6 3
    lassign [span $unit] e0 e1
    drect $unit m3 $e0 1.02 $e1 $strap_top
    dvia $cascode via2 [expr {$e0 + 0.06}] -0.72 [expr {$e1 - 0.06}] 0.04
}

# each stack keeps its own middle node, so that every unit is alone on its nets
foreach {name net} {Q4 mp Q5 mp2 Q6 mn Q7 mn2} {
    pin $net m3 {*}[local $name 4.0 5.0 9.0 6.0]
}

# Bases of the output units
#   Each bar is carried out on Metal1 past both ends of the unit to a pad of
#   nine Via1, and a 0.6 um Metal2 drop from each pad runs down to one of two
#   TopMetal2 tracks below the row, landing on a pad with nine cuts each of
#   Via2 to Via4, four TopVia1 and one TopVia2. No base Metal2 lies under the
#   grounded emitter plates. bop leaves at the left edge and bon at the right
#   edge, both on the lower track. At the axis bop jogs up on TopMetal2 and
#   bon crosses under it on a TopMetal1 bridge between the pads of its inner
#   units; bop's TopMetal1 hop to Q5's inner pad mirrors that bridge. Each
#   side has one unit on the lower track with long drops (Q4, Q7) and one on
#   the upper track with short drops (Q5, Q6).
set track_width 2.0
set lower0 [expr {$bus1 + 5.76}]
set lower1 [expr {$lower0 + $track_width}]
set upper0 [expr {$lower1 + 6.0}]
set upper1 [expr {$upper0 + $track_width}]
set drop_top [expr {$ce - 1.44}]
set drop 0.6
set pad 2.0
foreach {name t0 t1} [list Q4 $lower0 $lower1 Q5 $upper0 $upper1 Q6 $upper0 $upper1 Q7 $lower0 $lower1] {
    lassign [span $name] e0 e1

    # the bar carried out on Metal1 past each end of the unit to a Via1 pad,
    # which keeps Metal2 out from under the emitter plate; the Metal1 pad
    # ends 0.06 um past its cuts, 0.24 um from the ring strap beside it
    # (M1.e: 0.22 um beside a line wider than 0.3 um over a run of 1.4 um)
    foreach {mx0 mx1 px0 px1 vx0 vx1} {-2.41 -0.975 -2.45 -1.135 -2.35 -1.25 13.925 15.36 14.085 15.4 14.2 15.3} {
        drect $name m1 $mx0 -1.9 $mx1 -0.5
        drect $name m2 $px0 -1.9 $px1 -0.5
        lappend ::vias [list via1 {*}[local $name $vx0 -1.8 $vx1 -0.6]]
    }

    foreach {lx0 lx1 pad0 pad1} [list [expr {$e0 - 0.375 - $drop}] [expr {$e0 - 0.375}] [expr {$e0 - 0.375 - $pad}] [expr {$e0 - 0.375}] \
                                      [expr {$e1 + 0.375}] [expr {$e1 + 0.375 + $drop}] [expr {$e1 + 0.375}] [expr {$e1 + 0.375 + $pad}]] {
        lassign [local $name $lx0 0 $lx1 0] x0 y0 x1
        rect m2 $x0 $t0 $x1 $drop_top

        # the pad's stack up to the track
        lassign [local $name $pad0 0 $pad1 0] x0 y0 x1
        rect m2 [expr {$x0 + 0.24}] [expr {$t0 + 0.24}] [expr {$x1 - 0.24}] [expr {$t1 - 0.24}]
        via via2 [expr {$x0 + 0.3}] [expr {$t0 + 0.3}] [expr {$x1 - 0.3}] [expr {$t1 - 0.3}]
        stack 3 5 [expr {$x0 + 0.3}] [expr {$t0 + 0.3}] [expr {$x1 - 0.3}] [expr {$t1 - 0.3}]
        via via5 [expr {$x0 + 0.25}] [expr {$t0 + 0.25}] [expr {$x1 - 0.25}] [expr {$t1 - 0.25}]
        via via6 [expr {$x0 + 0.05}] [expr {$t0 + 0.05}] [expr {$x1 - 0.05}] [expr {$t1 - 0.05}]
    }
}
set middle [expr {($lower1 + $upper0) / 2.0}]
set upper [expr {($upper0 + $upper1) / 2.0}]
set lower [expr {($lower0 + $lower1) / 2.0}]

# pads of the inner units, at the ends of bon's bridge
lassign [local Q6 [expr {13.875 + 0.375}] 0 [expr {13.875 + 0.375 + $pad}] 0] bon_left0 y0 bon_left1
lassign [local Q7 [expr {13.875 + 0.375}] 0 [expr {13.875 + 0.375 + $pad}] 0] bon_right0 y0 bon_right1
lassign [local Q5 [expr {-0.925 - 0.375 - $pad}] 0 0 0] x0 y0 track_end

# bop: lower track from the left edge, jog at the axis, upper track to Q5
rect m7 [expr {-$edge}] $lower0 1.0 $lower1
rect m7 -1.0 $lower0 1.0 $upper1
rect m7 -1.0 $upper0 9.3 $upper1
rect m7 23.0 $upper0 $track_end $upper1

# bon: lower track from the right edge, bridge under the jog, upper track to
# Q6 and on past it, which trims its capacitance to bop's
rect m7 $bon_right0 $lower0 $edge $lower1
rect m7 [expr {-$track_end - 9.0}] $upper0 $bon_left1 $upper1
rect m6 $bon_right0 [expr {$lower0 - 0.4}] $bon_right1 [expr {$middle + 1.0}]
rect m6 $bon_left0 [expr {$middle - 1.0}] $bon_right1 [expr {$middle + 1.0}]
rect m6 $bon_left0 [expr {$middle - 1.0}] $bon_left1 [expr {$upper1 + 0.4}]

# bop's TopMetal1 hop from its upper track to Q5's inner pad, the mirror of
# bon's bridge: each net's inner feed of its upper unit passes one TopVia2
# and the outer feed three
lassign [local Q5 [expr {13.875 + 0.375 + $pad}] 0 [expr {13.875 + 0.375}] 0] x0 y0 q5_inner
rect m6 6.9 [expr {$upper - 1.0}] $q5_inner [expr {$upper + 1.0}]
via via6 7.4 [expr {$upper - 0.95}] 9.3 [expr {$upper + 0.95}]
pin bop m7 [expr {-$edge}] $lower0 [expr {-$edge + 1}] $lower1
pin bon m7 [expr {$edge - 1}] $lower0 $edge $lower1
nofill [expr {-$edge}] [expr {$lower0 - 0.5}] $edge [expr {$ce + 3.0}]

# Cascode bases and their decoupling
#   Via1 over 4 um at each end of the bar, into a Metal2 strip that runs out
#   past the unit to a pad with Via2 and Via3 up to a Metal4 line between the
#   rows. The line is split at the axis, where the output reference's base
#   rises on Metal4, and the halves are joined by a Metal2 link. At each end
#   the line rises on Metal4 to a cap_cmim above the cascode row, whose top
#   plate is grounded on the outer riser, and meets a 20 ohm rsil to the vcas
#   port at the side edge. The pads between two units are shared.
set vline0 [expr {$ce + 1.2}]
set vline1 [expr {$cas - 0.4}]
set vpad0 [expr {$cas - 2.4}]
foreach name {Q8 Q10 Q11 Q9} {
    lassign [span $name] e0 e1
    foreach {lx0 lx1} [list $e0 [expr {$e0 + 4.0}] [expr {$e1 - 4.0}] $e1] {
        drect $name m2 $lx0 -1.24 $lx1 -1.04
        lappend ::vias [list via1 {*}[local $name [expr {$lx0 + 0.025}] -1.24 [expr {$lx1 - 0.025}] -1.04]]
    }
    drect $name m2 [expr {$e0 - 2.6}] -1.24 $e0 -1.04
    drect $name m2 $e1 -1.24 [expr {$e1 + 2.6}] -1.04
    foreach {lx0 lx1} [list [expr {$e0 - 2.6}] [expr {$e0 - 0.5}] [expr {$e1 + 0.5}] [expr {$e1 + 2.6}]] {
        lassign [local $name $lx0 [expr {$vpad0 - $cas}] $lx1 -1.04] x0 y0 x1 y1
        rect m2 $x0 $y0 $x1 $y1
        stack 2 4 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    }
}
set vline_out [expr {$cdummy + 2.2}]
foreach side {-1 1} {
    rect m4 [expr {$side * 3.0}] $vline0 [expr {$side * $vline_out}] $vline1
}
set link0 [expr {$ce + 2.6}]
rect m2 -4.0 $link0 4.0 [expr {$link0 + 0.6}]
foreach side {-1 1} {
    via via2 [expr {$side * 3.2}] [expr {$link0 + 0.06}] [expr {$side * 3.9}] [expr {$link0 + 0.54}]
    via via3 [expr {$side * 3.2}] [expr {$link0 + 0.06}] [expr {$side * 3.9}] [expr {$link0 + 0.54}]
}

# decoupling capacitors above the cascode row, bottom plate on vcas_line
set cap_y [expr {$cas + 18.0}]
set cap_x 23.5
set cap_half_x 15.6
set cap_half_y 9.6
foreach {name side} {C1 -1 C2 1} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 30 l 18 guard 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$side * $cap_x - ($x1 - $x0) / 2.0}] [expr {$cap_y - ($y1 - $y0) / 2.0}]
    select clear
}
set vstrap0 [expr {$cdummy - 0.8}]
set vstrap1 [expr {$cdummy + 1.7}]
foreach side {-1 1} {
    # bottom plate out to the Metal4 strap that rises from the line
    rect m5 [expr {$side * ($cap_x + $cap_half_x - 0.1)}] [expr {$cap_y - $cap_half_y}] [expr {$side * $vstrap1}] [expr {$cap_y + $cap_half_y}]
    rect m4 [expr {$side * $vstrap0}] $vline0 [expr {$side * $vstrap1}] [expr {$cap_y + $cap_half_y}]
    via via4 [expr {$side * ($vstrap0 + 0.1)}] [expr {$cap_y - $cap_half_y + 0.1}] [expr {$side * ($vstrap1 - 0.1)}] [expr {$cap_y + $cap_half_y - 0.1}]

    # top plate out to the riser on TopMetal1, TopVia1 and a stack to Metal3
    rect m6 [expr {$side * ($cap_x - $cap_half_x + 0.9)}] [expr {$cap_y - $cap_half_y + 0.6}] [expr {$side * $riser1_out}] [expr {$cap_y + $cap_half_y - 0.6}]
    rect m3 [expr {$side * $riser0}] [expr {$cas + 5.2}] [expr {$side * $riser1_out}] [expr {$cap_y + $cap_half_y}]
    via via5 [expr {$side * ($vstrap1 + 1.2)}] [expr {$cap_y - $cap_half_y + 0.6}] [expr {$side * ($riser1_out - 0.1)}] [expr {$cap_y + $cap_half_y - 0.6}]
    stack 3 5 [expr {$side * ($vstrap1 + 1.2)}] [expr {$cap_y - $cap_half_y + 0.6}] [expr {$side * ($riser1_out - 0.1)}] [expr {$cap_y + $cap_half_y - 0.6}]
}

# damping resistors from the vcas ports at the side edges to the line
set rdamp_x [expr {$cdummy + 5.45}]
set rdamp_y [expr {$ce + 2.0}]
set rdamp_top [expr {$rdamp_y + 4.45 / 2.0 + 0.37}]
set rdamp_bottom [expr {$rdamp_y - 4.45 / 2.0 - 0.37}]
foreach {name side} {R11 -1 R12 1} {
    set cx [expr {$side * $rdamp_x}]
    resistor $name rsil $cx $rdamp_y [list w 2 l 4.45 {*}$rends]
    foreach cy [list $rdamp_top $rdamp_bottom] {
        via via1 [expr {$cx - 0.9}] [expr {$cy - 0.305}] [expr {$cx + 0.9}] [expr {$cy + 0.305}]
    }

    # upper end into the line, lower end out to the edge
    rect m2 [expr {$cx + $side * 1.0}] [expr {$rdamp_top - 0.4}] [expr {$side * ($vline_out - 1.4)}] [expr {$rdamp_top + 0.4}]
    rect m2 [expr {$side * ($vline_out - 1.4)}] [expr {$rdamp_top - 0.8}] [expr {$side * ($vline_out - 0.2)}] [expr {$rdamp_top + 0.8}]
    via via2 [expr {$side * ($vline_out - 1.34)}] [expr {$rdamp_top - 0.74}] [expr {$side * ($vline_out - 0.26)}] [expr {$rdamp_top + 0.74}]
    via via3 [expr {$side * ($vline_out - 1.34)}] [expr {$rdamp_top - 0.74}] [expr {$side * ($vline_out - 0.26)}] [expr {$rdamp_top + 0.74}]
    rect m2 [expr {$cx - $side * 1.0}] [expr {$rdamp_bottom - 0.4}] [expr {$side * $edge}] [expr {$rdamp_bottom + 0.4}]
    pin vcas m2 [expr {$side * ($edge - 1)}] [expr {$rdamp_bottom - 0.4}] [expr {$side * $edge}] [expr {$rdamp_bottom + 0.4}]

    # substrate tie beside it, into the riser
    set tx [expr {$side * ($rdamp_x + 1.6)}]
    tie_row $tx [expr {$rdamp_bottom - 0.6}] [expr {$tx + $side * 0.6}] [expr {$rdamp_top + 0.6}]
    stack 1 3 [expr {$tx + $side * 0.1}] [expr {$rdamp_y - 0.8}] [expr {$tx + $side * 0.5}] [expr {$rdamp_y + 0.8}]
    rect m3 [expr {$tx + $side * 0.6}] [expr {$rdamp_y - 0.9}] [expr {$side * $riser0}] [expr {$rdamp_y + 0.9}]
}

# cascode collectors: the collector bar widened on Metal1, then one small via
# tower per emitter finger up to Metal5, with one TopVia1 each, under a
# TopMetal1 plate. Towers rather than full-length strips on every level,
# because the strips' edges carried most of the collector's capacitance. The
# cuts are sized for the average collector current.
foreach name {Q8 Q10 Q11 Q9} {
    lassign [span $name] e0 e1
    drect $name m1 $e0 1.02 $e1 1.96
    for {set finger 0} {$finger < 8} {incr finger} {
        set xc [expr {$finger * 1.85}]
        dstack $name 1 5 [expr {$xc - 0.51}] 1.7 [expr {$xc + 0.51}] 1.9
        dvia $name via5 [expr {$xc - 0.31}] 1.7 [expr {$xc + 0.31}] 2.32
    }
    drect $name m6 $e0 1.3 $e1 2.94
}

# Collector buses
#   cp joins its outer units with a TopMetal2 bus above the row, fed by two
#   TopVia2 at each unit's inner end. cn joins the TopMetal1 plates of its
#   inner units across the centre, rises on TopMetal1 under the cp bus and
#   changes to TopMetal2 just above it. Both leave at the top edge between
#   the decoupling capacitors, 2.8 um wide for the peak current of two units.
set cpbus0 [expr {$cas + 4.0}]
set cpbus1 [expr {$cpbus0 + 2.0}]
set top [expr {$cap_y + $cap_half_y + 1.0}]
set exit0 2.6
set exit1 5.4

foreach name {Q8 Q9} {
    dvia $name via6 9.94 1.17 13.8 3.07
    drect $name m7 11.84 1.11 13.86 [expr {$cpbus1 - $cas}]
}
lassign [local Q8 13.86 0 13.86 0] cp_left
lassign [local Q9 13.86 0 13.86 0] cp_right
rect m7 $cp_left $cpbus0 $cp_right $cpbus1
rect m7 [expr {-$exit1}] $cpbus0 [expr {-$exit0}] $top
pin cp m7 [expr {-$exit1}] [expr {$top - 2}] [expr {-$exit0}] $top

set plate0 [expr {$cas + 1.3}]
lassign [local Q10 13.875 0 13.875 0] cn_left
lassign [local Q11 13.875 0 13.875 0] cn_right
rect m6 $cn_left $plate0 $cn_right [expr {$cas + 2.94}]
rect m6 $exit0 $plate0 $exit1 [expr {$cpbus1 + 6.0}]
via via6 3.05 [expr {$cpbus1 + 2.06}] 4.95 [expr {$cpbus1 + 5.92}]
pin cn m7 $exit0 [expr {$top - 2}] $exit1 $top

# The cn exit makes a detour over C2 as long as the cp bus is longer than the
# cn join, so that both collectors see the same path and not only the same
# capacitance.
set detour0 [expr {$cap_y - 4.5}]
set detour1 [expr {$cap_y + 5.5}]
set detour_x 16.0
rect m7 $exit0 [expr {$cpbus1 + 2.0}] $exit1 [expr {$detour0 + 2.8}]
rect m7 $exit0 $detour0 $detour_x [expr {$detour0 + 2.8}]
rect m7 [expr {$detour_x - 2.8}] $detour0 $detour_x $detour1
rect m7 $exit0 [expr {$detour1 - 2.8}] $detour_x $detour1
rect m7 $exit0 [expr {$detour1 - 2.8}] $exit1 $top

# a short TopMetal2 stub trims cn's capacitance to cp's, because the cp bus
# carries more metal than cn's join for the same path
rect m7 $exit1 [expr {$top - 2.0}] [expr {$exit1 + 18.0}] $top

# Output reference
# collector refo to the lower end of R4 on Metal3
collector_tap Q12 2.0 3
set r4low [expr {$r4 - 4.59}]
set r4high [expr {$r4 + 4.59}]
rect m3 -0.4 [expr {$ce + 1.02}] 0.4 [expr {$r4low + 0.3}]
rect m2 -0.3 [expr {$r4low - 0.25}] 0.3 [expr {$r4low + 0.25}]
via via2 -0.12 [expr {$r4low - 0.12}] 0.12 [expr {$r4low + 0.12}]

# refo up to the top edge on Metal5, between the two collector exits
stack 3 5 -0.34 [expr {$ce + 2.2}] 0.34 [expr {$ce + 3.2}]
rect m5 -0.4 [expr {$ce + 2.14}] 0.4 $top
pin refo m5 -0.4 [expr {$top - 0.5}] 0.4 $top

# base bro from the upper end of R4 down on Metal4
drect Q12 m1 -2.45 -1.6 -0.9 -1.02
dstack Q12 1 4 -2.39 -1.54 -1.61 -1.08
rect m4 -2.45 [expr {$ce - 1.6}] -1.55 [expr {$r4high + 0.4}]
rect m4 -2.45 [expr {$r4high - 0.3}] 0.4 [expr {$r4high + 0.4}]
rect m2 -0.3 [expr {$r4high - 0.25}] 0.3 [expr {$r4high + 0.25}]
rect m3 -0.3 [expr {$r4high - 0.25}] 0.3 [expr {$r4high + 0.25}]
stack 2 4 -0.12 [expr {$r4high - 0.12}] 0.12 [expr {$r4high + 0.12}]
pin bro m4 -2.45 [expr {$ce + 4}] -1.55 [expr {$ce + 5}]

# Substrate ties
#   every ring strapped on Metal1, the straps of a row joined across the
#   gaps, and each row's straps tied to ground at its ends
foreach {row y names} [list driver 0 {D1 Q1 Q3 Q2 D2} output $ce {D3 Q4 Q6 Q12 Q7 Q5 D4} cascode $cas {D5 Q8 Q10 Q11 Q9 D6}] {
    foreach name $names {
        ring_strap $name
    }
    lassign [ring_extent [lindex $names 0]] left
    set right [expr {-$left}]
    rect m1 $left [expr {$y - 3.13}] $right [expr {$y - 2.63}]
    rect m1 $left [expr {$y + 3.08}] $right [expr {$y + 3.58}]
    foreach name [list [lindex $names 0] [lindex $names end]] {
        if {$row eq "output"} {
            drect $name m3 2.0 -0.9 3.21 0.9
        }
        dstack $name 1 3 2.76 -0.7 3.04 0.7
    }
}

# tie rows below the output row, into every emitter plate, and above the
# cascode row, into the outer risers
set tie_output [expr {$ce - 3.95}]
set tie_left [expr {-$cdummy - 3.15}]
tie_row $tie_left $tie_output [expr {-$tie_left}] [expr {$tie_output + 0.6}]
foreach name {Q4 Q6 Q12 Q7 Q5} {
    lassign [span $name] e0 e1
    dstack $name 1 4 [expr {$e0 + 0.3}] [expr {$tie_output - $ce + 0.11}] [expr {$e1 - 0.3}] [expr {$tie_output - $ce + 0.49}]
}
foreach name {D3 D4} {
    dstack $name 1 3 -0.7 [expr {$tie_output - $ce + 0.11}] 1.7 [expr {$tie_output - $ce + 0.49}]
}
set tie_cascode [expr {$cas + 4.2}]
foreach side {-1 1} {
    tie_row [expr {$side * 2.5}] $tie_cascode [expr {-$side * $tie_left}] [expr {$tie_cascode + 0.6}]
}
foreach side {-1 1} {
    stack 1 3 [expr {$side * ($riser0 + 0.1)}] [expr {$tie_cascode + 0.11}] [expr {$side * ($cdummy + 3.0)}] [expr {$tie_cascode + 0.49}]
}

# fill exclusion over the collectors and their exits
nofill [expr {-$edge}] [expr {$ce + 3.0}] $edge $top

# cuts last
foreach cut $vias {
    lassign $cut type x0 y0 x1 y1
    rect $type $x0 $y0 $x1 $y1
}

select top cell
puts "core: [box values]"
set out [open $build/core.nofill w]
foreach area $nofill {
    puts $out $area
}
close $out
gds write $build/core.gds
quit -noprompt
