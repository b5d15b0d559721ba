# Drawing helpers shared by the two bias generators, all in microns

units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Via from metal N to metal N+1 with its landing pads; via 5 is TopVia1 up to TopMetal1
proc via {number x y} {
    if {$number == 1} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        return
    }
    if {$number == 5} {
        rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
        rect via5 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
        return
    }
    # metal2 and above need 0.144 um2 even where the pad stands alone
    foreach layer [list metal$number metal[expr {$number + 1}]] {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect via$number [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack {from to x y} {
    for {set number $from} {$number < $to} {incr number} {
        via $number $x $y
    }
}

# Row of via1 cuts along a tap strip, kept clear of the strip ends
proc via1_row {y x1 x2} {
    for {set x $x1} {$x + 0.2 <= $x2} {set x [expr {$x + 0.5}]} {
        rect via1 $x [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    }
}

# N-well or substrate tap strip: diffusion, one row of contacts and metal1
proc tap {kind x1 x2 y} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.15}] [expr {$y - 0.13}] [expr {$x2 - 0.15}] [expr {$y + 0.13}]
}

# Kit transistor with its bounding box's lower left corner at (x, y)
proc device {type inst x y args} {
    box values $x $y $x $y
    magic::gencell sg13g2::$type $inst {*}$args
}

# Centre of a label of a placed device
proc pin {inst name} {
    findlabel $inst/$name
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values $x $y $x $y
    label $name c $layer
}

proc instbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# MIM decoupling: rows by columns of 41 um units with the array's lower left corner at (x, y).
# The generator joins the plates of a column only, so the columns are strapped together: the
# bottom plates on metal5 below the array, the top plates on TopMetal1 above it. The straps keep
# the wide-metal spacing from the plates and reach them through the tabs. Returns the array's box.
proc decap {inst columns rows x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $inst w 41 l 41 lmax 75 wmax 75 nx $columns ny $rows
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
