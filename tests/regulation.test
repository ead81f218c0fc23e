package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests regulation]
file delete -force $work
file mkdir $work

source [file join $root lib powkeel powkeel.tcl]
foreach part {choices topologies spice cell regulation} {
    source [file join $root sizing $part.tcl]
}

# CHOICE OF TOPOLOGY
test choose-bar "a candidate just past the bar is refused and one just within it is taken" -body {
    list [choose_topology {{past 2.2501 {18 22}}} 2.25] [choose_topology {{within 2.2499 {18 22}}} 2.25]
} -result {{} within}

test choose-least "the lesser worst figure is chosen in either order" -body {
    set candidates {{plain 2.1 {18 22}} {cascode 1.6 {18 21.9}}}
    list [choose_topology $candidates 2.25] [choose_topology [lreverse $candidates] 2.25]
} -result {cascode cascode}

test choose-empty-window "a candidate with no window is passed over" -body {
    list [choose_topology {{narrow 1.2 {}} {wide 1.9 {18 22}}} 2.25] [choose_topology {{narrow 1.2 {}}} 2.25]
} -result {wide {}}

test choose-none "no candidate within the bar gives no choice" -body {
    choose_topology {{plain 5.5 {18 22}} {wide 15.6 {18 22}}} 2.25
} -result {}

test choose-garbled "a worst figure that is no number fails" -body {
    choose_topology {{plain 2.0 {18 22}} {broken abc {18 22}}} 2.25
} -returnCodes error -match glob -result {*candidate broken has no line regulation "abc"*}

# WORST CROSSING
# The study's summary is not sourced, since the script runs on source.
# Its picks go through extreme with the entries it builds.
proc line_entry {corner temp line} {
    list $corner $temp "" [dict create line [list $line]]
}

proc current_entry {corner temp vdd current} {
    list $corner $temp $vdd [dict create iout [list $current]]
}

test worst-crossing "the crossing of greatest line regulation is picked in either order" -body {
    set lines [list [line_entry tt 27 1.274] [line_entry ss_rbcs -40 1.615]]
    list [lrange [extreme $lines line greatest] 0 2] [lrange [extreme [lreverse $lines] line greatest] 0 2]
} -result {{1.615 ss_rbcs -40} {1.615 ss_rbcs -40}}

test current-extremes "the least and greatest current are picked in either order" -body {
    set currents [list [current_entry ss_rbcs 125 1.32 36.45] [current_entry ff_rwcs -40 1.08 12.58]]
    list [extreme $currents iout least] [extreme $currents iout greatest] \
        [extreme [lreverse $currents] iout least] [extreme [lreverse $currents] iout greatest]
} -result {{12.58 ff_rwcs -40 1.08} {36.45 ss_rbcs 125 1.32} {12.58 ff_rwcs -40 1.08} {36.45 ss_rbcs 125 1.32}}

# WINDOW OF TYPICAL CURRENTS
# Limits of 18 to 22 uA typical and 10 to 40 uA over all conditions, with
# a typical current of 20 uA.
set limits {18 22 10 40}

test window-fits "narrow extremes leave the typical limits as the window" -body {
    typical_window 20 12 36 {*}$limits
} -result {18 22}

test window-empty "a greatest current of 50 uA pulls the upper end to 16 uA, under the lower" -body {
    typical_window 20 12 50 {*}$limits
} -result {}

# Least 10 and greatest 40 uA put both ends at 20 uA exactly.
test window-edge "a window of one current fits and a step past it at either end does not" -body {
    list [typical_window 20.0 10 40 {*}$limits] [typical_window 20.0 10 40.01 {*}$limits] \
        [typical_window 20.0 9.99 40 {*}$limits]
} -result {{20.0 20.0} {} {}}

# Limits and currents written as whole numbers must give the same window
# as decimals, 10 * 20 / 11 = 18.18 and 40 * 20 / 37 = 21.62 uA.
test window-whole-numbers "whole-number currents give the window of their decimal forms" -body {
    lmap window [list [typical_window 20 11 37 {*}$limits] [typical_window 20.0 11.0 37.0 {*}$limits]] {
        lmap end $window {format %.2f $end}
    }
} -result {{18.18 21.62} {18.18 21.62}}

test window-bad-current "a zero, negative or garbled current fails" -body {
    lmap case {{0 12 36} {20 -12 36} {20 12 abc}} {
        list [catch {typical_window {*}$case {*}$limits} message] $message
    }
} -result {{1 {study: current "0" is not positive}} {1 {study: current "-12" is not positive}} {1 {study: current "abc" is not positive}}}

# FIGURES OF ONE RUN
# Printed values as run_decks returns them, for the plain loop at the
# supplies 1.08, 1.2 and 1.32 V.  Every copy carries 20 uA but the one
# given, and every device reads VDS 0.5 V, VDSAT 0.2 V, gds 0.1 uS and Id
# 20 uA, except P2, which reads as a PMOS.
set plain [dict remove [dict get $topologies(sg13g2) plain] about]
set supplies {1.08 1.2 1.32}

proc hand_values {design copy currents} {
    set values [dict create]
    for {set index 1} {$index <= 4} {incr index} {
        set row [expr {$index == $copy ? $currents : {20 20 20}}]
        foreach current $row supply {0 1 2} {
            dict set values iout${index}_$supply [list $current]
        }
    }
    foreach {device instance type} [study_devices $design] {
        set figures {vds 0.5 vdsat 0.2 gds 1e-7 id 2e-5}
        if {$device eq "P2"} {
            set figures {vds -0.6 vdsat -0.25 gds 6e-7 id -2e-5}
        }
        foreach {quantity value} $figures {
            dict set values [string tolower ${device}_$quantity] [list $value]
        }
    }
    return $values
}

# Copy 3 steps by -1 and +0.5 uA from 20 uA, so 5 % down and 2.5 % up.
test figures-hand "line regulation and device figures of a hand run" -body {
    set figures [study_figures [hand_values $plain 3 {19 20 20.5}] $plain $supplies]
    list [format %.3f [dict get $figures line]] [lindex [dict get $figures currents] 2] \
        [format %.3f [dict get $figures devices P2 margin]] [format %.4f [dict get $figures devices P2 lambda]] \
        [format %.4f [dict get $figures devices N2 lambda]] [dict keys [dict get $figures devices]]
} -result {5.000 {19 20 20.5} 0.350 0.0300 0.0050 {P1 P2 copy N1 N2 load}}

test figures-no-current "a run without one copy's current fails" -body {
    study_figures [dict remove [hand_values $plain 1 {20 20 20}] iout4_2] $plain $supplies
} -returnCodes error -match glob -result {*printed no iout4_2*}

test figures-no-device "a run without one device figure fails" -body {
    study_figures [dict remove [hand_values $plain 1 {20 20 20}] n2_gds] $plain $supplies
} -returnCodes error -match glob -result {*printed no n2_gds*}

test figures-no-cascode "a cascode design needs the figures of its cascode units" -body {
    set cascode [dict remove [dict get $topologies(sg13g2) cascode_4k] about]
    study_figures [hand_values $plain 1 {20 20 20}] $cascode $supplies
} -returnCodes error -match glob -result {*printed no nc1_vds*}

test figures-dead-copy "a copy with no current at the middle supply fails" -body {
    study_figures [hand_values $plain 2 {19 0 20.5}] $plain $supplies
} -returnCodes error -match glob -result {*copy 2 carries no current at the middle supply*}

# BUDGET
# 100 (0.1 + 2 * 0.02 + 0.03) 0.12 = 2.04 %
test budget-hand "the budget weighs P2 twice" -body {
    format %.4f [line_budget {N2 {lambda 0.1} P2 {lambda 0.02} copy {lambda 0.03}} 0.12]
} -result 2.0400

test budget-missing "a budget without P2 fails" -body {
    line_budget {N2 {lambda 0.1} copy {lambda 0.03}} 0.12
} -returnCodes error -match glob -result {*no lambda for P2*}

# SIMULATION AT TT, 27 C
# Strip lengths are those at which the study's iteration lands within 1 %
# of 20 uA, 18.57 um for the plain loop and 17.63 um for cascode_4k.
# Returns the figures of each candidate with the operating point at 1.2 V.
proc typical_figures {candidates} {
    global root work topologies choices supplies
    powkeel::use_kit sg13g2
    set kit $::powkeel::kit
    unset -nocomplain fit
    source [file join $root sizing sg13g2.fit.tcl]
    set limits [read_limits [file join $root signoff bias_sg13g2.limits.toml]]
    set corner [corner_named $limits [dict get $kit spice typical]]
    set runs {}
    set designs {}
    foreach {name length} $candidates {
        set design [dict merge [base_design $choices(sg13g2)] [dict remove [dict get $topologies(sg13g2) $name] about]]
        dict set design resistor_l $length
        if {[dict exists $design bias_ohm]} {
            dict set design bias_l [bias_length [array get fit] $design]
        }
        lappend runs [list [file join $work $name] [study_deck $kit $design $corner 27 $supplies 1.2] ""]
        lappend designs $design
    }
    lmap values [run_decks $runs 2 ""] design $designs {
        study_figures $values $design $supplies
    }
}

test budget-against-simulation "the budget of the plain loop agrees with its simulated line regulation within 35 %" -body {
    set figures [lindex [typical_figures {plain 18.57}] 0]
    set budget [line_budget [dict get $figures devices] 0.12]
    set simulated [dict get $figures line]
    set ratio [expr {$budget / $simulated}]
    list [expr {abs($ratio - 1.0) < 0.35 ? "agree" : "ratio $ratio"}] \
        [expr {abs([lindex [dict get $figures currents] 0 1] / 20.0 - 1.0) < 0.02 ? "20 uA" : "off 20 uA"}]
} -result {agree {20 uA}}

test cascode-against-plain "cascode_4k holds less than half the line regulation of the plain loop" -body {
    lassign [typical_figures {plain 18.57 cascode_4k 17.63}] plain_figures cascode_figures
    set plain_line [dict get $plain_figures line]
    set cascode_line [dict get $cascode_figures line]
    expr {$cascode_line < 0.5 * $plain_line ? "less than half" : "$cascode_line % against $plain_line %"}
} -result {less than half}

# SATURATION VOLTAGE
# The headroom table takes VDSAT from the kit's quantity map.  For a diode
# of 4/1 at 20 uA in moderate inversion it should lie near 2 Id / gm, which
# a threshold voltage, the margin itself or VDS would not.
test vdsat-against-gm "the saturation voltage that the study reads lies within 12 % of 2 Id / gm" -body {
    powkeel::use_kit sg13g2
    set kit $::powkeel::kit
    set control "op\n"
    foreach quantity {vds vdsat gm id} {
        append control "let $quantity = [device_vector $kit xm1 nmos $quantity]\necho \"$quantity = \$&$quantity\"\n"
    }
    set deck "[diode_deck $kit {saturation voltage of one diode} 4 1 20e-6].control\n$control.endc\n.end\n"
    set values [spice_run [file join $work vdsat] $deck {vds vdsat gm id}]
    set hand [expr {2.0 * [dict get $values id] / [dict get $values gm]}]
    set ratio [expr {[dict get $values vdsat] / $hand}]
    expr {abs($ratio - 1.0) < 0.12 ? "agree" : "ratio $ratio"}
} -result agree

# COMMITTED REPORT
# The study reads the SKY130 sizes of the build, so a missing file fails
# here rather than deep inside the study.
test report-reproduced "the study writes the committed SG13G2 report byte for byte" -body {
    set sizes [file join $root build sky130 sizes.tcl]
    if {![file readable $sizes]} {
        error "$sizes is missing, run make KIT=sky130 sizes"
    }
    set out [file join $work report.md]
    exec tclsh [file join $root sizing line_study.tcl] -jobs 2 -out $out -work [file join $work runs] 2>@1
    set texts {}
    foreach path [list $out [file join $root doc sg13g2_line_regulation.md]] {
        set handle [open $path rb]
        lappend texts [read $handle]
        close $handle
    }
    lassign $texts written committed
    if {$written eq $committed} {
        return same
    }
    set number 0
    foreach new [split $written \n] old [split $committed \n] {
        incr number
        if {$new ne $old} {
            return "line $number differs: \"$new\" against \"$old\""
        }
    }
    return "the files differ in their line ends"
} -result same

cleanupTests
