#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing spice.tcl]
source [file join $root sizing cell.tcl]
source [file join $root benches wrdata.tcl]

proc usage {} {
    puts stderr "usage: tclsh sizing/startup.tcl KIT ?-netlist FILE? ?-bench FILE? ?-limits FILE? ?-out FILE? ?-report FILE? ?-jobs N?"
    exit 2
}
if {[llength $argv] < 1} {
    usage
}
set name [lindex $argv 0]
set defaults [dict create \
    -netlist [file join $root build $name simulation powkeel_bias_core.spice] \
    -bench [file join $root build $name bench.spice] \
    -limits [file join $root signoff bias_$name.limits.toml] \
    -out [file join $root build $name startup.spice] \
    -report [file join $root build $name startup report.md] \
    -jobs 2]
if {[catch {script_options [lrange $argv 1 end] $defaults {}} options]} {
    puts stderr "startup: $options"
    usage
}
set netlist_path [dict get $options -netlist]
set bench_path [dict get $options -bench]
set limits_path [dict get $options -limits]
set out_path [dict get $options -out]
set report_path [dict get $options -report]
set jobs [dict get $options -jobs]
if {[catch {powkeel::use_kit $name} message]} {
    puts stderr "startup: $message"
    exit 2
}
set kit $::powkeel::kit

# Leakage values in a 1-2-5 series, and the share of the live current
# under which a copy counts as off after a ramp.  A resistor under the
# least leakage would draw more from VN than junction leakage can, so the
# benches never take less, even where the zero state is then not held.
set series {1e6 2e6 5e6 1e7 2e7 5e7 1e8 2e8 5e8 1e9}
set least_leakage 1e7
set off_share 0.01
set branch_nets {SU PU VSSSU}
set copies 4
set hold_top 0.6
set hold_steps 240

# INPUTS
if {[catch {read_limits $limits_path} limits]} {
    puts stderr $limits
    exit 2
}
if {![file readable $netlist_path]} {
    puts stderr "startup: $netlist_path is missing, run make KIT=$name build/$name/simulation/powkeel_bias_core.spice"
    exit 2
}
set handle [open $netlist_path]
set netlist [read $handle]
close $handle
if {![file readable $bench_path]} {
    puts stderr "startup: $bench_path is missing, run make KIT=$name sizes"
    exit 2
}
set handle [open $bench_path]
set bench_text [read $handle]
close $handle
if {[catch {strip_startup $netlist $branch_nets} bare]} {
    puts stderr $bare
    exit 2
}
set bench [file join $root benches startup.sp]
set at [limit_of $limits startup_quasistatic at]
set temps [dict get $at temp]
set supplies [dict get $at vdd]
set work [file join [file dirname $report_path] runs]

# ZERO STATE
# VN is held by a source and swept from 0 V, with no leakage resistor, to
# read the current that the core without its branch drives into VN.  A
# leakage resistor R holds a zero state where V / R exceeds that current,
# so the largest R that can is the first peak of V / I over the sweep.
set hold_control "dc vhold 0 $hold_top [expr {double($hold_top) / $hold_steps}]\nwrdata zero_state.txt i(vhold)\n"

proc bound_of {folder} {
    return [zero_state_bound [wrdata_values [file join $folder zero_state.txt] 1]]
}

# Runs each place {corner temp vdd} and returns, for each, the bound on the
# leakage resistor and the VN where it lies.
proc bounds {places} {
    global kit bench bare bench_text limits work jobs hold_control
    set runs {}
    foreach place $places {
        lassign $place corner temp vdd
        set cells "$bare\n$bench_text.param rleak=1e15\nVHOLD vn 0 0\n"
        set deck [bench_deck $kit $bench $cells [corner_named $limits $corner] $temp $vdd $hold_control]
        lappend runs [list [file join $work [join [concat hold $place] _]] $deck ""]
    }
    run_decks $runs $jobs ""
    return [lmap run $runs {bound_of [lindex $run 0]}]
}

# Runs the bench on the core without its branch at each place with the
# leakage resistor, and returns for each the least live current of a copy
# at the reference point and the greatest end current of a copy after the
# sweep and after each ramp.
proc ramps {places rleak} {
    global kit bench bare bench_text limits work jobs copies
    set runs {}
    foreach place $places {
        lassign $place corner temp vdd
        set cells "$bare\n$bench_text.param rleak=$rleak\n"
        set deck [bench_deck $kit $bench $cells [corner_named $limits $corner] $temp $vdd]
        lappend runs [list [file join $work [join [concat bare $place] _]] $deck ""]
    }
    run_decks $runs $jobs ""
    set results {}
    foreach run $runs {
        set folder [lindex $run 0]
        set point [lindex [wrdata_values [file join $folder startup_op.txt] [expr {$copies + 1}]] 0]
        set live [tcl::mathfunc::min {*}[lrange $point 1 $copies]]
        set ends {}
        foreach file {startup_sweep.txt startup_1us.txt startup_100us.txt} vectors [list $copies [expr {$copies + 1}] [expr {$copies + 1}]] {
            set last [lindex [wrdata_values [file join $folder $file] $vectors] end]
            lappend ends [tcl::mathfunc::max {*}[lrange $last [expr {$vectors - $copies + 1}] end]]
        }
        lappend results [concat $live $ends]
    }
    return $results
}

# LEAKAGE AT THE FAST HOT CORNER
# The bench takes the largest value of the series under the least bound
# of every fast corner at the hottest temperature and every supply.
set hottest [tcl::mathfunc::max {*}$temps]
set fast {}
foreach corner [dict get $limits corners] {
    if {[dict get $corner process] eq [dict get $kit spice fast]} {
        foreach vdd $supplies {
            lappend fast [list [dict get $corner name] $hottest $vdd]
        }
    }
}
if {[llength $fast] == 0} {
    puts stderr "startup: the limits have no corner of process [dict get $kit spice fast]"
    exit 2
}
if {[catch {bounds $fast} fast_bounds]} {
    puts stderr "startup: $fast_bounds"
    exit 1
}
set least [tcl::mathfunc::min {*}[lmap bound $fast_bounds {lindex $bound 0}]]
set rleak $least_leakage
foreach value $series {
    if {$value < $least && $value > $rleak} {
        set rleak $value
    }
}

# EVERY CORNER
set places {}
foreach corner [dict get $limits corners] {
    foreach temp $temps {
        foreach vdd $supplies {
            lappend places [list [dict get $corner name] $temp $vdd]
        }
    }
}
if {[catch {bounds $places} all_bounds]} {
    puts stderr "startup: $all_bounds"
    exit 1
}
if {[catch {ramps $places $rleak} results]} {
    puts stderr "startup: $results"
    exit 1
}

# OUTPUTS
file mkdir [file dirname $out_path]
set handle [open $out_path w]
puts $handle "* Written by sizing/startup.tcl: leakage resistor from VN to VSS in the start-up benches"
puts $handle ".param rleak=$rleak"
close $handle

proc megohm {ohm} {
    if {$ohm == 0} {
        return none
    }
    return [format %.3g [expr {$ohm / 1e6}]]
}
proc ua {amperes} {
    return [format %.3g [expr {$amperes * 1e6}]]
}
# Whether both ramps of a result of ramps end with every copy off.
proc stays_off {result} {
    global off_share
    return [expr {max([lindex $result 2], [lindex $result 3]) < $off_share * [lindex $result 0]}]
}

proc place {corner temp vdd} {
    return "$corner, $temp C, $vdd V"
}
set lines {}
lappend lines "# Start-up without the branch on $name" ""
lappend lines "This report is written by sizing/startup.tcl from benches/startup.sp, the simulation netlist of the schematic of powkeel_bias_core and signoff/[file tail $limits_path]. The start-up branch (every device on [join $branch_nets {, }]) is taken out of the netlist." ""
lappend lines "## Leakage resistor" ""
set about "With VN held and swept from 0 to $hold_top V, the core drives a current I into VN. A leakage resistor R from VN to VSS holds a zero state wherever V / R exceeds I, so the first peak of V / I is the largest R that can hold one."
if {$least == 0} {
    append about " At the fast corners and $hottest C the core drives current into VN all the way up to its live state, so no resistor holds a zero state there."
} else {
    append about " At the fast corners and $hottest C it is [megohm $least] Mohm at the least."
}
if {$rleak > $least} {
    append about " The benches take the least leakage of [megohm $rleak] Mohm, since a smaller resistor would draw more from VN than junction leakage can."
} else {
    append about " The benches take [megohm $rleak] Mohm."
}
lappend lines $about ""
lappend lines "| Corner | Largest R (Mohm) | At VN (mV) |" "|---|---|---|"
foreach place $fast bound $fast_bounds {
    lassign $bound value voltage
    lappend lines "| [place {*}$place] | [megohm $value] | [expr {$voltage eq "" ? "" : [format %.0f [expr {$voltage * 1000}]]}] |"
}
lappend lines "" "## Every corner with [megohm $rleak] Mohm" ""
lappend lines "Each row gives, over every temperature and supply, the least bound on R, the least live current of a copy at the bench's reference point, and the greatest current of a copy at the end of the bench's supply sweep and of each ramp." ""
lappend lines "| Corner | Least bound (Mohm) | Live (uA) | After the sweep (uA) | After 1 us (uA) | After 100 us (uA) |" "|---|---|---|---|---|---|"
set held 0
set off 0
set swept 0
set lowest ""
foreach place $places place_bound $all_bounds result $results {
    if {$lowest eq "" || [lindex $place_bound 0] < [lindex $lowest 0]} {
        set lowest [concat [lindex $place_bound 0] $place]
    }
    if {[lindex $result 1] >= $off_share * [lindex $result 0]} {
        incr swept
    }
}
foreach corner [dict get $limits corners] {
    set corner_name [dict get $corner name]
    set bound ""
    set live ""
    set greatest {0 0 0}
    foreach place $places place_bound $all_bounds result $results {
        if {[lindex $place 0] ne $corner_name} {
            continue
        }
        set value [lindex $place_bound 0]
        if {$bound eq "" || $value < $bound} {
            set bound $value
        }
        if {$live eq "" || [lindex $result 0] < $live} {
            set live [lindex $result 0]
        }
        set greatest [lmap old $greatest new [lrange $result 1 end] {expr {max($old, $new)}}]
        if {$value > $rleak} {
            incr held
        }
        if {[stays_off $result]} {
            incr off
        }
    }
    lappend lines "| $corner_name | [megohm $bound] | [ua $live] | [join [lmap value $greatest {ua $value}] { | }] |"
}
set count [llength $places]
set none [llength [lmap bound $all_bounds {expr {[lindex $bound 0] == 0 ? 1 : [continue]}}]]
if {$none > 0} {
    lappend lines "" "At $none of $count conditions no resistor holds a zero state, since the core drives current into VN from 0 V up to its live state. These read none."
} else {
    lappend lines "" "The least bound of all is [megohm [lindex $lowest 0]] Mohm at [place {*}[lrange $lowest 1 3]]."
}
lappend lines "" "The zero state is held at $held of $count conditions, and both ramps end with every copy under [format %g [expr {100 * $off_share}]] % of its live current at $off of $count."
if {$off < $count} {
    lappend lines "" "The ramp rows can show a missing branch only where both ramps end off. These are the conditions." ""
    lappend lines "| Corner | Temperature (C) | Supply (V) |" "|---|---|---|"
    foreach place $places result $results {
        if {[stays_off $result]} {
            lappend lines "| [join $place { | }] |"
        }
    }
}
lappend lines "" "The supply sweep ends above [format %g [expr {100 * $off_share}]] % of the live current at $swept of $count conditions, although the zero state is a solution at the full supply wherever the bound exceeds the resistor. The quasi-static row therefore cannot show a missing branch, and the kick and ramp rows must."
file mkdir [file dirname $report_path]
set handle [open $report_path w]
puts $handle [join $lines \n]
close $handle
# A core that leaves the zero state is reported, not refused, so that a
# planted fault still builds.  tests/startup.test holds the report to every
# condition.
puts "startup: leakage resistor [megohm $rleak] Mohm for $name"
if {$held < $count || $off < $count} {
    puts stderr "startup: the core without its branch leaves the zero state at some conditions, see $report_path"
}
