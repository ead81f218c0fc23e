package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests klayout_lvs]
file delete -force $work
file mkdir $work
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set built [file join $root build sg13g2]

proc gds {cell} {
    global built
    return [file join $built gds $cell.gds]
}

proc netlist {cell} {
    global built
    return [file join $built netlist $cell.spice]
}

proc pair {cell {netlist ""}} {
    if {$netlist eq ""} {
        set netlist [netlist $cell]
    }
    return [gds $cell]:$netlist
}

# Runs the script with its output under the work folder and returns its
# exit code and its lines of output.
proc run_lvs {name args} {
    global python root work
    set script [file join $root scripts klayout_lvs.py]
    set status [catch {exec $python $script --out [file join $work $name] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set reason [dict get $options -errorcode]
        set code [expr {[lindex $reason 0] eq "CHILDSTATUS" ? [lindex $reason 2] : $reason}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $code [split $output \n]]
}

# A pair whose GDS is not there.
proc missing {cell} {
    global work
    return [file join $work missing $cell.gds]:[netlist $cell]
}

# The exit code and each printed cell with its verdict.
proc verdicts {result} {
    lassign $result code lines
    set found {}
    foreach line $lines {
        if {![regexp {^(\w+): (match|no match|not judged),} $line -> cell verdict]} {
            error "verdicts: unread line \"$line\""
        }
        lappend found $cell $verdict
    }
    return [list $code $found]
}

# A copy of a cell's netlist without the device of the given name.
proc netlist_without {cell device} {
    global work
    set handle [open [netlist $cell]]
    set lines [split [read $handle] \n]
    close $handle
    set kept [lsearch -all -inline -not -glob $lines "$device *"]
    if {[llength $kept] != [llength $lines] - 1} {
        error "netlist_without: no single device $device in the netlist of $cell"
    }
    set path [file join $work ${cell}_without_$device.spice]
    set handle [open $path w]
    puts $handle [join $kept \n]
    close $handle
    return $path
}

proc without_unit {unit} {
    return [netlist_without powkeel_nmos_array $unit]
}

# BUILT ARRAYS
test arrays-match "both SG13G2 arrays match" -body {
    run_lvs arrays [pair powkeel_nmos_array] [pair powkeel_pmos_array]
} -match glob -result {0 {{powkeel_nmos_array: match, log *powkeel_nmos_array.log} {powkeel_pmos_array: match, log *powkeel_pmos_array.log}}}

test log-in-run-folder "the printed log is in the cell's run folder" -body {
    lassign [run_lvs folder [pair powkeel_pmos_array]] code lines
    regexp {log (\S+)$} [lindex $lines 0] -> log
    list $code [file exists $log] [file dirname $log]
} -result [list 0 1 [file join $work folder powkeel_pmos_array]]

# The top cell holds nothing but its core, so its devices are counted
# through the subcircuits.
test top-match "the SG13G2 top cell matches through its core" -body {
    run_lvs top [pair powkeel_bias]
} -match glob -result {0 {{powkeel_bias: match, log *powkeel_bias.log}}}

# MISMATCHES
test bias-strip-removed "a core netlist short of one strip of the bias resistor fails" -body {
    run_lvs bias_strip [pair powkeel_bias_core [netlist_without powkeel_bias_core RRB2]]
} -match glob -result {1 {{powkeel_bias_core: no match, log *}}}

test unit-removed "an NMOS netlist short of one N2 unit fails" -body {
    run_lvs unit_removed [pair powkeel_nmos_array [without_unit MMN2D]]
} -match glob -result {1 {{powkeel_nmos_array: no match, log *}}}

# The kit's logger appends, so a rerun in the same folder would find the
# first run's match line beside its own.
test rerun-mismatch "a rerun reads only its own verdict" -body {
    set first [lindex [run_lvs rerun [pair powkeel_nmos_array]] 0]
    list $first {*}[run_lvs rerun [pair powkeel_nmos_array [without_unit MMN2B]]]
} -match glob -result {0 1 {{powkeel_nmos_array: no match, log *}}}

# INPUTS THAT CANNOT BE JUDGED
test gds-missing "a missing GDS is not judged" -body {
    run_lvs gds_missing [missing powkeel_nmos_array]
} -match glob -result {2 {{powkeel_nmos_array: not judged, no GDS at *}}}

test netlist-garbled "a garbled netlist is not judged" -body {
    run_lvs garbled [pair powkeel_nmos_array [file join $root tests cases klayout_lvs_garbled.spice]]
} -match glob -result {2 {{powkeel_nmos_array: not judged, run_lvs.py exited 1, see *}}}

test netlist-of-other-cell "a netlist of the other array is not judged" -body {
    run_lvs other [pair powkeel_nmos_array [netlist powkeel_pmos_array]]
} -match glob -result {2 {{powkeel_nmos_array: not judged, * has no subcircuit powkeel_nmos_array}}}

test two-tops "a GDS with two top cells is not judged" -body {
    file mkdir [file join $work two_tops_input]
    set path [file join $work two_tops_input powkeel_nmos_array.gds]
    exec $python -c "import klayout.db as db, sys
layout = db.Layout()
for name in ('powkeel_nmos_array', 'spare'):
    layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
layout.write(sys.argv\[1\])" $path
    run_lvs two_tops $path:[netlist powkeel_nmos_array]
} -match glob -result {2 {{powkeel_nmos_array: not judged, * has 2 top cells, not one}}}

# The kit drops an empty subcircuit, so nothing is paired with the top
# cell.
test top-empty-core "a top cell whose core holds no device is not judged" -body {
    set path [file join $work empty_core.spice]
    set handle [open $path w]
    puts $handle ".subckt powkeel_bias VDD VSS IOUT1 IOUT2 IOUT3 IOUT4
xcore VDD VSS VSS VP VP VN IOUT1 IOUT2 IOUT3 IOUT4 powkeel_bias_core
.ends
.subckt powkeel_bias_core VDD VSS VSSSU VPD VP VN IOUT1 IOUT2 IOUT3 IOUT4
.ends"
    close $handle
    run_lvs empty_core [pair powkeel_bias $path]
} -match glob -result {2 {{powkeel_bias: not judged, * pairs no schematic circuit with powkeel_bias}}}

test kit-script-missing "a kit without run_lvs.py is not judged" -body {
    set kits $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $work no_kits]
    try {
        run_lvs no_kits [pair powkeel_nmos_array]
    } finally {
        set ::env(PDK_ROOT) $kits
    }
} -match glob -result {2 {{powkeel_nmos_array: not judged, no kit LVS script at *run_lvs.py}}}

# WORST CODE OF A RUN
test mismatch-first "a mismatch before a match exits 1" -body {
    verdicts [run_lvs mismatch_first [pair powkeel_nmos_array [without_unit MMN2A]] [pair powkeel_pmos_array]]
} -result {1 {powkeel_nmos_array {no match} powkeel_pmos_array match}}

test mismatch-last "a mismatch after a match exits 1" -body {
    verdicts [run_lvs mismatch_last [pair powkeel_pmos_array] [pair powkeel_nmos_array [without_unit MMN2A]]]
} -result {1 {powkeel_pmos_array match powkeel_nmos_array {no match}}}

test unjudged-first "a missing GDS before a mismatch exits 2" -body {
    verdicts [run_lvs unjudged_first [missing powkeel_pmos_array] [pair powkeel_nmos_array [without_unit MMN2A]]]
} -result {2 {powkeel_pmos_array {not judged} powkeel_nmos_array {no match}}}

test unjudged-last "a missing GDS after a mismatch exits 2" -body {
    verdicts [run_lvs unjudged_last [pair powkeel_nmos_array [without_unit MMN2A]] [missing powkeel_pmos_array]]
} -result {2 {powkeel_nmos_array {no match} powkeel_pmos_array {not judged}}}

cleanupTests
