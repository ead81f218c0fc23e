#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies crossing_tables.tcl]

proc usage {} {
    puts stderr "usage: tclsh studies/crossings.tcl KIT -doc FILE -commit TEXT -command TEXT ?-out DIR? ?-jobs N? ?-keep-runs?"
    exit 2
}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# ARGUMENTS
# -keep-runs writes the note from the runs already in -out.
set kit [lindex $argv 0]
if {$kit eq "" || [string index $kit 0] eq "-"} {
    usage
}
set defaults [dict create -doc "" -out [file join build $kit crossings] -jobs 2 -commit "" -command ""]
if {[catch {script_options [lrange $argv 1 end] $defaults {-keep-runs}} options]} {
    puts stderr "crossings: $options"
    usage
}
foreach key {-doc -commit -command} {
    if {[dict get $options $key] eq ""} {
        fail "$key is missing"
    }
}

# CONDITIONS
cd $root
if {[catch {study_setup $kit} setup]} {
    fail $setup
}
set plan [dict get $setup plan]

# RUNS
# A run without figures is left to the tables, which mark it as a miss.
set out [dict get $options -out]
if {![dict get $options -keep-runs]} {
    file delete -force $out
    file mkdir $out
    foreach set $plan {
        set index 0
        foreach group [dict get $set groups] {
            set folder [group_folder $out $set $index]
            set log $folder.log
            puts "crossings: [dict get $set bench] at [llength [dict get $group corners]] corners, log in $log"
            catch {exec {*}[group_command $set $group $folder [dict get $options -jobs]] >$log 2>@1}
            if {[catch {sim_log_failures $log} failures]} {
                fail $failures
            }
            foreach line $failures {
                puts "crossings: $line"
            }
            incr index
        }
    }
}

# NOTE
if {[catch {study_rows $plan [dict get $setup specs] [dict get $setup nominal] $out} results]} {
    fail $results
}
set text [crossing_document $kit $plan $results [dict get $setup nominal] [dict get $options -commit] [dict get $options -command]]
set handle [open [dict get $options -doc] w]
puts $handle $text
close $handle
dict for {row result} $results {
    lassign [row_summary $result] best misses empty
    puts "crossings: $row, [dict size [dict get $result worst]] conditions, $misses missed"
}
puts "crossings: wrote [dict get $options -doc]"
