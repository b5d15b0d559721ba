#!/usr/bin/env tclsh
# CPU time of each bench in signoff's output folders, from ngspice's own count.
# Usage: tclsh scripts/bench_cpu.tcl build/signoff/NAME ...
#
# Every deck prints `rusage time`, whose "Total analysis time" is the CPU time
# of its analyses on one thread; the trip search prints it after each of its
# steps, since reset clears the count. A run folder holds one run; a command
# bench may leave several logs there, which are added up, unless it prints its
# own CPU time with all its children (cpu_s or flow_cpu_s), which is taken instead.

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] == 0} {
    puts stderr "bench_cpu: usage: tclsh scripts/bench_cpu.tcl build/signoff/NAME ..."
    exit 2
}

set total 0.0
set unread 0
puts [format "%-12s %-14s %6s %10s" configuration bench runs cpu_min]
foreach folder $argv {
    if {![file isdirectory $folder/spec]} {
        puts stderr "bench_cpu: $folder has no spec folder"
        exit 1
    }
    foreach bench [lsort [glob -nocomplain -types d -directory $folder/spec *]] {
        set seconds 0.0
        set runs 0
        foreach run [glob -nocomplain -types d -directory $bench *] {
            set found 0
            set command_cpu {}
            if {[file exists $run/command.log]} {
                regexp -line {^(?:flow_)?cpu_s = ([0-9.eE+-]+)$} [slurp $run/command.log] -> command_cpu
            }
            if {$command_cpu ne ""} {
                set seconds [expr {$seconds + $command_cpu}]
                set found 1
            } else {
                foreach log [glob -nocomplain -directory $run *.log] {
                    foreach {-> value} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} [slurp $log]] {
                        set seconds [expr {$seconds + $value}]
                        set found 1
                    }
                }
            }
            incr runs
            if {!$found} {
                incr unread
                puts stderr "bench_cpu: no analysis time in $run"
            }
        }
        set total [expr {$total + $seconds}]
        puts [format "%-12s %-14s %6d %10.1f" [file tail $folder] [file tail $bench] $runs [expr {$seconds / 60}]]
    }
}
puts [format "%-12s %-14s %6s %10.1f" total "" "" [expr {$total / 60}]]
if {$unread > 0} {
    puts "bench_cpu: $unread runs gave no analysis time and are not counted"
}
