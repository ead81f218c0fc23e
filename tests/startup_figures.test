package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches startup_figures.tcl]
set work [file join $root build tests startup_figures]
file delete -force $work
file mkdir $work

source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing spice.tcl]
source [file join $root sizing cell.tcl]
powkeel::use_kit sky130
set kit $::powkeel::kit
set limits [read_limits [file join $root signoff bias_sky130.limits.toml]]
set typical [corner_named $limits tt]

# STAND-IN CORE
# Each copy is a current source with its operating-point value as the DC
# value and a delayed step as the transient.  The step times may use the
# bench's ramp parameter.  VSSSU carries a fixed branch current.
proc stand_in {reference steps {branch 0.5u}} {
    set text ".subckt powkeel_bias_core VDD VSS VSSSU VPD VP VN IOUT1 IOUT2 IOUT3 IOUT4\n"
    for {set copy 1} {$copy <= 4} {incr copy} {
        append text "I$copy VDD IOUT$copy dc $reference pwl($steps)\n"
    }
    append text "ISU VDD VSSSU dc $branch\n"
    append text "RVP VP VSS 1meg\nRVN VN VSS 1meg\n.ends\n.param rleak=1e7\n"
    append text [bench_cells $::kit {load_w 4 load_l 1 live_vn 0.8 live_vsg 1.2}]
    return $text
}

# Runs the start-up bench on a stand-in at 1.8 V and returns 0 and its
# figures by name, or 1 and the figure script's message.
proc run_case {name cells} {
    global kit root typical script
    set deck [bench_deck $kit [file join $root benches startup.sp] $cells $typical 27 1.8]
    set folder [file join $::work $name]
    if {[catch {lindex [run_decks [list [list $folder $deck 1.8]] 1 $script] 0} values]} {
        return [list 1 $values]
    }
    return [list 0 $values]
}

# DELAYED STEPS WITH KNOWN ANSWERS
# The supply passes 90 % at 0.9 times the ramp.  A step from 0 to 20 uA
# over 0.2 us that starts 3 us after the ramp passes 18 uA 3.18 us after
# it, so the settle time is 1 + 3.18 - 0.9 = 3.28 us for the 1 us ramp and
# 100 + 3.18 - 90 = 13.18 us for the 100 us ramp.
test delayed-step "a step 3 us after each ramp settles in 3.28 and 13.18 us" -body {
    lassign [run_case delayed [stand_in 20u "0 0 {ramp+3u} 0 {ramp+3.2u} 20u"]] code values
    list $code [lsort -unique [lmap value [dict get $values settle_1us_us] {format %.2f $value}]] \
        [lsort -unique [lmap value [dict get $values settle_100us_us] {format %.2f $value}]]
} -result {0 3.28 13.18}

# A step at 5 us is there before the 100 us ramp passes 90 %.
test already-there "a copy at its current before the supply reads zero" -body {
    lassign [run_case early [stand_in 20u "0 0 5u 0 5.2u 20u"]] code values
    list $code [lsort -unique [lmap value [dict get $values settle_1us_us] {format %.2f $value}]] \
        [lsort -unique [dict get $values settle_100us_us]]
} -result {0 4.28 0}

# A copy that rises at 3 us, drops to 10 uA at 6 us and rises again at
# 8 us last passes 18 uA at 8.16 us, so it settles 7.26 us after the 1 us
# ramp passes 90 %.
test last-rise "the last rise through 90 % counts, not the first" -body {
    lassign [run_case dip [stand_in 20u "0 0 3u 0 3.2u 20u 6u 20u 6.2u 10u 8u 10u 8.2u 20u"]] code values
    list $code [lsort -unique [lmap value [dict get $values settle_1us_us] {format %.2f $value}]]
} -result {0 7.26}

test branch-and-sweep "the branch current and the sweep's end current are read back" -body {
    lassign [run_case read_back [stand_in 20u "0 0 3u 0 3.2u 20u" 0.7u]] code values
    list $code [format %.3f [dict get $values istartup_ua]] \
        [lsort -unique [lmap value [dict get $values iout_sweep_ua] {format %.3f $value}]]
} -result {0 0.700 20.000}

# LIMITS OF THE MEASURE
# A copy that has not settled reads the time from the supply's rise to the
# end of the run: 21 - 0.9 = 20.1 us and 120 - 90 = 30 us.  Both runs must
# reach past the limits of their rows, or a cell that never starts could
# pass.
test never-rises "a copy that stays at zero reads the whole run after the supply's rise" -body {
    lassign [run_case never [stand_in 20u "0 0 200u 0"]] code values
    list $code [lsort -unique [lmap value [dict get $values settle_1us_us] {format %.2f $value}]] \
        [lsort -unique [lmap value [dict get $values settle_100us_us] {format %.2f $value}]]
} -result {0 20.10 30.00}

test never-rises-fails "a copy that stays at zero fails both settle rows" -body {
    lassign [run_case never_limits [stand_in 20u "0 0 200u 0"]] code values
    list $code [expr {[tcl::mathfunc::min {*}[dict get $values settle_1us_us]] > [limit_of $limits startup_1us max]}] \
        [expr {[tcl::mathfunc::min {*}[dict get $values settle_100us_us]] > [limit_of $limits startup_100us max]}]
} -result {0 1 1}

test end-just-off "an end 2.1 % under the reference has not settled" -body {
    lassign [run_case end_off [stand_in 20u "0 0 3u 0 3.2u 19.58u"]] code values
    list $code [lsort -unique [lmap value [dict get $values settle_1us_us] {format %.2f $value}]]
} -result {0 20.10}

test end-just-in "an end 1.9 % under the reference settles, 3.18 - 0.9 = 2.28 us after the 1 us ramp" -body {
    lassign [run_case end_in [stand_in 20u "0 0 3u 0 3.2u 19.62u"]] code values
    list $code [lsort -unique [lmap value [dict get $values settle_1us_us] {format %.2f $value}]]
} -result {0 2.28}

test reference-just-under "a reference of 9.9 uA is not the live state and fails" -body {
    run_case reference_low [stand_in 9.9u "0 0 3u 0 3.2u 9.9u"]
} -match glob -result {1 {*under 10 uA*}}

test reference-just-over "a reference of 10.1 uA is judged" -body {
    lindex [run_case reference_high [stand_in 10.1u "0 0 3u 0 3.2u 10.1u"]] 0
} -result 0

# BROKEN INPUT
# Files of a passing run, each broken in turn.
proc broken_case {name file text} {
    global work script
    set source [file join $work delayed]
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $source startup_*.txt] {
        file copy $path $folder
    }
    set path [file join $folder $file]
    if {$text eq ""} {
        file delete $path
    } else {
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    if {[catch {exec tclsh $script $folder 1.8 2>@1} output]} {
        return [list 1 $output]
    }
    return [list 0 $output]
}

test missing-ramp "a missing ramp file fails" -body {
    broken_case missing_ramp startup_100us.txt ""
} -match glob -result {1 {*startup_100us.txt is missing*}}

test garbled-point "a reference point that is not a number fails" -body {
    broken_case garbled_point startup_op.txt "1.8 2e-5 1.8 2e-5 1.8 x 1.8 2e-5 1.8 5e-7\n"
} -match glob -result {1 {*not a number*}}

test short-sweep "a sweep that stops before the supply fails" -body {
    broken_case short_sweep startup_sweep.txt "0 0 0 0 0 0 0 0\n1.7 2e-5 1.7 2e-5 1.7 2e-5 1.7 2e-5\n"
} -match glob -result {1 {*not from 0 to 1.8 V*}}

test no-supply "a run without a supply value fails" -body {
    list [catch {exec env -u SIGNOFF_VDD SIGNOFF_DIR=[file join $work delayed] tclsh $script 2>@1} output] $output
} -match glob -result {1 {*no nominal supply*}}

cleanupTests
