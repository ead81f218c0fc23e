package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests branch]
file delete -force $work
file mkdir $work

source [file join $root lib powkeel powkeel.tcl]
foreach part {choices topologies spice cell} {
    source [file join $root sizing $part.tcl]
}

set row startup_branch_current
set limits [read_limits [file join $root signoff bias_sg13g2.limits.toml]]

# One condition's result with the branch current given in uA, all of it
# through the sense device.
proc result {corner temp vdd branch {su 0.01}} {
    set amperes [expr {$branch * 1e-6}]
    list $corner $temp $vdd [dict create pullup $amperes sense $amperes inject 0.0 \
        branch $amperes su $su vn 0.3]
}

# Printed values as run_decks returns them.
set printed {pullup_id {7.5e-07} sense_id {7.49e-07} inject_id {2e-10} su {0.0069} vn {0.304}}

# CONDITIONS
test conditions-row "the locked row gives every corner at three temperatures and three supplies" -body {
    set conditions [row_conditions $limits $row]
    list [llength $conditions] [lindex $conditions 0] [lindex $conditions end]
} -result {63 {tt -40 1.08} {fs 125 1.32}}

test conditions-corner-only "a row with its own corners and no at lists takes the corner's temperature and supply" -body {
    row_conditions $limits iout_typ
} -result {{tt 27 1.2}}

test conditions-no-row "a row that the limits lack fails" -body {
    row_conditions $limits no_such_row
} -returnCodes error -match glob -result "*no row no_such_row*"

# LIMIT CHECK
test check-just-under "a branch current just under 1 uA passes" -body {
    branch_check [list [result tt 27 1.2 0.5] [result ff_rwcs -40 1.32 0.9999]] $limits $row
} -result {}

test check-just-past "a branch current just past 1 uA fails and names its place" -body {
    branch_check [list [result tt 27 1.2 0.5] [result ff_rwcs -40 1.32 1.0001]] $limits $row
} -returnCodes error -match glob -result "*1.0001 uA at ff_rwcs, -40 C, 1.32 V, over the 1 uA of startup_branch_current*1 of 2 conditions"

test check-worst-named "of two places past the limit the worse is named in either order" -body {
    set results [list [result ff_rbcs -40 1.32 1.2] [result ff_rwcs -40 1.32 1.5]]
    lmap order [list $results [lreverse $results]] {
        catch {branch_check $order $limits $row} message
        regexp {uA at (\S+), (-?\d+) C} $message -> corner temp
        list $corner $temp
    }
} -result {{ff_rwcs -40} {ff_rwcs -40}}

test check-no-results "a study without a single result fails" -body {
    branch_check {} $limits $row
} -returnCodes error -match glob -result "*run at no condition*"

test check-other-unit "a row given in another unit than uA fails" -body {
    set other $limits
    dict set other specs $row unit nA
    branch_check [list [result tt 27 1.2 0.5]] $other $row
} -returnCodes error -match glob -result "*given in nA, not uA*"

# WORST PICK
test worst-orders "the greatest branch current of each corner is picked in either order" -body {
    set results [list [result tt -40 1.32 0.69] [result tt 125 1.08 0.41] \
        [result ff_rwcs 27 1.2 0.70] [result ff_rwcs -40 1.32 0.76]]
    lmap order [list $results [lreverse $results]] {
        lsort [lmap worst [branch_worst $order] {lrange $worst 0 2}]
    }
} -result {{{ff_rwcs -40 1.32} {tt -40 1.32}} {{ff_rwcs -40 1.32} {tt -40 1.32}}}

test section-greatest "the section names the greatest branch current and the highest SU when cold at high supply" -body {
    set results [list [result tt -40 1.32 0.69 0.0087] [result ss_rwcs -40 1.32 0.63 0.0117] \
        [result ff_rwcs 27 1.32 0.74 0.0150] [result ff_rwcs -40 1.32 0.76 0.0095]]
    lmap order [list $results [lreverse $results]] {
        set text [lindex [branch_section $order $limits $row] end]
        list [regexp {0\.760 uA at ff_rwcs, -40 C, 1\.32 V} $text] [regexp {SU at 11\.7 mV at most, at ss_rwcs} $text]
    }
} -result {{1 1} {1 1}}

# PRINTED VALUES
test figures-hand "the branch current is the sense and inject currents together" -body {
    set figures [branch_figures $printed]
    lmap key {branch pullup su} {format %.4g [dict get $figures $key]}
} -result {7.492e-07 7.5e-07 0.0069}

test figures-pmos-sign "a negative pull-up current reads as its magnitude" -body {
    format %.4g [dict get [branch_figures [dict replace $printed pullup_id {-7.5e-07}]] pullup]
} -result 7.5e-07

test figures-missing "a run without the inject current fails" -body {
    branch_figures [dict remove $printed inject_id]
} -returnCodes error -match glob -result "*printed no inject_id*"

test figures-garbled "a printed value that is no number fails" -body {
    branch_figures [dict replace $printed su {0.00.69}]
} -returnCodes error -match glob -result {*printed su as "0.00.69"*}

test figures-not-finite "a current printed as nan or inf fails" -body {
    lmap value {NaN Inf} {
        catch {branch_figures [dict replace $printed sense_id $value]} message
        set message
    }
} -result {{sizing: the start-up run printed sense_id as "NaN"} {sizing: the start-up run printed sense_id as "Inf"}}

# Decks that print as the study's would, one with a garbled number and one
# with a value that ngspice gives as nan, which run_decks does not take.
test figures-ngspice-output "garbled and missing values from an ngspice run fail" -body {
    powkeel::use_kit sg13g2
    lmap {case su} {garbled 1.2.3e-3 nan nan} {
        set deck "printed values\nR1 a 0 1k\n.control\nop\n"
        foreach {name value} [dict replace $printed su $su] {
            append deck "echo \"$name = $value\"\n"
        }
        append deck ".endc\n.end\n"
        set values [lindex [run_decks [list [list [file join $work $case] $deck ""]] 1 ""] 0]
        catch {branch_figures $values} message
        set message
    }
} -result {{sizing: the start-up run printed su as "1.2.3e-3"} {sizing: the start-up run printed no su}}

# SECOND SIMULATION
# The pull-up alone, written here without cell_netlist, with its drain
# held at the SU that the study printed at the fast, cold, high-supply
# crossing.  Both currents must agree within 3 %, and the sense current
# must carry the pull-up's within 1 %.  The loop takes the sizes of each
# kit's committed sizing report.
proc pullup_alone {kit design corner temp vdd su folder} {
    set pmos [dict get $kit spice pmos]
    set size "W=[spice_length $kit [dict get $design pullup_w]] L=[spice_length $kit [dict get $design pullup_l]]"
    set deck "pull-up alone\n[corner_header $kit $corner].temp $temp\nVDD vdd 0 $vdd\nVSU su 0 $su\n"
    set node vdd
    for {set gate 1} {$gate <= [dict get $design pullup_series]} {incr gate} {
        set next [expr {$gate == [dict get $design pullup_series] ? "su" : "chain$gate"}]
        append deck "XALONE$gate $next 0 $node vdd $pmos $size\n"
        set node $next
    }
    append deck ".control\nop\nlet current = abs(i(vsu))\necho \"current = \$&current\"\n.endc\n.end\n"
    return [dict get [spice_run $folder $deck current] current]
}

set loops {
    sg13g2 ff_rwcs {nmos_w 16 nmos_l 4 pmos_w 40 pmos_l 2 resistor_l 19.21
        cascode_w 40 cascode_l 1 bias_l 15.21}
    sky130 ff_rlow {nmos_w 31.8 nmos_l 4 pmos_w 40 pmos_l 2 resistor_l 6.25}
}

foreach {kit_name corner_name loop_sizes} $loops {
    test pullup-alone-$kit_name "the study's pull-up current on $kit_name agrees with the pull-up alone at its SU" -body {
        powkeel::use_kit $kit_name
        set kit $::powkeel::kit
        set kit_limits [read_limits [file join $root signoff bias_$kit_name.limits.toml]]
        set at [limit_of $kit_limits $row at]
        set temp [lindex [lsort -real [dict get $at temp]] 0]
        set vdd [lindex [lsort -real [dict get $at vdd]] end]
        set corner [corner_named $kit_limits $corner_name]
        set design [dict merge [base_design $choices($kit_name)] $loop_sizes]
        set deck [branch_deck $kit $design $corner $temp $vdd]
        set values [lindex [run_decks [list [list [file join $work study_$kit_name] $deck ""]] 1 ""] 0]
        set figures [branch_figures $values]
        set alone [pullup_alone $kit $design $corner $temp $vdd [dict get $figures su] [file join $work alone_$kit_name]]
        set ratio [expr {[dict get $figures pullup] / $alone}]
        set sense [expr {[dict get $figures sense] / [dict get $figures pullup]}]
        list [expr {abs($ratio - 1.0) < 0.03 ? "agree" : "ratio $ratio"}] \
            [expr {abs($sense - 1.0) < 0.01 ? "sense carries it" : "sense ratio $sense"}]
    } -result {agree {sense carries it}}
}

# SIZING SCRIPT
# The hand sizes of SG13G2 with the locked limits, and with the branch
# limit lowered to 0.7 uA, under the 0.76 uA of the fast corners.
proc hand_run {tag limits_path} {
    global root work
    set out [file join $work $tag]
    set status [catch {exec tclsh [file join $root sizing beta.tcl] sg13g2 -hand -jobs 2 \
        -limits $limits_path -out [file join $out sizes.tcl] -bench [file join $out bench.spice] -report [file join $out report.md] 2>@1} message options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code $message $out]
}

proc headings {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [regexp -all -inline -line {^## .*$} $text]
}

test hand-report "the hand run writes its sizes and a report with the start-up branch" -body {
    lassign [hand_run locked [file join $root signoff bias_sg13g2.limits.toml]] code message out
    set sizes() {}
    source [file join $out sizes.tcl]
    list $code [headings [file join $out report.md]] $sizes(pullup_w) $sizes(pullup_series) $sizes(startup_w)
} -result {0 {{## Hand sizes} {## Start-up branch}} 0.3 2 4}

test hand-limit-missed "a branch current past the limit fails the hand run, names the place and writes no sizes" -body {
    set handle [open [file join $root signoff bias_sg13g2.limits.toml]]
    set text [read $handle]
    close $handle
    set from "figure = \"startup.istartup_ua\"\nunit = \"uA\"\nmax = 1\n"
    if {[string first $from $text] < 0} {
        error "the SG13G2 limits have no startup_branch_current max of 1"
    }
    set path [file join $work lowered.toml]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from [string map {"max = 1" "max = 0.7"} $from]] $text]
    close $handle
    lassign [hand_run lowered $path] code message out
    list $code [string match "*at ff_rwcs, -40 C, 1.32 V, over the 0.7 uA*" $message] \
        [file exists [file join $out sizes.tcl]] [file exists [file join $out report.md]]
} -result {1 1 0 1}

cleanupTests
