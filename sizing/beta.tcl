#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing choices.tcl]
source [file join $root sizing spice.tcl]

proc usage {} {
    puts stderr "usage: tclsh sizing/beta.tcl KIT ?-fit FILE? ?-out FILE?"
    exit 2
}
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
    usage
}
set name [lindex $argv 0]
set fit_path [file join $root sizing $name.fit.tcl]
set out_path [file join $root build $name sizes.tcl]
foreach {key value} [lrange $argv 1 end] {
    switch -- $key {
        -fit {set fit_path $value}
        -out {set out_path $value}
        default usage
    }
}
if {[catch {powkeel::use_kit $name} message]} {
    puts stderr "sizing: $message"
    exit 2
}
set kit $::powkeel::kit
if {![info exists choices($name)]} {
    puts stderr "sizing: no design choices for kit $name"
    exit 2
}
set choice $choices($name)
if {![file exists $fit_path]} {
    puts stderr "sizing: $fit_path is missing, run tclsh sizing/fit.tcl $name"
    exit 2
}
if {[catch {source $fit_path} message]} {
    puts stderr "sizing: $fit_path cannot be read: $message"
    exit 2
}
foreach key {un_cox aspect length current} {
    if {![info exists fit($key)] || ![string is double -strict $fit($key)] || $fit($key) <= 0} {
        puts stderr "sizing: $fit_path gives no positive $key"
        exit 2
    }
}
foreach key {resistor_width resistor_sheet resistor_heads} {
    if {![info exists fit($key)] || ![string is double -strict $fit($key)] || $fit($key) <= 0} {
        puts stderr "sizing: $fit_path gives no positive $key"
        exit 2
    }
}
if {$fit(length) != [dict get $choice nmos_length] || $fit(current) != [dict get $choice current]
    || $fit(resistor_width) != [dict get $choice resistor_width]} {
    puts stderr "sizing: $fit_path was fitted for other choices, run tclsh sizing/fit.tcl $name"
    exit 2
}

# Round a total width to the width step, so that each finger stays on the
# kit grid.
proc quantise {width} {
    global choice kit
    set step [dict get $choice width_step]
    set fingers [dict get $choice fingers]
    set value [expr {round($width / $step) * $step}]
    set grid_um [expr {[dict get $kit grid] / 1000.0}]
    set per_finger [expr {$value / $fingers / $grid_um}]
    if {abs($per_finger - round($per_finger)) > 1e-6} {
        error "sizing: width $value um does not split into $fingers fingers on the grid"
    }
    return [format %.6g $value]
}

# UNIT SIZES
set ratio [dict get $choice ratio]
set current [dict get $choice current]
set nmos_l [dict get $choice nmos_length]
set nmos_w [quantise [expr {$fit(aspect) * $nmos_l}]]
set pmos_l [dict get $choice pmos_length]
set pmos_w [quantise [expr {[dict get $choice pmos_aspect] * $pmos_l}]]

# Square-law beta multiplier, I = 2 (1 - 1/sqrt(K))^2 / (un Cox (W/L)1 R^2).
set aspect [expr {$nmos_w / $nmos_l}]
set factor [expr {(1.0 - 1.0 / sqrt($ratio)) ** 2}]
set resistance [expr {sqrt(2.0 * $factor / ($fit(un_cox) * $aspect * $current))}]

# RESISTOR STRIPS
# R is split into equal strips, each with its two heads, and each strip
# length is rounded to 10 nm.
set strips [dict get $choice resistor_strips]
set strip_width [dict get $choice resistor_width]
set strip_ohm [expr {$resistance / $strips}]
set strip_length [format %.2f [expr {($strip_ohm - $fit(resistor_heads)) * $strip_width / $fit(resistor_sheet)}]]
if {$strip_length * 1000.0 <= [dict get $kit resistor length_added]} {
    puts stderr "sizing: R of [format %.0f $resistance] ohm leaves no body in $strips strips of $strip_width um"
    exit 2
}

# SIZES FILE
file mkdir [file dirname $out_path]
set handle [open $out_path w]
puts $handle "# Written by sizing/beta.tcl from sizing/choices.tcl and [file tail $fit_path]."
foreach {key value} [list \
    kit $name ratio $ratio fingers [dict get $choice fingers] current $current \
    nmos_w $nmos_w nmos_l $nmos_l pmos_w $pmos_w pmos_l $pmos_l \
    r_ohm [format %.1f $resistance] \
    resistor_w $strip_width resistor_l $strip_length resistor_strips $strips \
    pullup_w [dict get $choice pullup_width] pullup_l [dict get $choice pullup_length] \
    pullup_series [dict get $choice pullup_series] \
    startup_w [dict get $choice startup_width] startup_l [dict get $choice startup_length] \
    nmos_w_spice [spice_length $kit $nmos_w] nmos_l_spice [spice_length $kit $nmos_l] \
    pmos_w_spice [spice_length $kit $pmos_w] pmos_l_spice [spice_length $kit $pmos_l] \
    resistor_l_spice [spice_length $kit $strip_length] \
    pullup_w_spice [spice_length $kit [dict get $choice pullup_width]] \
    pullup_l_spice [spice_length $kit [dict get $choice pullup_length]] \
    startup_w_spice [spice_length $kit [dict get $choice startup_width]] \
    startup_l_spice [spice_length $kit [dict get $choice startup_length]]] {
    puts $handle [list set sizes($key) $value]
}
close $handle
puts "sizing: NMOS $nmos_w/$nmos_l um, PMOS $pmos_w/$pmos_l um, R [format %.0f $resistance] ohm as $strips strips of $strip_width/$strip_length um for $name"
