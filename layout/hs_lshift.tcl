# hs_lshift: cross-coupled level shifter, NMOS pair over the VSS tap, PMOS pair under the VDDA tap
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hs_lshift.tcl

source layout/draw.tcl

# Layout grid
# Both halves mirror about x_centre: the drains face each other at x_left and x_right, the sources
# sit outside. Rows (y): VSS tap, NMOS, NMOS gates, outb and OUT crossings, PMOS gates, PMOS, VDDA tap.

set width 5.6
set x_centre [expr {$width / 2.0}]
set x_left [expr {$x_centre - 0.5}]
set x_right [expr {$x_centre + 0.5}]

set y_vss 0.4
set y_nmos 1.0
set y_in 2.0
set y_outb 3.1
set y_out 3.6
set y_pmos 3.95
set y_pgate [expr {$y_pmos + 0.15}]
set y_vdda 5.35
set height 5.9

load hs_lshift

# Supply rails and taps
rect m1 0 [expr {$y_vss - 0.25}] $width [expr {$y_vss + 0.25}]
tap p 0.35 [expr {$width - 0.35}] $y_vss
rect m1 0 [expr {$y_vdda - 0.25}] $width [expr {$y_vdda + 0.25}]
tap n 0.35 [expr {$width - 0.35}] $y_vdda
rect nwell 0 [expr {$y_pmos + 0.06}] $width $height

# Devices
# The generators put the first column 0.15 um (NMOS) and 0.46 um (PMOS) in from the bounding box;
# both devices are symmetric, so a mirrored copy is the same cell moved.
set fet {nf 1 guard 0 viasrc 0 viadrn 0 viagate 0}
device sg13_lv_nmos m1 [expr {$x_left - 0.66}] $y_nmos w 0.6 l 0.13 topc 1 botc 0 {*}$fet
device sg13_lv_nmos m2 [expr {$x_right - 0.15}] $y_nmos w 0.6 l 0.13 topc 1 botc 0 {*}$fet
device sg13_lv_pmos m3 [expr {$x_left - 2.04}] $y_pmos w 0.3 l 1.2 topc 0 botc 1 {*}$fet
device sg13_lv_pmos m4 [expr {$x_right - 0.46}] $y_pmos w 0.3 l 1.2 topc 0 botc 1 {*}$fet

# Sources to the rails
set y_ndiff [expr {$y_nmos + 0.48}]
set y_pdiff [expr {$y_pmos + 0.52}]
foreach x [list [expr {$x_left - 0.51}] [expr {$x_right + 0.51}]] {
    rect m1 [expr {$x - 0.13}] $y_vss [expr {$x + 0.13}] $y_ndiff
}
foreach x [list [expr {$x_left - 1.58}] [expr {$x_right + 1.58}]] {
    rect m1 [expr {$x - 0.13}] $y_pdiff [expr {$x + 0.13}] $y_vdda
}

# Drains: Metal2 from the NMOS column up to the PMOS column. The PMOS via and its Metal1 sit above
# the contact, because a centred pad would come too close to the gate contacts below.
set y_pvia [expr {$y_pmos + 0.6}]
foreach x [list $x_left $x_right] {
    via1 $x $y_ndiff
    via1 $x $y_pvia
    rect m1 [expr {$x - 0.13}] $y_pvia [expr {$x + 0.13}] [expr {$y_pvia + 0.3}]
    vwire m2 $x $y_ndiff $y_pvia
}

# Cross-coupling
# Each node crosses the other's drain line on Metal1, outb one track lower than OUT. The lower
# track couples more to the inputs, so both tracks sit 1.1 um above the input wires, where IN and
# INB carry the same wiring load within 5 aF (36 aF with the tracks 0.5 um closer).
hwire m1 $y_outb $x_left [expr {$x_right + 0.6}]
via1 $x_left $y_outb
vwire m1 [expr {$x_right + 0.6}] $y_outb $y_pgate 0.2
hwire m1 $y_out [expr {$x_left - 0.6}] $x_right
via1 $x_right $y_out
vwire m1 [expr {$x_left - 0.6}] $y_out $y_pgate 0.2

# Inputs from the NMOS gate contacts out to the cell edges
hwire m1 $y_in 0.08 [expr {$x_left - 0.255}] 0.16
hwire m1 $y_in [expr {$width - 0.08}] [expr {$x_right + 0.255}] 0.16

# Ports
port_label VSS m1 0.3 $y_vss
port_label VDDA m1 0.3 $y_vdda
port_label IN m1 0.15 $y_in
port_label INB m1 [expr {$width - 0.15}] $y_in
port_label OUT m2 $x_right $y_outb

select top cell
puts "hs_lshift: [box values] um"
file mkdir build/gds
gds write build/gds/hs_lshift.gds
quit -noprompt
