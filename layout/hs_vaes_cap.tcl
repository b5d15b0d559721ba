# hs_vaes_cap: V_AES capacitor, one array of 50 x 50 um cap_cmim units inside a substrate ring on VSS
# Run from the project root; writes build/gds/hs_vaes_cap.gds.

# Units, columns by rows
set columns 10
set rows 8

drc off
source layout/draw.tcl

# Metal1 to Metal5 over a stretch of the ring, the cuts filled in by Magic
proc via_stack {x1 y1 x2 y2} {
    foreach via {via1 via2 via3 via4} {
        rect $via $x1 $y1 $x2 $y2
    }
    foreach metal {m2 m3 m4} {
        rect $metal [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
}

# Capacitor array
# Plates are joined down each column by the generator; the columns are joined by the straps below.
# lmax and wmax are raised from the generator's 30 um to the kit's 75 um.
load hs_vaes_cap
device cap_cmim array 0 0 w 50 l 50 lmax 75 wmax 75 nx $columns ny $rows
select cell array
move to 5 12
lassign [box values] array_x1 array_y1 array_x2 array_y2
select clear

# The unit pitch is 51.8 um: 51.2 um of Metal5 plate and 0.6 um of space. Where a column has more
# than one row, the generator's tabs stick out 0.3 um past its end plates; the tabs drawn here reach
# into the end plates, so that a single row is joined too.
set pitch 51.8
set first_x [expr {$array_x1 + 25.6}]

# VAES: TopMetal1 strap above the array. It keeps 1.64 um (TM1.b) from the top plates and meets
# each column through its tab.
set strap_gap 1.0
set strap_width 5.0
set vaes_y1 [expr {$array_y2 + $strap_gap}]
set vaes_y2 [expr {$vaes_y1 + $strap_width}]
rect m6 $array_x1 $vaes_y1 $array_x2 $vaes_y2
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$first_x + $column * $pitch}]
    rect m6 [expr {$x - 0.82}] [expr {$array_y2 - 1.0}] [expr {$x + 0.82}] $vaes_y1
}

# VSS: Metal5 strap below the array, through the bottom plate tabs
set vss_y2 [expr {$array_y1 - $strap_gap}]
set vss_y1 [expr {$vss_y2 - $strap_width}]
rect m5 $array_x1 $vss_y1 $array_x2 $vss_y2
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$first_x + $column * $pitch}]
    rect m5 [expr {$x - 0.5}] $vss_y2 [expr {$x + 0.5}] [expr {$array_y1 + 0.2}]
}

# Substrate ring on VSS
# Its bottom side runs under the Metal5 strap and is stacked up to it once a column.
set ring_width 1.2
set ring_y [expr {($vss_y1 + $vss_y2) / 2.0}]
set ring_x1 [expr {$array_x1 - 3.0}]
set ring_x2 [expr {$array_x2 + 3.0}]
set ring_y1 [expr {$ring_y - $ring_width / 2.0}]
set ring_y2 [expr {$vaes_y2 + 3.0}]
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}] \
        $ring_x1 [expr {$ring_y2 - $ring_width}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_width}] $ring_y2 \
        [expr {$ring_x2 - $ring_width}] $ring_y1 $ring_x2 $ring_y2] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$first_x + $column * $pitch}]
    via_stack [expr {$x - 1.0}] [expr {$ring_y - 0.3}] [expr {$x + 1.0}] [expr {$ring_y + 0.3}]
}

# Ports
port_label VAES m6 [expr {$array_x1 + 2.5}] [expr {($vaes_y1 + $vaes_y2) / 2.0}] 0
port_label VSS m5 [expr {$array_x1 + 2.5}] [expr {$vss_y1 + 0.5}] 0

select top cell
puts "hs_vaes_cap: [box values] um, $columns x $rows units"
file mkdir build/gds
gds write build/gds/hs_vaes_cap.gds
quit -noprompt
