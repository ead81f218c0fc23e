package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sizing]
set work [file join $root build tests sizing]
file delete -force $work
file mkdir $work

source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing spice.tcl]
source [file join $root sizing cell.tcl]
source [file join $root sizing choices.tcl]

# Runs the sizing script for the hand sizes and returns its exit code and
# its message, or the sizes it wrote.  Its report and start-up runs go to
# the test's own folder, away from the build's.
proc size {kit fit} {
    global root work
    set tag [file rootname [file tail $fit]]
    set out [file join $work $tag.sizes.tcl]
    set report [file join $work $tag report.md]
    file delete $out
    if {[catch {exec tclsh [file join $root sizing beta.tcl] $kit -fit $fit -out $out -bench [file join $work $tag.bench.spice] -report $report -hand 2>@1} message options]} {
        return [list [lindex [dict get $options -errorcode] end] $message]
    }
    set sizes() {}
    source $out
    return [list 0 [array get sizes]]
}

# Writes a copy of the hand fit with one line changed.
proc fit_variant {name from to} {
    global cases work
    set handle [open [file join $cases fit_hand.tcl]]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "fit_variant: \"$from\" is not in fit_hand.tcl"
    }
    set path [file join $work $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

# COMMAND LINE
set defaults {-out build/sizes.tcl -jobs 2}

test options-given "given options replace their defaults and a flag reads 1" -body {
    script_options {-jobs 4 -hand} $defaults {-hand}
} -result {-out build/sizes.tcl -jobs 4 -hand 1}

test options-default "options not given keep their defaults and a flag reads 0" -body {
    script_options {} $defaults {-hand}
} -result {-out build/sizes.tcl -jobs 2 -hand 0}

test options-unknown "an unknown option is refused" -body {
    list [catch {script_options {-fast 1} $defaults {}} message] $message
} -result {1 {unknown option "-fast"}}

test options-no-value "an option at the end without its value is refused" -body {
    list [catch {script_options {-out} $defaults {}} message] $message
} -result {1 {option -out has no value}}

test options-jobs "a jobs count of 0 is refused and 1 is taken" -body {
    list [catch {script_options {-jobs 0} $defaults {}}] [dict get [script_options {-jobs 1} $defaults {}] -jobs]
} -result {1 1}

# HAND CALCULATION
# With un Cox = 250 uA/V2, W/L = 8/2 and 20 uA, the square law gives
# R = sqrt(2 (1 - 1/2)^2 / (250e-6 * 4 * 20e-6)) = sqrt(2.5e7) = 5000 ohm.
test hand-resistance "R from the hand equation matches a hand calculation" -body {
    lassign [size sky130 [file join $cases fit_hand.tcl]] code values
    list $code [dict get $values nmos_w] [dict get $values nmos_l] [dict get $values r_ohm]
} -result {0 8 2 5000.0}

test hand-pmos "PMOS units take the chosen aspect of 20 at 2 um" -body {
    lassign [size sky130 [file join $cases fit_hand.tcl]] code values
    list [dict get $values pmos_w] [dict get $values pmos_l]
} -result {40 2}

# With 320 ohm/sq, 250 ohm of heads a strip and 1.41 um strips, each of the
# two strips of 5000 ohm is (2500 - 250) * 1.41 / 320 = 9.914 um long.
test hand-strips "strip length from the hand fit matches a hand calculation" -body {
    lassign [size sky130 [file join $cases fit_hand.tcl]] code values
    list [dict get $values resistor_strips] [dict get $values resistor_w] [dict get $values resistor_l]
} -result {2 1.41 9.91}

# BAD FITS
test garbled-fit "a fit whose un Cox is no number fails" -body {
    size sky130 [fit_variant fit_garbled "un_cox) 250e-6" "un_cox) lots"]
} -match glob -result {2 {*gives no positive un_cox*}}

test negative-fit "a fit with a negative un Cox fails" -body {
    size sky130 [fit_variant fit_negative "un_cox) 250e-6" "un_cox) -250e-6"]
} -match glob -result {2 {*gives no positive un_cox*}}

test no-strip-fit "a fit without the resistor sheet fails" -body {
    size sky130 [fit_variant fit_no_sheet "set fit(resistor_sheet) 320" ""]
} -match glob -result {2 {*gives no positive resistor_sheet*}}

test other-strip-width "a fit made for another strip width fails" -body {
    size sky130 [fit_variant fit_other_width "resistor_width) 1.41" "resistor_width) 2.85"]
} -match glob -result {2 {*fitted for other choices*}}

# Extraction adds 0.16 um to the body, so a strip must be longer than that.
# Heads of 2470 ohm leave (2500 - 2470) * 1.41 / 320 = 0.13 um, and heads of
# 2455 ohm leave 0.20 um.
test heads-too-long "heads that leave a strip of 0.16 um or less fail" -body {
    size sky130 [fit_variant fit_long_heads "resistor_heads) 250" "resistor_heads) 2470"]
} -match glob -result {2 {*leaves no body in 2 strips*}}

test heads-just-fit "heads that leave a strip just over 0.16 um pass" -body {
    lassign [size sky130 [fit_variant fit_fitting_heads "resistor_heads) 250" "resistor_heads) 2455"]] code values
    list $code [dict get $values resistor_l]
} -result {0 0.20}

test other-length "a fit made for another NMOS length fails" -body {
    size sky130 [fit_variant fit_other_length "length) 2" "length) 4"]
} -match glob -result {2 {*fitted for other choices*}}

test broken-fit "a fit file that Tcl cannot read fails" -body {
    size sky130 [fit_variant fit_broken "vgs) 0.75" "vgs) \{0.75"]
} -match glob -result {2 {*cannot be read*}}

test missing-fit "a missing fit fails" -body {
    size sky130 [file join $cases no_such_fit.tcl]
} -match glob -result {2 {*is missing*}}

test unknown-kit "a kit with no table fails" -body {
    size nokit [file join $cases fit_hand.tcl]
} -match glob -result {2 {*no kit table for "nokit"*}}

# SECOND SIMULATION
# The fit takes un Cox from the slope of sqrt(I) against VGS.  Here it is
# taken from gm at the same point, un Cox = gm^2 / (2 (W/L) I), and the two
# must agree within 15 %.
test fit-against-gm "the committed fit agrees with un Cox from gm" -body {
    unset -nocomplain fit
    source [file join $root sizing sky130.fit.tcl]
    powkeel::use_kit sky130
    set kit $::powkeel::kit
    set width [expr {$fit(aspect) * $fit(length)}]
    set deck [diode_deck $kit "un Cox from gm" $width $fit(length) $fit(current)]
    append deck ".control\nop\n"
    append deck "let gm = @m.xm1.m[dict get $kit spice nmos]\[gm\]\nprint gm\n.endc\n.end\n"
    set values [spice_run [file join $::work gm] $deck gm]
    set gm [dict get $values gm]
    set un_cox [expr {$gm * $gm / (2.0 * $fit(aspect) * $fit(current))}]
    set ratio [expr {$un_cox / $fit(un_cox)}]
    expr {$ratio > 0.85 && $ratio < 1.15 ? "agree" : "ratio $ratio"}
} -result agree

# The strip fit takes a sheet resistance and two heads from strips of 5 and
# 10 um.  A third strip of 7.5 um must read what the fit predicts within
# 1 %, and the sheet must lie within 5 % of the 319.8 ohm/sq that the
# kit's Magic technology gives for res_high_po.
test strip-fit-third-length "the committed strip fit predicts a third strip and the kit's sheet" -body {
    unset -nocomplain fit
    source [file join $root sizing sky130.fit.tcl]
    powkeel::use_kit sky130
    set kit $::powkeel::kit
    set deck "strip of a third length\n[spice_library $kit tt]\n"
    append deck "XR1 a 0 0 sky130_fd_pr__res_high_po_1p41 L=7.5\nI1 0 a 10u\n"
    append deck ".control\nop\nlet r = v(a) / 10u\nprint r\n.endc\n.end\n"
    set values [spice_run [file join $::work strip] $deck r]
    set predicted [expr {$fit(resistor_sheet) * 7.5 / $fit(resistor_width) + $fit(resistor_heads)}]
    set error [expr {abs([dict get $values r] / $predicted - 1.0)}]
    set sheet [expr {abs($fit(resistor_sheet) / 319.8 - 1.0)}]
    list [expr {$error < 0.01 ? "predicted" : "off by $error"}] [expr {$sheet < 0.05 ? "kit sheet" : "sheet off by $sheet"}]
} -result {predicted {kit sheet}}

test spice-failure "a deck that ngspice rejects fails" -body {
    spice_run [file join $::work bad] "bad deck\nXM1 a b\n.end\n" gm
} -returnCodes error -match glob -result "*ngspice failed*"

test spice-no-figure "a run that prints no expected figure fails" -body {
    powkeel::use_kit sky130
    set deck "no figure\n[spice_library $::powkeel::kit tt]\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nprint v(a)\n.endc\n.end\n"
    spice_run [file join $::work no_figure] $deck gm
} -returnCodes error -match glob -result "*printed no gm*"

# SECANT ITERATION
# A cell that follows Iout = 20 uA (R / 3000 ohm)^-1.4 exactly.  R comes
# back from the strip length through the same strip fit.
set strip_fit {resistor_heads 250 resistor_sheet 320}
set strip_design {resistor_strips 2 resistor_w 1.41}

proc power_law {exponent length} {
    global strip_fit strip_design
    set r [strip_resistance $strip_fit $strip_design $length]
    return [expr {20e-6 * ($r / 3000.0) ** (-$exponent)}]
}

# R = 3000 * 1.4^(-1/1.4) = 2357 ohm starts 40 % high in current, and
# 3000 * 0.6^(-1/1.4) = 4323 ohm 40 % low.
test secant-from-high "a start 40 % high in current converges within 1 %" -body {
    set start [expr {3000.0 * 1.4 ** (-1.0 / 1.4)}]
    set history [iterate_resistance $strip_fit $strip_design $start 20e-6 0.01 8 {power_law 1.4}]
    set first [expr {[lindex $history 0 2] / 20e-6 - 1.0}]
    set last [expr {abs([lindex $history end 2] / 20e-6 - 1.0)}]
    list [format %.2f $first] [expr {$last <= 0.01}] [expr {[llength $history] <= 4}]
} -result {0.40 1 1}

test secant-from-low "a start 40 % low in current converges within 1 %" -body {
    set start [expr {3000.0 * 0.6 ** (-1.0 / 1.4)}]
    set history [iterate_resistance $strip_fit $strip_design $start 20e-6 0.01 8 {power_law 1.4}]
    set first [expr {[lindex $history 0 2] / 20e-6 - 1.0}]
    set last [expr {abs([lindex $history end 2] / 20e-6 - 1.0)}]
    list [format %.2f $first] [expr {$last <= 0.01}]
} -result {-0.40 1}

test secant-exponent "the exponent is taken from the last two steps" -body {
    set start [expr {3000.0 * 1.4 ** (-1.0 / 1.4)}]
    set history [iterate_resistance $strip_fit $strip_design $start 20e-6 0.001 8 {power_law 1.4}]
    format %.4f [lindex $history 1 3]
} -result 1.4000

test secant-goes-on "an empty start goes on from the steps given" -body {
    set history [iterate_resistance $strip_fit $strip_design 3000 20e-6 0.01 8 {power_law 1.4}]
    set more [iterate_resistance $strip_fit $strip_design "" 19e-6 0.01 8 {power_law 1.4} $history]
    list [llength $history] [expr {[llength $more] > 1}] [expr {abs([lindex $more end 2] / 19e-6 - 1.0) <= 0.01}]
} -result {1 1 1}

test secant-dead-cell "a cell with no current fails" -body {
    iterate_resistance $strip_fit $strip_design 3000 20e-6 0.01 8 {apply {{length} {return 0.0}}}
} -returnCodes error -match glob -result "*carries no current*"

# From 40 % high, the second step of a 1.4 law lands 2.3 % high.
test secant-step-count "an iteration not within 1 % at its step count fails" -body {
    set start [expr {3000.0 * 1.4 ** (-1.0 / 1.4)}]
    iterate_resistance $strip_fit $strip_design $start 20e-6 0.01 2 {power_law 1.4}
} -returnCodes error -match glob -result "*after 2 steps*"

test secant-no-body "an R below the strip heads fails" -body {
    iterate_resistance $strip_fit $strip_design 400 20e-6 0.01 8 {power_law 1.4}
} -returnCodes error -match glob -result "*leaves no strip body*"

# A spread of 0.96 and 1.04 from the own mismatch rows binds both typical
# limits, so the target is 2 / (0.96/18 + 1.04/22) = 19.88 uA, and the
# margin 19.88 * 0.96/18 - 1 = 6.02 %.
test target-spread-typical "the mismatch spread narrows both typical limits" -body {
    lassign [best_target 18 22 10 40 0.67 1.59 0.96 1.04] target margin
    list [format %.2f $target] [format %.4f $margin]
} -result {19.88 0.0602}

# With a highest extreme of 1.85, 1.85 * 1.04/40 = 0.0481 passes 1.04/22,
# so the target is 2 / (0.96/18 + 0.0481) = 19.72 uA.
test target-spread-extreme "the mismatch spread at the upper extreme binds" -body {
    lassign [best_target 18 22 10 40 0.67 1.85 0.96 1.04] target margin
    list [format %.2f $target] [format %.4f $margin]
} -result {19.72 0.0516}

# MISMATCH SPREAD
# Least copies of 19 and 21 uA have mean 20 and sample sigma sqrt(2), so
# (20 - 3 sqrt(2)) / 20 = 0.7879, and greatest copies of 21 and 23 give
# (22 + 3 sqrt(2)) / 20 = 1.3121.
test spread-hand "the spread of two samples matches a hand calculation" -body {
    lmap share [mismatch_spread {19 21} {21 23} 20] {format %.4f $share}
} -result {0.7879 1.3121}

test spread-orders "the samples give the same spread in either order" -body {
    string equal [mismatch_spread {19 21} {21 23} 20] [mismatch_spread {21 19} {23 21} 20]
} -result 1

test spread-one-sample "one sample fails" -body {
    mismatch_spread {19} {21} 20
} -returnCodes error -match glob -result "*two or more samples*"

test spread-unpaired "more least than greatest copies fail" -body {
    mismatch_spread {19 20 21} {21 23} 20
} -returnCodes error -match glob -result "*two or more samples*"

test spread-no-mismatch "samples that all read the same fail" -body {
    mismatch_spread {20 20 20} {21 23 22} 20
} -returnCodes error -match glob -result "*does not act*"

test spread-garbled "a sample that is no number fails" -body {
    mismatch_spread {19 abc} {21 23} 20
} -returnCodes error -result {can't use non-numeric string as operand of "+"}

test spread-no-typical "a typical current of zero fails" -body {
    mismatch_spread {19 21} {21 23} 0
} -returnCodes error -match glob -result "*not positive*"

# TARGET
# With extremes of 0.67 and 1.59 times typical, the typical limits bind and
# the target is 2 / (1/18 + 1/22) = 19.8 uA with 10 % margin.
test target-typical-binds "the typical limits bind with narrow extremes" -body {
    lassign [best_target 18 22 10 40 0.67 1.59] target margin
    list [format %.2f $target] [format %.3f $margin]
} -result {19.80 0.100}

# A highest extreme of 2.1 times typical binds the upper side, 2.1/40 above
# 1/22, so the target is 2 / (1/18 + 2.1/40) = 18.51 uA.
test target-high-binds "a wide upper extreme pulls the target down" -body {
    lassign [best_target 18 22 10 40 0.67 2.1] target margin
    list [format %.2f $target] [format %.4f $margin]
} -result {18.51 0.0283}

# A lowest extreme of 0.5 times typical binds the lower side, 0.5/10 above
# 1/18, so the target is 2 / (0.5/10 + 1/22) = 20.95 uA.
test target-low-binds "a wide lower extreme pulls the target up" -body {
    lassign [best_target 18 22 10 40 0.5 1.59] target margin
    list [format %.2f $target] [format %.4f $margin]
} -result {20.95 0.0476}

# NMOS LENGTH
test length-just-within "a length at the bound is taken before longer ones" -body {
    list [choose_length {2.93 2.25 2.06} 2.25] [choose_length {2.93 2.2501 2.06} 2.25]
} -result {1 2}

test length-none-within "with no length within the bound the least is taken, in either order" -body {
    list [choose_length {2.6 2.5} 2.25] [choose_length {2.5 2.6} 2.25]
} -result {1 0}

test length-none-tried "no length at all fails" -body {
    choose_length {} 2.25
} -returnCodes error -match glob -result "*no NMOS length was tried*"

# EXTREMES
test extreme-orders "the least and greatest are found in either order" -body {
    set up {{tt 27 1.8 {iout_ua {19 20}}} {ss -40 1.62 {iout_ua {12 13}}} {ff 125 1.98 {iout_ua {30 31}}}}
    set down [lreverse $up]
    list [extreme $up iout_ua least] [extreme $up iout_ua greatest] \
        [extreme $down iout_ua least] [extreme $down iout_ua greatest]
} -result {{12 ss -40 1.62} {31 ff 125 1.98} {12 ss -40 1.62} {31 ff 125 1.98}}

# LIMITS FILE
test limits-read "the locked limits give the corners and the rows' conditions" -body {
    set limits [read_limits [file join $root signoff bias_sky130.limits.toml]]
    set typical [corner_named $limits tt]
    list [llength [dict get $limits corners]] [dict get $typical vdd] \
        [limit_of $limits iout_typ min] [dict get [limit_of $limits iout_all at] vdd] \
        [dict get [corner_named $limits ss_rlow] res]
} -result {7 1.8 18 {1.62 1.8 1.98} low}

proc limits_variant {name from to} {
    global root work
    set handle [open [file join $root signoff bias_sky130.limits.toml]]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "limits_variant: \"$from\" is not in the limits"
    }
    set path [file join $work $name.toml]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

test limits-missing "a missing limits file fails" -body {
    read_limits [file join $work no_such_limits.toml]
} -returnCodes error -match glob -result "*is missing*"

test limits-garbled "a limit that is no number fails" -body {
    read_limits [limits_variant garbled "min = 18" "min = 1x8"]
} -returnCodes error -match glob -result "*cannot be read: min = 1x8*"

test limits-at-without-lists "an at table without lists fails" -body {
    read_limits [limits_variant at_scalar "at = {temp = \[-40, 27, 125\]}" "at = {temp = -40}"]
} -returnCodes error -match glob -result "*cannot be read: at = {temp = -40}*"

test limits-corner-without-process "a corner without its process fails" -body {
    read_limits [limits_variant no_process "process = \"sf\"" ""]
} -returnCodes error -match glob -result "*has no process*"

test limits-no-row "a row that the limits lack fails" -body {
    limit_of [read_limits [file join $root signoff bias_sky130.limits.toml]] no_such_row max
} -returnCodes error -match glob -result "*no max for row no_such_row*"

# CELL AT THE TYPICAL CORNER
# The iteration on the flat cell, from hand R scaled so that the first
# current is more than 40 % off, each way.
proc cell_current {name design length} {
    global root work
    set kit $::powkeel::kit
    dict set design resistor_l $length
    set typical [corner_named [read_limits [file join $root signoff bias_$name.limits.toml]] tt]
    set vdd [dict get $typical vdd]
    set deck [bench_deck $kit [file join $root benches dc.sp] [bench_netlist $kit $design] $typical 27 $vdd]
    set folder [file join $work cell $name [format %.4f $length]]
    set values [lindex [run_decks [list [list $folder $deck $vdd]] 1 [file join $root benches dc_figures.tcl]] 0]
    return [expr {[mean [dict get $values iout_ua]] * 1e-6}]
}

proc cell_design {} {
    global choices
    set choice $choices(sky130)
    set length [lindex [dict get $choice nmos_lengths] end]
    dict merge [base_design $choice] [dict create nmos_w [expr {7.95 * $length}] nmos_l $length pmos_w 40 pmos_l 2]
}

# The SG13G2 loop of its chosen topology, cascode row and bias resistor
# included.
proc sg13g2_design {} {
    global choices root
    source [file join $root sizing topologies.tcl]
    set choice $choices(sg13g2)
    set loop [dict get $topologies(sg13g2) [dict get $choice topology]]
    set design [base_design $choice]
    foreach key {nmos_w nmos_l pmos_w pmos_l cascode_w cascode_l bias_ohm} {
        dict set design $key [dict get $loop $key]
    }
    dict set design cascode_fingers [dict get $choice cascode_fingers]
    source [file join $root sizing sg13g2.fit.tcl]
    dict set design bias_l [bias_length [array get fit] $design]
    return $design
}

# R near 20 uA is 3721 ohm on SKY130 and 4628 ohm on SG13G2.  The scales
# put the first current more than 40 % off with the kits' exponents of
# about 1.38 and 1.49.
foreach {name kit reference scale sense} {
    cell-from-high sky130 3721 0.68 high
    cell-from-low sky130 3721 1.5 low
    sg13g2-from-high sg13g2 4628 0.77 high
    sg13g2-from-low sg13g2 4628 1.45 low
} {
    test $name "the $kit cell's iteration converges within 1 % from a current 40 % $sense" -body {
        powkeel::use_kit $kit
        unset -nocomplain fit
        source [file join $root sizing $kit.fit.tcl]
        set design [expr {$kit eq "sky130" ? [cell_design] : [sg13g2_design]}]
        set start [expr {$reference * $scale}]
        set history [iterate_resistance [array get fit] $design $start 20e-6 0.01 8 [list cell_current $kit $design]]
        set first [expr {abs([lindex $history 0 2] / 20e-6 - 1.0)}]
        set last [expr {abs([lindex $history end 2] / 20e-6 - 1.0)}]
        list [expr {$first >= 0.4 ? "40 % off" : "only $first off"}] [expr {$last <= 0.01}]
    } -result {{40 % off} 1}
}

# Second simulation of the output resistance: the bench's 50 mV steps
# against 1 / gds of the copy's two units from an operating point.
test rout-against-gds "a copy's rout agrees with 1 / gds within 10 %" -body {
    powkeel::use_kit sky130
    set kit $::powkeel::kit
    set design [cell_design]
    dict set design resistor_l 6.25
    set corner [corner_named [read_limits [file join $root signoff bias_sky130.limits.toml]] tt]
    set bench [file join $root benches dc.sp]
    set control "op\nlet gds = [device_vector $kit x1.xp31 pmos gds] + [device_vector $kit x1.xp32 pmos gds]\necho \"gds = \$&gds\"\n"
    set cells [bench_netlist $kit $design]
    set runs [list [list [file join $work rout bench] [bench_deck $kit $bench $cells $corner 27 1.8] 1.8] \
        [list [file join $work rout gds] [bench_deck $kit $bench $cells $corner 27 1.8 $control] ""]]
    lassign [run_decks $runs 2 [file join $root benches dc_figures.tcl]] bench_values probe_values
    set rout [lindex [dict get $bench_values rout_mohm] 0]
    set hand [expr {1e-6 / [dict get $probe_values gds]}]
    set ratio [expr {$rout / $hand}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "agree" : "ratio $ratio"}
} -result agree

cleanupTests
