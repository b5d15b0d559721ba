#!/usr/bin/env tclsh
# Reset test on the RTL and on the synthesized gates: unknown output bits after reset.

set root [file normalize [file join [file dirname [info script]] ..]]
set run [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ? $env(SIGNOFF_DIR) : "$root/build/ctrl"}]

proc fail {message} {
    puts stderr "ctrl_reset: $message"
    exit 1
}

# Each test and what it was built from. A test older than its sources would judge old code.
set tests [dict create \
    rtl [list build/ctrl/hs_ctrl_reset_tb.vvp hs_ctrl \
        verif/hs_ctrl_reset_tb.sv rtl/hs_ctrl.sv rtl/hs_alarm.sv] \
    gates [list build/ctrl/gates/hs_ctrl_reset_tb.vvp hs_ctrl_gates \
        verif/hs_ctrl_reset_tb.sv build/ctrl/hs_ctrl_gates.v build/ctrl/hs_alarm_gates.v]]

if {[auto_execok vvp] eq ""} { fail "vvp is not on PATH" }

set total 0
dict for {part test} $tests {
    set sources [lassign $test vvp top]
    if {![file exists $root/$vvp]} { fail "$vvp is missing; run make" }
    foreach source $sources {
        if {![file exists $root/$source]} { fail "$source is missing" }
        if {[file mtime $root/$source] > [file mtime $root/$vvp]} { fail "$vvp is older than $source; run make" }
    }

    # The compiled design must be the one this part names.
    set channel [open $root/$vvp]
    set image [read $channel]
    close $channel
    if {![regexp "\"$top\"" $image]} { fail "$vvp does not hold $top" }

    if {[catch {exec vvp -n $root/$vvp 2>@1} output]} {
        fail "$part run stopped: $output"
    }
    set channel [open $run/ctrl_reset_$part.log w]
    puts $channel $output
    close $channel

    set counts [regexp -all -inline -line {^unknown_outputs = (\d+)$} $output]
    if {[llength $counts] != 2} { fail "$part run printed no single unknown_outputs line" }
    if {![regexp -line {^(PASS|FAIL) reset} $output]} { fail "$part run did not finish" }
    set unknown [lindex $counts 1]
    puts "unknown_outputs_$part = $unknown"
    incr total $unknown
}
puts "unknown_outputs = $total"
