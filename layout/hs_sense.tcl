# hs_sense layout: three counted rings side by side inside the bleed bank, rppd divider, replica decoupling
# Run from the project root; writes build/gds/hs_sense.gds.

drc off
snap internal

proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Via with its landing pads, longer along dir (h or v) to give the end-cap enclosure
proc via {number x y {dir v}} {
    set lower [expr {$number == 5 ? "metal5" : "metal$number"}]
    set upper [expr {$number == 5 ? "metal6" : "metal[expr {$number + 1}]"}]
    if {$number == 5} {
        rect $lower [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        rect $upper [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
        rect via5 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
        return
    }
    set a [expr {$dir eq "v" ? 0.13 : 0.18}]
    set b [expr {$dir eq "v" ? 0.18 : 0.13}]
    if {$number > 1} { set a 0.2; set b 0.2 }
    rect $lower [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    # Metal2 and above need 0.144 um2 even where the pad stands alone
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$number [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack {from to x y {dir v}} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y $dir }
}

# Place a cell with its own origin at (x, y)
proc place {cell x y {orientation ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} { getcell $cell child 0 0 } else { getcell $cell $orientation child 0 0 }
}

proc port_label {text layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# Kit devices, one generated cell each, placed by their own origins
proc device {name type args} {
    load $name -force
    box 0 0 0 0
    magic::gencell sg13g2::$type ${name}_0 {*}$args
    set ::device($name) [lindex [cellname list children $name] 0]
}

device long_p sg13_lv_pmos w 0.53 l 1.68 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
device short_p sg13_lv_pmos w 0.15 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
device long_n sg13_lv_nmos w 0.265 l 1.68 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

# The generator centres the channel and so rounds W = 0.265 up to 0.27; trim 5 nm off the channel's far edge.
load $device(long_n)
box -0.84um -0.23um 0.84um -0.225um
erase nmos
paint poly
box -0.91um -0.23um 0.91um -0.225um
erase ndiff
device short_n sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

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
    via 1 [expr {$c1 - 1.03}] [expr {$yp + 0.095}]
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
via 1 [expr {$c2 + 0.285}] [expr {$yp + 0.21}]
rect metal2 [expr {$c1 - 1.20}] [expr {$yp + 0.05}] [expr {$c2 + 0.415}] [expr {$yp + 0.30}]
# stack: long NMOS source to the short NMOS drain
via 1 [expr {$c1 + 1.13}] [expr {$yn - 0.095}] h
via 1 [expr {$c2 + 0.255}] [expr {$yn - 0.095}]
rect metal2 [expr {$c1 + 0.97}] [expr {$yn - 0.22}] [expr {$c2 + 0.385}] [expr {$yn + 0.03}]
# sources
rect metal1 [expr {$c2 - 0.415}] [expr {$yp + 0.055}] [expr {$c2 - 0.155}] 4.6
rect metal1 [expr {$c2 - 0.385}] 0.4 [expr {$c2 - 0.125}] [expr {$yn + 0.085}]
# pins: nand, OUT, EN, stack
via 2 [expr {$c1 - 1.065}] $ymid
stack 1 3 $c1 $ymid
stack 1 3 $c2 $ymid
set stack_x 4.28
via 2 $stack_x [expr {$yn - 0.095}]

load half_y -force
half_common
column_one
place $::device(long_p) $c2 $yp h
place $::device(long_n) $c2 $yn h
gate_link $c2 1.8
via 1 [expr {$c2 + 1.03}] [expr {$yp + 0.095}]
via 1 [expr {$c2 + 1.13}] [expr {$yn - 0.095}] h
rect metal2 [expr {$c2 + 0.93}] [expr {$yn - 0.095}] [expr {$c2 + 1.20}] [expr {$yp + 0.095}]
# OUTB: column 1 drains to the column 2 gates
via 1 $c2 1.9
rect metal2 [expr {$c1 - 1.20}] 1.77 [expr {$c2 + 0.13}] 2.03
# sources
rect metal1 [expr {$c1 + 0.93}] 0.4 [expr {$c1 + 1.19}] [expr {$yn - 0.015}]
rect metal1 [expr {$c2 - 1.16}] [expr {$yp - 0.1}] [expr {$c2 - 0.9}] 4.6
rect metal1 [expr {$c2 - 1.19}] 0.4 [expr {$c2 - 0.93}] [expr {$yn - 0.015}]
# pins: OUTB, nand, OUT
via 2 [expr {$c1 - 1.065}] $ymid
stack 1 3 $c1 $ymid
via 2 [expr {$c2 + 1.065}] $ymid

# End dummies of the counted row: every terminal on its own rail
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
# Rows 0 to 10, the counted row in the middle. Bank rows alternate X and Y halves (4 rings' worth each).
# The counted row is dummy, A, B, C, dummy: A bleed, B reference, C divider.
load hs_sense -force

set columns 8
set rows 11
set counted 5
set pitch 0.56
set array_right [expr {$columns * $slot_width}]
set port_x [expr {$array_right + 3.0}]

# Trunks left of the array: Metal3 bank buses, Metal4 VAES and VSS
set bus_x {run -0.8 nand -1.5 out -2.2 outb -2.9 stack -3.6}
set vaes_x -4.6
set vss_x -5.8

set y 0
for {set row 0} {$row < $rows} {incr row} {
    set channel [expr {$row == $counted + 1 ? 7.1 : 3.5}]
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
proc pin {row x ystart k} {
    rect metal3 [expr {$x - 0.13}] [expr {[track_y $row $k] - 0.2}] [expr {$x + 0.13}] [expr {$ystart + 0.18}]
    via 2 $x [track_y $row $k]
}

set x_pins {nand -1.065 out 0 en 3.2 stack 2.28}
set y_pins {outb -1.065 nand 0 out 4.265}

for {set row 0} {$row < $rows} {incr row} {
    set y $row_y($row)
    rect metal1 [expr {$vss_x - 0.4}] $y $array_right [expr {$y + 0.6}]
    stack 1 4 $vss_x [expr {$y + 0.3}]

    if {$row != $counted} {
        # bank row
        rect metal1 [expr {$vaes_x - 0.4}] [expr {$y + 4.5}] $array_right [expr {$y + 5.1}]
        stack 1 4 $vaes_x [expr {$y + 4.8}]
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
                    pin $row [expr {$x + $c1 + [dict get $x_pins $name]}] $ystart $k
                }
            } else {
                place half_y $x $y
                foreach {name k} {outb 3 nand 1 out 2} {
                    pin $row [expr {$x + $c1 + [dict get $y_pins $name]}] [expr {$y + $ymid}] $k
                }
            }
        }
        continue
    }

    # counted row
    # Each ring is its inverter half, mirrored, back to back with its NAND half on one well, so that
    # nand and OUT link over a few um and the three rings are one drawing repeated. Their nodes stay
    # some 5 um from the next ring's, which keeps ring-to-ring coupling near 0.005 fF without shields.
    place half_dummy 0 $y
    place half_dummy [expr {7 * $slot_width}] $y
    set run_y [expr {$y - 1.5}]
    set nand_y [expr {$y + 1.9}]
    set pin_y [expr {$y + $ymid}]
    foreach ring {0 1 2} {
        set x0 [expr {(2 + 2 * $ring) * $slot_width}]
        set ring_x($ring) $x0
        place half_y $x0 $y h
        place half_x $x0 $y

        # seam
        rect nwell [expr {$x0 - $nwell_x1}] [expr {$y + 2.3}] [expr {$x0 + $nwell_x1}] [expr {$y + 5.4}]
        rect psd [expr {$x0 - 0.3}] [expr {$y + 0.05}] [expr {$x0 + 0.3}] [expr {$y + 0.55}]
        rect psc [expr {$x0 - 0.45}] [expr {$y + 0.15}] [expr {$x0 + 0.45}] [expr {$y + 0.45}]

        # nand on Metal3, under the OUTB pin
        rect metal3 [expr {$x0 - 2.13}] [expr {$nand_y - 0.13}] [expr {$x0 + 1.065}] [expr {$nand_y + 0.13}]
        rect metal3 [expr {$x0 - 2.13}] [expr {$nand_y - 0.13}] [expr {$x0 - 1.87}] $pin_y
        rect metal3 [expr {$x0 + 0.805}] [expr {$nand_y - 0.13}] [expr {$x0 + 1.065}] $pin_y

        # OUT straight across on Metal4
        via 3 [expr {$x0 - $c2 - 1.065}] $pin_y
        via 3 [expr {$x0 + $c1}] $pin_y
        rect metal4 [expr {$x0 - $c2 - 1.265}] [expr {$pin_y - 0.13}] [expr {$x0 + $c1 + 0.2}] [expr {$pin_y + 0.13}]

        # OUTB pad, repeated here for its label
        rect metal3 [expr {$x0 - $c1 + 0.865}] [expr {$pin_y - 0.2}] [expr {$x0 - $c1 + 1.265}] [expr {$pin_y + 0.2}]

        # enable, down to RUN
        set en_x [expr {$x0 + $c2}]
        rect metal3 [expr {$en_x - 0.13}] [expr {$run_y - 0.2}] [expr {$en_x + 0.13}] [expr {$pin_y + 0.18}]
        via 2 $en_x $run_y
    }
    rect metal2 [expr {[dict get $bus_x run] - 0.15}] [expr {$run_y - 0.14}] [expr {$ring_x(2) + $c2 + 0.2}] [expr {$run_y + 0.14}]
    via 2 [dict get $bus_x run] $run_y

    # Replica rails: a Metal1 strip over each ring's taps, up to its own Metal4 track above the row
    set rail_y(vaes) [expr {$y + 6.4}]
    set rail_y(vref) [expr {$y + 7.4}]
    set rail_y(vdiv) [expr {$y + 8.4}]
    set riser(0) [expr {$ring_x(0) + 4.5}]
    set riser(3) [expr {$ring_x(1) + 4.5}]
    set riser(5) [expr {$ring_x(2) + 4.5}]
    set riser(7) [expr {7 * $slot_width + 3.1}]
    foreach {net first last} {vaes 0 2 vref 3 4 vdiv 5 6 vaes 7 7} {
        set x1 [expr {$first * $slot_width + 0.2}]
        set x2 [expr {$last * $slot_width + 7.0}]
        rect metal1 $x1 [expr {$y + 4.5}] $x2 [expr {$y + 5.1}]
        set xs $riser($first)
        stack 1 3 $xs [expr {$y + 4.8}]
        rect metal3 [expr {$xs - 0.15}] [expr {$y + 4.65}] [expr {$xs + 0.15}] [expr {$rail_y($net) + 0.15}]
        via 3 $xs $rail_y($net)
    }
    rect metal4 [expr {$vaes_x - 0.4}] [expr {$rail_y(vaes) - 0.3}] $array_right [expr {$rail_y(vaes) + 0.3}]

    # Ring outputs, labelled on their pads
    foreach {ring name} {0 BLEED 1 REF 2 DIV} {
        port_label OUT_$name metal4 [expr {$ring_x($ring) - 4.0}] $pin_y
        port_label OUTB_$name metal3 [expr {$ring_x($ring) - $c1 + 1.065}] $pin_y
    }
}

# Bank buses and supply trunks
foreach {name x} $bus_x {
    set top [track_y [expr {$rows - 1}] 0]
    if {$name ne "run"} { set top [track_y [expr {$rows - 1}] [lsearch {run nand out outb stack} $name]] }
    rect metal3 [expr {$x - 0.15}] [expr {[track_y 0 4] - 0.2}] [expr {$x + 0.15}] [expr {$top + 0.2}]
}
port_label RUN metal3 [dict get $bus_x run] [expr {[track_y 0 4] - 0.05}]
set vss_bottom [expr {$array_bottom - 3.0}]
rect metal4 [expr {$vaes_x - 0.4}] [expr {$array_bottom + 0.5}] [expr {$vaes_x + 0.4}] [expr {$row_y([expr {$rows - 1}]) + 5.1}]
port_label VAES metal4 $vaes_x [expr {$array_bottom + 1.0}]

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
stack 1 4 $vss_x $strap_y
rect metal1 [expr {[head_x 13] - 0.13}] $strap_y [expr {[head_x 13] + 0.13}] [head_y b]
foreach slot {0 14} {
    rect metal1 [expr {[head_x $slot] - 0.98}] $strap_y [expr {[head_x $slot] + 0.98}] [expr {[head_y t] + 0.145}]
}
rect metal4 [expr {$vss_x - 0.4}] $vss_bottom [expr {$vss_x + 0.4}] [expr {$strap_y + 0.3}]

# VDDA at the top of R1
set vdda_y [expr {[head_y t] + 2.5}]
stack 1 3 [head_x 3] [head_y t] h
rect metal3 [expr {[head_x 3] - 0.5}] [head_y t] [expr {[head_x 3] + 0.5}] [expr {$vdda_y + 0.5}]
port_label VDDA metal3 [head_x 3] $vdda_y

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
rect metal4 [expr {$riser(3) - 0.4}] [expr {$rail_y(vref) - 0.3}] [expr {$vref_x + 0.4}] [expr {$rail_y(vref) + 0.3}]
rect metal4 [expr {$riser(5) - 0.4}] [expr {$rail_y(vdiv) - 0.3}] [expr {$riser_x + 0.3}] [expr {$rail_y(vdiv) + 0.3}]
rect metal4 [expr {$riser_x - 0.3}] [expr {$rail_y(vdiv) - 0.3}] [expr {$riser_x + 0.3}] [expr {$vdiv_y + 0.3}]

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
port_label VSS metal4 $vss_x [expr {$bus_y}]

# VREF: up to TopMetal1 beside the lower capacitor, over to its top strap
via 4 $vref_x $rail_y(vref)
via 5 $vref_x $rail_y(vref)
set strap_top [expr {$vref_cap_y + 42.5}]
rect metal6 [expr {$vref_x - 0.9}] [expr {$rail_y(vref) - 0.9}] [expr {$vref_x + 0.9}] [expr {$strap_top + 1.64}]
rect metal6 [expr {$vref_x - 0.9}] $strap_top [expr {$cap_x - 21.0}] [expr {$strap_top + 1.64}]
port_label VREF metal6 $vref_x [expr {$strap_top + 0.8}]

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
