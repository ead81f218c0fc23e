package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests ratio]
file delete -force $work
file mkdir $work

source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing spice.tcl]
source [file join $root sizing cell.tcl]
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

# Runs benches/ratio.sp on the given netlists and returns every printed
# figure as a list of its values.  A figure line that holds no number is an
# error, and spice_run fails on ngspice's errors.  The lines of extra go in
# after the operating point.
proc ratio_bench {name netlists {corner tt} {temp 27} {vdd 1.8} {extra ""}} {
    global root work
    set handle [open [file join $root benches ratio.sp]]
    set bench [split [read $handle] \n]
    close $handle
    set deck "[lindex $bench 0]\n[spice_library $::powkeel::kit $corner]\n.temp $temp\n.param vdd=$vdd\n"
    foreach path $netlists {
        append deck ".include $path\n"
    }
    foreach line [lrange $bench 1 end] {
        append deck $line \n
        if {$line eq "op"} {
            append deck $extra
        }
    }

    set folder [file join $work $name]
    spice_run $folder $deck {}
    set handle [open [file join $folder run.out]]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+_(pct|v))\s*=(.*)$} $line -> figure - value]} {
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

# HEADROOM OF THE CASCODED CASE
# The corners and temperatures of the case configuration at which A's
# lower unit and its cascode both have VDS above the models' saturation
# voltage, as "corner temp".
proc saturated_conditions {name vdd} {
    global root work
    powkeel::use_kit $name
    set kit $::powkeel::kit
    set folder [file join $work headroom_$name]
    exec tclsh [file join $root tests cases netlist.tcl] $name [file join $folder netlist]
    set netlists [glob [file join $folder netlist *.spice]]
    set lower [device_vector $kit x33.xa1 nmos vdsat]
    set upper [device_vector $kit x33.xca1 nmos vdsat]
    set extra "let lower_v = v(x33.xa) - $lower\nlet cascode_v = v(a33) - v(x33.xa) - $upper\nprint lower_v cascode_v\n"
    set saturated {}
    foreach corner {tt ss ff} {
        foreach temp {-40 27 125} {
            set figures [ratio_bench [file join headroom_$name $corner$temp] $netlists $corner $temp $vdd $extra]
            if {min([dict get $figures lower_v], [dict get $figures cascode_v]) > 0} {
                lappend saturated "$corner $temp"
            }
        }
    }
    powkeel::use_kit sky130
    return $saturated
}

test cascode-saturated-sky130 "on SKY130 the cascoded case keeps A's lower unit and cascode saturated at all nine conditions" -body {
    llength [saturated_conditions sky130 1.8]
} -result 9

test cascode-short-sg13g2 "on SG13G2 the cascoded case keeps both saturated only at the ff and tt corners at -40 C" -body {
    lsort [saturated_conditions sg13g2 1.2]
} -result {{ff -40} {tt -40}}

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
