#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing spice.tcl]
source [file join $root sizing cell.tcl]

proc usage {} {
    puts stderr "usage: tclsh cace/stage.tcl KIT -pdk NAME ?-out FOLDER?"
    exit 2
}

proc write_file {path text} {
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

# ARGUMENTS
if {[llength $argv] < 1} {
    usage
}
set kit_name [lindex $argv 0]
if {[catch {powkeel::use_kit $kit_name} message]} {
    puts stderr "stage: $message"
    exit 1
}
set kit $::powkeel::kit
set out [file join $root build $kit_name cace]
set pdk ""
foreach {key value} [lrange $argv 1 end] {
    if {$key ni {-out -pdk} || $value eq ""} {
        usage
    }
    set [string range $key 1 end] $value
}
if {$pdk eq ""} {
    usage
}
set real [file normalize [file join $::env(PDK_ROOT) $pdk]]
if {![file isfile [file join $real libs.tech xschem xschemrc]]} {
    puts stderr "stage: $real holds no libs.tech/xschem/xschemrc"
    exit 1
}
if {[catch {read_limits [file join $root signoff bias_$kit_name.limits.toml]} limits]} {
    puts stderr "stage: $limits"
    exit 1
}

# MODELS OF EACH CORNER
# The lines that a sign-off run loads at each corner of the limits, and
# with the suffix _mm those of its mismatch samples.  The templates set
# the seed themselves.
file mkdir [file join $out models]
foreach corner [dict get $limits corners] {
    set name [dict get $corner name]
    write_file [file join $out models $name.spice] [corner_header $kit $corner]
    set mismatch [corner_header $kit $corner 1]
    if {![regsub {\.option seed=1\n$} $mismatch "" mismatch]} {
        puts stderr "stage: the mismatch header of $name does not end with its seed"
        exit 1
    }
    write_file [file join $out models ${name}_mm.spice] $mismatch
}

# NGSPICE START-UP FILE
# One thread a run and the kit's own settings, as the sizing's runs have.
# Without ng_nomodcheck each run also writes a model check report.
set init [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [dict get $kit spice init]]
write_file [file join $out spiceinit] "set num_threads=1\nset ng_nomodcheck\n$init\n"

# KIT ROOT
# CACE netlists its templates with PDK_ROOT/PDK/libs.tech/xschem/xschemrc
# and a --tcl string of its own, and the SKY130 file opens a waveform
# listener on TCP port 2022.  CACE therefore runs with PDK_ROOT at this
# kit of links to the real one, whose own xschemrc clears the port.
proc entries {folder} {
    set names {}
    foreach name [concat [glob -nocomplain -tails -directory $folder *] \
        [glob -nocomplain -tails -types hidden -directory $folder *]] {
        if {$name ni {. ..}} {
            lappend names $name
        }
    }
    return [lsort $names]
}

proc link_entries {from to except} {
    file mkdir $to
    foreach name [entries $from] {
        if {$name ne $except} {
            file link -symbolic [file join $to $name] [file join $from $name]
        }
    }
}

set staged [file join $out kit $pdk]
file delete -force [file join $out kit]
link_entries $real $staged libs.tech
link_entries [file join $real libs.tech] [file join $staged libs.tech] xschem
link_entries [file join $real libs.tech xschem] [file join $staged libs.tech xschem] xschemrc
write_file [file join $staged libs.tech xschem xschemrc] [join [list \
    [list source [file join $real libs.tech xschem xschemrc]] \
    "set bespice_listen_port {}" \
    "" \
    "# Written by cace/stage.tcl.  CACE netlists its templates with this file," \
    "# and the kit's file opens a waveform listener on TCP port 2022, for which" \
    "# two runs at once would contend." \
    ""] \n]
