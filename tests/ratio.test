package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests ratio]
file delete -force $work
file mkdir $work

source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing spice.tcl]
powkeel::use_kit sky130

exec tclsh [file join $root tests cases netlist.tcl] sky130 [file join $work netlist]

proc netlist {cell} {
    global work
    return [file join $work netlist $cell.spice]
}

# A copy of a case netlist without the lines of the given units.
proc without_units {cell units} {
    global work
    set handle [open [netlist $cell]]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    foreach line $lines {
        if {[lindex $line 0] ni $units} {
            lappend kept $line
        }
    }
    set path [file join $work [join [list $cell {*}$units] _].spice]
    set handle [open $path w]
    puts $handle [join $kept \n]
    close $handle
    return $path
}

# Runs benches/ratio.sp at the typical corner on the given netlists and
# returns every printed figure as a list of its values.  A figure line that
# holds no number is an error, and spice_run fails on ngspice's errors.
proc ratio_bench {name netlists} {
    global root work
    set handle [open [file join $root benches ratio.sp]]
    set bench [split [read $handle] \n]
    close $handle
    set deck "[lindex $bench 0]\n[spice_library $::powkeel::kit tt]\n.param vdd=1.8\n"
    foreach path $netlists {
        append deck ".include $path\n"
    }
    append deck [join [lrange $bench 1 end] \n]

    set folder [file join $work $name]
    spice_run $folder $deck {}
    set handle [open [file join $folder run.out]]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+_pct)\s*=(.*)$} $line -> figure value]} {
            if {![string is double -strict [string trim $value]]} {
                error "ratio_bench: $figure has no value in $folder: \"$line\""
            }
            dict lappend figures $figure [string trim $value]
        }
    }
    return $figures
}

proc largest {values} {
    set result 0
    foreach value $values {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

set cases {case_nmos_1_1 case_nmos_1_4 case_nmos_1_8 case_pmos_six case_nmos_1_3 case_pmos_1_7 case_cascode_1_3}

# SCHEMATIC NETLISTS
test schematic-ratio "every device of the schematic cases is within 0.5 % of its ratio" -body {
    set values [dict get [ratio_bench schematic [lmap cell $cases {netlist $cell}]] ratio_error_pct]
    list [llength $values] [expr {[largest $values] < 0.5}]
} -result {11 1}

# One output unit of the 1:4 case left out gives 3/4 of the expected
# current, a ratio error of -25 %, where a factor of 2 or a swapped ratio
# would read -62.5 % or +33 %.
test three-units "the 1:4 case with three output units reads -25 %" -body {
    set netlists [list [netlist case_nmos_1_1] [without_units case_nmos_1_4 XB4] \
        {*}[lmap cell [lrange $cases 2 end] {netlist $cell}]]
    set error [dict get [ratio_bench three_units $netlists] nmos_1_4_error_pct]
    expr {abs($error + 25.0) < 0.5}
} -result 1

# One output unit left out of each case with units in halves.  By hand
# 2/3 and 6/7 of the expected current read -33.3 % and -14.3 %, where a
# figure taken from another case would read near 0 %.
test one-unit-less "the 1:3, 1:7 and cascoded 1:3 cases with one output unit less read -33.3, -14.3 and -33.3 %" -body {
    set netlists [lmap cell [lrange $cases 0 3] {netlist $cell}]
    lappend netlists [without_units case_nmos_1_3 XB3] [without_units case_pmos_1_7 XB7] \
        [without_units case_cascode_1_3 {XB3 XCB3}]
    set figures [ratio_bench one_unit_less $netlists]
    lmap name {nmos_1_3_error_pct pmos_1_7_error_pct cascode_1_3_error_pct} expected {-33.333 -14.286 -33.333} {
        expr {abs([dict get $figures $name] - $expected) < 0.5}
    }
} -result {1 1 1}

# INPUTS THAT MUST FAIL
test missing-case "a run without the 1:8 case fails" -body {
    ratio_bench missing [lmap cell [lsearch -all -inline -not $cases case_nmos_1_8] {netlist $cell}]
} -returnCodes error -match glob -result "*ngspice failed*"

# With no diode the bench divides by a zero current, which ngspice reports
# as an error while it goes on and exits 0.
test no-diode "a 1:4 case with no diode unit gives no figure" -body {
    set netlists [list [netlist case_nmos_1_1] [without_units case_nmos_1_4 XA1] \
        {*}[lmap cell [lrange $cases 2 end] {netlist $cell}]]
    ratio_bench no_diode $netlists
} -returnCodes error -match glob -result "*ngspice in*divide*"

cleanupTests
