# Drawing procedures of the layout scripts, all in microns

units microns
snap internal

# Coordinates are rounded to the 5 nm grid here and not left to Magic, because Magic rounds a value
# halfway between two grid points the other way, which would move the OUT_DIV label of hs_sense.
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc point_box {x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Vertical and horizontal wires centred on a line, with square ends half a width past both points
proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Vias
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via from metal N to metal N+1 with its landing pads; via 5 is TopVia1 up to TopMetal1.
# Given a direction (h or v), via 1 takes the larger cut and a Metal1 pad that is longer along
# that direction, for the end-cap enclosure.
proc via {number x y {dir ""}} {
    if {$number == 5} {
        rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
        rect via5 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
        return
    }
    if {$number == 1 && $dir eq ""} {
        via1 $x $y
        return
    }
    lassign {0.2 0.2} a b
    if {$number == 1} {
        lassign [expr {$dir eq "v" ? {0.13 0.18} : {0.18 0.13}}] a b
    }
    rect metal$number [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    # Metal2 and above need 0.144 um2 even where the pad stands alone
    rect metal[expr {$number + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$number [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack {from to x y {dir ""}} {
    for {set number $from} {$number < $to} {incr number} {
        via $number $x $y $dir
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

# Devices and cells
# Kit device with its bounding box's lower left corner at (x, y)
proc device {type inst x y args} {
    point_box $x $y
    magic::gencell sg13g2::$type $inst {*}$args
}

# Cell placed with its own origin at (x, y)
proc place {cell x y {orientation ""}} {
    point_box $x $y
    if {$orientation eq ""} { getcell $cell child 0 0 } else { getcell $cell $orientation child 0 0 }
}

proc instbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# Centre of a label of a placed device
proc pin {inst name} {
    findlabel $inst/$name
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

# Port label on a square of metal of the given side; a side of 0 labels the metal already there
proc port_label {name layer x y {pad 0.3}} {
    if {$pad > 0} {
        set half [expr {$pad / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    point_box $x $y
    label $name c $layer
}
