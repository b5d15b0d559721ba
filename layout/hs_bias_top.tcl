# hs_bias_top: self-biased NAND stack giving VBP, with its MIM decoupling to VDD beside it
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hs_bias_top.tcl

set decap_units 4

source layout/draw.tcl
source layout/bias_common.tcl
load hs_bias_top

# Layout grid
set width 12.6
set y_vss 0.4
set y_n 1.6
set y_pdb 3.4
set y_vbp 4.1
set y_p 5.0
set y_vdd 8.2
set x_stack 1.6
set x_vdd_stack 9.8
set x_p1 0.8
set x_n1 5.0
set x_n2 7.3
set x_n3 10.76
# MP2's gate sits straight above MN3's, so that PDB crosses the channel in one line
set x_p2 [expr {$x_n3 - 0.31}]

# Rails
rails $width $y_vss $y_p $y_vdd

# MP1 matches MT of the slices: 2 um fingers of 0.5 um, drawn with MT's generator settings and
# gate orientation (gate strip below, fingers vertical), so that the mirror ratio holds.
device sg13_lv_pmos mp1 $x_p1 $y_p nf 9 w 2.0 l 0.5 topc 0 botc 1 guard 0 conn_gates 1 viagate 0
set small {l 0.13 nf 1 guard 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0}
device sg13_lv_pmos mp2 $x_p2 $y_p w 0.5 topc 0 botc 1 {*}$small
set nfet {nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
device sg13_lv_nmos mn1 $x_n1 $y_n w 0.8 l 1.0 {*}$nfet
device sg13_lv_nmos mn2 $x_n2 $y_n w 0.8 l 1.0 {*}$nfet
device sg13_lv_nmos mn3 $x_n3 $y_n w 1.0 l 0.13 {*}$nfet

# MP1: odd columns up to the VDD bus, even columns tied to the gate strip below (diode)
set x0 [lindex [pin mp1 D0] 0]
set pitch [expr {[lindex [pin mp1 S1] 0] - $x0}]
for {set k 0} {$k <= 9} {incr k} {
    set x [expr {$x0 + $k * $pitch}]
    if {$k % 2} {
        vwire metal2 $x [expr {$y_p + 1.4}] [expr {$y_vdd + 0.6}] 0.2
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$y_p + 0.07}] [expr {$x + 0.15}] [expr {$y_p + 0.45}]
    }
}

# NMOS stack: MN1 diode, MID1 and MID2 bars, MN3 source to VSS
lassign [pin mn1 D] x y
rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y_n + 1.40}]
rect metal1 $x [expr {$y_n + 1.12}] [expr {[lindex [pin mn2 G] 0] + 0.48}] [expr {$y_n + 1.40}]
foreach {from to} {mn1 mn2 mn2 mn3} {
    set x1 [lindex [pin $from S] 0]
    set x2 [lindex [pin $to D] 0]
    rect metal1 $x1 [expr {$y_n + 0.45}] $x2 [expr {$y_n + 0.71}]
}
lassign [pin mn3 S] x y
rect metal1 [expr {$x - 0.13}] 0.4 [expr {$x + 0.13}] $y

# VBP: NMOS gate bar up to the MP1 gate strip, MP2 drain over the channel bus
set x_link 6.0
rect metal1 [expr {$x_link - 0.15}] [expr {$y_n + 1.12}] [expr {$x_link + 0.15}] [expr {$y_p + 0.23}]
via 1 $x_link $y_vbp
lassign [pin mp2 D] x y
via 1 $x $y
vwire metal2 $x $y $y_vbp
hwire metal2 $y_vbp $x_stack $x 0.3

# MP2 source to the VDD tap
lassign [pin mp2 S] x y
rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $y_vdd

# PDB: MN3 gate to MP2 gate, out on metal3
set x_pdb [lindex [pin mn3 G] 0]
rect metal1 [expr {$x_pdb - 0.13}] [lindex [pin mn3 G] 1] [expr {$x_pdb + 0.13}] [lindex [pin mp2 G] 1]
stack 1 3 $x_pdb $y_pdb
hwire metal3 $y_pdb $x_pdb [expr {$width - 0.3}] 0.3

# Decoupling, top plates on VBP
set columns [expr {$decap_units / 2}]
lassign [decap c1 $columns 2 [expr {$width + 3.0}] 2.1] cap_x1 cap_y1 cap_x2 cap_y2

# VBP up to the top-plate strap
top_plate_riser $x_stack $y_vbp $cap_x1 $cap_y2

# VDD down to the bottom-plate strap
stack 2 5 $x_vdd_stack [expr {$y_vdd + 0.2}]
rect metal5 [expr {$x_vdd_stack - 0.5}] [expr {$cap_y1 - 2.1}] [expr {$x_vdd_stack + 0.5}] [expr {$y_vdd + 0.4}]
rect metal5 $x_vdd_stack [expr {$cap_y1 - 2.1}] $cap_x1 [expr {$cap_y1 - 0.5}]

# Ports
port_label VDD metal2 0.3 [expr {$y_vdd + 0.2}]
port_label VSS metal1 0.3 $y_vss
port_label VBP metal2 3.5 $y_vbp
port_label PDB metal3 [expr {$width - 0.3}] $y_pdb

select top cell
puts "hs_bias_top: [box values] um"
file mkdir build/gds
gds write build/gds/hs_bias_top.gds
quit -noprompt
