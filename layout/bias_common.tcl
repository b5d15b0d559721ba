# Rails and MIM decoupling of the two bias generators

# VSS tap below, VDD tap and bus above, n-well over the PMOS row
proc rails {width y_vss y_p y_vdd} {
    rect metal1 0 0 $width 0.8
    tap p 0.35 [expr {$width - 0.35}] $y_vss
    tap n 0.35 [expr {$width - 0.35}] $y_vdd
    rect metal2 0 [expr {$y_vdd - 0.3}] $width [expr {$y_vdd + 0.7}]
    via1_row $y_vdd 0.6 [expr {$width - 0.6}]
    rect nwell 0 $y_p $width [expr {$y_vdd + 0.7}]
}

# MIM decoupling: rows by columns of 41 um units with the array's lower left corner at (x, y).
# The generator joins the plates of a column only, so the columns are strapped together: the
# bottom plates on metal5 below the array, the top plates on TopMetal1 above it. The straps keep
# the wide-metal spacing from the plates and reach them through the tabs. Returns the array's box.
proc decap {inst columns rows x y} {
    device cap_cmim $inst 0 0 w 41 l 41 lmax 75 wmax 75 nx $columns ny $rows
    select cell $inst
    move to $x $y
    select clear
    lassign [instbox $inst] x1 y1 x2 y2
    rect metal5 $x1 [expr {$y1 - 2.1}] $x2 [expr {$y1 - 0.5}]
    rect metal6 $x1 [expr {$y2 + 1.0}] $x2 [expr {$y2 + 2.64}]
    for {set column 0} {$column < $columns} {incr column} {
        set centre [expr {$x1 + 21.1 + 42.8 * $column}]
        rect metal5 [expr {$centre - 0.5}] [expr {$y1 - 0.5}] [expr {$centre + 0.5}] $y1
        rect metal6 [expr {$centre - 0.82}] $y2 [expr {$centre + 0.82}] [expr {$y2 + 1.0}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Output net from metal2 at (x, y) up to TopMetal1 and across to the top-plate strap of the array
# whose upper left corner is (cap_x1, cap_y2)
proc top_plate_riser {x y cap_x1 cap_y2} {
    stack 2 6 $x $y
    rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$cap_y2 + 2.64}]
    rect metal6 [expr {$x - 0.9}] [expr {$cap_y2 + 1.0}] $cap_x1 [expr {$cap_y2 + 2.64}]
}
