# hs_sense layout: three counted rings in common centroid inside the bleed bank, rppd divider, replica decoupling
# Run from the project root; writes build/gds/hs_sense.gds.

drc off
source layout/draw.tcl

# Kit devices, one generated cell each, placed by their own origins
proc device_cell {name type args} {
    load $name -force
    box 0 0 0 0
    magic::gencell sg13g2::$type ${name}_0 {*}$args
    set ::device($name) [lindex [cellname list children $name] 0]
}

device_cell long_p sg13_lv_pmos w 0.53 l 1.68 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
device_cell short_p sg13_lv_pmos w 0.15 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
device_cell long_n sg13_lv_nmos w 0.265 l 1.68 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

# The generator centres the channel and so rounds W = 0.265 up to 0.27; trim 5 nm off the channel's far edge.
load $device(long_n)
box -0.84um -0.23um 0.84um -0.225um
erase nmos
paint poly
box -0.91um -0.23um 0.91um -0.225um
erase ndiff
device_cell short_n sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

# Ring halves
# Every half has a PMOS and an NMOS column; column 2 is mirrored, so its drains face outward.
# X holds the NAND (M1 to M4), Y the two inverters (M5 to M8).
set c1 2.0
set c2 5.2
set yn 1.6
set yp 3.4
set ymid 2.5
set slot_width 8.5
set nwell_x1 0.3
set nwell_x2 6.9

proc half_common {} {
    global nwell_x1 nwell_x2
    rect nwell $nwell_x1 2.3 $nwell_x2 5.4
    rect nsd 0.8 4.55 [expr {$nwell_x2 - 0.5}] 5.05
    rect nsc 0.95 4.65 [expr {$nwell_x2 - 0.65}] 4.95
    rect psd 0.3 0.05 8.2 0.55
    rect psc 0.45 0.15 8.05 0.45
    rect metal1 0.4 0.1 8.1 0.5
    rect metal1 0.9 4.6 [expr {$nwell_x2 - 0.6}] 5.0
}

proc gate_link {x bottom} {
    rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] 3.15
}

# Column 1, shared by X and Y: drains left, joined by a Metal2 strap
proc column_one {} {
    global c1 yn yp
    place $::device(long_p) $c1 $yp
    place $::device(long_n) $c1 $yn
    gate_link $c1 1.8
    via 1 [expr {$c1 - 1.03}] [expr {$yp + 0.095}] v
    via 1 [expr {$c1 - 1.13}] [expr {$yn - 0.095}] h
    rect metal2 [expr {$c1 - 1.20}] [expr {$yn - 0.095}] [expr {$c1 - 0.93}] [expr {$yp + 0.095}]
    rect metal1 [expr {$c1 + 0.9}] [expr {$yp - 0.1}] [expr {$c1 + 1.16}] 4.6
}

load half_x -force
half_common
column_one
place $::device(short_p) $c2 $yp h
place $::device(short_n) $c2 $yn h
gate_link $c2 1.9
# nand: column 1 drains to the short PMOS drain
via 1 [expr {$c2 + 0.285}] [expr {$yp + 0.21}] v
rect metal2 [expr {$c1 - 1.20}] [expr {$yp + 0.05}] [expr {$c2 + 0.415}] [expr {$yp + 0.30}]
# stack: long NMOS source to the short NMOS drain
via 1 [expr {$c1 + 1.13}] [expr {$yn - 0.095}] h
via 1 [expr {$c2 + 0.255}] [expr {$yn - 0.095}] v
rect metal2 [expr {$c1 + 0.97}] [expr {$yn - 0.22}] [expr {$c2 + 0.385}] [expr {$yn + 0.03}]
# sources
rect metal1 [expr {$c2 - 0.415}] [expr {$yp + 0.055}] [expr {$c2 - 0.155}] 4.6
rect metal1 [expr {$c2 - 0.385}] 0.4 [expr {$c2 - 0.125}] [expr {$yn + 0.085}]
# pins: nand, OUT, EN, stack
via 2 [expr {$c1 - 1.065}] $ymid
stack 1 3 $c1 $ymid v
stack 1 3 $c2 $ymid v
set stack_x 4.28
via 2 $stack_x [expr {$yn - 0.095}]

load half_y -force
half_common
column_one
place $::device(long_p) $c2 $yp h
place $::device(long_n) $c2 $yn h
gate_link $c2 1.8
via 1 [expr {$c2 + 1.03}] [expr {$yp + 0.095}] v
via 1 [expr {$c2 + 1.13}] [expr {$yn - 0.095}] h
rect metal2 [expr {$c2 + 0.93}] [expr {$yn - 0.095}] [expr {$c2 + 1.20}] [expr {$yp + 0.095}]
# OUTB: column 1 drains to the column 2 gates
via 1 $c2 1.9 v
rect metal2 [expr {$c1 - 1.20}] 1.77 [expr {$c2 + 0.13}] 2.03
# sources
rect metal1 [expr {$c1 + 0.93}] 0.4 [expr {$c1 + 1.19}] [expr {$yn - 0.015}]
rect metal1 [expr {$c2 - 1.16}] [expr {$yp - 0.1}] [expr {$c2 - 0.9}] 4.6
rect metal1 [expr {$c2 - 1.19}] 0.4 [expr {$c2 - 0.93}] [expr {$yn - 0.015}]
# pins: OUTB, nand, OUT
via 2 [expr {$c1 - 1.065}] $ymid
stack 1 3 $c1 $ymid v
via 2 [expr {$c2 + 1.065}] $ymid

# End dummies of the counted rows: every terminal on its own rail
load half_dummy -force
half_common
foreach {x orientation sign} [list $c1 "" -1 $c2 h 1] {
    place $::device(long_p) $x $yp $orientation
    place $::device(long_n) $x $yn $orientation
    set near [expr {$x + $sign * 0.70}]
    set far [expr {$x + $sign * 1.16}]
    rect metal1 $near [expr {$yp - 0.47}] $far [expr {$yp + 0.29}]
    rect metal1 [expr {$x + $sign * 0.9}] [expr {$yp - 0.1}] $far 4.6
    rect metal1 [expr {$x - $sign * 0.9}] [expr {$yp - 0.1}] [expr {$x - $sign * 1.16}] 4.6
    set far [expr {$x + $sign * 1.19}]
    rect metal1 $near [expr {$yn - 0.175}] $far [expr {$yn + 0.34}]
    rect metal1 [expr {$x + $sign * 0.93}] 0.4 $far [expr {$yn - 0.015}]
    rect metal1 [expr {$x - $sign * 0.93}] 0.4 [expr {$x - $sign * 1.19}] [expr {$yn - 0.015}]
}

# Ring array
# Rows 0 to 11. Bank rows alternate X and Y halves (4 rings' worth each); the counted rings take the
# middle of rows 5 and 6.
load hs_sense -force

set columns 8
set rows 12
set lower 5
set upper 6
set pitch 0.56
set array_right [expr {$columns * $slot_width}]
set port_x [expr {$array_right + 3.0}]

# Trunks left of the array: Metal3 bank buses, Metal4 VAES and VSS
set bus_x {run -0.8 nand -1.5 out -2.2 outb -2.9 stack -3.6}
set vaes_x -4.6
set vss_x -5.8

set channels [dict create $lower 4.0 $upper 15.6 [expr {$upper + 1}] 7.1]
set y 0
for {set row 0} {$row < $rows} {incr row} {
    set channel [expr {[dict exists $channels $row] ? [dict get $channels $row] : 3.5}]
    if {$row > 0} { set y [expr {$y + 5.4 + 0.4 + $channel}] }
    set row_y($row) $y
    set channel_bottom($row) [expr {$y - $channel + 0.3}]
}
set array_top [expr {$row_y([expr {$rows - 1}]) + 5.4}]
set array_bottom [expr {$channel_bottom(0) - 0.3}]

proc track_y {row k} {
    return [expr {$::row_y($row) - 0.5 - $k * $::pitch}]
}

proc track {row k x1 x2} {
    set y [track_y $row $k]
    rect metal2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
}

# Pin stub from the half's via down to its track
proc pin_stub {row x ystart k} {
    rect metal3 [expr {$x - 0.13}] [expr {[track_y $row $k] - 0.2}] [expr {$x + 0.13}] [expr {$ystart + 0.18}]
    via 2 $x [track_y $row $k]
}

set x_pins {nand -1.065 out 0 en 3.2 stack 2.28}
set y_pins {outb -1.065 nand 0 out 4.265}

for {set row 0} {$row < $rows} {incr row} {
    set y $row_y($row)
    if {$row == $lower} {
        rect metal1 [expr {$vss_x - 0.4}] [expr {$y + 4.8}] $array_right [expr {$y + 5.4}]
        stack 1 4 $vss_x [expr {$y + 5.1}] v
        continue
    }
    rect metal1 [expr {$vss_x - 0.4}] $y $array_right [expr {$y + 0.6}]
    stack 1 4 $vss_x [expr {$y + 0.3}] v
    if {$row == $upper} { continue }

    # bank row
    rect metal1 [expr {$vaes_x - 0.4}] [expr {$y + 4.5}] $array_right [expr {$y + 5.1}]
    stack 1 4 $vaes_x [expr {$y + 4.8}] v
    foreach k {0 1 2 3 4} { track $row $k [expr {[dict get $bus_x stack] - 0.15}] $array_right }
    foreach {name k} {run 0 nand 1 out 2 outb 3 stack 4} {
        via 2 [dict get $bus_x $name] [track_y $row $k]
    }
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $slot_width}]
        if {$column % 2 == 0} {
            place half_x $x $y
            foreach {name k} {nand 1 out 2 en 0 stack 4} {
                set ystart [expr {$name eq "stack" ? $y + $yn - 0.095 : $y + $ymid}]
                pin_stub $row [expr {$x + $c1 + [dict get $x_pins $name]}] $ystart $k
            }
        } else {
            place half_y $x $y
            foreach {name k} {outb 3 nand 1 out 2} {
                pin_stub $row [expr {$x + $c1 + [dict get $y_pins $name]}] [expr {$y + $ymid}] $k
            }
        }
    }
}

# Counted rows
# Three slots centred on the array: row 6 holds the NAND halves of A, B and C, row 5 (flipped) the
# inverter halves of C, B and A, so that each ring's two halves are point-symmetric about the array
# centre and a linear gradient moves all three rings alike. C is drawn as A's mirror image; B's
# halves face each other. Two dummies close each end of both rows.
set y5 $row_y($lower)
set y6 $row_y($upper)
set top_pin [expr {$y6 + $ymid}]
set bottom_pin [expr {$y5 + 5.4 - $ymid}]

proc half_pin {slot mirrored offset} {
    set x [expr {$slot * $::slot_width}]
    return [expr {$mirrored ? $x + $::slot_width - $offset : $x + $offset}]
}

proc counted_half {cell slot mirrored y flipped} {
    set x [expr {$slot * $::slot_width + ($mirrored ? $::slot_width : 0)}]
    if {$flipped} {
        place $cell $x [expr {$y + 5.4}] [expr {$mirrored ? "180" : "v"}]
    } else {
        place $cell $x $y [expr {$mirrored ? "h" : ""}]
    }
}

foreach {y flipped} [list $y6 0 $y5 1] {
    foreach {slot mirrored} {0.5 0 1.5 0 5.5 1 6.5 1} { counted_half half_dummy $slot $mirrored $y $flipped }
}
foreach {ring cell slot mirrored} {A half_x 2.5 0 B half_x 3.5 0 C half_x 4.5 1} {
    counted_half $cell $slot $mirrored $y6 0
    set x_half($ring) [list $slot $mirrored]
}
foreach {ring cell slot mirrored} {C half_y 2.5 0 B half_y 3.5 1 A half_y 4.5 1} {
    counted_half $cell $slot $mirrored $y5 1
    set y_half($ring) [list $slot $mirrored]
}

# Replica rails: a Metal1 strip over each group of taps, up (row 6) or down (row 5) to one Metal4
# rail per net. The left dummies, and in row 6 A's NAND half, join the VAES trunk directly.
set rail_y(vaes) [expr {$y6 + 6.4}]
set rail_y(vref) [expr {$y6 + 7.4}]
set rail_y(vdiv) [expr {$y6 + 8.4}]
set low_rail_y(vaes) [expr {$y5 - 1.0}]
set low_rail_y(vref) [expr {$y5 - 2.0}]
set low_rail_y(vdiv) [expr {$y5 - 3.0}]
set riser(vref) [expr {3.5 * $slot_width + 4.5}]
set riser(vdiv) [expr {5.5 * $slot_width - 4.5}]
set low_riser(vdiv) [expr {2.5 * $slot_width + 4.5}]
set low_riser(vref) [expr {4.5 * $slot_width - 4.5}]
set low_riser(vaes) [expr {5.5 * $slot_width - 4.5}]

proc tap_strip {y first last mirrored riser rail} {
    global slot_width
    set x1 [expr {$first * $slot_width + ($mirrored ? 1.5 : 0.2)}]
    set x2 [expr {$last * $slot_width + ($mirrored ? 8.3 : 7.0)}]
    rect metal1 $x1 $y $x2 [expr {$y + 0.6}]
    stack 1 3 $riser [expr {$y + 0.3}] v
    rect metal3 [expr {$riser - 0.15}] [expr {min($y + 0.3, $rail) - 0.15}] [expr {$riser + 0.15}] [expr {max($y + 0.3, $rail) + 0.15}]
    via 3 $riser $rail
}

foreach {y last} [list [expr {$y6 + 4.5}] 2.5 [expr {$y5 + 0.3}] 1.5] {
    rect metal1 [expr {$vaes_x - 0.4}] $y [expr {$last * $slot_width + 7.0}] [expr {$y + 0.6}]
    stack 1 4 $vaes_x [expr {$y + 0.3}] v
}
set y [expr {$y6 + 4.5}]
tap_strip $y 3.5 3.5 0 $riser(vref) $rail_y(vref)
tap_strip $y 4.5 4.5 1 $riser(vdiv) $rail_y(vdiv)
tap_strip $y 5.5 6.5 1 [expr {6.5 * $slot_width + 4.5}] $rail_y(vaes)
set y [expr {$y5 + 0.3}]
tap_strip $y 2.5 2.5 0 $low_riser(vdiv) $low_rail_y(vdiv)
tap_strip $y 3.5 3.5 1 $low_riser(vref) $low_rail_y(vref)
tap_strip $y 4.5 6.5 1 $low_riser(vaes) $low_rail_y(vaes)
rect metal4 [expr {$vaes_x - 0.4}] [expr {$rail_y(vaes) - 0.3}] $array_right [expr {$rail_y(vaes) + 0.3}]
rect metal4 [expr {$vaes_x - 0.4}] [expr {$low_rail_y(vaes) - 0.3}] [expr {$low_riser(vaes) + 0.4}] [expr {$low_rail_y(vaes) + 0.3}]

# Enables up to a RUN track above row 6
set run_y [expr {$y6 + 5.9}]
foreach ring {A B C} {
    set en_x [half_pin {*}$x_half($ring) 5.2]
    rect metal3 [expr {$en_x - 0.13}] [expr {$top_pin - 0.18}] [expr {$en_x + 0.13}] [expr {$run_y + 0.2}]
    via 2 $en_x $run_y
}
rect metal2 [expr {[dict get $bus_x run] - 0.15}] [expr {$run_y - 0.14}] [expr {$en_x + 0.2}] [expr {$run_y + 0.14}]
via 2 [dict get $bus_x run] $run_y

# Crossing channel
# nand and OUT of every ring cross between the rows on Metal2 and run along Metal5 lines at a 2 um
# pitch: A's pair, a shield, B's pair, a shield, C's pair. A's NAND-half pins are moved out past the
# half's left edge, and C's past its right edge, so that A's and C's Metal2 drops stay on opposite
# sides of grounded Metal2 walls. B's lines are stubs as long as A's, with extra to make up for the
# jogs that A and C need and B does not.
set b_extra {nand 1.5 out 5.0}
proc line_y {k} { return [expr {$::row_y($::upper) - 1.0 - 2.0 * $k}] }

# The drops change to Metal2 inside the rows, under the halves' own Metal2, to keep their pads away
# from the outer lines.
set top_via [expr {$y6 + 0.8}]
set bottom_via [expr {$y5 + 4.6}]

proc drop {x1 x2 k} {
    global top_via bottom_via
    set y [line_y $k]
    foreach {x y_via} [list $x1 $top_via $x2 $bottom_via] {
        via 2 $x $y_via
        stack 2 5 $x $y
        rect metal2 [expr {$x - 0.1}] [expr {min($y, $y_via)}] [expr {$x + 0.1}] [expr {max($y, $y_via)}]
    }
    rect metal3 [expr {$x2 - 0.13}] $::bottom_pin [expr {$x2 + 0.13}] $bottom_via
}

# pins of the NAND halves moved outward: nand at ymid, OUT one um lower
foreach {ring side} {A -1 C 1} {
    lassign $x_half($ring) slot mirrored
    set edge [expr {($slot + ($side > 0)) * $slot_width}]
    set nand_x [half_pin $slot $mirrored 0.935]
    set out_x [half_pin $slot $mirrored 2.0]
    set top_x($ring,nand) [expr {$edge + $side * 4.915}]
    set top_x($ring,out) [expr {$edge + $side * 0.65}]
    set jog_y [expr {$top_pin - 1.0}]
    rect metal3 $nand_x [expr {$top_pin - 0.13}] $top_x($ring,nand) [expr {$top_pin + 0.13}]
    rect metal3 [expr {$out_x - 0.13}] [expr {$jog_y - 0.13}] [expr {$out_x + 0.13}] $top_pin
    rect metal3 $out_x [expr {$jog_y - 0.13}] $top_x($ring,out) [expr {$jog_y + 0.13}]
    foreach node {nand out} {
        rect metal3 [expr {$top_x($ring,$node) - 0.13}] $top_via [expr {$top_x($ring,$node) + 0.13}] \
            [expr {$node eq "nand" ? $top_pin + 0.13 : $jog_y + 0.13}]
    }
}

# B's nand pin moved right on Metal4 over its own OUT pin, so that B's two drops are as far apart as A's
set nand_x [half_pin {*}$x_half(B) 0.935]
set top_x(B,nand) [expr {[half_pin {*}$x_half(B) 2.0] + 4.265}]
set top_x(B,out) [half_pin {*}$x_half(B) 2.0]
via 3 $nand_x $top_pin
via 3 $top_x(B,nand) $top_pin
rect metal4 $nand_x [expr {$top_pin - 0.13}] $top_x(B,nand) [expr {$top_pin + 0.13}]
foreach node {nand out} {
    rect metal3 [expr {$top_x(B,$node) - 0.13}] $top_via [expr {$top_x(B,$node) + 0.13}] $top_pin
}
foreach ring {A B C} {
    set bottom_x($ring,nand) [half_pin {*}$y_half($ring) 2.0]
    set bottom_x($ring,out) [half_pin {*}$y_half($ring) 6.265]
}
# B's pins in the two rows sit 0.235 um apart: one drop serves both
set bottom_x(B,nand) $top_x(B,nand)
set bottom_x(B,out) $top_x(B,out)

foreach {ring node k} {A out 0 A nand 1 B nand 3 B out 4 C nand 6 C out 7} {
    drop $top_x($ring,$node) $bottom_x($ring,$node) $k
    set x1 [expr {min($top_x($ring,$node), $bottom_x($ring,$node))}]
    set x2 [expr {max($top_x($ring,$node), $bottom_x($ring,$node))}]
    set length($ring,$node) [expr {$x2 - $x1}]
    if {$ring eq "B"} { set x1 [expr {$x2 - $length(A,$node) - [dict get $b_extra $node]}] }
    set y [line_y $k]
    rect metal5 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    set line_x($ring,$node) [expr {($x1 + $x2) / 2}]
}

# Shields: two Metal5 lines and four Metal2 walls between the rings' drops, on the rows' VSS rails,
# and Metal2 and Metal3 walls between neighbouring counted halves
set wall_x {}
foreach offset {-12.1 -4.9 4.9 12.1} { lappend wall_x [expr {4 * $slot_width + $offset}] }
foreach x $wall_x {
    rect metal2 [expr {$x - 0.13}] [expr {$y5 + 5.1}] [expr {$x + 0.13}] [expr {$y6 + 0.3}]
    via 1 $x [expr {$y5 + 5.1}] v
    via 1 $x [expr {$y6 + 0.3}] v
    foreach k {2 5} { stack 2 5 $x [line_y $k] }
}
foreach x [list [expr {3.5 * $slot_width}] [expr {4.5 * $slot_width}]] {
    foreach {rail y1 y2} [list [expr {$y6 + 0.3}] [expr {$y6 + 0.1}] [expr {$y6 + 5.2}] [expr {$y5 + 5.1}] [expr {$y5 + 0.2}] [expr {$y5 + 5.3}]] {
        stack 1 3 $x $rail v
        rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        rect metal3 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}
foreach k {2 5} {
    set y [line_y $k]
    rect metal5 [expr {4 * $slot_width - 31.0}] [expr {$y - 0.1}] [expr {4 * $slot_width + 19.0}] [expr {$y + 0.1}]
}

# Ring outputs, labelled on their lines and on the inverter halves' OUTB pads
foreach {ring name} {A BLEED B REF C DIV} {
    port_label OUT_$name metal5 $line_x($ring,out) [line_y [expr {$ring eq "A" ? 0 : $ring eq "B" ? 4 : 7}]] 0
    set outb_x [half_pin {*}$y_half($ring) 0.935]
    rect metal3 [expr {$outb_x - 0.2}] [expr {$bottom_pin - 0.2}] [expr {$outb_x + 0.2}] [expr {$bottom_pin + 0.2}]
    port_label OUTB_$name metal3 $outb_x $bottom_pin 0
}

# Bank buses and supply trunks
foreach {name x} $bus_x {
    set top [track_y [expr {$rows - 1}] 0]
    if {$name ne "run"} { set top [track_y [expr {$rows - 1}] [lsearch {run nand out outb stack} $name]] }
    rect metal3 [expr {$x - 0.15}] [expr {[track_y 0 4] - 0.2}] [expr {$x + 0.15}] [expr {$top + 0.2}]
}
port_label RUN metal3 [dict get $bus_x run] [expr {[track_y 0 4] - 0.05}] 0
set vss_bottom [expr {$array_bottom - 3.0}]
rect metal4 [expr {$vaes_x - 0.4}] [expr {$array_bottom + 0.5}] [expr {$vaes_x + 0.4}] [expr {$row_y([expr {$rows - 1}]) + 5.1}]
port_label VAES metal4 $vaes_x [expr {$array_bottom + 1.0}] 0

# Divider
# Unit rppd segments in one row: dummies at both ends, R1 (VDDA to VDIV) at every fourth place, R2 between.
set unit_l 29.4
set segments 15
set segment_pitch 3.2
set r1_slots {3 7 11}
set divider_x 2.0
set divider_y [expr {$array_top + $unit_l / 2 + 4.6}]
load rppd_unit -force
box 0 0 0 0
magic::gencell sg13g2::rppd rppd_unit_0 w 2.0 l $unit_l bar 0 guard 0 vias 0
set rppd_cell [lindex [cellname list children rppd_unit] 0]
load hs_sense

set head [expr {$unit_l / 2 + 0.24}]
proc head_x {slot} { return [expr {$::divider_x + $slot * $::segment_pitch}] }
proc head_y {end} { return [expr {$::divider_y + ($end eq "t" ? $::head : -$::head)}] }

for {set slot 0} {$slot < $segments} {incr slot} {
    place $rppd_cell [head_x $slot] $divider_y
}

# R2 links: neighbours by a Metal1 bridge, hops over an R1 segment on Metal2
proc link {a b end} {
    set y [head_y $end]
    if {$b - $a == 1} {
        rect metal1 [head_x $a] [expr {$y - 0.145}] [head_x $b] [expr {$y + 0.145}]
        return
    }
    set jump [expr {$end eq "t" ? $y + 1.0 : $y - 1.0}]
    foreach slot [list $a $b] {
        rect metal1 [expr {[head_x $slot] - 0.13}] $y [expr {[head_x $slot] + 0.13}] $jump
        via 1 [head_x $slot] $jump h
    }
    rect metal2 [head_x $a] [expr {$jump - 0.13}] [head_x $b] [expr {$jump + 0.13}]
}
# R1 links on Metal3 over the heads
proc hop {a b end} {
    set y [head_y $end]
    foreach slot [list $a $b] { stack 1 3 [head_x $slot] $y h }
    rect metal3 [head_x $a] [expr {$y - 0.13}] [head_x $b] [expr {$y + 0.13}]
}

set r2_chain {1 2 4 5 6 8 9 10 12 13}
set end t
for {set i 0} {$i < [llength $r2_chain] - 1} {incr i} {
    link [lindex $r2_chain $i] [lindex $r2_chain [expr {$i + 1}]] $end
    set end [expr {$end eq "t" ? "b" : "t"}]
}
set end b
for {set i 0} {$i < [llength $r1_slots] - 1} {incr i} {
    hop [lindex $r1_slots $i] [lindex $r1_slots [expr {$i + 1}]] $end
    set end [expr {$end eq "t" ? "b" : "t"}]
}

# VSS strap under the divider: end of R2 and both dummies
set strap_y [expr {[head_y b] - 3.0}]
rect metal1 [expr {$vss_x - 0.4}] [expr {$strap_y - 0.3}] [head_x 14] [expr {$strap_y + 0.3}]
stack 1 4 $vss_x $strap_y v
rect metal1 [expr {[head_x 13] - 0.13}] $strap_y [expr {[head_x 13] + 0.13}] [head_y b]
foreach slot {0 14} {
    rect metal1 [expr {[head_x $slot] - 0.98}] $strap_y [expr {[head_x $slot] + 0.98}] [expr {[head_y t] + 0.145}]
}
rect metal4 [expr {$vss_x - 0.4}] $vss_bottom [expr {$vss_x + 0.4}] [expr {$strap_y + 0.3}]

# VDDA at the top of R1
set vdda_y [expr {[head_y t] + 2.5}]
stack 1 3 [head_x 3] [head_y t] h
rect metal3 [expr {[head_x 3] - 0.5}] [head_y t] [expr {[head_x 3] + 0.5}] [expr {$vdda_y + 0.5}]
port_label VDDA metal3 [head_x 3] $vdda_y 0

# VDIV: end of R1 and start of R2 on a Metal3 track under the divider, out to the Metal4 riser
set vdiv_y [expr {[head_y b] - 2.0}]
set riser_x [expr {$port_x + 4.5}]
foreach slot {1 11} {
    stack 1 3 [head_x $slot] [head_y b] h
    rect metal3 [expr {[head_x $slot] - 0.15}] $vdiv_y [expr {[head_x $slot] + 0.15}] [head_y b]
}
rect metal3 [head_x 1] [expr {$vdiv_y - 0.15}] [expr {$riser_x + 0.3}] [expr {$vdiv_y + 0.15}]
via 3 $riser_x $vdiv_y

# Replica rails to their capacitors
set vref_x [expr {$port_x + 2.0}]
rect metal4 [expr {$riser(vref) - 0.4}] [expr {$rail_y(vref) - 0.3}] [expr {$vref_x + 0.4}] [expr {$rail_y(vref) + 0.3}]
rect metal4 [expr {$riser(vdiv) - 0.4}] [expr {$rail_y(vdiv) - 0.3}] [expr {$riser_x + 0.3}] [expr {$rail_y(vdiv) + 0.3}]
rect metal4 [expr {$riser_x - 0.3}] [expr {$low_rail_y(vdiv) - 0.3}] [expr {$riser_x + 0.3}] [expr {$vdiv_y + 0.3}]
rect metal4 [expr {$low_riser(vref) - 0.4}] [expr {$low_rail_y(vref) - 0.3}] [expr {$vref_x + 0.4}] [expr {$low_rail_y(vref) + 0.3}]
rect metal4 [expr {$low_riser(vdiv) - 0.4}] [expr {$low_rail_y(vdiv) - 0.3}] [expr {$riser_x + 0.3}] [expr {$low_rail_y(vdiv) + 0.3}]
rect metal4 [expr {$vref_x - 0.3}] [expr {$low_rail_y(vref) - 0.3}] [expr {$vref_x + 0.3}] [expr {$rail_y(vref) + 0.3}]

# Decoupling: 2 x 2 units of 40 um x 40 um each, plates joined by straps
load decap -force
box 0 0 0 0
magic::gencell sg13g2::cap_cmim decap_0 w 40 l 40 lmax 75 wmax 75 nx 2 ny 2
set decap_cell [lindex [cellname list children decap] 0]
load hs_sense

set cap_x [expr {$riser_x + 3.0 + 41.72}]
set vref_cap_y [expr {$array_bottom + 2.0 + 44.2}]
set vdiv_cap_y [expr {$vref_cap_y + 44.14 + 4.0 + 44.2}]
# Straps sit clear of the plates, which count as wide metal, and reach them through the tabs.
foreach cap_y [list $vref_cap_y $vdiv_cap_y] {
    place $decap_cell $cap_x $cap_y
    rect metal6 [expr {$cap_x - 21.72}] [expr {$cap_y + 42.5}] [expr {$cap_x + 21.72}] [expr {$cap_y + 44.14}]
    rect metal5 [expr {$cap_x - 21.4}] [expr {$cap_y - 44.2}] [expr {$cap_x + 21.4}] [expr {$cap_y - 42.6}]
    foreach side {-1 1} {
        rect metal6 [expr {$cap_x + $side * 20.08}] [expr {$cap_y + 41.8}] [expr {$cap_x + $side * 21.72}] [expr {$cap_y + 42.5}]
        rect metal5 [expr {$cap_x + $side * 20.4}] [expr {$cap_y - 42.6}] [expr {$cap_x + $side * 21.4}] [expr {$cap_y - 41.8}]
    }
}

# VSS: bottom bus to the lower capacitor, Metal5 along the right side to the upper one
set bus_y [expr {$array_bottom - 1.5}]
rect metal4 [expr {$vss_x - 0.4}] [expr {$bus_y - 0.5}] [expr {$cap_x - 20.0}] [expr {$bus_y + 0.5}]
via 4 [expr {$cap_x - 20.5}] $bus_y
rect metal5 [expr {$cap_x - 21.0}] [expr {$bus_y - 0.5}] [expr {$cap_x - 20.0}] [expr {$vref_cap_y - 42.6}]
set side_x [expr {$cap_x + 43.0}]
rect metal5 [expr {$cap_x + 21.4}] [expr {$vref_cap_y - 44.2}] [expr {$side_x + 1.0}] [expr {$vref_cap_y - 42.6}]
rect metal5 [expr {$cap_x + 21.4}] [expr {$vdiv_cap_y - 44.2}] [expr {$side_x + 1.0}] [expr {$vdiv_cap_y - 42.6}]
rect metal5 $side_x [expr {$vref_cap_y - 44.2}] [expr {$side_x + 1.0}] [expr {$vdiv_cap_y - 42.6}]
port_label VSS metal4 $vss_x [expr {$bus_y}] 0

# VREF: up to TopMetal1 beside the lower capacitor, over to its top strap
via 4 $vref_x $rail_y(vref)
via 5 $vref_x $rail_y(vref)
set strap_top [expr {$vref_cap_y + 42.5}]
rect metal6 [expr {$vref_x - 0.9}] [expr {$rail_y(vref) - 0.9}] [expr {$vref_x + 0.9}] [expr {$strap_top + 1.64}]
rect metal6 [expr {$vref_x - 0.9}] $strap_top [expr {$cap_x - 21.0}] [expr {$strap_top + 1.64}]
port_label VREF metal6 $vref_x [expr {$strap_top + 0.8}] 0

# VDIV: the riser continues to the upper capacitor's top strap
set strap_top [expr {$vdiv_cap_y + 42.5}]
set riser_top [expr {$strap_top + 0.82}]
rect metal4 [expr {$riser_x - 0.3}] $vdiv_y [expr {$riser_x + 0.3}] $riser_top
via 4 $riser_x $riser_top
via 5 $riser_x $riser_top
rect metal6 [expr {$riser_x - 0.9}] $strap_top [expr {$cap_x - 21.0}] [expr {$strap_top + 1.64}]

select top cell
set bbox [box values]
puts "hs_sense bbox $bbox"
gds write build/gds/hs_sense.gds
quit -noprompt
