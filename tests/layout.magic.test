package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require powkeel
powkeel::use_kit sky130
source [file join $root tests cases arrays.tcl]
source [file join $root tests cases strips.tcl]

set work [file join $root build tests layout]
file delete -force $work
file mkdir $work
snap internal

# Draws a case into its own cell, writes it, reads the written file back
# into a fresh cell and extracts it.  Returns the written layout, the
# extraction and its SPICE netlist as text.
proc written_views {cell script} {
    global work
    load $cell -silent
    uplevel #0 $script
    cellname filepath $cell $work
    save [file join $work $cell]

    set copy ${cell}_read
    file copy -force [file join $work $cell.mag] [file join $work $copy.mag]
    load [file join $work $copy] -silent
    select top cell
    set here [pwd]
    cd $work
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o $copy.spice
    cd $here

    set views {}
    foreach file [list $cell.mag $copy.ext $copy.spice] {
        set handle [open [file join $work $file]]
        lappend views [read $handle]
        close $handle
    }
    return $views
}

# The extracted transistors of a written case as lists of drain, gate,
# source, bulk, model, W and L.
proc written_devices {cell script} {
    lassign [written_views $cell $script] layout extraction text
    set devices {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$} $line -> d g s b model rest]} {
            regexp -nocase {\mw=(\S+)} $rest -> w
            regexp -nocase {\ml=(\S+)} $rest -> l
            lappend devices [list $d $g $s $b $model $w $l]
        }
    }
    return $devices
}

# Net names that extraction makes up for unlabelled nodes become
# "internal".
proc plain {net} {
    return [expr {[string match a_* $net] ? "internal" : $net}]
}

# Counts devices by their terminal nets, with W and L, sorted.  Drain and
# source are put in name order, as extraction may swap them.
proc tally {devices} {
    set counts [dict create]
    foreach device $devices {
        lassign $device d g s b model w l
        lassign [lsort [list $d $s]] first second
        dict incr counts [list $first $g $second $b $model $w $l]
    }
    set result {}
    foreach key [lsort [dict keys $counts]] {
        lappend result [list {*}$key [dict get $counts $key]]
    }
    return $result
}

# NMOS ARRAY

test nmos-units "the written NMOS array holds N1, four N2 units and two dummies" -body {
    tally [written_devices case_nmos_array {draw_case_nmos_array 7.9 2}]
} -result [list \
    {VN VN VSENSE VSS sky130_fd_pr__nfet_01v8 3.95 2 2} \
    {VPD VN VRES VSS sky130_fd_pr__nfet_01v8 3.95 2 8} \
    {VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 3.95 2 2}]

# PMOS ARRAY

test pmos-units "the written PMOS array holds six devices of two units and two dummies" -body {
    tally [written_devices case_pmos_array {draw_case_pmos_array 20 1}]
} -result [list \
    {IOUT1 VP VDD VDD sky130_fd_pr__pfet_01v8 10 1 4} \
    {IOUT2 VP VDD VDD sky130_fd_pr__pfet_01v8 10 1 4} \
    {IOUT3 VP VDD VDD sky130_fd_pr__pfet_01v8 10 1 4} \
    {IOUT4 VP VDD VDD sky130_fd_pr__pfet_01v8 10 1 4} \
    {VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 10 1 2} \
    {VDD VP VN VDD sky130_fd_pr__pfet_01v8 10 1 4} \
    {VDD VP VPD VDD sky130_fd_pr__pfet_01v8 10 1 4}]

# UNITS IN HALVES
# With two odd counts each 4 um unit of two fingers is drawn as two
# islands of one 2 um finger.

test split-units "a 1:3 array in halves holds two halves of A, six of B and two dummies" -body {
    tally [written_devices case_split_array draw_case_split_array]
} -result [list \
    {DA G VSS VSS sky130_fd_pr__nfet_01v8 2 1 2} \
    {DB G VSS VSS sky130_fd_pr__nfet_01v8 2 1 6} \
    {VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 2 1 2}]

# R for a drain right of its gate, L for one left of it.
proc drain_sides {items} {
    set sides {}
    foreach item $items {
        if {[dict get $item item] eq "D"} {
            continue
        }
        lassign [lindex [dict get $item unit gates] 0] left right
        set drain [lindex [dict get $item drains] 0]
        lappend sides "[dict get $item item][expr {$drain > $right ? "R" : "L"}]"
    }
    return $sides
}

test split-facing "the halves keep the pattern's order and face the row's centre with their drains" -body {
    load case_split_facing -silent
    drain_sides [dict get [draw_case_split_array] items]
} -result {BR BR AR BR BL AL BL BL}

# OWN GATES AND SERIES GATES

test own-gates "each device of a row takes the gate its nets name" -body {
    tally [written_devices case_own_gates draw_case_own_gates]
} -result [list \
    {SU VN VSSSU VSS sky130_fd_pr__nfet_01v8 1 1 2} \
    {VP SU VSSSU VSS sky130_fd_pr__nfet_01v8 1 1 2} \
    {VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 1 1 2}]

test series-gates "a unit of three gates in series is three devices in a chain, with no dummies" -body {
    set devices {}
    foreach device [written_devices case_series draw_case_series] {
        lappend devices [lmap net $device {plain $net}]
    }
    tally $devices
} -result [list \
    {SU VSS internal VDD sky130_fd_pr__pfet_01v8 0.42 4 1} \
    {VDD VSS internal VDD sky130_fd_pr__pfet_01v8 0.42 4 1} \
    {internal VSS internal VDD sky130_fd_pr__pfet_01v8 0.42 4 1}]

# RESISTOR STRIPS

# The strips of a written case.  Nets of end a read "a", those of end b
# read "b", and joints between strips read "internal".  Returns the strips
# as sorted pairs of end nets with model and length, and the number of
# dummies, whose ends and body all lie on the rail.
proc written_strips {cell script} {
    lassign [written_views $cell $script] layout extraction text
    set strips {}
    set dummies 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res\S+)\s+l=(\S+)} $line -> one two body model l]} {
            if {$one eq "VSS" && $two eq "VSS" && $body eq "VSS"} {
                incr dummies
                continue
            }
            set ends {}
            foreach net [list $one $two] {
                lappend ends [string map {FA a SA a FB b SB b} [plain $net]]
            }
            lappend strips [list [lsort $ends] $model $l]
        }
    }
    return [list [lsort $strips] $dummies]
}

test strips-two "two strips lie in series from end a to end b between two dummies" -body {
    written_strips case_strips_two {draw_case_strips 1.41 6 2}
} -result {{{{a internal} sky130_fd_pr__res_high_po_1p41 6} {{b internal} sky130_fd_pr__res_high_po_1p41 6}} 2}

test strips-three "three strips chain from end a to end b, which is a top head" -body {
    written_strips case_strips_three {draw_case_strips 2.85 4.5 3}
} -result {{{{a internal} sky130_fd_pr__res_high_po_2p85 4.5} {{b internal} sky130_fd_pr__res_high_po_2p85 4.5} {{internal internal} sky130_fd_pr__res_high_po_2p85 4.5}} 2}

# Each tap is a port on a metal2 track of its own, and extraction finds the
# force and sense taps of one end on one node, the head.
test strips-taps "the four taps have tracks of their own and meet in pairs at the heads" -body {
    lassign [written_views case_strips_taps {draw_case_strips 1.41 6 2}] layout extraction
    set tracks {}
    foreach line [split $layout \n] {
        if {[regexp {^rlabel metal2 \S+ (\S+) \S+ (\S+) \S+ (FA|SA|FB|SB)$} $line -> y1 y2 net]} {
            lappend tracks [list $y1 $y2]
        }
    }
    set pairs {}
    foreach line [split $extraction \n] {
        if {[regexp {^equiv "(\S+)" "(\S+)"$} $line -> one two]} {
            lappend pairs [lsort [list $one $two]]
        }
    }
    list [llength $tracks] [llength [lsort -unique $tracks]] [lsort -unique $pairs]
} -result {4 4 {{FA SA} {FB SB}}}

# Shapes of one layer in a written .mag file, as {x1 y1 x2 y2}.
proc mag_rects {text layer} {
    set rects {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "<< *" $line]} {
            set inside [expr {$line eq "<< $layer >>"}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

# Each gap between neighbouring strips is bridged on metal1 within a head
# where the two strips form a joint, and nowhere beside a dummy.
test strips-joint-straps "joints are strapped on metal1 and dummies are not" -body {
    set layout [lindex [written_views case_strips_joints {draw_case_strips 2.85 4.5 3}] 0]
    set bodies [lsort -integer -index 0 [mag_rects $layout ppolyres]]
    set metal [mag_rects $layout metal1]
    set heads [mag_rects $layout xpolycontact]
    set top [tcl::mathfunc::max {*}[lmap rect $heads {lindex $rect 3}]]
    set bottom [tcl::mathfunc::min {*}[lmap rect $heads {lindex $rect 1}]]
    set bridged {}
    for {set k 0} {$k < [llength $bodies] - 1} {incr k} {
        lassign [lindex $bodies $k] - low left_edge high
        set right_edge [lindex $bodies [expr {$k + 1}] 0]
        set found 0
        foreach rect $metal {
            lassign $rect x1 y1 x2 y2
            if {$x1 <= $left_edge && $x2 >= $right_edge
                && (($y1 >= $high && $y2 <= $top) || ($y1 >= $bottom && $y2 <= $low))} {
                set found 1
            }
        }
        lappend bridged $found
    }
    set bridged
} -result {0 1 1 0}

test strips-none "zero strips fail" -body {
    load case_garbled -silent
    draw_case_strips 1.41 6 0
} -returnCodes error -match glob -result "*strip count must be a whole number of at least 1, got \"0\"*"

test strips-width "a width the kit does not offer fails and names the widths it has" -body {
    load case_garbled -silent
    draw_case_strips 1.4 6 2
} -returnCodes error -match glob -result "*offers no strip 1.4 um wide, only 0.35, 0.69, 1.41, 2.85, 5.73 um*"

test strips-narrow "a strip too narrow for two taps fails" -body {
    load case_garbled -silent
    draw_case_strips 0.35 6 2
} -returnCodes error -match glob -result "*0.35 um wide has no room for a force and a sense tap*"

test strips-short "a strip no longer than its heads' allowance fails" -body {
    load case_garbled -silent
    draw_case_strips 1.41 0.16 2
} -returnCodes error -match glob -result "*0.16 um leaves no body between its heads*"

# LABELS

test label-found "the box of a port label comes back in nm" -body {
    load case_labels -silent
    powkeel::draw metal2 1000 2000 3000 2320
    powkeel::mark_port VX 1 metal2 1000 2000 1500 2320
    powkeel::label_box VX
} -result {1000 2000 1500 2320}

test label-missing "a label the cell lacks fails, where Magic's findlabel would leave the box" -body {
    load case_labels -silent
    powkeel::label_box VY
} -returnCodes error -match glob -result "*has no label VY*"

# GARBLED REQUESTS

test negative-width "a negative width fails before anything is drawn" -body {
    load case_garbled -silent
    powkeel::mos_unit nfet 0 0 -4 2
} -returnCodes error -match glob -result "*width must be a positive number of um, got \"-4\"*"

test unknown-type "a device type the kit lacks fails" -body {
    load case_garbled -silent
    powkeel::mos_unit xfet 0 0 4 2
} -returnCodes error -match glob -result "*unknown device \"xfet\"*"

test short-gate "a gate too short for its contact fails" -body {
    load case_garbled -silent
    powkeel::mos_unit nfet 0 0 4 0.15
} -returnCodes error -match glob -result "*gate length 0.15 um is below 0.33 um*"

test odd-fingers "an array unit with an odd finger count fails" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -fingers 3 -rows {BAB} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}
} -returnCodes error -match glob -result "*even finger count, got 3*"

test unknown-letter "a pattern letter with no nets fails" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -rows {BCB} -gate G \
        -nets {B {drain Y source S}}
} -returnCodes error -match glob -result "*unknown device \"C\" in pattern \"BCB\"*"

test dummy-letter "a pattern that names D as a device fails" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -rows {BDB} -gate G \
        -nets {B {drain Y source S} D {drain X source S}}
} -returnCodes error -match glob -result "*D in pattern \"BDB\" is kept for the end dummies*"

test missing-option "an array without nets fails" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -rows {B} -gate G
} -returnCodes error -match glob -result "*option -nets is required*"

# The gate riser needs 0.48 um of gate between the columns on sky130.
test riser-short "a gate just short of room for its riser fails with the shortest length" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 1 -l 0.475 -rows {BAB} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}
} -returnCodes error -match glob -result "*gate length 0.475 um leaves no room for the gate riser, the shortest is 0.48 um*"

test riser-fits "a gate of the shortest length for its riser is drawn" -body {
    load case_riser -silent
    dict size [powkeel::mos_array -type nfet -w 1 -l 0.48 -rows {BAB} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}]
} -result 4

test mixed-halves "a pattern of whole units and halves fails" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -rows {bAb} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}
} -returnCodes error -match glob -result "*pattern \"bAb\" mixes whole units (capitals) and half units (lower case)*"

test odd-halves "a device with an odd number of halves fails" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -rows {bbaab} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}
} -returnCodes error -match glob -result "*device B takes an odd count of halves, 3, in \"bbaab\", and a unit is drawn as two halves*"

test series-halves "units of gates in series cannot be drawn in halves" -body {
    load case_garbled -silent
    powkeel::mos_array -type pfet -w 0.42 -l 4 -fingers 1 -series 2 -rows {baab} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}
} -returnCodes error -match glob -result "*a unit of gates in series has one finger; a row of whole units takes at most one device with an odd unit count*"

test two-rows "two rows are not drawn yet and say so" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -rows {AB BA} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}
} -returnCodes error -match glob -result "*only one row is drawn, got 2 rows*"

test series-fingers "a unit of gates in series with two fingers fails" -body {
    load case_garbled -silent
    powkeel::mos_array -type pfet -w 1 -l 4 -fingers 2 -series 2 -rows {U} \
        -nets {U {drain SU source VDD gate VSS}}
} -returnCodes error -match glob -result "*units of gates in series take one finger, got 2*"

test dummies-garbled "a dummy count other than 0 or 1 fails" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -dummies 2 -rows {AB} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}
} -returnCodes error -match glob -result "*-dummies takes 0 or 1, got \"2\"*"

test no-gate "a device with no gate net and no -gate fails" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 4 -l 1 -rows {AB} \
        -nets {A {drain X source S gate G} B {drain Y source S}}
} -returnCodes error -match glob -result "*device B has no gate net and no -gate is given*"

# CASCODE ARRAY
# At 8/4 with two fingers each lower unit is two devices 4 um wide, and
# at 8/1 with four fingers each cascode unit four devices 2 um wide.

test cascode-units "the written cascode array holds N1, N2, their cascodes and a dummy at each end of both rows" -body {
    tally [written_devices case_cascode_array {draw_case_cascode_array 8 4 8 1}]
} -result [list \
    {N1DRAIN VN VSENSE VSS sky130_fd_pr__nfet_01v8 4 4 2} \
    {N1DRAIN VNC VN VSS sky130_fd_pr__nfet_01v8 2 1 4} \
    {N2DRAIN VN VRES VSS sky130_fd_pr__nfet_01v8 4 4 8} \
    {N2DRAIN VNC VPD VSS sky130_fd_pr__nfet_01v8 2 1 16} \
    {VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 2 1 2} \
    {VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 4 4 2}]

test cascode-above "each cascode unit and each upper dummy is centred over its own unit to the grid" -body {
    lassign [written_views case_cascode_place {draw_case_cascode_array 8 4 8 1}] - extraction
    lassign [unit_centres $extraction {2 4}] lower upper
    list [llength $lower] [llength $upper] \
        [lmap a $lower b $upper {expr {abs($a - $b) <= [dict get $::powkeel::kit grid]}}]
} -result {7 7 {1 1 1 1 1 1 1}}

test cascode-length "a cascode row of another length fails and names both patterns" -body {
    load case_garbled -silent
    draw_case_cascode_array 8 4 8 1 BBABBB
} -returnCodes error -result {cascode_array: the cascode row "BBABBB" has 6 units and the row "BBABB" has 5}

test cascode-pattern "a cascode row in another order fails and names the first unit that differs" -body {
    load case_garbled -silent
    draw_case_cascode_array 8 4 8 1 BABBB
} -returnCodes error -result {cascode_array: the cascode row "BABBB" differs from the row "BBABB" at unit 2}

test cascode-source "a cascode whose source is not its unit's drain fails" -body {
    load case_garbled -silent
    powkeel::cascode_array -type nfet -w 8 -l 4 -rows {AB} -gate G -rail VSS \
        -nets {A {drain X source S} B {drain Y source S}} \
        -cascode_w 8 -cascode_l 1 -cascode_rows {AB} -cascode_gate C \
        -cascode_nets {A {drain P source X} B {drain Q source S}}
} -returnCodes error -result {cascode_array: the cascode of B has source S, not Y, the drain of its unit}

test cascode-halves "a cascode array in halves holds every half and its cascode" -body {
    tally [written_devices case_split_cascode draw_case_split_cascode]
} -result [list \
    {DA C XA VSS sky130_fd_pr__nfet_01v8 2 1 4} \
    {DB C XB VSS sky130_fd_pr__nfet_01v8 2 1 12} \
    {VSS G XA VSS sky130_fd_pr__nfet_01v8 4 4 2} \
    {VSS G XB VSS sky130_fd_pr__nfet_01v8 4 4 6} \
    {VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 2 1 2} \
    {VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 4 4 2}]

test cascode-halves-above "each cascode half is centred over its own half to the grid" -body {
    lassign [written_views case_split_cascode_place draw_case_split_cascode] - extraction
    lassign [unit_centres $extraction {1 2}] lower upper
    list [llength $lower] [llength $upper] \
        [lmap a $lower b $upper {expr {abs($a - $b) <= [dict get $::powkeel::kit grid]}}]
} -result {10 10 {1 1 1 1 1 1 1 1 1 1}}

test cascode-halves-alone "a cascode row in halves over a row of whole units fails" -body {
    load case_garbled -silent
    powkeel::cascode_array -type nfet -w 8 -l 4 -rows {BAAB} -gate G -rail VSS \
        -nets {A {drain X source S} B {drain Y source S}} \
        -cascode_w 8 -cascode_l 1 -cascode_rows {baab} -cascode_gate C \
        -cascode_nets {A {drain P source X} B {drain Q source Y}}
} -returnCodes error -result {cascode_array: the cascode row alone is drawn in half units, in "BAAB" and "baab"}

test cascode-halves-below "a row in halves under a cascode row of whole units fails" -body {
    load case_garbled -silent
    powkeel::cascode_array -type nfet -w 8 -l 4 -rows {baab} -gate G -rail VSS \
        -nets {A {drain X source S} B {drain Y source S}} \
        -cascode_w 8 -cascode_l 1 -cascode_rows {BAAB} -cascode_gate C \
        -cascode_nets {A {drain P source X} B {drain Q source Y}}
} -returnCodes error -result {cascode_array: the row alone is drawn in half units, in "baab" and "BAAB"}

test cascode-option "a cascode array without its cascode row fails" -body {
    load case_garbled -silent
    powkeel::cascode_array -type nfet -w 8 -l 4 -rows {AB} -gate G -rail VSS \
        -nets {A {drain X source S} B {drain Y source S}} -cascode_w 8 -cascode_l 1 \
        -cascode_nets {A {drain P source X} B {drain Q source Y}}
} -returnCodes error -result {cascode_array: option -cascode_rows is required}

cleanupTests
