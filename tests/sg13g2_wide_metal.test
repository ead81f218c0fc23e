package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests sg13g2_wide_metal]
file delete -force $work
file mkdir $work
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $python [file join $root tests cases wide_metal.py] $work

# Runs the check and returns its exit code and its lines of output.
proc run_check {args} {
    global python root
    set status [catch {exec $python [file join $root checks sg13g2_wide_metal.py] {*}$args 2>@1} output options]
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
        if {[regexp "^sg13g2_wide_metal: $name: (.*)\$" $line -> text]} {
            set summary $text
        } else {
            lappend violations $line
        }
    }
    return [list $code $violations $summary]
}

# SPACE

test space-under "two wide Metal1 lines 0.215 um apart fail M1.e" -body {
    verdict m1_space_under
} -result {1 {{M1.e: m1_space_under: metal1 at (0.927, 0.900) um is 0.215 um from a line wider than 0.3 um over a run of 1.800 um, under 0.22 um}} {M1.e 0.215 um at (0.927, 0.900) um: 1 violations}}

test space-at "two wide Metal1 lines 0.22 um apart pass" -body {
    verdict m1_space_at
} -result {0 {} {M1.e 0.220 um at (0.930, 0.900) um: clean}}

test beside-narrow "a narrow line 0.215 um from a wide one fails" -body {
    verdict m1_beside_narrow
} -match glob -result {1 {{M1.e: m1_beside_narrow: metal1 at * is 0.215 um from a line wider than 0.3 um *}} *}

# WIDTH AND RUN

test width-at "lines exactly 0.3 um wide are not wide" -body {
    verdict m1_width_at
} -result {0 {} {no wide line: clean}}

test width-over "lines 0.31 um wide 0.2 um apart fail" -body {
    verdict m1_width_over
} -match glob -result {1 {{M1.e: m1_width_over: * is 0.200 um *}} {M1.e 0.200 um at *: 1 violations}}

test run-at "wide lines 0.2 um apart over exactly 1 um pass" -body {
    verdict m1_run_at
} -result {0 {} {M1.e none closer than 1.22 um over more than 1 um: clean}}

test run-over "the same lines over 1.01 um fail and give the run" -body {
    verdict m1_run_over
} -match glob -result {1 {{M1.e: m1_run_over: * is 0.200 um from a line wider than 0.3 um over a run of 1.010 um, under 0.22 um}} *}

# SHAPES

test notch "the two wide arms of one polygon 0.2 um apart fail" -body {
    verdict m1_notch
} -match glob -result {1 {{M1.e: m1_notch: metal1 at (0.920, 1.500) um is 0.200 um *}} *}

test hierarchy "a wide line of a placed subcell counts" -body {
    verdict m1_hierarchy
} -match glob -result {1 {{M1.e: m1_hierarchy: metal1 at (0.920, 1.000) um is 0.200 um *}} *}

test no-metal "a cell without metal has no wide line and passes" -body {
    verdict no_metal
} -result {0 {} {no wide line: clean}}

# UPPER METALS AND THE WIDEST LINES

test metal2-under "0.4 um Metal2 lines 0.235 um apart fail M2.e" -body {
    verdict m2_space_under
} -result {1 {{M2.e: m2_space_under: metal2 at (0.517, 1.000) um is 0.235 um from a line wider than 0.39 um over a run of 2.000 um, under 0.24 um}} {M2.e 0.235 um at (0.517, 1.000) um: 1 violations}}

test metal3-width-at "0.39 um Metal3 lines are not wide" -body {
    verdict m3_width_at
} -result {0 {} {no wide line: clean}}

test widest-under "lines wider than 10 um 0.595 um apart fail M1.f only" -body {
    verdict m1_wide_under
} -match glob -result {1 {{M1.f: m1_wide_under: * is 0.595 um from a line wider than 10 um over a run of 10.010 um, under 0.6 um}} {M1.e 0.595 um at *, M1.f 0.595 um at *: 1 violations}}

test widest-at "the same lines 0.6 um apart pass" -body {
    verdict m1_wide_at
} -match glob -result {0 {} {M1.e 0.600 um at *, M1.f 0.600 um at *: clean}}

# LEAST OF TWO

test least-right "the summary gives the nearer of two pairs, the nearer on the right" -body {
    verdict m1_least_right
} -result {0 {} {M1.e 0.250 um at (10.945, 1.000) um: clean}}

test least-left "the summary gives the nearer of two pairs, the nearer on the left" -body {
    verdict m1_least_left
} -result {0 {} {M1.e 0.250 um at (0.945, 1.000) um: clean}}

# INPUTS THAT CANNOT BE CHECKED

test missing-gds "a GDS that does not exist fails" -body {
    run_check [file join $work no_such_cell.gds]
} -match glob -result {2 {{sg13g2_wide_metal: *no_such_cell.gds: no such file}}}

test garbled-gds "a file that is no layout fails" -body {
    set path [file join $work garbled.gds]
    set file [open $path w]
    puts $file "this is not a layout"
    close $file
    run_check $path
} -match glob -result {2 {{sg13g2_wide_metal: *garbled.gds: unreadable (*}}}

test unknown-cell "a top cell that the file does not hold fails" -body {
    run_check [file join $work m1_space_at.gds]:no_such_cell
} -match glob -result {2 {{sg13g2_wide_metal: *m1_space_at.gds: no cell no_such_cell (cells: m1_space_at)}}}

test table-without-metal2 "a layer table without Metal2 fails" -body {
    set kit [open [file join $root checks kit sg13g2.toml]]
    set text [read $kit]
    close $kit
    set path [file join $work no_metal2.toml]
    set file [open $path w]
    puts -nonewline $file [regsub -line {^metal2 = .*$} $text ""]
    close $file
    run_check --table $path [file join $work m1_space_at.gds]
} -match glob -result {2 {{sg13g2_wide_metal: *no_metal2.toml: the table has no layer metal2}}}

test table-garbled "a layer table that is not TOML fails" -body {
    set path [file join $work garbled.toml]
    set file [open $path w]
    puts $file "layers = \["
    close $file
    run_check --table $path [file join $work m1_space_at.gds]
} -match glob -result {2 {{sg13g2_wide_metal: *garbled.toml: *}}}

test one-bad-of-two "a missing file among good ones still fails the run" -body {
    lassign [run_check [file join $work m1_space_at.gds] [file join $work no_such_cell.gds]] code lines
    list $code [llength $lines]
} -result {2 2}

cleanupTests
