#!/usr/bin/env tclsh
# Copies a kit-cell subcircuit, adding .ic lines that start every flop holding
# a one.
# Usage: tclsh scripts/start_flops.tcl IN.spice VOLTS > OUT.spice

if {[llength $argv] != 2} {
    puts stderr "usage: start_flops.tcl in.spice volts"
    exit 2
}
lassign $argv in_file volts

set fh [open $in_file]
set lines [split [string trimright [read $fh] \n] \n]
close $fh

# In sg13g2_dfrbpq_1, net5 is the slave latch's Q side and net2 its
# complement. Any other sequential cell would need its own nodes here.
set ics {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set cell [lindex $words end]
    if {$cell eq "sg13g2_dfrbpq_1"} {
        set inst [lindex $words 0]
        lappend ics "v($inst.net5)=$volts" "v($inst.net2)=0"
    } elseif {[regexp {^sg13g2_(df|dlh|dll|sdf|sdl|lgcp|slgcp)} $cell]} {
        puts stderr "start_flops: no storage nodes known for $cell"
        exit 1
    }
}
if {[llength $ics] == 0} {
    puts stderr "start_flops: no flop in $in_file"
    exit 1
}

foreach line $lines {
    if {[regexp -nocase {^\.ends} $line]} {
        puts ".ic [join $ics]"
    }
    puts $line
}
