#!/usr/bin/env tclsh
# Overhead current at rated load: the macro settled with its controller in d_cosim, plus the
# synthesized controller on transistors with its ring clocks, each as its own short deck.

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
foreach needed [list $root/build/ctrl/hs_ctrl_cosim.vvp $root/build/ctrl/hs_ctrl.spice $root/bench/harness.spice] {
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

# Deck 1: the macro settled at rated load; the controller draws nothing in d_cosim.
# Windows end at 1.125 us + k us, and window 1 is measured.
spit $run/macro.sp [string map [list @VDD@ $vdd @VREF@ $vref] {overhead, macro settled at rated load
.include header.spice
.include cells.spice
.param vdd=@VDD@ vref=@VREF@
.param vsup_start={vdd} vsup_end={vdd} t_ramp=1 t_ramp_end=2
.param t_pd=1n settle=1
.param settle_code=27
.include harness.spice
.ic v(vaes)=0.74 v(xcore.out_bleed)=0 v(xcore.out_ref)=0 v(xcore.out_div)=0
.control
set num_threads=1
save i(Vsup) i(Vmslices) v(vaes)
tran 2n 2.15u
meas tran isup avg i(Vsup) from=1.125u to=2.125u
meas tran islices avg i(Vmslices) from=1.125u to=2.125u
let iovh_macro_ua = (-isup-islices)*1e6
meas tran vaes_avg avg v(vaes) from=1.125u to=2.125u
print iovh_macro_ua vaes_avg
.endc
.end
}]

# Deck 2: the synthesized controller on VDDA, its ring clocks through kit buffers.
# Reset is released at 52 ns and the first window ends at 1.125 us; its read and update
# fall inside the measured interval.
set ports [list]
for {set bit 0} {$bit < 33} {incr bit} { lappend ports en_n$bit }
lappend ports ready
for {set bit 0} {$bit < 7} {incr bit} { lappend ports code$bit }
lappend ports alarm_set
for {set bit 0} {$bit < 30} {incr bit} { lappend ports count$bit }
spit $run/controller.sp [string map [list @VDD@ $vdd @PORTS@ $ports] {overhead, synthesized controller with its ring clocks
.include header.spice
.include @ROOT@/build/ctrl/hs_ctrl.spice
.param vdd=@VDD@
Vsup vsup 0 {vdd}
Rsup vsup vdda 0.5
Vrst rst_s 0 PWL(0 0 50n 0 52n {vdd})
Rrst rst_s rst_n 100
Vclk clk_s 0 PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
Rclk clk_s clk 100
Vpd pd 0 0
* ring clocks at their tt rates, level-shifted, into the controller's kit input cells
Vrb rb 0 PULSE(0 {vdd} 3n 0.3n 0.3n 5.9n 12.5n)
Vrr rr 0 PULSE(0 {vdd} 5n 0.3n 0.3n 5.9n 12.5n)
Vrd rd 0 PULSE(0 {vdd} 7n 0.3n 0.3n 4.2n 9.1n)
XCK_BLEED ck_bleed rb vdda 0 sg13g2_buf_1
XCK_REF ck_ref rr vdda 0 sg13g2_buf_1
XCK_DIV ck_div rd vdda 0 sg13g2_buf_1
Xctrl vdda 0 clk rst_n pd ck_bleed ck_ref ck_div @PORTS@ hs_ctrl
Bc nc 0 V=i(Vsup)*cos(2*pi*20e6*time)
Bs ns 0 V=i(Vsup)*sin(2*pi*20e6*time)
.control
set num_threads=1
save i(Vsup) v(nc) v(ns)
tran 2n 1.15u
meas tran ictrl avg i(Vsup) from=0.13u to=1.13u
meas tran line_c integ v(nc) from=0.13u to=1.13u
meas tran line_s integ v(ns) from=0.13u to=1.13u
let ctrl_ua = -ictrl*1e6
let ctrl_line_ua = 2*sqrt(line_c^2+line_s^2)/1e-6*1e6
print ctrl_ua ctrl_line_ua
.endc
.end
}]
set text [slurp $run/controller.sp]
spit $run/controller.sp [string map [list @ROOT@ $root] $text]
file copy -force $env(SIGNOFF_NETLIST) $run/cells.spice
file copy -force $env(SIGNOFF_HEADER) $run/header.spice

# Run both, one thread each, and read their figures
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
set controller [simulate $run controller.sp]
foreach {figures name} [list $macro iovh_macro_ua $controller ctrl_ua $controller ctrl_line_ua] {
    if {![dict exists $figures $name]} {
        puts stderr "overhead: no $name in the simulation's output"
        exit 1
    }
}

set macro_ua [dict get $macro iovh_macro_ua]
set ctrl_ua [dict get $controller ctrl_ua]
puts "iovh_macro_ua = $macro_ua"
puts "ctrl_ua = $ctrl_ua"
puts "ctrl_line_ua = [dict get $controller ctrl_line_ua]"
puts "iovh_ua = [expr {$macro_ua + $ctrl_ua}]"
