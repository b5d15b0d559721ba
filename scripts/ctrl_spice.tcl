#!/usr/bin/env tclsh
# Gate netlist from Yosys to a SPICE subcircuit with VDD and VSS pins.
# Usage: tclsh scripts/ctrl_spice.tcl NETLIST.v CELLS.spice OUT.spice PORT...

if {[llength $argv] < 4} {
    puts stderr "usage: ctrl_spice.tcl netlist.v stdcell.spice out.spice port..."
    exit 2
}
lassign $argv netlist_file cells_file out_file
set ports [lrange $argv 3 end]

# Kit cell pin orders and transistor counts
set pin_order [dict create]
set devices [dict create]
set fh [open $cells_file]
set current ""
while {[gets $fh line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        set current $name
        dict set pin_order $name [regexp -all -inline {\S+} $pins]
        dict set devices $name 0
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set current ""
    } elseif {$current ne "" && [regexp -nocase {^[xm]\S*\s.*sg13_lv_[np]mos} $line]} {
        dict incr devices $current
    }
}
close $fh

# Cell instances of the gate netlist
set fh [open $netlist_file]
set text [read $fh]
close $fh

set module ""
regexp {module\s+(\w+)\s*\(} $text -> module
if {$module eq ""} {
    puts stderr "ctrl_spice: no module in $netlist_file"
    exit 1
}
if {[regexp {\n\s*assign\s} $text]} {
    puts stderr "ctrl_spice: $netlist_file still has assign statements"
    exit 1
}

# Escaped Verilog names end at whitespace, plain ones at a delimiter.
set name_re {\\\S+|[A-Za-z_][A-Za-z0-9_$]*}
set instances {}
set count [dict create]
foreach {whole cell inst body} [regexp -all -inline "(sg13g2_\\w+)\\s+($name_re)\\s*\\((\[^;\]*)\\);" $text] {
    set conn [dict create]
    foreach {pin_whole pin net} [regexp -all -inline "\\.(\\w+)\\(\\s*($name_re)\\s*\\)" $body] {
        dict set conn $pin $net
    }
    lappend instances [list $cell $conn]
    dict incr count $cell
}
if {[llength $instances] == 0} {
    puts stderr "ctrl_spice: no kit cells in $netlist_file"
    exit 1
}

# Ports keep their names, every other net is numbered.
set net_name [dict create]
foreach port $ports { dict set net_name $port $port }
set next 0
proc spice_net {net} {
    global net_name next
    if {![dict exists $net_name $net]} {
        dict set net_name $net "n[incr next]"
    }
    return [dict get $net_name $net]
}

set out [open $out_file w]
puts $out "* $module, sg13g2 standard cells, from [file tail $netlist_file]"
puts $out ".subckt $module VDD VSS [join $ports]"
set index 0
set transistors 0
foreach item $instances {
    lassign $item cell conn
    if {![dict exists $pin_order $cell]} {
        puts stderr "ctrl_spice: $cell is not in $cells_file"
        exit 1
    }
    set nodes {}
    foreach pin [dict get $pin_order $cell] {
        if {$pin eq "VDD" || $pin eq "VSS"} {
            lappend nodes $pin
        } elseif {[dict exists $conn $pin]} {
            lappend nodes [spice_net [dict get $conn $pin]]
        } else {
            # Unused outputs such as Q_N still need a node of their own.
            lappend nodes "nc[incr index]"
        }
    }
    puts $out "x[incr index] [join $nodes] $cell"
    incr transistors [dict get $devices $cell]
}
puts $out ".ends $module"
close $out

# Unconnected ports mean a wrong port list.
foreach port $ports {
    if {[dict get $net_name $port] eq $port && ![regexp "\[(.\]$port\[ )\]" $text]} {
        puts stderr "ctrl_spice: port $port is not in $netlist_file"
        exit 1
    }
}

puts "$module: [llength $instances] cells, $transistors transistors"
dict for {cell n} [lsort -stride 2 -index 0 $count] {
    puts [format "  %-22s %4d" $cell $n]
}
