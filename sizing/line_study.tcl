#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib powkeel powkeel.tcl]
foreach part {choices topologies spice cell regulation} {
    source [file join $root sizing $part.tcl]
}

proc usage {} {
    puts stderr "usage: tclsh sizing/line_study.tcl ?-out FILE? ?-sky130-sizes FILE? ?-work DIR? ?-jobs N?"
    exit 2
}
set defaults [dict create \
    -out [file join $root build line_study report.md] \
    -sky130-sizes [file join $root build sky130 sizes.tcl] \
    -work [file join $root build line_study runs] \
    -jobs 2]
if {[catch {script_options $argv $defaults {}} options]} {
    puts stderr "study: $options"
    usage
}
set work [dict get $options -work]
set jobs [dict get $options -jobs]
set bar 2.25

# KIT SET-UP
# Reads the kit table, the fit and the limits, and returns the conditions
# of the study: corners, temperatures and the three supplies.
proc kit_setup {name} {
    global root
    powkeel::use_kit $name
    set limits [read_limits [file join $root signoff bias_$name.limits.toml]]
    set typical [corner_named $limits [dict get $::powkeel::kit spice typical]]
    set nominal [dict get $typical vdd]
    set supplies [list [expr {0.9 * $nominal}] $nominal [expr {1.1 * $nominal}]]
    set fit_path [file join $root sizing $name.fit.tcl]
    if {[catch {source $fit_path} message]} {
        error "study: $fit_path cannot be read: $message"
    }
    return [dict create name $name kit $::powkeel::kit limits $limits typical $typical \
        room [dict get $typical temp] supplies $supplies \
        temps [dict get [limit_of $limits line_regulation at] temp] fit [array get fit]]
}

# RUNS
# Every corner at every temperature of the setup, one run each.  Returns a
# list of {corner temp figures}.
proc crossings {setup design tag} {
    global work jobs
    set runs {}
    set where {}
    foreach corner [dict get $setup limits corners] {
        foreach temp [dict get $setup temps] {
            set deck [study_deck [dict get $setup kit] $design $corner $temp [dict get $setup supplies]]
            lappend runs [list [file join $work $tag [dict get $corner name]_$temp] $deck ""]
            lappend where [list [dict get $corner name] $temp]
        }
    }
    set results {}
    foreach place $where values [run_decks $runs $jobs ""] {
        lappend results [concat $place [list [study_figures $values $design [dict get $setup supplies]]]]
    }
    return $results
}

# Iout in A of the typical corner at room temperature and nominal supply,
# as the mean of the copies, with strips of the given length.
proc typical_current {setup design tag length} {
    global work
    dict set design resistor_l $length
    set deck [study_deck [dict get $setup kit] $design [dict get $setup typical] [dict get $setup room] [dict get $setup supplies]]
    set folder [file join $work $tag typical_[format %.4f $length]]
    set values [lindex [run_decks [list [list $folder $deck ""]] 1 ""] 0]
    set figures [study_figures $values $design [dict get $setup supplies]]
    return [expr {[mean [lmap row [dict get $figures currents] {lindex $row 1}]] * 1e-6}]
}

# The figures of one design over every crossing: the worst line regulation
# as {value corner temp}, the least and greatest current of any copy over
# every supply as {value corner temp vdd}, and per device the least VDS -
# VDSAT at the lowest supply as {value corner temp} with the crossings
# where it is below saturation.
proc summary {setup results} {
    set lines {}
    set currents {}
    set headroom [dict create]
    set below [dict create]
    foreach result $results {
        lassign $result corner temp figures
        lappend lines [list $corner $temp "" [dict create line [list [dict get $figures line]]]]
        foreach row [dict get $figures currents] {
            foreach current $row vdd [dict get $setup supplies] {
                lappend currents [list $corner $temp $vdd [dict create iout [list $current]]]
            }
        }
        dict for {device values} [dict get $figures devices] {
            set margin [dict get $values margin]
            if {![dict exists $headroom $device] || $margin < [lindex [dict get $headroom $device] 0]} {
                dict set headroom $device [list $margin $corner $temp]
            }
            if {![dict exists $below $device]} {
                dict set below $device {}
            }
            if {$margin < 0} {
                dict lappend below $device "$corner $temp C"
            }
        }
    }
    return [dict create line [lrange [extreme $lines line greatest] 0 2] \
        least [extreme $currents iout least] greatest [extreme $currents iout greatest] \
        headroom $headroom below $below]
}

proc ua {amperes} {
    return [format %.2f [expr {$amperes * 1e6}]]
}

proc where {corner temp {vdd ""}} {
    return [expr {$vdd eq "" ? "$corner, $temp C" : "$corner, $temp C, [format %g $vdd] V"}]
}

if {[catch {
    # SG13G2 CANDIDATES
    # R is iterated for each candidate until the typical current is within
    # the tolerance of the choice, from the square-law value.
    set setup [kit_setup sg13g2]
    set choice $choices(sg13g2)
    set fit [dict get $setup fit]
    set limits [dict get $setup limits]
    set current [dict get $choice current]
    set factor [expr {(1.0 - 1.0 / sqrt([dict get $choice ratio])) ** 2}]
    set studied {}
    foreach {name entry} $topologies(sg13g2) {
        set design [dict merge [base_design $choice] [dict remove $entry about]]
        if {[dict exists $design bias_ohm]} {
            dict set design bias_l [bias_length $fit $design]
        }
        set aspect [expr {[dict get $design nmos_w] / double([dict get $design nmos_l])}]
        set start [expr {sqrt(2.0 * $factor / ([dict get $fit un_cox] * $aspect * $current))}]
        set history [iterate_resistance $fit $design $start $current [dict get $choice current_tolerance] \
            [dict get $choice iteration_steps] [list typical_current $setup $design $name]]
        dict set design resistor_l [lindex $history end 1]
        set results [crossings $setup $design $name]
        set figures [summary $setup $results]
        set typical [lindex $history end 2]
        set low [expr {[lindex [dict get $figures least] 0] * 1e-6 / $typical}]
        set high [expr {[lindex [dict get $figures greatest] 0] * 1e-6 / $typical}]
        lassign [best_target [limit_of $limits iout_typ min] [limit_of $limits iout_typ max] \
            [limit_of $limits iout_all min] [limit_of $limits iout_all max] $low $high] - margin
        set window [typical_window [expr {$typical * 1e6}] [lindex [dict get $figures least] 0] \
            [lindex [dict get $figures greatest] 0] [limit_of $limits iout_typ min] \
            [limit_of $limits iout_typ max] [limit_of $limits iout_all min] [limit_of $limits iout_all max]]
        lappend studied [dict create name $name about [dict get $entry about] design $design \
            resistance [lindex $history end 0] typical $typical results $results figures $figures \
            margin $margin window $window]
        puts "study: $name worst [format %.3f [lindex [dict get $figures line] 0]] %"
    }
    set chosen [choose_topology [lmap item $studied {list [dict get $item name] \
        [lindex [dict get $item figures line] 0] [dict get $item window]}] $bar]
    set named [dict get $choice topology]

    # PLAIN LOOP BUDGET
    # At the typical crossing, with every lambda from the operating point at
    # the nominal supply.
    set plain [lindex $studied 0]
    set nominal [lindex [dict get $setup supplies] 1]
    set deck [study_deck [dict get $setup kit] [dict get $plain design] [dict get $setup typical] \
        [dict get $setup room] [dict get $setup supplies] $nominal]
    set values [lindex [run_decks [list [list [file join $work budget] $deck ""]] 1 ""] 0]
    set plain_figures [study_figures $values [dict get $plain design] [dict get $setup supplies]]
    set budget [line_budget [dict get $plain_figures devices] [expr {$nominal * 0.1}]]

    # SKY130
    # The chosen sizes of the dc work, with its R.
    set sky [kit_setup sky130]
    set sizes_path [dict get $options -sky130-sizes]
    if {![file readable $sizes_path]} {
        error "study: $sizes_path is missing, run make KIT=sky130 sizes"
    }
    source $sizes_path
    set sky_design [base_design $choices(sky130)]
    foreach key {ratio nmos_w nmos_l pmos_w pmos_l pmos_units resistor_w resistor_strips resistor_l
        pullup_w pullup_l pullup_series startup_w startup_l} {
        dict set sky_design $key $sizes($key)
    }
    set sky_results [crossings $sky $sky_design sky130]
    set sky_figures [summary $sky $sky_results]
} message]} {
    puts stderr $message
    exit 1
}

# REPORT
proc line_table {results supplies} {
    set lines {}
    set heads [lmap vdd $supplies {format "Iout at %g V (uA)" $vdd}]
    lappend lines "| Corner | Temperature (C) | [join $heads { | }] | Line regulation (%) |"
    lappend lines "|---|---|[string repeat ---| [llength $supplies]]---|"
    foreach result $results {
        lassign $result corner temp figures
        set row [lindex [dict get $figures currents] 0]
        lappend lines "| $corner | $temp | [join [lmap value $row {format %.2f $value}] { | }] | [format %.3f [dict get $figures line]] |"
    }
    return $lines
}

proc headroom_table {figures count} {
    set lines {}
    lappend lines "| Device | Least VDS - VDSAT (V) | Where | Crossings below saturation |" "|---|---|---|---|"
    dict for {device least} [dict get $figures headroom] {
        lassign $least value corner temp
        lappend lines "| $device | [format %.3f $value] | [where $corner $temp] | [llength [dict get $figures below $device]] of $count |"
    }
    return $lines
}

set lowest [lindex [dict get $setup supplies] 0]
set lines {}
lappend lines "# Line regulation of the bias cell" ""
lappend lines "This report is written by sizing/line_study.tcl from sizing/topologies.tcl, sizing/choices.tcl, the kits' fits and the limits in signoff/. Every figure comes from ngspice runs of a flat schematic netlist of powkeel_bias with the kits' MOS and poly-resistor models and their corners. No layout parasitics are included. Each copy feeds a diode-connected NMOS of [dict get $choice load_width]/[dict get $choice load_length] um through an ammeter." ""
lappend lines "Each design runs at all 21 crossings, the seven corners of the limits at -40, 27 and 125 C. At each crossing an operating point at 0.9 times the nominal supply gives VDS - VDSAT of every device, with the model's own saturation voltage, and a sweep over 0.9, 1.0 and 1.1 times nominal gives each copy's current. Line regulation is the largest step of any copy from its current at the nominal supply, in percent of that current. Iout is judged over all 63 conditions." ""

lappend lines "## Candidates on SG13G2" ""
lappend lines "R is iterated for each candidate until Iout at tt, 27 C, [format %g $nominal] V is within [expr {100 * [dict get $choice current_tolerance]}] % of [ua $current] uA. The window is the range of typical currents that keeps every condition inside the iout_all limits when all currents scale with the typical one, within the iout_typ limits. The margin is the best smallest relative margin to those four limits that a target inside the window gives." ""
lappend lines "| Candidate | Loop | R (ohm) | Worst line regulation (%) | Where | Least Iout (uA) | Greatest Iout (uA) | Window (uA) | Margin (%) |"
lappend lines "|---|---|---|---|---|---|---|---|---|"
foreach item $studied {
    set figures [dict get $item figures]
    lassign [dict get $figures line] worst corner temp
    set window [dict get $item window]
    set shown [expr {[llength $window] ? [format "%.2f to %.2f" {*}$window] : "none"}]
    lappend lines "| [dict get $item name] | [dict get $item about] | [format %.0f [dict get $item resistance]] | [format %.3f $worst] | [where $corner $temp] | [format %.2f [lindex [dict get $figures least] 0]] | [format %.2f [lindex [dict get $figures greatest] 0]] | $shown | [format %.1f [expr {100 * [dict get $item margin]}]] |"
}
lappend lines ""
lappend lines "The plain loop at tt, 27 C gives [format %.3f [dict get $plain_figures line]] % in simulation. The budget (lambda_N2 + 2 lambda_P2 + lambda_copy) dVDD, with lambda = gds / Id at [format %g $nominal] V and dVDD = [format %.3g [expr {0.1 * $nominal}]] V, gives [format %.3f $budget] %, with lambda [format %.4f [dict get $plain_figures devices N2 lambda]], [format %.4f [dict get $plain_figures devices P2 lambda]] and [format %.4f [dict get $plain_figures devices copy lambda]] per volt for N2, P2 and the copy. N2 dominates, as the architecture expects." ""

lappend lines "## Choice" ""
if {$chosen eq ""} {
    lappend lines "No candidate holds the worst line regulation at $bar % or less with a margin to the current limits." ""
} else {
    set item [lindex $studied [lsearch -exact [lmap entry $studied {dict get $entry name}] $chosen]]
    set figures [dict get $item figures]
    set design [dict get $item design]
    lassign [dict get $figures line] worst corner temp
    lappend lines "The bar is a worst line regulation of $bar % at every crossing, a quarter of the 3 % limit in hand. Of the candidates within the bar and with a window, the one with the least worst line regulation is chosen: $chosen ([dict get $item about]). Its worst line regulation is [format %.3f $worst] % at [where $corner $temp], and Iout runs from [format %.2f [lindex [dict get $figures least] 0]] uA at [where {*}[lrange [dict get $figures least] 1 3]] to [format %.2f [lindex [dict get $figures greatest] 0]] uA at [where {*}[lrange [dict get $figures greatest] 1 3]]." ""
    lappend lines "| Device | Units | W (um) | L (um) |" "|---|---|---|---|"
    lappend lines "| N1, N2 | 1 and [dict get $design ratio] | [dict get $design nmos_w] | [dict get $design nmos_l] |"
    if {[dict exists $design cascode_w]} {
        lappend lines "| cascode row | one above each unit of N1 and N2 | [dict get $design cascode_w] | [dict get $design cascode_l] |"
    }
    lappend lines "| P1 to P6 | [dict get $design pmos_units] each | [dict get $design pmos_w] | [dict get $design pmos_l] |"
    set text "R is [format %.0f [dict get $item resistance]] ohm at this stage, before the sizing sets the target."
    if {[dict exists $design bias_ohm]} {
        append text " The bias resistor of the cascode gates is [dict get $design bias_ohm] ohm, in [dict get $design bias_strips] rppd strips of [dict get $design bias_w]/[dict get $design bias_l] um."
    }
    lappend lines "" $text
    lappend lines "" "### Headroom at [format %g $lowest] V" ""
    lappend lines {*}[headroom_table $figures [llength [dict get $item results]]] ""
    set under [lmap {device crossings} [dict get $figures below] {expr {[llength $crossings] ? $device : [continue]}}]
    if {[llength $under] == 0} {
        lappend lines "Every device stays in saturation at every crossing." ""
    } else {
        set deepest [tcl::mathfunc::min {*}[lmap device $under {lindex [dict get $figures headroom $device] 0}]]
        lappend lines "[join $under {, }] [expr {[llength $under] > 1 ? "drop" : "drops"}] below saturation at some crossings, none by more than [format %.0f [expr {-1000 * $deepest}]] mV. A fixed bias resistor cannot hold every device in saturation at both ends of the temperature range, since VN and the resistor's drop both move with temperature. We accept this because the bar is the simulated line regulation at every crossing, and it holds at the crossings where these devices are below saturation." ""
    }
    if {[dict exists $figures headroom NC2]} {
        lassign [dict get $figures headroom NC2] value corner temp
        lappend lines "A cascode on P2 and the copies was not simulated. Its diode side would sit in the N2 branch beside P1 and take its drop from NC2, which keeps [format %.3f $value] V of VDS - VDSAT at [where $corner $temp], and each copy keeps [format %.3f [lindex [dict get $figures headroom copy] 0]] V above VDSAT at [format %g $lowest] V for a second PMOS." ""
    }
    lappend lines "### Crossings" ""
    lappend lines {*}[line_table [dict get $item results] [dict get $setup supplies]] ""
}
if {$chosen ne $named} {
    lappend lines "sizing/choices.tcl names $named, not the chosen candidate." ""
}

lappend lines "## SKY130" ""
lassign [dict get $sky_figures line] worst corner temp
lappend lines "SKY130 keeps the plain loop of its dc sizing, read from [file tail $sizes_path]: NMOS units $sizes(nmos_w)/$sizes(nmos_l) um, PMOS units $sizes(pmos_w)/$sizes(pmos_l) um and R of $sizes(r_ohm) ohm. Its worst line regulation is [format %.3f $worst] % at [where $corner $temp], and Iout runs from [format %.2f [lindex [dict get $sky_figures least] 0]] uA at [where {*}[lrange [dict get $sky_figures least] 1 3]] to [format %.2f [lindex [dict get $sky_figures greatest] 0]] uA at [where {*}[lrange [dict get $sky_figures greatest] 1 3]]." ""
lappend lines "### Headroom at [format %g [lindex [dict get $sky supplies] 0]] V" ""
lappend lines {*}[headroom_table $sky_figures [llength $sky_results]] ""
lappend lines "### Crossings" ""
lappend lines {*}[line_table $sky_results [dict get $sky supplies]]

set out [dict get $options -out]
file mkdir [file dirname $out]
set handle [open $out w]
puts $handle [join $lines \n]
close $handle
puts "study: wrote $out, chosen [expr {$chosen eq "" ? "none" : $chosen}]"
if {$chosen ne $named} {
    puts stderr "study: sizing/choices.tcl names $named, the study chose [expr {$chosen eq "" ? "none" : $chosen}]"
    exit 1
}
