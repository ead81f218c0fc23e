#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing spice.tcl]
source [file join $root sizing cell.tcl]

proc usage {} {
    puts stderr "usage: tclsh cace/stage.tcl KIT ?-out FOLDER?"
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
foreach {key value} [lrange $argv 1 end] {
    if {$key ne "-out" || $value eq ""} {
        usage
    }
    set out $value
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
