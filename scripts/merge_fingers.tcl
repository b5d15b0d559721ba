#!/usr/bin/env tclsh
# Merges the parallel fingers of Magic's extracted netlist into one device each.
# Usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice
#
# Magic writes every finger of a multi-finger MOS as its own device, which made
# the extracted slice array and sensing core four to ten times the schematic's
# device count and the whole-macro benches as much slower. Fingers that share
# gate, bulk, both channel nets (in either order), model and length become one
# device with the widths, junction areas and perimeters summed and ng set to the
# finger count, as the schematics write them. Capacitors and every other line
# pass through unchanged, and so does a netlist with no MOS device.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

proc value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number suffix]} {
        fail "cannot read the number '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
}
lassign $argv netlist_in netlist_out
if {[catch {open $netlist_in} channel]} {
    fail "cannot read $netlist_in"
}
set text [read $channel]
close $channel

# Continuation lines joined first
set lines {}
foreach line [split $text \n] {
    if {[string match +* $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

set order {}
set devices [dict create]
set other {}
set read_devices 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]] || ![string match *mos [lindex $words 5]]} {
        lappend other $line
        continue
    }
    lassign $words name drain gate source bulk model
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(.+)$} $word -> key number]} {
            fail "cannot read '$word' of $name"
        }
        dict set parameters $key $number
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {
            fail "$name has no $key"
        }
    }
    incr read_devices
    set length [dict get $parameters l]
    set channel_nets [lsort [list $drain $source]]
    set key [list $model $gate $bulk $channel_nets $length]

    set width [value [dict get $parameters w]]
    set drain_area [value [dict get $parameters ad]]
    set source_area [value [dict get $parameters as]]
    set drain_perimeter [value [dict get $parameters pd]]
    set source_perimeter [value [dict get $parameters ps]]
    set fingers 1
    if {[dict exists $parameters ng]} {
        set fingers [expr {int([value [dict get $parameters ng]])}]
    }

    # other parameters (pre_layout=0 for an extracted device) are kept from the first finger
    set extra {}
    dict for {parameter number} $parameters {
        if {$parameter ni {w l ad as pd ps ng}} {
            lappend extra $parameter=$number
        }
    }

    if {![dict exists $devices $key]} {
        lappend order $key
        dict set devices $key [dict create name $name drain $drain gate $gate source $source \
            bulk $bulk model $model l $length w $width ad $drain_area as $source_area \
            pd $drain_perimeter ps $source_perimeter ng $fingers extra $extra]
        continue
    }

    # A finger turned the other way has its drain on the first finger's source.
    set first [dict get $devices $key]
    if {$drain ne [dict get $first drain]} {
        lassign [list $source_area $drain_area] drain_area source_area
        lassign [list $source_perimeter $drain_perimeter] drain_perimeter source_perimeter
    }
    dict set first w [expr {[dict get $first w] + $width}]
    dict set first ad [expr {[dict get $first ad] + $drain_area}]
    dict set first as [expr {[dict get $first as] + $source_area}]
    dict set first pd [expr {[dict get $first pd] + $drain_perimeter}]
    dict set first ps [expr {[dict get $first ps] + $source_perimeter}]
    dict set first ng [expr {[dict get $first ng] + $fingers}]
    dict set devices $key $first
}
# A block without MOS devices (the V_AES capacitor) passes through unchanged; one without any
# device is a broken extraction.
if {$read_devices == 0} {
    set any_device 0
    foreach line $other {
        if {[string match -nocase x* $line]} {
            set any_device 1
            break
        }
    }
    if {!$any_device} {
        fail "no device in $netlist_in"
    }
    set out [open $netlist_out w]
    puts -nonewline $out $text
    close $out
    exit 0
}

# Devices go where the first one stood, just after the .subckt line.
set merged {}
foreach key $order {
    set device [dict get $devices $key]
    lappend merged [string trimright [format "%s %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g %s" \
        [dict get $device name] [dict get $device drain] [dict get $device gate] \
        [dict get $device source] [dict get $device bulk] [dict get $device model] \
        [dict get $device w] [dict get $device l] [dict get $device ng] \
        [dict get $device ad] [dict get $device as] [dict get $device pd] [dict get $device ps] \
        [join [dict get $device extra]]]]
}
set output {}
set placed 0
foreach line $other {
    lappend output $line
    if {!$placed && [string match -nocase .subckt* $line]} {
        lappend output "* [llength $merged] devices merged from $read_devices by scripts/merge_fingers.tcl"
        lappend output {*}$merged
        set placed 1
    }
}
if {!$placed} {
    fail "no .subckt line in $netlist_in"
}

file mkdir [file dirname $netlist_out]
set channel [open $netlist_out w]
puts -nonewline $channel [join $output \n]
close $channel
puts "merge_fingers: $netlist_in: [llength $merged] devices from $read_devices"
