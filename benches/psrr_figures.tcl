#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] figures.tcl]

# ARGUMENTS
lassign [run_arguments] folder supply
set copies 4

# OPERATING POINT
# A copy that carries no current has no change to be taken in percent of it.
set point [lindex [read_values [file join $folder psrr_op.txt] $copies] 0]
set currents [lrange $point 1 end]
for {set copy 1} {$copy <= $copies} {incr copy} {
    if {[lindex $currents [expr {$copy - 1}]] <= 0} {
        fail "copy $copy carries no current at the operating point"
    }
}

# CHANGE PER VOLT AT EACH FREQUENCY
# The sweep must hold each frequency to within one part in a million, so
# that no figure is read off a neighbouring point.
set sweep [read_values [file join $folder psrr_ac.txt] $copies]
foreach {frequency name} {1e3 psrr_1khz_pct_v 1e6 psrr_1mhz_pct_v 1e8 psrr_100mhz_pct_v} {
    set found [row_at $sweep $frequency 1e-6]
    if {$found eq ""} {
        fail "the AC sweep has no point at [format %g $frequency] Hz"
    }
    for {set copy 1} {$copy <= $copies} {incr copy} {
        set change [lindex $found $copy]
        if {$change < 0} {
            fail "copy $copy has a negative magnitude at [format %g $frequency] Hz"
        }
        puts [format "$name = %.6g" [expr {100.0 * $change / [lindex $currents [expr {$copy - 1}]]}]]
    }
}
