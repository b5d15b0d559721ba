#!/usr/bin/env tclsh
# Overhead current at rated load, from the macro settled with its controller in d_cosim.
# The synthesized controller on transistors, which would add its own current, is not run yet:
# at about 2 s a timepoint for its 10,060 transistors one window takes hours. So this bench
# prints the macro's part alone, and no iovh_ua, which the row then finds missing.

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "overhead: $name is not set; run this bench through signoff"
        exit 2
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set run $env(SIGNOFF_DIR)
set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}]
set vref [expr {[info exists env(SIGNOFF_VREF)] ? $env(SIGNOFF_VREF) : 0.74}]
foreach needed [list $root/build/ctrl/hs_ctrl_cosim.vvp $root/bench/harness.spice $root/bench/settled.spice] {
    if {![file exists $needed]} {
        puts stderr "overhead: $needed is missing; run make first"
        exit 2
    }
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice lowers the case of sim_args paths, so the controller is linked in under a plain name.
file delete -force $run/hs_ctrl_cosim.vvp
file link -symbolic $run/hs_ctrl_cosim.vvp $root/build/ctrl/hs_ctrl_cosim.vvp

# The harness, with its relative includes made whole for a deck that runs in the run folder
set harness [slurp $root/bench/harness.spice]
set harness [regsub -all -line {^\.include \.\./} $harness ".include $root/"]
set harness [regsub -all -line {^\.include hs_load} $harness ".include $root/bench/hs_load"]
set harness [string map [list {$ROOT/build/ctrl/hs_ctrl_cosim.vvp} ./hs_ctrl_cosim.vvp] $harness]
spit $run/harness.spice $harness
file copy -force $root/bench/settled.spice $run/settled.spice

# The macro settled at rated load; the controller draws nothing in d_cosim.
# Windows end at 0.125 us + k us. The biases start settled, so window 0 is measured over 19 load
# periods.
spit $run/macro.sp [string map [list @VDD@ $vdd @VREF@ $vref] {overhead, macro settled at rated load
.include header.spice
.include cells.spice
.param vdd=@VDD@ vref=@VREF@
.param vsup_start={vdd} vsup_end={vdd} t_ramp=1 t_ramp_end=2
.param t_pd=1n settle=1
.param settle_code=25
.include harness.spice
.include settled.spice
.control
set num_threads=1
set xtrtol=7
save i(Vsup) i(Vmslices) v(vaes)
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 1.125u 0 0.5n
meas tran isup avg i(Vsup) from=0.15u to=1.1u
meas tran islices avg i(Vmslices) from=0.15u to=1.1u
let iovh_macro_ua = (-isup-islices)*1e6
meas tran vaes_avg avg v(vaes) from=0.15u to=1.1u
print iovh_macro_ua vaes_avg
rusage time
.endc
.end
}]

file copy -force $env(SIGNOFF_NETLIST) $run/cells.spice
file copy -force $env(SIGNOFF_HEADER) $run/header.spice

# Run the deck on one thread and read its figures
proc simulate {run deck} {
    set log $run/[file rootname $deck].log
    if {[catch {exec ngspice -b $run/$deck > $log 2>@1} message]} {
        puts stderr "overhead: ngspice failed on $deck: $message; see $log"
        exit 1
    }
    set figures [dict create]
    foreach line [split [slurp $log] \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

cd $run
set macro [simulate $run macro.sp]
if {![dict exists $macro iovh_macro_ua]} {
    puts stderr "overhead: no iovh_macro_ua in the simulation's output"
    exit 1
}
puts "iovh_macro_ua = [dict get $macro iovh_macro_ua]"
puts "vaes_avg = [dict get $macro vaes_avg]"
