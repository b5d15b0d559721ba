#!/usr/bin/env tclsh
# Overhead current at rated load, on transistors: the macro settled with its controller in d_cosim,
# plus hs_ctrl's synthesized netlist by clock domain, the three ring parts on the ring clocks that
# the macro's run measures and the CLK part over the first window after reset.

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "overhead: $name is not set; run this bench through signoff"
        exit 2
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set run $env(SIGNOFF_DIR)
set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}]
set vref [expr {[info exists env(SIGNOFF_VREF)] ? $env(SIGNOFF_VREF) : 0.74}]
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
foreach needed [list $root/build/ctrl/hs_ctrl_cosim.vvp $root/build/ctrl/hs_ctrl_ring.spice \
                    $root/build/ctrl/hs_ctrl_window.spice $root/bench/harness.spice \
                    $root/bench/settled.spice $stdcells] {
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

# Window timing
set clk_period 62.5e-9
set window 1e-6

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
file copy -force $root/build/ctrl/hs_ctrl_ring.spice $run/hs_ctrl_ring.spice
file copy -force $root/build/ctrl/hs_ctrl_window.spice $run/hs_ctrl_window.spice
file copy -force $env(SIGNOFF_NETLIST) $run/cells.spice
file copy -force $env(SIGNOFF_HEADER) $run/header.spice

# Macro
# Settled at rated load. The controller in d_cosim draws nothing. Windows end at 0.125 us + k us.
# The biases start settled, so window 0 is measured over 19 load periods. The ring clocks are
# timed over window 0 too.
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
save i(Vsup) i(Vmslices) v(vaes) v(vdda) v(ck_bleed) v(ck_ref) v(ck_div)
* steps of at most 0.5 ns, see doc/numerics.rst
tran 2n 1.125u 0 0.5n
meas tran isup avg i(Vsup) from=0.15u to=1.1u
meas tran islices avg i(Vmslices) from=0.15u to=1.1u
let iovh_macro_ua = (-isup-islices)*1e6
meas tran vaes_avg avg v(vaes) from=0.15u to=1.1u
meas tran vdda_avg avg v(vdda) from=0.15u to=1.1u
meas tran tb0 when v(ck_bleed)=0.6 rise=1 from=0.15u
meas tran tb1 when v(ck_bleed)=0.6 rise=31 from=0.15u
meas tran tr0 when v(ck_ref)=0.6 rise=1 from=0.15u
meas tran tr1 when v(ck_ref)=0.6 rise=31 from=0.15u
meas tran td0 when v(ck_div)=0.6 rise=1 from=0.15u
meas tran td1 when v(ck_div)=0.6 rise=31 from=0.15u
let period_bleed = (tb1-tb0)/30
let period_ref = (tr1-tr0)/30
let period_div = (td1-td0)/30
print iovh_macro_ua vaes_avg vdda_avg period_bleed period_ref period_div
rusage time
.endc
.end
}]

# Ring parts
# Each part counts on a clock of its ring's measured period through the kit buffer that drives it
# in hs_core. What that buffer draws beyond a twin that drives nothing, as in the macro's run, is
# the part's clock input and counts with the part. Each count bit drives about one kit gate input
# of the CLK part (3.1 fF) and its wire. Counter 0 counts from reset as it does from each clear,
# and the charge per ring cycle is taken over the whole cycles before 0.29 us. Then the select
# turns and counter 0, now idle, is cleared, once each as in a tracking window, and what the
# stretch from 0.29 to 0.45 us draws beyond counting is that window's events.
proc ring_deck {vdda periods} {
    set events_from 290e-9
    set events_to 450e-9
    set parts ""
    set measures ""
    set names {}
    foreach name {bleed ref div} period $periods {
        set counts {}
        set loads ""
        foreach counter {0 1} {
            for {set bit 0} {$bit < 10} {incr bit} {
                lappend counts ${name}_c${counter}_$bit
                append loads "C${name}_c${counter}_$bit ${name}_c${counter}_$bit 0 5f\n"
            }
        }
        set high [expr {$period / 2 - 0.1e-9}]
        append parts "* $name ring
Vin_$name in_$name 0 PULSE(0 {vdda} [expr {$period / 2}] 0.1n 0.1n $high $period)
Vdrv_$name drv_$name 0 {vdda}
Vtwin_$name twin_$name 0 {vdda}
Vpart_$name part_$name 0 {vdda}
Xdrv_$name ck_$name in_$name drv_$name 0 sg13g2_buf_1
Xtwin_$name ck_twin_$name in_$name twin_$name 0 sg13g2_buf_1
Xpart_$name part_$name 0 ck_$name rst_n sel clear 0 ${name}_ring_sel [join $counts] hs_ctrl_ring
C${name}_ring_sel ${name}_ring_sel 0 5f
$loads"
        set cycles [expr {int(0.27e-6 / $period)}]
        foreach {label from to} [list c 20e-9 [expr {20e-9 + $cycles * $period}] e $events_from $events_to] {
            foreach source {part drv twin} {
                append measures "meas tran ${label}_${name}_$source integ i(V${source}_$name) from=$from to=$to\n"
            }
            append measures "let q${label}_$name = -(${label}_${name}_part+${label}_${name}_drv-${label}_${name}_twin)\n"
        }
        append measures "let qcycle_$name = qc_$name/$cycles\n"
        append measures "let qevents_$name = qe_$name-qcycle_$name*[expr {($events_to - $events_from) / $period}]\n"
        lappend names qcycle_$name qevents_$name
    }
    return "overhead, the controller's ring parts
.include header.spice
* Gear at 1 ns steps, see doc/numerics.rst
.option method=gear
.include sg13g2_stdcell.spice
.include hs_ctrl_ring.spice
.param vdda=$vdda
Vrst rst_n 0 PWL(0 0 10n 0 10.2n {vdda})
Vsel sel 0 PWL(0 0 300n 0 300.2n {vdda})
Vclear clear 0 PWL(0 0 350n 0 350.2n {vdda} 412.5n {vdda} 412.7n 0)
$parts
.control
set num_threads=1
save i(Vpart_bleed) i(Vdrv_bleed) i(Vtwin_bleed) i(Vpart_ref) i(Vdrv_ref) i(Vtwin_ref)
+ i(Vpart_div) i(Vdrv_div) i(Vtwin_div)
tran 1n $events_to
$measures
print [join $names]
rusage time
.endc
.end
"
}

# CLK part
# A kit buffer stands for the clock tree and draws from the part's own supply. Its input edges take
# 0.5 ns, since with 0.2 ns edges a run stopped on the time step at the read edge. rst_n rises just
# after the CLK edge at 62.5 ns, as hs_alarm releases it, and sixteen cycles follow, from the edge
# at 125 ns to the edge at 1.0625 us: the eight of window 0 and the first eight of window 1. Each
# cycle's charge is taken from 5 ns before its edge. Every ring acknowledges at once, and the
# counters hold counts of a wake-up window, 40 to 46, which raise no alarm. The sixteen cycles turn
# the select twice, clear each ring's counters twice, read window 0 and the first half of window 1,
# and set code 32, which is every event of a search window, so they draw more than a tracking
# window.
proc window_deck {vdda clk_period} {
    # Every ring acknowledges at once, so its ring_sel input is sel itself.
    set ports {clk rst_n sel sel sel}
    set sources ""
    foreach counter {b0 b1 r0 r1 d0 d1} value {40 42 40 41 44 46} {
        for {set bit 0} {$bit < 10} {incr bit} {
            set node count_${counter}_$bit
            lappend ports $node
            set level [expr {(($value >> $bit) & 1) ? "{vdda}" : 0}]
            append sources "V$node $node 0 $level\n"
        }
    }
    set outputs {sel clear_b_0 clear_b_1 clear_r_0 clear_r_1 clear_d_0 clear_d_1}
    for {set bit 0} {$bit < 33} {incr bit} { lappend outputs en_n_$bit }
    lappend outputs ready
    for {set bit 0} {$bit < 7} {incr bit} { lappend outputs code_$bit }
    lappend outputs alarm_set
    foreach count {n_b n_r n_d} {
        for {set bit 0} {$bit < 10} {incr bit} { lappend outputs ${count}_$bit }
    }
    set ports [concat $ports $outputs]

    # Outputs drive a kit gate input each (EN inverters, the ring parts and the alarm flop)
    set loads ""
    foreach node $outputs {
        append loads "C$node $node 0 5f\n"
    }

    set measures ""
    set names {}
    for {set cycle 0} {$cycle < 16} {incr cycle} {
        set from [expr {(2 + $cycle) * $clk_period - 5e-9}]
        set to [expr {$from + $clk_period}]
        append measures "meas tran q$cycle integ i(Vpart) from=$from to=$to\n"
        lappend names q$cycle
    }
    set from [expr {2 * $clk_period - 5e-9}]
    set to [expr {$from + 16 * $clk_period}]
    append measures "meas tran line_c integ v(nlc) from=$from to=$to\n"
    append measures "meas tran line_s integ v(nls) from=$from to=$to\n"
    append measures "let line_ua = 2*sqrt(line_c^2+line_s^2)/[expr {16 * $clk_period}]*1e6\n"
    append measures "meas tran v_code5 find v(code_5) at=[expr {18 * $clk_period}]\n"

    return "overhead, the controller's CLK part over the sixteen cycles after reset
.include header.spice
* Gear at 2 ns steps, and 1e12 ohm from every node to ground, because some syntheses of the part
* stopped on the time step at the read edge without it (see doc/numerics.rst)
.option method=gear rshunt=1e12
.include sg13g2_stdcell.spice
.include hs_ctrl_window.spice
.param vdda=$vdda
Vpart vdda 0 {vdda}
Vclk clk_in 0 PULSE(0 {vdda} $clk_period 0.5n 0.5n [expr {$clk_period / 2 - 0.5e-9}] $clk_period)
Xtree clk clk_in vdda 0 sg13g2_buf_4
Vrst rst_n 0 PWL(0 0 [expr {$clk_period + 1e-9}] 0 [expr {$clk_period + 1.2e-9}] {vdda})
Xpart vdda 0 [join $ports] hs_ctrl_window
$sources$loads
* the line at 20 MHz over the window
Bline_c nlc 0 V=i(Vpart)*cos(2*pi*20e6*time)
Bline_s nls 0 V=i(Vpart)*sin(2*pi*20e6*time)

.control
set num_threads=1
save i(Vpart) v(code_5) v(nlc) v(nls)
* The part starts from 0 V on every node under reset (uic), because its operating point took gmin
* stepping for most of an hour. The charges are taken from the second CLK edge on, long after.
tran 2n [expr {18 * $clk_period + 1e-9}] uic
$measures
print [join $names] line_ua v_code5
rusage time
.endc
.end
"
}

# Run decks side by side, one thread each, and read their figures and the CPU time that they took
set cpu_total 0.0
proc simulate {run args} {
    global cpu_total
    set jobs {}
    foreach deck $args {
        set log $run/[file rootname $deck].log
        file delete $log.status $log.cpu
        lappend jobs "(ngspice -b $run/$deck > $log 2>&1; echo \$? > $log.status; times > $log.cpu) &"
    }
    if {[catch {exec bash -c "[join $jobs { }] wait"} message]} {
        puts stderr "overhead: the decks did not run: $message"
        exit 1
    }
    set results {}
    foreach deck $args {
        set log $run/[file rootname $deck].log
        if {![file exists $log.status] || [string trim [slurp $log.status]] ne "0"} {
            puts stderr "overhead: ngspice failed on $deck; see $log"
            exit 1
        }
        set times [split [string trim [slurp $log.cpu]] \n]
        if {[llength $times] != 2 || ![regexp {(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s} [lindex $times 1] -> um us sm ss]} {
            puts stderr "overhead: no CPU time for $deck"
            exit 1
        }
        set cpu_total [expr {$cpu_total + 60 * $um + $us + 60 * $sm + $ss}]
        set figures [dict create]
        foreach line [split [slurp $log] \n] {
            if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> name value]} {
                dict set figures $name $value
            }
        }
        lappend results $figures
    }
    return $results
}

proc need {figures deck names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            puts stderr "overhead: no $name in the output of $deck"
            exit 1
        }
    }
}

cd $run
file copy -force $stdcells $run/sg13g2_stdcell.spice

set macro [lindex [simulate $run macro.sp] 0]
need $macro macro.sp {iovh_macro_ua vaes_avg vdda_avg period_bleed period_ref period_div}
set vdda [dict get $macro vdda_avg]
set periods {}
foreach name {bleed ref div} {
    set period [dict get $macro period_$name]
    if {$period < 5e-9 || $period > 100e-9} {
        puts stderr "overhead: the $name ring's period of $period s is outside 5 to 100 ns"
        exit 1
    }
    lappend periods $period
}

spit $run/ring.sp [ring_deck $vdda $periods]
spit $run/window.sp [window_deck $vdda $clk_period]
lassign [simulate $run ring.sp window.sp] rings part
need $rings ring.sp {qcycle_bleed qevents_bleed qcycle_ref qevents_ref qcycle_div qevents_div}

set names {}
for {set cycle 0} {$cycle < 16} {incr cycle} { lappend names q$cycle }
need $part window.sp [concat $names line_ua v_code5]

# Window 0 ends by setting code 32, in the eighth cycle, so a part that did not run leaves code bit
# 5 low.
if {[dict get $part v_code5] < 0.5 * $vdda} {
    puts stderr "overhead: the CLK part did not reach code 32 at the end of window 0"
    exit 1
}

# Ring parts: a window of counting, and its select and clear
set ring_charge 0.0
set ring_events 0.0
foreach name {bleed ref div} period $periods {
    set events [dict get $rings qevents_$name]
    set ring_charge [expr {$ring_charge + [dict get $rings qcycle_$name] * $window / $period + $events}]
    set ring_events [expr {$ring_events + $events}]
}

# CLK part, charges drawn from its supply. The median of the first fifteen cycles, of which one
# reads (window 0's read in the eighth), stands for an ordinary cycle. What the sixteen cycles draw
# beyond it comes once a window.
set charges {}
foreach name $names { lappend charges [expr {-[dict get $part $name]}] }
set clk_charge 0.0
foreach q $charges { set clk_charge [expr {$clk_charge + $q}] }
set ordinary [lindex [lsort -real [lrange $charges 0 14]] 7]
set clk_events 0.0
foreach q $charges { set clk_events [expr {$clk_events + abs($q - $ordinary)}] }

# A charge q once per window makes a line of 2 q / window at every harmonic, 20 MHz among them.
set window_charge [expr {$clk_events + abs($ring_events)}]
set iring_ua [expr {$ring_charge / $window * 1e6}]
set iclk_ua [expr {$clk_charge / $window * 1e6}]
set ictrl_ua [expr {$iring_ua + $iclk_ua}]
set iovh_ua [expr {[dict get $macro iovh_macro_ua] + $ictrl_ua}]

puts "# iovh_macro_ua: the macro less its slices and controller, transistors, settled at rated load"
puts "# iring_ua: hs_ctrl's three ring parts, transistors, on the ring periods of the macro's run"
puts "# iclk_ua: hs_ctrl's CLK part, transistors, the sixteen cycles after reset"
puts "# every figure is from ngspice on transistors; none is a Liberty estimate"
puts "iovh_macro_ua = [format %.2f [dict get $macro iovh_macro_ua]]"
foreach name {bleed ref div} period $periods {
    puts "f_${name}_mhz = [format %.2f [expr {1e-6 / $period}]]"
}
puts "iring_ua = [format %.2f $iring_ua]"
puts "iclk_ua = [format %.2f $iclk_ua]"
puts "ictrl_ua = [format %.2f $ictrl_ua]"
puts "iovh_ua = [format %.2f $iovh_ua]"
puts "q_ordinary_pc = [format %.4f [expr {$ordinary * 1e12}]]"
puts "q_read_pc = [format %.4f [expr {[lindex $charges 7] * 1e12}]]"
puts "q_ring_events_pc = [format %.4f [expr {$ring_events * 1e12}]]"
puts "q_window_pc = [format %.4f [expr {$window_charge * 1e12}]]"
puts "ctrl_line_ua = [format %.3f [expr {2 * $window_charge / $window * 1e6}]]"
puts "clk_line_dft_ua = [format %.3f [dict get $part line_ua]]"
puts "vaes_avg = [dict get $macro vaes_avg]"
puts "vdda_avg = $vdda"
puts "cpu_s = [format %.1f $cpu_total]"
