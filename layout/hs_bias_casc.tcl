# hs_bias_casc: self-biased mid-rail inverter giving VBC, with its MIM decoupling to VSS beside it
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hs_bias_casc.tcl

source layout/draw.tcl
source layout/bias_common.tcl
load hs_bias_casc

# Layout grid
set width 7.8
set y_vss 0.4
set y_n 1.6
set y_pdb 3.4
set y_vbc 4.1
set y_p 5.0
set y_vdd 8.2
set x_stack 1.6
set x_vss_stack 6.8
set x_p1 2.6
set x_n1 3.5
set x_n2 5.8
# MP2's gate sits straight above MN2's, so that PDB crosses the channel in one line
set x_p2 [expr {$x_n2 - 0.31}]

# Rails
rails $width $y_vss $y_p $y_vdd

# MP1 sets the cascode gate voltage and mirrors nothing; it keeps its own size but the gate
# orientation of MC in the slices (gate contact above, finger vertical).
device sg13_lv_pmos mp1 $x_p1 $y_p nf 1 w 1.2 l 0.5 topc 1 botc 0 guard 0 conn_gates 1 viagate 0
set small {l 0.13 nf 1 guard 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0}
device sg13_lv_pmos mp2 $x_p2 $y_p w 0.5 topc 0 botc 1 {*}$small
set nfet {nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
device sg13_lv_nmos mn1 $x_n1 $y_n w 0.9 l 1.0 {*}$nfet
device sg13_lv_nmos mn2 $x_n2 $y_n w 1.0 l 0.13 {*}$nfet

# MP1: drain tied up to its gate contact (diode) and down to the VBC bus, source up to the VDD bus
lassign [pin mp1 D] x y
rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [lindex [pin mp1 G] 1]
vwire metal2 $x $y $y_vbc 0.2
lassign [pin mp1 S] x y
vwire metal2 $x $y [expr {$y_vdd + 0.6}] 0.2

# MP2: drain to the VBC bus, source to the VDD tap
lassign [pin mp2 D] x y
via 1 $x $y
vwire metal2 $x $y $y_vbc
hwire metal2 $y_vbc $x_stack $x 0.3
lassign [pin mp2 S] x y
rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $y_vdd

# MN1 drain up to the VBC bus, MID bar, MN2 source to VSS
lassign [pin mn1 D] x y
via 1 $x $y
vwire metal2 $x $y $y_vbc
rect metal1 [lindex [pin mn1 S] 0] [expr {$y_n + 0.45}] [lindex [pin mn2 D] 0] [expr {$y_n + 0.71}]
lassign [pin mn2 S] x y
rect metal1 [expr {$x - 0.13}] 0.4 [expr {$x + 0.13}] $y

# MN1 gate: up on metal3 to the metal2 rail named here
set rail_y(VBC) $y_vbc
set rail_y(VDD) [expr {$y_vdd + 0.2}]
set mn1_gate VBC
lassign [pin mn1 G] x_gate y_gate
set y_gate_via [expr {$y_gate + 0.45}]
rect metal1 [expr {$x_gate - 0.15}] [expr {$y_gate - 0.08}] [expr {$x_gate + 0.15}] [expr {$y_gate_via + 0.15}]
stack 1 3 $x_gate $y_gate_via
vwire metal3 $x_gate $y_gate_via $rail_y($mn1_gate) 0.3
via 2 $x_gate $rail_y($mn1_gate)

# PDB: MN2 gate to MP2 gate, out on metal3
set x_pdb [lindex [pin mn2 G] 0]
rect metal1 [expr {$x_pdb - 0.13}] [lindex [pin mn2 G] 1] [expr {$x_pdb + 0.13}] [lindex [pin mp2 G] 1]
stack 1 3 $x_pdb $y_pdb
hwire metal3 $y_pdb $x_pdb [expr {$width - 0.3}] 0.3

# Decoupling, top plates on VBC
lassign [decap c1 2 2 [expr {$width + 3.0}] 2.1] cap_x1 cap_y1 cap_x2 cap_y2

# VBC up to the top-plate strap
top_plate_riser $x_stack $y_vbc $cap_x1 $cap_y2

# VSS to the bottom-plate strap
stack 1 5 $x_vss_stack $y_vss
rect metal5 [expr {$x_vss_stack - 0.5}] [expr {$cap_y1 - 2.1}] $cap_x1 [expr {$cap_y1 - 0.5}]

# Ports
port_label VDD metal2 0.3 [expr {$y_vdd + 0.2}]
port_label VSS metal1 0.3 $y_vss
port_label VBC metal2 2.5 $y_vbc
port_label PDB metal3 [expr {$width - 0.3}] $y_pdb

select top cell
puts "hs_bias_casc: [box values] um"
file mkdir build/gds
gds write build/gds/hs_bias_casc.gds
quit -noprompt
