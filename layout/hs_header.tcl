# hs_header: power-down switch from VDD to VDDA, one PMOS of 52 fingers between the two buses
# Run from the project root; writes build/gds/hs_header.gds.

drc off
source layout/draw.tcl

# Layout grid
# The generator's device is 3.18 um tall with its gate strip at the top (y 2.95 to 3.11) and
# its Metal2 columns from y 0.34 to 2.78.
set fingers 52
set x_device 1.5
set y_tap 4.2
set y_well_top 4.9
set vdd_y1 5.4
set vdda_y2 -1.0
set bus_width 2.0

load hs_header

# Switch
device sg13_lv_pmos mp $x_device 0 w 2.5 l 0.13 nf $fingers guard 0 conn_gates 1 topc 1 botc 0 viagate 0
lassign [instbox mp] device_x1 device_y1 device_x2 device_y2
set x_first [lindex [pin mp D0] 0]
set pitch [expr {[lindex [pin mp S1] 0] - $x_first}]
set x_last [expr {$x_first + $fingers * $pitch}]
set y_gate [lindex [pin mp G] 1]

# Buses: VDD along the top, VDDA along the bottom
set vdd_y2 [expr {$vdd_y1 + $bus_width}]
set vdda_y1 [expr {$vdda_y2 - $bus_width}]
rect m2 $device_x1 $vdd_y1 $device_x2 $vdd_y2
rect m2 $device_x1 $vdda_y1 $device_x2 $vdda_y2

# N-well tap under the VDD columns
rect nwell $device_x1 0 $device_x2 $y_well_top
tap n [expr {$x_first - 0.2}] [expr {$x_last + 0.2}] $y_tap

# Columns: even ones up across the gate strip and the tap to VDD, odd ones down to VDDA
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {$x_first + $k * $pitch}]
    if {$k % 2 == 0} {
        rect m2 [expr {$x - 0.1}] 2.6 [expr {$x + 0.1}] $vdd_y1
        via1 $x $y_tap
    } else {
        rect m2 [expr {$x - 0.1}] $vdda_y2 [expr {$x + 0.1}] 0.5
    }
}

# PD: the gate strip out to the left edge
rect m1 0 [expr {$y_gate - 0.08}] [expr {$x_first + 0.1}] [expr {$y_gate + 0.08}]

# Ports
port_label VDD m2 [expr {$device_x1 + 0.5}] [expr {$vdd_y1 + 1.0}] 0
port_label VDDA m2 [expr {$device_x1 + 0.5}] [expr {$vdda_y1 + 1.0}] 0
port_label PD m1 0.1 $y_gate 0

select top cell
puts "hs_header: [box values] um"
file mkdir build/gds
gds write build/gds/hs_header.gds
quit -noprompt
