#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing choices.tcl]
source [file join $root sizing topologies.tcl]
source [file join $root sizing spice.tcl]
source [file join $root sizing cell.tcl]

proc usage {} {
    puts stderr "usage: tclsh sizing/beta.tcl KIT ?-fit FILE? ?-limits FILE? ?-out FILE? ?-bench FILE? ?-report FILE? ?-jobs N? ?-hand?"
    exit 2
}
if {[llength $argv] < 1} {
    usage
}
set name [lindex $argv 0]
set defaults [dict create \
    -fit [file join $root sizing $name.fit.tcl] \
    -limits [file join $root signoff bias_$name.limits.toml] \
    -out [file join $root build $name sizes.tcl] \
    -bench [file join $root build $name bench.spice] \
    -report [file join $root build $name sizing report.md] \
    -jobs 2]
if {[catch {script_options [lrange $argv 1 end] $defaults {-hand}} options]} {
    puts stderr "sizing: $options"
    usage
}
set fit_path [dict get $options -fit]
set limits_path [dict get $options -limits]
set out_path [dict get $options -out]
set bench_path [dict get $options -bench]
set report_path [dict get $options -report]
set jobs [dict get $options -jobs]
set hand [dict get $options -hand]
if {[catch {powkeel::use_kit $name} message]} {
    puts stderr "sizing: $message"
    exit 2
}
set kit $::powkeel::kit
if {![info exists choices($name)]} {
    puts stderr "sizing: no design choices for kit $name"
    exit 2
}
set choice $choices($name)
if {![file exists $fit_path]} {
    puts stderr "sizing: $fit_path is missing, run tclsh sizing/fit.tcl $name"
    exit 2
}
if {[catch {source $fit_path} message]} {
    puts stderr "sizing: $fit_path cannot be read: $message"
    exit 2
}
foreach key {un_cox aspect length current} {
    if {![info exists fit($key)] || ![string is double -strict $fit($key)] || $fit($key) <= 0} {
        puts stderr "sizing: $fit_path gives no positive $key"
        exit 2
    }
}
foreach key {resistor_width resistor_sheet resistor_heads} {
    if {![info exists fit($key)] || ![string is double -strict $fit($key)] || $fit($key) <= 0} {
        puts stderr "sizing: $fit_path gives no positive $key"
        exit 2
    }
}
if {$fit(length) != [dict get $choice nmos_length] || $fit(current) != [dict get $choice current]
    || $fit(resistor_width) != [dict get $choice resistor_width]} {
    puts stderr "sizing: $fit_path was fitted for other choices, run tclsh sizing/fit.tcl $name"
    exit 2
}

# Round a total width to the width step, so that each finger stays on the
# kit grid.
proc quantise {width} {
    global choice kit
    set step [dict get $choice width_step]
    set fingers [dict get $choice fingers]
    set value [expr {round($width / $step) * $step}]
    set grid_um [expr {[dict get $kit grid] / 1000.0}]
    set per_finger [expr {$value / $fingers / $grid_um}]
    if {abs($per_finger - round($per_finger)) > 1e-6} {
        error "sizing: width $value um does not split into $fingers fingers on the grid"
    }
    return [format %.6g $value]
}

# LOOP
# A kit whose choices name a topology of the line-regulation study takes
# its unit sizes and cascode row from there.
set loop {}
if {[dict exists $choice topology]} {
    set topology [dict get $choice topology]
    if {![info exists topologies($name)] || ![dict exists $topologies($name) $topology]} {
        puts stderr "sizing: sizing/topologies.tcl has no candidate $topology for $name"
        exit 2
    }
    set loop [dict remove [dict get $topologies($name) $topology] about]
}

# HAND SIZES
# Square-law beta multiplier, I = 2 (1 - 1/sqrt(K))^2 / (un Cox (W/L)1 R^2).
set ratio [dict get $choice ratio]
set current [dict get $choice current]
if {[dict exists $loop nmos_w]} {
    set nmos_l [dict get $loop nmos_l]
    set nmos_w [quantise [dict get $loop nmos_w]]
    set pmos_l [dict get $loop pmos_l]
    set pmos_w [quantise [dict get $loop pmos_w]]
} else {
    set nmos_l [dict get $choice nmos_length]
    set nmos_w [quantise [expr {$fit(aspect) * $nmos_l}]]
    set pmos_l [dict get $choice pmos_length]
    set pmos_w [quantise [expr {[dict get $choice pmos_aspect] * $pmos_l}]]
}
set aspect [expr {$nmos_w / $nmos_l}]
set factor [expr {(1.0 - 1.0 / sqrt($ratio)) ** 2}]
set hand_resistance [expr {sqrt(2.0 * $factor / ($fit(un_cox) * $aspect * $current))}]

set design [dict merge [base_design $choice] \
    [dict create nmos_w $nmos_w nmos_l $nmos_l pmos_w $pmos_w pmos_l $pmos_l]]

# CASCODE ROW
# The bias resistor is drawn in strips of the width of R, so the strip fit
# gives its length.
if {[dict exists $loop cascode_w]} {
    if {[dict exists $loop cascode_n1] && ![dict get $loop cascode_n1]} {
        puts stderr "sizing: the cascode row is drawn over N1 and N2 both, and $topology leaves N1 without"
        exit 2
    }
    dict set design cascode_w [dict get $loop cascode_w]
    dict set design cascode_l [dict get $loop cascode_l]
    dict set design cascode_fingers [dict get $choice cascode_fingers]
    dict set design bias_w [dict get $choice bias_width]
    dict set design bias_strips [dict get $choice bias_strips]
    dict set design bias_ohm [dict get $loop bias_ohm]
    if {[catch {bias_length [array get fit] $design} length]} {
        puts stderr $length
        exit 2
    }
    dict set design bias_l $length
}

# Strip lengths are rounded to 10 nm, and must leave a body after the
# length that extraction adds.
proc strip_rounded {resistance} {
    global fit design kit
    set length [format %.2f [strip_length [array get fit] $design $resistance]]
    if {$length * 1000.0 <= [dict get $kit resistor length_added]} {
        error "sizing: R of [format %.0f $resistance] ohm leaves no body in [dict get $design resistor_strips] strips of [dict get $design resistor_w] um"
    }
    return $length
}

# SIZES FILE
proc write_sizes {resistance extra} {
    global out_path bench_path name fit_path design choice current kit
    set length [strip_rounded $resistance]
    file mkdir [file dirname $out_path]
    set handle [open $out_path w]
    puts $handle "# Written by sizing/beta.tcl from sizing/choices.tcl and [file tail $fit_path]."
    set values [list kit $name fingers [dict get $choice fingers] current $current]
    foreach key {ratio nmos_w nmos_l pmos_w pmos_l pmos_units resistor_w resistor_strips
        pullup_w pullup_l pullup_series startup_w startup_l} {
        lappend values $key [dict get $design $key]
    }
    lappend values r_ohm [format %.1f $resistance] resistor_l $length
    foreach key {nmos_w nmos_l pmos_w pmos_l pullup_w pullup_l startup_w startup_l} {
        lappend values ${key}_spice [spice_length $kit [dict get $design $key]]
    }
    if {[dict exists $design cascode_w]} {
        foreach key {cascode_w cascode_l cascode_fingers bias_ohm bias_w bias_strips bias_l} {
            lappend values $key [dict get $design $key]
        }
        foreach key {cascode_w cascode_l bias_w bias_l} {
            lappend values ${key}_spice [spice_length $kit [dict get $design $key]]
        }
    }
    lappend values resistor_w_spice [spice_length $kit [dict get $design resistor_w]] resistor_l_spice [spice_length $kit $length]
    foreach {key value} [concat $values $extra] {
        puts $handle [list set sizes($key) $value]
    }
    close $handle
    file mkdir [file dirname $bench_path]
    set handle [open $bench_path w]
    puts $handle "* Written by sizing/beta.tcl from sizing/choices.tcl: the kit's cells of the benches"
    puts -nonewline $handle [bench_cells $kit $design]
    close $handle
    puts "sizing: NMOS [dict get $design nmos_w]/[dict get $design nmos_l] um, PMOS [dict get $design pmos_w]/[dict get $design pmos_l] um, R [format %.0f $resistance] ohm as [dict get $design resistor_strips] strips of [dict get $design resistor_w]/$length um for $name"
}

# LIMITS AND CONDITIONS
if {[catch {read_limits $limits_path} limits]} {
    puts stderr $limits
    exit 2
}
set typical [corner_named $limits [dict get $kit spice typical]]
set nominal [dict get $typical vdd]
set room [dict get $typical temp]
set all_at [limit_of $limits iout_all at]
set temps [dict get $all_at temp]
set supplies [dict get $all_at vdd]
set lowest [tcl::mathfunc::min {*}$supplies]
set line_limit [limit_of $limits line_regulation max]
set line_temps [dict get [limit_of $limits line_regulation at] temp]
set bench [file join $root benches dc.sp]
set figures [file join $root benches dc_figures.tcl]
set work [file join [file dirname $report_path] runs]

# REPORT PARTS
proc size_table {} {
    global design
    set lines {}
    lappend lines "| Device | Units | W (um) | L (um) |" "|---|---|---|---|"
    lappend lines "| N1 | 1 | [dict get $design nmos_w] | [dict get $design nmos_l] |"
    lappend lines "| N2 | [dict get $design ratio] | [dict get $design nmos_w] | [dict get $design nmos_l] |"
    if {[dict exists $design cascode_w]} {
        lappend lines "| cascode row | 1 over N1, [dict get $design ratio] over N2, [dict get $design cascode_fingers] fingers each | [dict get $design cascode_w] | [dict get $design cascode_l] |"
    }
    lappend lines "| P1 to P6 | [dict get $design pmos_units] each | [dict get $design pmos_w] | [dict get $design pmos_l] |"
    lappend lines "| R | [dict get $design resistor_strips] strips | [dict get $design resistor_w] | [dict get $design resistor_l] |"
    if {[dict exists $design bias_w]} {
        lappend lines "| bias resistor of the cascode gates | [dict get $design bias_strips] strips | [dict get $design bias_w] | [dict get $design bias_l] |"
    }
    set series [dict get $design pullup_series]
    lappend lines "| pull-up | [expr {$series == 1 ? 1 : "$series in series"}] | [dict get $design pullup_w] | [dict get $design pullup_l] |"
    lappend lines "| sense, inject | 1 each | [dict get $design startup_w] | [dict get $design startup_l] |"
    return $lines
}

proc write_report {lines} {
    global report_path
    file mkdir [file dirname $report_path]
    set handle [open $report_path w]
    puts $handle [join $lines \n]
    close $handle
}

# HAND REPORT
# The hand sizes are simulated only for the start-up branch, with R at its
# rounded strips as drawn.  In both modes the report is written before the
# branch limit is checked, so that a missed limit can be read in its table.
if {$hand} {
    if {[catch {strip_rounded $hand_resistance} strip]} {
        puts stderr $strip
        exit 2
    }
    dict set design resistor_l $strip
    if {[catch {branch_study $kit $design $limits startup_branch_current $work $jobs} startup]} {
        puts stderr $startup
        exit 1
    }
    set lines {}
    lappend lines "# Sizing of the bias cell on $name" ""
    set about "This report is written by sizing/beta.tcl -hand from sizing/choices.tcl, sizing/[file tail $fit_path] and signoff/[file tail $limits_path]."
    if {[dict exists $choice topology]} {
        append about " The loop and its unit sizes are those of candidate [dict get $choice topology] of sizing/topologies.tcl."
    }
    append about " R is the square-law value, which is not iterated on the cell. The start-up figures come from ngspice operating points on a flat schematic netlist of powkeel_bias, without layout parasitics."
    lappend lines $about ""
    lappend lines "## Hand sizes" ""
    lappend lines {*}[size_table] ""
    set resistors "R is [format %.0f $hand_resistance] ohm by the hand equation."
    if {[dict exists $design bias_ohm]} {
        append resistors " The bias resistor of the cascode gates is [dict get $design bias_ohm] ohm."
    }
    lappend lines $resistors ""
    lappend lines {*}[branch_section $startup $limits startup_branch_current]
    write_report $lines
    if {[catch {branch_check $startup $limits startup_branch_current} message]} {
        puts stderr $message
        exit 1
    }
    if {[catch {write_sizes $hand_resistance {}} message]} {
        puts stderr $message
        exit 2
    }
    exit 0
}

proc folder_name {parts} {
    global work
    return [file join $work [join $parts _]]
}

# Iout of the cell at the typical corner, room temperature and nominal
# supply, with strips of the given length, as the mean of the copies.
proc typical_current {design length} {
    global kit bench typical room nominal jobs figures
    dict set design resistor_l $length
    set deck [bench_deck $kit $bench [bench_netlist $kit $design] $typical $room $nominal]
    set values [lindex [run_decks [list [list [folder_name [list typical [format %.4f $length]]] $deck $nominal]] 1 $figures] 0]
    return [expr {[mean [dict get $values iout_ua]] * 1e-6}]
}

# The dc bench at every corner, temperature and supply given.  Returns a
# list of {corner temp vdd values}.
proc sweep {design tag temps supplies} {
    global kit bench limits jobs figures
    set runs {}
    set where {}
    foreach corner [dict get $limits corners] {
        foreach temp $temps {
            foreach vdd $supplies {
                set corner_name [dict get $corner name]
                set deck [bench_deck $kit $bench [bench_netlist $kit $design] $corner $temp $vdd]
                lappend runs [list [folder_name [list $tag $corner_name $temp $vdd]] $deck $vdd]
                lappend where [list $corner_name $temp $vdd]
            }
        }
    }
    set result {}
    foreach place $where values [run_decks $runs $jobs $figures] {
        lappend result [concat $place [list $values]]
    }
    return $result
}

proc place {corner temp vdd} {
    return "$corner, $temp C, $vdd V"
}

set tolerance [dict get $choice current_tolerance]
set steps [dict get $choice iteration_steps]
set share [dict get $choice line_regulation_share]

# NMOS LENGTH
# Lengths are tried shortest first, each with R iterated to the current
# choice, until one holds line regulation within its share of the limit at
# every corner and temperature.
set candidates {}
foreach length [dict get $choice nmos_lengths] {
    set trial $design
    dict set trial nmos_l $length
    dict set trial nmos_w [quantise [expr {$aspect * $length}]]
    if {[catch {iterate_resistance [array get fit] $trial $hand_resistance $current $tolerance $steps [list typical_current $trial]} history]} {
        puts stderr $history
        exit 1
    }
    dict set trial resistor_l [lindex $history end 1]
    set worst [extreme [sweep $trial line_$length $line_temps [list $nominal]] line_reg_pct greatest]
    lappend candidates [list $length [dict get $trial nmos_w] $history $worst]
    if {[lindex $worst 0] <= $share * $line_limit} {
        break
    }
}
set chosen [choose_length [lmap candidate $candidates {lindex $candidate 3 0}] [expr {$share * $line_limit}]]
lassign [lindex $candidates $chosen] length width history
dict set design nmos_l $length
dict set design nmos_w $width
dict set design resistor_l [lindex $history end 1]
set first_steps [llength $history]

# TARGET
set reached [lindex $history end 2]
set spread [sweep $design spread $temps $supplies]
set low [extreme $spread iout_ua least]
set high [extreme $spread iout_ua greatest]

# MISMATCH
# Samples at the typical corner with the seeds of a sign-off run give the
# spread that the own mismatch rows read, and the target keeps it inside
# the limits too.
set samples [dict get $choice mismatch_samples]
set runs {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    set deck [bench_deck $kit $bench [bench_netlist $kit $design] $typical $room $nominal "" $seed]
    lappend runs [list [folder_name [list mismatch $seed]] $deck $nominal]
}
set least {}
set greatest {}
foreach values [run_decks $runs $jobs $figures] {
    lappend least [lindex [dict get $values iout_least_ua] end]
    lappend greatest [lindex [dict get $values iout_greatest_ua] end]
}
if {[catch {mismatch_spread $least $greatest [expr {$reached * 1e6}]} spread]} {
    puts stderr $spread
    exit 1
}
lassign $spread spread_low spread_high
lassign [best_target [limit_of $limits iout_typ min] [limit_of $limits iout_typ max] \
    [limit_of $limits iout_all min] [limit_of $limits iout_all max] \
    [expr {[lindex $low 0] * 1e-6 / $reached}] [expr {[lindex $high 0] * 1e-6 / $reached}] \
    $spread_low $spread_high] target_ua margin
set target [expr {$target_ua * 1e-6}]

# ITERATION TO THE TARGET
if {[catch {iterate_resistance [array get fit] $design "" $target $tolerance $steps [list typical_current $design] $history} history]} {
    puts stderr $history
    exit 1
}

# QUANTISED STRIPS
set resistance [lindex $history end 0]
if {[catch {strip_rounded $resistance} strip]} {
    puts stderr $strip
    exit 1
}
dict set design resistor_l $strip
set final_current [typical_current $design $strip]
set final_resistance [strip_resistance [array get fit] $design $strip]

# PREDICTED EXTREMES
set final [sweep $design final $temps $supplies]
set predicted_low [extreme $final iout_ua least]
set predicted_high [extreme $final iout_ua greatest]
set line_results {}
foreach result $final {
    if {[lindex $result 2] == $nominal && [lindex $result 1] in $line_temps} {
        lappend line_results $result
    }
}
set line_worst [extreme $line_results line_reg_pct greatest]

# LAMBDAS AND HEADROOM
# gds / Id of N2, P2 and a copy at the worst line-regulation crossing, and
# VDS - VDSAT of every device of the three branches at the lowest supply.
# A cascode divides N2's share by its own gm / gds, so its gm is read too.
set cascoded [dict exists $design cascode_w]
set devices {P1 {x1.xp11 pmos} N2 {x1.xn21 nmos}}
set branch {P1 "N2 branch" N2 "N2 branch" P2 "N1 branch" N1 "N1 branch" P3 "copy" load "copy"}
if {$cascoded} {
    lappend devices NC2 {x1.xnc21 nmos}
    dict set branch NC2 "N2 branch"
}
lappend devices P2 {x1.xp21 pmos} N1 {x1.xn1 nmos}
if {$cascoded} {
    lappend devices NC1 {x1.xnc1 nmos}
    dict set branch NC1 "N1 branch"
}
lappend devices P3 {x1.xp31 pmos} load {xl1.xm1 nmos}
set control "op\n"
foreach {device path} $devices {
    lassign $path instance type
    set quantities {vds vdsat gds id}
    if {$device eq "NC2"} {
        lappend quantities gm
    }
    foreach quantity $quantities {
        set vector [string tolower ${device}_$quantity]
        append control "let $vector = [device_vector $kit $instance $type $quantity]\n"
        append control "echo \"$vector = \$&$vector\"\n"
    }
}
proc probe {design corner_name temp vdd tag} {
    global kit bench control limits
    set deck [bench_deck $kit $bench [bench_netlist $kit $design] [corner_named $limits $corner_name] $temp $vdd $control]
    return [list [folder_name [list $tag $corner_name $temp $vdd]] $deck ""]
}
lassign $line_worst - line_corner line_temp line_vdd
set lambda_values [lindex [run_decks [list [probe $design $line_corner $line_temp $line_vdd lambda]] 1 $figures] 0]
proc lambda {values device} {
    set device [string tolower $device]
    return [expr {abs([dict get $values ${device}_gds] / [dict get $values ${device}_id])}]
}
set step_vdd [expr {$line_vdd * 0.1}]
set n2_lambda [lambda $lambda_values N2]
if {$cascoded} {
    set cascode_gain [expr {abs([dict get $lambda_values nc2_gm] / [dict get $lambda_values nc2_gds])}]
    set n2_lambda [expr {$n2_lambda / $cascode_gain}]
}
set lambdas [list $n2_lambda [lambda $lambda_values P2] [lambda $lambda_values P3]]
set budget [expr {100.0 * ([lindex $lambdas 0] + 2.0 * [lindex $lambdas 1] + [lindex $lambdas 2]) * $step_vdd}]

set runs {}
set where {}
foreach corner [dict get $limits corners] {
    foreach temp $temps {
        lappend runs [probe $design [dict get $corner name] $temp $lowest headroom]
        lappend where [list [dict get $corner name] $temp]
    }
}
set headroom [dict create]
foreach place $where values [run_decks $runs $jobs $figures] {
    foreach {device path} $devices {
        set key [string tolower $device]
        set value [expr {abs([dict get $values ${key}_vds]) - abs([dict get $values ${key}_vdsat])}]
        if {![dict exists $headroom $device] || $value < [lindex [dict get $headroom $device] 0]} {
            dict set headroom $device [concat $value $place]
        }
    }
}

# START-UP BRANCH
if {[catch {branch_study $kit $design $limits startup_branch_current $work $jobs} startup]} {
    puts stderr $startup
    exit 1
}

# REPORT
proc ua {amperes} {
    return [format %.2f [expr {$amperes * 1e6}]]
}
set lines {}
lappend lines "# Sizing of the bias cell on $name" ""
lappend lines "This report is written by sizing/beta.tcl from sizing/choices.tcl, sizing/[file tail $fit_path] and signoff/[file tail $limits_path]. Every figure comes from ngspice runs of benches/dc.sp on a flat schematic netlist of powkeel_bias, without layout parasitics. A current is the mean of the four copies, and an extreme is that of any copy." ""
lappend lines "## Chosen sizes" ""
lappend lines {*}[size_table] ""
lappend lines "R is [format %.0f $final_resistance] ohm by the strip fit. The hand equation gave [format %.0f $hand_resistance] ohm." ""
lappend lines "## NMOS length" ""
lappend lines "Each length keeps W/L at [format %.3g $aspect], with R iterated to [ua $current] uA. The shortest length that holds line regulation at [format %.3g [expr {$share * $line_limit}]] % or less at every corner and temperature is chosen." ""
lappend lines "| L (um) | W (um) | R (ohm) | Worst line regulation (%) | Where |" "|---|---|---|---|---|"
foreach candidate $candidates {
    lassign $candidate candidate_length candidate_width candidate_history worst
    lappend lines "| $candidate_length | $candidate_width | [format %.0f [lindex $candidate_history end 0]] | [format %.3f [lindex $worst 0]] | [place {*}[lrange $worst 1 3]] |"
}
if {[lindex $candidates $chosen 3 0] > $share * $line_limit} {
    lappend lines "" "No length held the share, so the length with the least line regulation was taken."
}
lappend lines "" "## Iteration of R" ""
lappend lines "Each step is a secant in log Iout against log R, with the exponent of the last two steps. Steps 1 to $first_steps aim at [ua $current] uA and later steps at the target." ""
lappend lines "| Step | R (ohm) | Strip length (um) | Iout (uA) | Exponent |" "|---|---|---|---|---|"
set number 0
foreach step $history {
    lassign $step step_r step_length step_current exponent
    incr number
    set shown [expr {$exponent eq "" ? "" : [format %.3f $exponent]}]
    lappend lines "| $number | [format %.0f $step_r] | [format %.3f $step_length] | [ua $step_current] | $shown |"
}
lappend lines "| quantised | [format %.0f $final_resistance] | $strip | [ua $final_current] | |" ""
lappend lines "## Target" ""
lappend lines "At [ua $reached] uA typical the sweep of all corners, temperatures and supplies gave [format %.2f [lindex $low 0]] uA at [place {*}[lrange $low 1 3]] and [format %.2f [lindex $high 0]] uA at [place {*}[lrange $high 1 3]]." ""
lappend lines "Over $samples mismatch samples at the typical corner, with the seeds of a sign-off run, the least copy read [format %.2f [expr {100 * $spread_low}]] % and the greatest [format %.2f [expr {100 * $spread_high}]] % of the typical current as mean minus and plus 3 sigma. These shares are taken as the same at the extremes." ""
lappend lines "With both extremes scaled with the typical current, [format %.2f $target_ua] uA gives the best smallest margin to the limits of iout_typ, iout_all and the own mismatch rows, [format %.1f [expr {100 * $margin}]] %." ""
lappend lines "## Predicted extremes" ""
lappend lines "| Extreme | Iout (uA) | Where |" "|---|---|---|"
lappend lines "| typical | [ua $final_current] | [place [dict get $typical name] $room $nominal] |"
lappend lines "| lowest | [format %.2f [lindex $predicted_low 0]] | [place {*}[lrange $predicted_low 1 3]] |"
lappend lines "| highest | [format %.2f [lindex $predicted_high 0]] | [place {*}[lrange $predicted_high 1 3]] |" ""
lappend lines "## Line regulation" ""
lappend lines "The worst simulated line regulation is [format %.3f [lindex $line_worst 0]] % at [place {*}[lrange $line_worst 1 3]]. There the budget (lambda_N2 + 2 lambda_P2 + lambda_copy) dVDD, with lambda = gds / Id at the nominal supply and dVDD = [format %.3g $step_vdd] V, gives [format %.3f $budget] %." ""
if {$cascoded} {
    lappend lines "N2's lambda is that of the stack, gds / Id of N2 divided by gm / gds of its cascode unit, which is [format %.1f $cascode_gain] there." ""
}
lappend lines "| Device | lambda (1/V) |" "|---|---|"
foreach device [list [expr {$cascoded ? "N2 with its cascode" : "N2"}] P2 copy] value $lambdas {
    lappend lines "| $device | [format %.4f $value] |"
}
lappend lines "" "## Headroom at the lowest supply" ""
lappend lines "VDS - VDSAT of each device at $lowest V, least over every corner and temperature." ""
lappend lines "| Device | Branch | VDS - VDSAT (V) | Where |" "|---|---|---|---|"
foreach {device path} $devices {
    lassign [dict get $headroom $device] value corner_name temp
    lappend lines "| $device | [dict get $branch $device] | [format %.3f $value] | [place $corner_name $temp $lowest] |"
}
lappend lines "" {*}[branch_section $startup $limits startup_branch_current]
write_report $lines
if {[catch {branch_check $startup $limits startup_branch_current} message]} {
    puts stderr $message
    exit 1
}

# Figures that the tests compare with the sign-off run.
set extra [list \
    predicted_low_ua [format %.4g [lindex $predicted_low 0]] predicted_low_at [lrange $predicted_low 1 3] \
    predicted_high_ua [format %.4g [lindex $predicted_high 0]] predicted_high_at [lrange $predicted_high 1 3] \
    line_worst_pct [format %.4g [lindex $line_worst 0]] line_worst_at [lrange $line_worst 1 3] \
    line_budget_pct [format %.4g $budget] \
    mismatch_low_share [format %.4g $spread_low] mismatch_high_share [format %.4g $spread_high]]
if {[catch {write_sizes $final_resistance $extra} message]} {
    puts stderr $message
    exit 1
}
