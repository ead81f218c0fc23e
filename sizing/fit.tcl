#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing choices.tcl]
source [file join $root sizing spice.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh sizing/fit.tcl KIT"
    exit 2
}
set name [lindex $argv 0]
powkeel::use_kit $name
set kit $::powkeel::kit
if {![info exists choices($name)]} {
    puts stderr "sizing: no design choices for kit $name"
    exit 2
}
set choice $choices($name)
set thermal 0.025865

# VGS OF ONE DIODE UNIT

proc diode_vgs {aspect currents folder} {
    global kit choice name
    set length [dict get $choice nmos_length]
    set width [expr {$aspect * $length}]
    set deck [diode_deck $kit "sizing fit of one $name NMOS unit" $width $length [lindex $currents 0]]
    append deck ".control\n"
    set names {}
    set i 0
    foreach current $currents {
        append deck "alter I1 dc=$current\nop\nlet vgs$i = v(d)\nprint vgs$i\n"
        lappend names vgs$i
        incr i
    }
    append deck ".endc\n.end\n"
    set values [spice_run [file join $::root build $name sizing $folder] $deck $names]
    set result {}
    foreach n $names {
        lappend result [dict get $values $n]
    }
    return $result
}

# Effective un Cox from the square-law slope of sqrt(I) against VGS around
# the target current, and the slope factor n from the weak-inversion slope.
proc fit_at {aspect folder} {
    global choice thermal
    set current [dict get $choice current]
    set low [expr {0.9 * $current}]
    set high [expr {1.1 * $current}]
    set weak [expr {$current / 2000.0}]
    lassign [diode_vgs $aspect [list $low $high $weak [expr {2 * $weak}]] $folder] v1 v2 v3 v4
    set slope [expr {(sqrt($high) - sqrt($low)) / ($v2 - $v1)}]
    set un_cox [expr {2.0 * $slope * $slope / $aspect}]
    set n [expr {($v4 - $v3) / ($thermal * log(2.0))}]
    return [list $un_cox $n [expr {($v1 + $v2) / 2.0}]]
}

# TWO PASSES

lassign [fit_at 4.0 first] un_cox n vgs
set specific [expr {2.0 * $n * $un_cox * $thermal * $thermal}]
set aspect [expr {[dict get $choice current] / ([dict get $choice inversion] * $specific)}]
lassign [fit_at $aspect second] un_cox n vgs

set path [file join $root sizing $name.fit.tcl]
set handle [open $path w]
puts $handle "# Written by sizing/fit.tcl from ngspice operating points of one diode-connected"
puts $handle "# NMOS unit at the typical corner and 27 C.  Rerun it after a change of models"
puts $handle "# or of sizing/choices.tcl."
puts $handle "set fit(kit) $name"
puts $handle "set fit(length) [dict get $choice nmos_length]"
puts $handle "set fit(aspect) [format %.4g $aspect]"
puts $handle "set fit(current) [dict get $choice current]"
puts $handle "set fit(un_cox) [format %.4g $un_cox]"
puts $handle "set fit(slope_factor) [format %.4g $n]"
puts $handle "set fit(vgs) [format %.4g $vgs]"
close $handle
puts "fit: un_cox = [format %.4g $un_cox] A/V2, n = [format %.3f $n], W/L = [format %.3f $aspect] for $name"
