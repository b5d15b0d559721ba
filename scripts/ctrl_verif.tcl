#!/usr/bin/env tclsh
# Runs the controller benches and holds their failures against verif/misses.txt.
# Usage: tclsh scripts/ctrl_verif.tcl MISSES LOGDIR BENCH.vvp RESET.vvp

if {[llength $argv] != 4} {
    puts stderr "usage: ctrl_verif.tcl misses.txt logdir bench.vvp reset.vvp"
    exit 2
}
lassign $argv misses_file log_dir bench_vvp reset_vvp

# Known misses, one case a line with its reason
set misses [dict create]
set fh [open $misses_file]
while {[gets $fh line] >= 0} {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set name [lindex [split $line] 0]
    set reason [string trim [string range $line [string length $name] end]]
    if {$reason eq ""} {
        puts stderr "ctrl_verif: miss $name has no reason"
        exit 1
    }
    dict set misses $name $reason
}
close $fh

proc run_bench {vvp log} {
    if {[catch {exec vvp -n $vvp 2>@1} output]} {
        set status crashed
    } else {
        set status ok
    }
    set fh [open $log w]
    puts $fh $output
    close $fh
    return [list $status $output]
}

set passed 0
set failed {}
set broken 0

# Bench cases, then the reset test as one more case
lassign [run_bench $bench_vvp $log_dir/hs_ctrl_tb.log] status output
if {$status ne "ok" || ![regexp {hs_ctrl_tb: \d+ passed, \d+ failed} $output]} {
    puts "ctrl_verif: hs_ctrl_tb did not finish, see $log_dir/hs_ctrl_tb.log"
    set broken 1
}
foreach line [split $output \n] {
    if {[regexp {^PASS (\S+?):} $line -> name]} {
        incr passed
        puts $line
    } elseif {[regexp {^FAIL (\S+?):} $line -> name]} {
        lappend failed $name
        puts $line
    }
}

lassign [run_bench $reset_vvp $log_dir/hs_ctrl_reset_tb.log] status output
if {$status ne "ok" || ![regexp {unknown_outputs = (\d+)} $output -> unknown]} {
    puts "ctrl_verif: hs_ctrl_reset_tb did not finish, see $log_dir/hs_ctrl_reset_tb.log"
    set broken 1
    set unknown -1
} else {
    puts "unknown_outputs = $unknown"
    if {$unknown == 0} {
        incr passed
        puts "PASS reset"
    } else {
        lappend failed reset
        puts "FAIL reset"
    }
}

set unlisted 0
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "known miss $name: [dict get $misses $name]"
    } else {
        puts "unlisted failure: $name"
        set unlisted 1
    }
}

puts "failures = [llength $failed]"
puts "verif: $passed passed, [llength $failed] failed"
exit [expr {($broken || $unlisted) ? 1 : 0}]
