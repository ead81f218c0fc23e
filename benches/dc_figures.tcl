#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] figures.tcl]

# ARGUMENTS
lassign [run_arguments] folder nominal

# LINE REGULATION
set copies 4
set line [read_columns [file join $folder dc_line.txt] [expr {2 * $copies}]]
set nominal_row [row_at $line $nominal 1e-4]
if {$nominal_row eq ""} {
    fail "the supply sweep has no point at $nominal V"
}
set low [lindex $line 0 0]
set high [lindex $line end 0]
if {$low > 0.9 * $nominal + 1e-6 || $high < 1.1 * $nominal - 1e-6} {
    fail "the supply sweep runs from $low to $high V, not over 0.9 to 1.1 times $nominal V"
}
for {set copy 0} {$copy < $copies} {incr copy} {
    set column [expr {2 * $copy + 1}]
    set reference [lindex $nominal_row $column]
    if {$reference <= 0} {
        fail "copy [expr {$copy + 1}] carries no current at $nominal V"
    }
    set worst 0.0
    foreach row $line {
        set change [expr {abs([lindex $row $column] - $reference) / $reference}]
        if {$change > $worst} {
            set worst $change
        }
    }
    puts [format "line_reg_pct = %.6g" [expr {100.0 * $worst}]]
}

# LEAST AND GREATEST COPY
set currents {}
for {set copy 0} {$copy < $copies} {incr copy} {
    lappend currents [lindex $nominal_row [expr {2 * $copy + 1}]]
}
puts [format "iout_least_ua = %.6g" [expr {1e6 * [tcl::mathfunc::min {*}$currents]}]]
puts [format "iout_greatest_ua = %.6g" [expr {1e6 * [tcl::mathfunc::max {*}$currents]}]]

# COPY MISMATCH
# (I1 - I2) / (sqrt(2) I) has the sigma of one copy over samples.
set first [lindex $nominal_row 1]
set second [lindex $nominal_row 3]
set mean [expr {($first + $second) / 2.0}]
puts [format "copy_mismatch_pct = %.6g" [expr {100.0 * ($first - $second) / (sqrt(2.0) * $mean)}]]

# OUTPUT RESISTANCE
# The loads' return node is stepped, so a copy's drain voltage rises and
# its current falls.  A current that does not fall has no resistance to
# report.
set output [read_columns [file join $folder dc_rout.txt] [expr {4 * $copies}]]
if {[llength $output] < 2} {
    fail "the output sweep holds fewer than two points"
}
for {set copy 0} {$copy < $copies} {incr copy} {
    set voltage [expr {4 * $copy + 1}]
    set current [expr {4 * $copy + 3}]
    set dv [expr {[lindex $output end $voltage] - [lindex $output 0 $voltage]}]
    set di [expr {[lindex $output end $current] - [lindex $output 0 $current]}]
    if {$dv <= 0 || $di >= 0} {
        fail "copy [expr {$copy + 1}] shows no output resistance (dV $dv V, dI $di A)"
    }
    puts [format "rout_mohm = %.6g" [expr {-$dv / $di / 1e6}]]
}
