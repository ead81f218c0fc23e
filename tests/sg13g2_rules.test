package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests sg13g2_rules]
file delete -force $work
file mkdir $work
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $python [file join $root tests cases latchup.py] $work

# Runs the check and returns its exit code and its lines of output.
proc run_check {args} {
    global python root
    set status [catch {exec $python [file join $root checks sg13g2_rules.py] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set reason [dict get $options -errorcode]
        set code [expr {[lindex $reason 0] eq "CHILDSTATUS" ? [lindex $reason 2] : $reason}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $code [split $output \n]]
}

# The exit code, the violation lines and the summary of one case.
proc verdict {name args} {
    global work
    lassign [run_check {*}$args [file join $work $name.gds]] code lines
    set violations {}
    set summary "no summary"
    foreach line $lines {
        if {[regexp "^sg13g2_rules: $name: (.*)\$" $line -> text]} {
            set summary $text
        } else {
            lappend violations $line
        }
    }
    return [list $code $violations $summary]
}

# DISTANCE TO ONE TIE

test lu-near "an N+ area whose far edge is 19.9 um from the tie passes" -body {
    verdict lu_near
} -result {0 {} {N+ areas 1, tie boxes 1, worst LU.b distance 19.900 um at (20.900, 0.000) um: clean}}

test lu-far "an N+ area whose far edge is 20.1 um from the tie fails at that edge" -body {
    verdict lu_far
} -match glob -result {1 {{LU.b: lu_far: N+ Activ at (21.100, *) um is 20.100 um from the nearest substrate tie, over 20 um}} {N+ areas 1, tie boxes 1, worst LU.b distance 20.100 um at (21.100, *) um: 1 violations}}

test lu-in-well "N+ in an n-well 39 um from the tie is not judged" -body {
    verdict lu_in_well
} -match glob -result {0 {} {N+ areas 1, tie boxes 1, worst LU.b distance 5.000 um at (6.000, *) um: clean}}

# NEAREST TIE AND WORST AREA

test lu-nearest-right "the nearer of two ties counts, the nearer on the right" -body {
    verdict lu_nearest_right
} -match glob -result {0 {} {N+ areas 1, tie boxes 2, worst LU.b distance 13.000 um at (0.000, *) um: clean}}

test lu-nearest-left "the nearer of two ties counts, the nearer on the left" -body {
    verdict lu_nearest_left
} -match glob -result {0 {} {N+ areas 1, tie boxes 2, worst LU.b distance 13.000 um at (0.500, *) um: clean}}

test lu-worst-right "the summary gives the farther of two areas, the farther on the right" -body {
    verdict lu_worst_right
} -match glob -result {0 {} {N+ areas 2, tie boxes 1, worst LU.b distance 7.000 um at (8.000, *) um: clean}}

test lu-worst-left "the summary gives the farther of two areas, the farther on the left" -body {
    verdict lu_worst_left
} -match glob -result {0 {} {N+ areas 2, tie boxes 1, worst LU.b distance 7.000 um at (-7.000, *) um: clean}}

# EVERY PART OF AN AREA

test lu-long-strip "a strip with one end near the tie fails at its far end" -body {
    verdict lu_long_strip
} -match glob -result {1 {{LU.b: lu_long_strip: N+ Activ at (60.000, *) um is 61.000 um from the nearest substrate tie, over 20 um}} *}

# WHAT IS A TIE

test lu-uncontacted "P+ without a contact is no tie" -body {
    verdict lu_uncontacted
} -match glob -result {1 {{LU.b: lu_uncontacted: N+ Activ at (1.000, *) um is 26.000 um from the nearest substrate tie, over 20 um}} *}

test lu-no-tie "N+ in a cell without any tie fails" -body {
    verdict lu_no_tie
} -result {1 {{LU.b: lu_no_tie: N+ Activ at (0.500, 0.500) um with no substrate tie in the cell}} {N+ areas 1, tie boxes 0, worst LU.b distance none: 1 violations}}

test lu-hierarchy "a tie in a placed subcell counts" -body {
    verdict lu_hierarchy
} -result {0 {} {N+ areas 1, tie boxes 1, worst LU.b distance 19.900 um at (20.900, 0.000) um: clean}}

test lu-named-cell "a subcell named after the file is checked alone" -body {
    lassign [run_check [file join $work lu_hierarchy.gds]:lu_hierarchy_tie] code lines
    list $code $lines
} -result {0 {{sg13g2_rules: lu_hierarchy_tie: N+ areas 0, tie boxes 1, worst LU.b distance none: clean}}}

# INPUTS THAT CANNOT BE CHECKED

test lu-slanted "an N+ area with a slanted edge cannot be measured and fails" -body {
    run_check [file join $work lu_slanted.gds]
} -result {2 {{sg13g2_rules: lu_slanted: N+ Activ at (6.000, 1.000) um is not drawn in right angles and cannot be measured}}}

test missing-gds "a GDS that does not exist fails" -body {
    run_check [file join $work no_such_cell.gds]
} -match glob -result {2 {{sg13g2_rules: *no_such_cell.gds: no such file}}}

test garbled-gds "a file that is no layout fails" -body {
    set path [file join $work garbled.gds]
    set file [open $path w]
    puts $file "this is not a layout"
    close $file
    run_check $path
} -match glob -result {2 {{sg13g2_rules: *garbled.gds: unreadable (*}}}

test unknown-cell "a top cell that the file does not hold fails" -body {
    run_check [file join $work lu_near.gds]:no_such_cell
} -match glob -result {2 {{sg13g2_rules: *lu_near.gds: no cell no_such_cell (cells: lu_near)}}}

test table-without-nwell "a layer table without the n-well fails" -body {
    set kit [open [file join $root checks kit sg13g2.toml]]
    set text [read $kit]
    close $kit
    set path [file join $work no_nwell.toml]
    set file [open $path w]
    puts -nonewline $file [regsub -line {^nwell = .*$} $text ""]
    close $file
    run_check --table $path [file join $work lu_near.gds]
} -match glob -result {2 {{sg13g2_rules: *no_nwell.toml: the table has no layer nwell}}}

test table-garbled "a layer table that is not TOML fails" -body {
    set path [file join $work garbled.toml]
    set file [open $path w]
    puts $file "layers = \["
    close $file
    run_check --table $path [file join $work lu_near.gds]
} -match glob -result {2 {{sg13g2_rules: *garbled.toml: *}}}

test one-bad-of-two "a missing file among good ones still fails the run" -body {
    lassign [run_check [file join $work lu_near.gds] [file join $work no_such_cell.gds]] code lines
    list $code [llength $lines]
} -result {2 2}

cleanupTests
