package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sizing]
set work [file join $root build tests sizing]
file delete -force $work
file mkdir $work

source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing spice.tcl]

# Runs the sizing script and returns its exit code and its message, or the
# sizes it wrote.
proc size {kit fit} {
    global root work
    set out [file join $work [file rootname [file tail $fit]].sizes.tcl]
    file delete $out
    if {[catch {exec tclsh [file join $root sizing beta.tcl] $kit -fit $fit -out $out 2>@1} message options]} {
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

cleanupTests
