package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require powkeel
powkeel::use_kit sky130
source [file join $root tests cases arrays.tcl]

set work [file join $root build tests layout]
file delete -force $work
file mkdir $work
snap internal

# Draws a case into its own cell, writes it, reads the written file back
# into a fresh cell, and returns the extracted devices as lists of drain,
# gate, source, bulk, model, W and L.
proc written_devices {cell script} {
    global work
    load $cell -silent
    uplevel #0 $script
    cellname filepath $cell $work
    save [file join $work $cell]

    set copy ${cell}_read
    file copy -force [file join $work $cell.mag] [file join $work $copy.mag]
    load [file join $work $copy] -silent
    select top cell
    set here [pwd]
    cd $work
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o $copy.spice
    cd $here

    set handle [open [file join $work $copy.spice]]
    set text [read $handle]
    close $handle
    set devices {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$} $line -> d g s b model rest]} {
            regexp -nocase {\mw=(\S+)} $rest -> w
            regexp -nocase {\ml=(\S+)} $rest -> l
            lappend devices [list $d $g $s $b $model $w $l]
        }
    }
    return $devices
}

# Counts devices by their terminal nets, with W and L, sorted.  Drain and
# source are put in name order, as extraction may swap them.
proc tally {devices} {
    set counts [dict create]
    foreach device $devices {
        lassign $device d g s b model w l
        lassign [lsort [list $d $s]] first second
        dict incr counts [list $first $g $second $b $model $w $l]
    }
    set result {}
    foreach key [lsort [dict keys $counts]] {
        lappend result [list {*}$key [dict get $counts $key]]
    }
    return $result
}

# NMOS ARRAY

test nmos-units "the written NMOS array holds N1, four N2 units and two dummies" -body {
    tally [written_devices case_nmos_array {draw_case_nmos_array 7.9 2}]
} -result [list \
    {VN VN VSENSE VSS sky130_fd_pr__nfet_01v8 3.95 2 2} \
    {VPD VN VRES VSS sky130_fd_pr__nfet_01v8 3.95 2 8} \
    {VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 3.95 2 2}]

# PMOS ARRAY

test pmos-units "the written PMOS array holds six devices of two units and two dummies" -body {
    tally [written_devices case_pmos_array {draw_case_pmos_array 20 1}]
} -result [list \
    {IOUT1 VP VDD VDD sky130_fd_pr__pfet_01v8 10 1 4} \
    {IOUT2 VP VDD VDD sky130_fd_pr__pfet_01v8 10 1 4} \
    {IOUT3 VP VDD VDD sky130_fd_pr__pfet_01v8 10 1 4} \
    {IOUT4 VP VDD VDD sky130_fd_pr__pfet_01v8 10 1 4} \
    {VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 10 1 2} \
    {VDD VP VN VDD sky130_fd_pr__pfet_01v8 10 1 4} \
    {VDD VP VPD VDD sky130_fd_pr__pfet_01v8 10 1 4}]

# GARBLED REQUESTS

test negative-width "a negative width fails before anything is drawn" -body {
    load case_garbled -silent
    powkeel::mos_unit nfet 0 0 -4 2
} -returnCodes error -match glob -result "*width must be a positive number of um, got \"-4\"*"

test unknown-type "a device type the kit lacks fails" -body {
    load case_garbled -silent
    powkeel::mos_unit xfet 0 0 4 2
} -returnCodes error -match glob -result "*unknown device \"xfet\"*"

test short-gate "a gate too short for its contact fails" -body {
    load case_garbled -silent
    powkeel::mos_unit nfet 0 0 4 0.15
} -returnCodes error -match glob -result "*gate length 0.15 um is below 0.33 um*"

test odd-fingers "an array unit with an odd finger count fails" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -fingers 3 -rows {BAB} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}
} -returnCodes error -match glob -result "*even finger count, got 3*"

test unknown-letter "a pattern letter with no nets fails" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -rows {BCB} -gate G \
        -nets {B {drain Y source S}}
} -returnCodes error -match glob -result "*unknown device \"C\" in pattern \"BCB\"*"

test dummy-letter "a pattern that names D as a device fails" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -rows {BDB} -gate G \
        -nets {B {drain Y source S} D {drain X source S}}
} -returnCodes error -match glob -result "*D in pattern \"BDB\" is kept for the end dummies*"

test missing-option "an array without a gate net fails" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -rows {B} -nets {B {drain Y source S}}
} -returnCodes error -match glob -result "*option -gate is required*"

# The gate riser needs 0.48 um of gate between the columns on sky130.
test riser-short "a gate just short of room for its riser fails with the shortest length" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 1 -l 0.475 -rows {BAB} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}
} -returnCodes error -match glob -result "*gate length 0.475 um leaves no room for the gate riser, the shortest is 0.48 um*"

test riser-fits "a gate of the shortest length for its riser is drawn" -body {
    load case_riser -silent
    dict size [powkeel::mos_array -type nfet -w 1 -l 0.48 -rows {BAB} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}]
} -result 4

test two-rows "two rows are not drawn yet and say so" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -rows {AB BA} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}
} -returnCodes error -match glob -result "*only one row is drawn, got 2 rows*"

cleanupTests
