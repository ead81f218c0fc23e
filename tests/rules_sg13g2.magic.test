package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require powkeel
powkeel::use_kit sg13g2
source [file join $root tests cases arrays.tcl]

set work [file join $root build tests rules_sg13g2]
file delete -force $work
file mkdir $work
snap internal
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

proc written {cell script} {
    global work
    load $cell -silent
    set result [uplevel #0 $script]
    gds write [file join $work $cell.gds]
    return $result
}

# The worst LU.b distance that the check prints for a written cell.
proc measured {cell} {
    global python root work
    set output [exec $python [file join $root checks sg13g2_rules.py] [file join $work $cell.gds]]
    if {![regexp {worst LU.b distance ([0-9.]+) um at .*: clean$} $output -> distance]} {
        error "no clean figure in: $output"
    }
    return $distance
}

# HAND CALCULATION
# The ring is the array's only tie, so a point of the hole lies as far
# from a tie as from the hole's nearest side.  Over one diffusion box that
# distance is greatest where x and y are each nearest the hole's middle,
# and it is the lesser of the two reaches.
proc reach {low high from to} {
    set middle [expr {($from + $to) / 2.0}]
    set nearest [expr {min(max($middle, $low), $high)}]
    return [expr {min($nearest - $from, $to - $nearest)}]
}

proc farthest_by_hand {array} {
    lassign [dict get $array hole] hx1 hy1 hx2 hy2
    set rows [list [dict get $array items] 0]
    if {[dict exists $array cascode_items]} {
        lappend rows [dict get $array cascode_items] [dict get $array cascode_y]
    }
    set worst 0
    foreach {items y} $rows {
        foreach item $items {
            set unit [dict get $item unit]
            set x [dict get $item x]
            set right [expr {$x + [dict get $unit shape width]}]
            set top [expr {$y + [dict get $unit finger]}]
            set distance [expr {min([reach $x $right $hx1 $hx2], [reach $y $top $hy1 $hy2])}]
            set worst [expr {max($worst, $distance)}]
        }
    }
    return [format %.3f [expr {$worst / 1000.0}]]
}

# ARRAYS
# The check and the hand figure must agree within 2 nm.

test nmos-array-by-hand "the worst LU.b distance of the NMOS array case at 8/4 agrees with the hand figure" -body {
    set array [written lu_nmos {draw_case_nmos_array 8 4}]
    set hand [farthest_by_hand $array]
    set check [measured lu_nmos]
    list [expr {abs($check - $hand) <= 0.002}] $check $hand
} -match glob -result {1 *}

test built-nmos-array-by-hand "the worst LU.b distance of the SG13G2 NMOS array at its built sizes agrees with the hand figure" -body {
    source [file join $root build sg13g2 sizes.tcl]
    source [file join $root layout powkeel_nmos_array.tcl]
    set array [written lu_built build_powkeel_nmos_array]
    set hand [farthest_by_hand $array]
    set check [measured lu_built]
    list [dict exists $array cascode_items] [expr {abs($check - $hand) <= 0.002}] $check $hand
} -match glob -result {1 1 *}

cleanupTests
