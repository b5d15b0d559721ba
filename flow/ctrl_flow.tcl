#!/usr/bin/env tclsh
# Runs the stock ORFS flow on hs_ctrl in build/flow and prints its route and timing figures.

set root [file normalize [file join [file dirname [info script]] ..]]
set work $root/build/flow
set cores 2

proc fail {message} {
    puts stderr "ctrl_flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} { fail "$path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not hold ORFS"
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}

# Fresh run folder
file delete -force $work
file mkdir $work
set env(TMPDIR) /tmp
set env(NUM_CORES) $cores

# The shell's times line gives the CPU of make and every tool under it.
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
    FLOW_VARIANT=base NUM_CORES=$cores]
set start [clock milliseconds]
set status [catch {
    exec bash -c "[join $make] > $work/flow.log 2>&1; status=\$?; times > $work/cpu.txt; exit \$status"
} message]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
if {$status} {
    puts stderr [exec tail -n 30 $work/flow.log]
    fail "the flow stopped: see $work/flow.log"
}

set logs $work/logs/ihp-sg13g2/hs_ctrl/base
set reports $work/reports/ihp-sg13g2/hs_ctrl/base
foreach product {6_final.odb 6_final.gds} {
    if {![file exists $work/results/ihp-sg13g2/hs_ctrl/base/$product]} { fail "$product was not written" }
}

# Route violations: the detailed router's last count, or its report if that lists more, and the
# antenna check after routing
set route_log [slurp $logs/5_2_route.log]
set counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {![llength $counts]} { fail "no violation count in 5_2_route.log" }
set drc_violations [lindex $counts end]
set listed [regexp -all {violation type:} [slurp $reports/5_route_drc.rpt]]
if {$listed > $drc_violations} { set drc_violations $listed }
if {![file exists $reports/drt_antennas.log]} { fail "the antenna check wrote no report" }
set counts [regexp -all -inline {Found (\d+) net violations} $route_log]
if {![llength $counts]} { fail "no antenna count in 5_2_route.log" }
set antenna_violations [lindex $counts end]

# Slack, area and power, read line by line from the final report's own file
set section ""
foreach line [split [slurp $reports/6_corners.rpt] \n] {
    if {[regexp {^((setup|hold)_slack_(slow|fast)_ns) (\S+)$} $line -> name - - value]} {
        set figure($name) $value
    } elseif {[regexp {^power (slow|fast)$} $line -> corner]} {
        set section [list power $corner]
    } elseif {[regexp {^(core_area_um2|cell_area_um2) (\S+)$} $line -> name value]} {
        set figure($name) $value
    } elseif {[lindex $section 0] eq "power" && [regexp {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> total]} {
        set figure(power_[lindex $section 1]_uw) $total
        set section ""
    }
}
foreach name {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
        core_area_um2 cell_area_um2 power_slow_uw power_fast_uw} {
    if {![info exists figure($name)] || ![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $figure($name)]} {
        fail "no number for $name in 6_corners.rpt"
    }
}
foreach corner {slow fast} {
    set figure(power_${corner}_uw) [format %.2f [expr {$figure(power_${corner}_uw) * 1e6}]]
}

# CPU of the whole flow: user and system of the children, the second line of times
set cpu_lines [split [string trim [slurp $work/cpu.txt]] \n]
set cpu 0.0
foreach field [lindex $cpu_lines end] {
    if {![regexp {^(\d+)m([0-9.]+)s$} $field -> minutes seconds]} { fail "cpu.txt is not a times line" }
    set cpu [expr {$cpu + 60 * $minutes + $seconds}]
}

set figure(route_violations) [expr {$drc_violations + $antenna_violations}]
set figure(drc_violations) $drc_violations
set figure(antenna_violations) $antenna_violations
set figure(flow_cpu_s) [format %.0f $cpu]
set figure(flow_wall_s) [format %.0f $wall]

set names {route_violations drc_violations antenna_violations setup_slack_slow_ns hold_slack_slow_ns
    setup_slack_fast_ns hold_slack_fast_ns core_area_um2 cell_area_um2 power_slow_uw power_fast_uw
    flow_cpu_s flow_wall_s}
set channel [open $work/ctrl_flow.txt w]
foreach name $names {
    puts $channel "$name = $figure($name)"
    puts "$name = $figure($name)"
}
close $channel
