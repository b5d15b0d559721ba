# hs_slices: 32 unit slices and the half-weight slice in one row, with dummy columns at both ends
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hs_slices.tcl

source layout/draw.tcl

# Slice vias and wires

proc via2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 to metal3, with a metal2 landing large enough for its own minimum area
proc stack13 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1 $x $y
    via2 $x $y
}

# Extension of a device's finger column from its centre at y to y_end, square at y_end only
proc column_wire {layer x y y_end {width 0.26}} {
    set half [expr {$width / 2.0}]
    if {$y_end < $y} {
        rect $layer [expr {$x - $half}] [expr {$y_end - $half}] [expr {$x + $half}] $y
    } else {
        rect $layer [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y_end + $half}]
    }
}

# Layout grid

set slice_width 17.2
set dummy_width 4.4
set x_en 7.0

# rows (y): rails and buses, switches, MT, MC
set y_vss 0.4
set y_pdb 1.3
set y_below 2.3
set y_nmos 2.7
set y_channel 4.0
set y_pmos 4.5
set y_enb_top 6.3
set y_vbp 7.2
set y_gate 8.2
set y_vdd_tap 9.2
set y_mt 10.2
set y_src 15.3
set y_mc 15.9
set y_vbc 18.45
set y_vaes 19.8
set well_bottom 4.45

# Rails and buses shared by every column: VSS tap, PDB, VBP, VDD tap and bus, VBC, VAES
proc rails {width} {
    global y_vss y_pdb y_vbp y_vdd_tap y_vbc y_vaes
    rect m1 0 0 $width 0.8
    tap p 0.35 [expr {$width - 0.35}] $y_vss
    rect m3 0 [expr {$y_pdb - 0.3}] $width [expr {$y_pdb + 0.3}]
    rect m3 0 [expr {$y_vbp - 0.3}] $width [expr {$y_vbp + 0.3}]
    tap n 0.35 [expr {$width - 0.35}] $y_vdd_tap
    rect m2 0 [expr {$y_vdd_tap - 0.3}] $width [expr {$y_vdd_tap + 0.7}]
    via1_row $y_vdd_tap 0.6 [expr {$width - 0.6}]
    rect m3 0 [expr {$y_vbc - 0.35}] $width [expr {$y_vbc + 0.35}]
    rect m3 0 [expr {$y_vaes - 0.6}] $width [expr {$y_vaes + 0.6}]
}

# Finger columns of a multi-finger device: x of every source/drain column
proc columns {inst nf} {
    set x0 [lindex [pin $inst D0] 0]
    set x1 [lindex [pin $inst S1] 0]
    set pitch [expr {$x1 - $x0}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x0 + $k * $pitch}]
    }
    return $xs
}

# One slice: MT (mt_nf fingers of 2 um) over VDD, MC (mc_nf fingers) in its own well tied to SRC,
# and the enable switches below. Columns alternate between the two terminals of each device.
proc slice {cell mt_nf mc_nf} {
    global slice_width y_below y_nmos y_channel y_pmos y_enb_top y_vbp y_gate y_vdd_tap
    global y_mt y_src y_mc y_vbc y_vaes well_bottom y_pdb x_en
    load $cell
    rails $slice_width

    # main devices
    set fet {w 2.0 l 0.5 guard 0 conn_gates 1 viagate 0}
    device sg13_lv_pmos mt 1.6 $y_mt nf $mt_nf topc 0 botc 1 {*}$fet
    device sg13_lv_pmos mc 4.24 $y_mc nf $mc_nf topc 1 botc 0 {*}$fet
    set mt_box [instbox mt]
    set mc_box [instbox mc]
    set mt_cols [columns mt $mt_nf]
    set mc_cols [columns mc $mc_nf]
    set mt_top [expr {[lindex [pin mt D0] 1] + 0.97}]
    set mt_bottom [expr {[lindex [pin mt D0] 1] - 0.97}]
    set mc_top [expr {[lindex [pin mc D0] 1] + 0.97}]
    set mc_bottom [expr {[lindex [pin mc D0] 1] - 0.97}]

    # MT: even columns down to the VDD bus, odd columns up to SRC
    set k 0
    foreach x $mt_cols {
        if {$k % 2 == 0} {
            vwire m2 $x $mt_bottom [expr {$y_vdd_tap + 0.7}] 0.2
        } else {
            vwire m2 $x $mt_top [expr {$y_src + 0.3}] 0.2
        }
        incr k
    }

    # MT gate to the switches through a metal3 riser at the left edge
    set y_mt_gate [lindex [pin mt G] 1]
    hwire m1 $y_mt_gate 0.6 [lindex $mt_cols 0] 0.16
    stack13 0.8 $y_mt_gate
    vwire m3 0.8 $y_gate $y_mt_gate 0.4
    via2 0.8 $y_gate

    # SRC strap with the MC well tap under it
    set src_right [expr {max([lindex $mt_box 2], [lindex $mc_box 2]) - 0.2}]
    hwire m2 $y_src 1.8 $src_right 0.8
    set tap_left [expr {[lindex $mc_box 0] + 0.35}]
    set tap_right [expr {[lindex $mc_box 2] - 0.35}]
    tap n $tap_left $tap_right $y_src
    via1_row $y_src [expr {$tap_left + 0.3}] [expr {$tap_right - 0.3}]
    rect nwell [lindex $mc_box 0] [expr {$y_src - 0.6}] [lindex $mc_box 2] [lindex $mc_box 3]

    # MC: even columns down to SRC, odd columns up to the VAES bus
    set k 0
    foreach x $mc_cols {
        if {$k % 2 == 0} {
            vwire m2 $x $mc_bottom [expr {$y_src - 0.3}] 0.2
        } else {
            vwire m2 $x $mc_top [expr {$y_vaes + 0.5}] 0.2
            via2 $x $y_vaes
        }
        incr k
    }

    # MC gate to the VBC bus
    set y_mc_gate [lindex [pin mc G] 1]
    hwire m1 $y_mc_gate 3.2 [lindex $mc_cols 0] 0.16
    stack13 3.4 $y_mc_gate
    vwire m3 3.4 $y_mc_gate $y_vbc 0.4

    # n-well of MT and the PMOS switches, shared with the neighbouring columns
    rect nwell 0 $well_bottom $slice_width [lindex $mt_box 3]

    # enable switches
    set small {l 0.13 nf 1 guard 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0}
    device sg13_lv_pmos mps [expr {3.0 - 0.715}] $y_pmos w 1.0 topc 0 botc 1 {*}$small
    device sg13_lv_pmos mpi [expr {5.5 - 0.715}] $y_pmos w 0.5 topc 0 botc 1 {*}$small
    device sg13_lv_pmos mpe [expr {8.0 - 0.715}] $y_pmos w 0.5 topc 0 botc 1 {*}$small
    device sg13_lv_pmos mpd [expr {10.5 - 0.715}] $y_pmos w 0.5 topc 0 botc 1 {*}$small
    device sg13_lv_nmos mni [expr {5.5 - 0.405}] $y_nmos w 0.3 topc 1 botc 0 {*}$small
    device sg13_lv_nmos mnp [expr {10.5 - 0.405}] $y_nmos w 0.3 topc 1 botc 0 {*}$small

    # gates in the channel between the NMOS and PMOS rows
    set y_pg [lindex [pin mpi G] 1]
    set y_ng [lindex [pin mni G] 1]
    # verticals end at the pad centres: a square end would come too close to the columns
    set y_pg [expr {$y_pg - 0.1}]
    set y_ng [expr {$y_ng + 0.1}]
    vwire m1 3.0 $y_channel $y_pg 0.2
    hwire m1 $y_channel 3.0 4.2
    via1 4.2 $y_channel
    vwire m1 5.5 $y_ng $y_pg 0.2
    vwire m1 8.0 $y_channel $y_pg 0.2
    hwire m1 $y_channel 5.5 8.0
    via1 $x_en $y_channel
    vwire m1 10.5 $y_ng $y_pg 0.2
    hwire m1 $y_channel 10.5 12.0
    via1 12.0 $y_channel

    # EN from the bottom edge, PDB from its bus
    vwire m2 $x_en 0.15 $y_channel 0.3
    via2 12.0 $y_pdb
    vwire m2 12.0 $y_pdb $y_channel 0.3

    # ENB: MPI and MNI drains to the MPS gate
    vwire m2 4.2 $y_below $y_enb_top 0.26
    lassign [pin mni D] x y
    column_wire m1 $x $y $y_below
    hwire m1 $y_below 4.2 $x
    via1 4.2 $y_below
    lassign [pin mpi D] x y
    column_wire m1 $x $y $y_enb_top
    hwire m1 $y_enb_top 4.2 $x
    via1 4.2 $y_enb_top

    # NI between the NMOS, MNP source to VSS
    set x_ni [lindex [pin mni S] 0]
    set x_nd [lindex [pin mnp D] 0]
    column_wire m1 $x_ni [lindex [pin mni S] 1] $y_below
    column_wire m1 $x_nd [lindex [pin mnp D] 1] $y_below
    hwire m1 $y_below $x_ni $x_nd
    lassign [pin mnp S] x y
    column_wire m1 $x $y 0.4

    # MPS source to VBP
    lassign [pin mps S] x y
    column_wire m1 $x $y $y_vbp
    stack13 $x $y_vbp

    # GATE bar: MPS, MPE and MPD drains
    hwire m2 $y_gate 0.6 10.45 0.4
    foreach inst {mps mpe mpd} {
        lassign [pin $inst D] x y
        column_wire m1 $x $y $y_gate
        via1 $x $y_gate
    }

    # PMOS sources to the VDD tap
    foreach inst {mpi mpe mpd} {
        lassign [pin $inst S] x y
        column_wire m1 $x $y $y_vdd_tap
    }

    # slice ports, for checking a slice alone
    foreach {name layer x y} [list VDD m2 0.3 [expr {$y_vdd_tap + 0.2}] VSS m1 0.3 0.4 \
            VBP m3 0.3 $y_vbp VBC m3 0.3 $y_vbc PDB m3 0.3 $y_pdb VAES m3 0.3 $y_vaes EN m2 $x_en 0.2] {
        port_label $name $layer $x $y
    }
}

# Dummy column: a short MT and MC with every terminal and the well on VDD
proc dummy {cell} {
    global dummy_width y_vdd_tap y_mt y_src y_mc well_bottom
    load $cell
    rails $dummy_width
    set fet {w 2.0 l 0.5 nf 2 guard 0 conn_gates 1 viagate 0}
    device sg13_lv_pmos mt 0.8 $y_mt topc 0 botc 1 {*}$fet
    device sg13_lv_pmos mc 0.8 $y_mc topc 1 botc 0 {*}$fet
    set mc_box [instbox mc]
    hwire m2 $y_src 0.9 3.4 0.8
    foreach x [columns mt 2] {vwire m2 $x [expr {$y_vdd_tap + 0.7}] $y_src 0.2}
    foreach x [columns mc 2] {vwire m2 $x $y_src [expr {[lindex [pin mc D0] 1] + 0.97}] 0.2}
    # gates tied through metal2 left of the devices, clear of the column vias
    foreach {inst y_tie} [list mt [expr {$y_vdd_tap + 0.5}] mc $y_src] {
        set y [lindex [pin $inst G] 1]
        hwire m1 $y 0.45 [lindex [columns $inst 2] 0] 0.16
        via1 0.45 $y
        vwire m2 0.45 $y $y_tie 0.26
    }
    rect nwell 0 $well_bottom $dummy_width [lindex $mc_box 3]
}

# Cells

slice hs_slice 16 10
slice hs_slice_half 8 5
dummy hs_slice_dummy

# Top: dummy, 32 unit slices, the half slice, dummy

load hs_slices
place hs_slice_dummy 0 0
set x $dummy_width
for {set i 0} {$i < 32} {incr i} {
    place hs_slice $x 0
    set en_x($i) [expr {$x + $x_en}]
    set x [expr {$x + $slice_width}]
}
place hs_slice_half $x 0
set en_x(32) [expr {$x + $x_en}]
set x [expr {$x + $slice_width}]
place hs_slice_dummy $x 0

# Port labels on metal
foreach {name layer y} [list VDD m2 [expr {$y_vdd_tap + 0.2}] VSS m1 0.4 VBP m3 $y_vbp \
        VBC m3 $y_vbc PDB m3 $y_pdb VAES m3 $y_vaes] {
    port_label $name $layer 0.3 $y
}
for {set i 0} {$i <= 32} {incr i} {
    port_label EN$i m2 $en_x($i) 0.2
}

select top cell
puts "hs_slices: [box values] um"
file mkdir build/gds
gds write build/gds/hs_slices.gds
quit -noprompt
