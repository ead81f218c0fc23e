package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches psrr_figures.tcl]
set work [file join $root build tests psrr_figures]
file delete -force $work
file mkdir $work

# Copies of 20, 20.1, 20.2 and 20.3 uA.  Each copy's AC current is its
# own constant times a factor of frequency, so every figure is known.
set currents {20e-6 20.1e-6 20.2e-6 20.3e-6}
set changes {1.8e-6 1.9e-6 2.0e-6 2.1e-6}

proc factor {frequency} {
    return [expr {1.0 + $frequency / 1e6}]
}

# Writes the files of the psrr bench, with the sweep's frequencies
# scaled by shift and one frequency left out where given.
proc case {name args} {
    global work currents changes
    set options [dict merge {-shift 1.0 -drop "" -currents "" -change ""} $args]
    set folder [file join $work $name]
    file mkdir $folder
    set point [expr {[dict get $options -currents] eq "" ? $currents : [dict get $options -currents]}]
    set row {}
    foreach current $point {
        lappend row 1.8 $current
    }
    set handle [open [file join $folder psrr_op.txt] w]
    puts $handle [join $row " "]
    close $handle
    set handle [open [file join $folder psrr_ac.txt] w]
    for {set step 0} {$step <= 70} {incr step} {
        set frequency [expr {100.0 * 10 ** ($step / 10.0)}]
        if {[dict get $options -drop] ne "" && abs($frequency - [dict get $options -drop]) < 1e-3 * $frequency} {
            continue
        }
        set frequency [expr {$frequency * [dict get $options -shift]}]
        set row {}
        foreach change $changes {
            set value [expr {[dict get $options -change] eq "" ? $change * [factor $frequency] : [dict get $options -change]}]
            lappend row $frequency $value
        }
        puts $handle [join $row " "]
    }
    close $handle
    return $folder
}

proc figures {folder} {
    global script
    if {[catch {exec tclsh $script $folder 1.8 2>@1} output options]} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend values $name [format %.5g $value]
        }
    }
    return [list 0 $values]
}

proc expected {frequency} {
    global currents changes
    set values {}
    foreach current $currents change $changes {
        lappend values [format %.5g [expr {100.0 * $change * [factor $frequency] / $current}]]
    }
    return $values
}

# KNOWN ANSWERS
foreach {frequency name} {1e3 psrr_1khz_pct_v 1e6 psrr_1mhz_pct_v 1e8 psrr_100mhz_pct_v} {
    test known-$name "$name gives each copy's change in percent of its current per volt" -body {
        lassign [figures [case known]] code values
        list $code [dict get $values $name]
    } -result [list 0 [expected $frequency]]
}

test copies-in-order "the four copies come out in the order of the ammeters" -body {
    lassign [figures [case order]] code values
    set values [dict get $values psrr_1khz_pct_v]
    list $code [expr {[lsort -real -increasing $values] eq $values}]
} -result {0 1}

# FREQUENCY POINTS
test frequency-inside "a sweep 0.9 ppm off each decade is read" -body {
    lindex [figures [case inside -shift [expr {1.0 + 0.9e-6}]]] 0
} -result 0

test frequency-outside "a sweep 1.1 ppm off each decade fails" -body {
    lassign [figures [case outside -shift [expr {1.0 + 1.1e-6}]]] code output
    list $code [string match "*no point at 1000 Hz*" $output]
} -result {1 1}

test frequency-missing "a sweep without 1 MHz fails" -body {
    lassign [figures [case missing -drop 1e6]] code output
    list $code [string match "*no point at 1e+06 Hz*" $output]
} -result {1 1}

# BROKEN RUNS
test copy-without-current "a copy with no current fails" -body {
    lassign [figures [case dead -currents {20e-6 0 20.2e-6 20.3e-6}]] code output
    list $code [string match "*copy 2 carries no current*" $output]
} -result {1 1}

test negative-magnitude "a negative magnitude fails" -body {
    lassign [figures [case negative -change -1e-6]] code output
    list $code [string match "*negative magnitude*" $output]
} -result {1 1}

test missing-sweep "a run without its AC sweep fails" -body {
    set folder [case no_sweep]
    file delete [file join $folder psrr_ac.txt]
    lassign [figures $folder] code output
    list $code [string match "*psrr_ac.txt is missing*" $output]
} -result {1 1}

test garbled-sweep "a word in the AC sweep that is not a number fails" -body {
    set folder [case garbled]
    set handle [open [file join $folder psrr_ac.txt] a]
    puts $handle "1e9 x 1e9 1e-6 1e9 1e-6 1e9 1e-6"
    close $handle
    lassign [figures $folder] code output
    list $code [string match "*not a number*" $output]
} -result {1 1}

test short-point "an operating point with three copies fails" -body {
    set folder [case short]
    set handle [open [file join $folder psrr_op.txt] w]
    puts $handle "1.8 20e-6 1.8 20e-6 1.8 20e-6"
    close $handle
    lassign [figures $folder] code output
    list $code [string match "*6 columns, not 8*" $output]
} -result {1 1}

cleanupTests
