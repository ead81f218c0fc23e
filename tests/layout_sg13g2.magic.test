package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require powkeel
powkeel::use_kit sg13g2
source [file join $root tests cases arrays.tcl]
source [file join $root tests cases strips.tcl]

set work [file join $root build tests layout_sg13g2]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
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
# source, bulk, model, W and L.  ext2spice writes W and L with the suffix
# u on this kit, and they are kept here as numbers of um.
proc written_devices {cell script} {
    set kit $::powkeel::kit
    set models [join [list [dict get $kit spice nmos] [dict get $kit spice pmos]] |]
    lassign [written_views $cell $script] layout extraction text
    set devices {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^X\\S+\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+($models)\\s+(.*)\$" $line -> d g s b model rest]} {
            set w {}
            set l {}
            regexp -nocase {\mw=([0-9.]+)u\M} $rest -> w
            regexp -nocase {\ml=([0-9.]+)u\M} $rest -> l
            lappend devices [list $d $g $s $b $model $w $l]
        }
    }
    return $devices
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

# GRID

test internal-unit "Magic's internal unit on this technology is the kit's internal_nm" -body {
    list [expr {round([cif scale out] * 1000.0)}] [dict get $::powkeel::kit internal_nm]
} -result {5 5}

# NMOS ARRAY
# At 8/4 with two fingers each unit is two devices 4 um wide, and each
# dummy one device of the same finger.

test nmos-units "the written SG13G2 NMOS array holds N1, four N2 units and two dummies" -body {
    tally [written_devices case_nmos_array {draw_case_nmos_array 8 4}]
} -result [list \
    {VN VN VSENSE VSS sg13_lv_nmos 4 4 2} \
    {VPD VN VRES VSS sg13_lv_nmos 4 4 8} \
    {VSS VSS VSS VSS sg13_lv_nmos 4 4 2}]

# PMOS ARRAY

test pmos-units "the written SG13G2 PMOS array holds six devices of two units and two dummies" -body {
    tally [written_devices case_pmos_array {draw_case_pmos_array 40 2}]
} -result [list \
    {IOUT1 VP VDD VDD sg13_lv_pmos 20 2 4} \
    {IOUT2 VP VDD VDD sg13_lv_pmos 20 2 4} \
    {IOUT3 VP VDD VDD sg13_lv_pmos 20 2 4} \
    {IOUT4 VP VDD VDD sg13_lv_pmos 20 2 4} \
    {VDD VDD VDD VDD sg13_lv_pmos 20 2 2} \
    {VDD VP VN VDD sg13_lv_pmos 20 2 4} \
    {VDD VP VPD VDD sg13_lv_pmos 20 2 4}]

# GARBLED REQUESTS

test narrow-finger "a finger narrower than the kit allows fails and names the minimum" -body {
    load case_garbled -silent
    draw_case_nmos_array 0.2 4
} -returnCodes error -match glob -result "*finger width 0.1 um is below the kit minimum of 0.15 um*"

test short-gate "a gate too short for its contact fails" -body {
    load case_garbled -silent
    powkeel::mos_unit nfet 0 0 4 0.25
} -returnCodes error -match glob -result "*gate length 0.25 um is below 0.3 um*"

# GATE PADS
# A metal1 pad over a poly contact is the contact's width across the gate
# and 0.26 um along it, under M1.d's 0.09 um2 for gates up to 0.48 um.

proc pad_area {length} {
    load case_pads -silent
    lassign [powkeel::gate_pad 0 [expr {round($length * 1000)}] 1000 1160] x1 y1 x2 y2
    return [list [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
}

test pad-wide-gate "a pad over a 0.49 um gate keeps its height and area" -body {
    pad_area 0.49
} -result {260 91000}

test pad-short-gate "a pad over a 0.48 um gate grows one grid step at each end" -body {
    pad_area 0.48
} -result {270 91800}

test pad-shortest-gate "a pad over a 0.35 um gate grows to the least area over the minimum" -body {
    pad_area 0.35
} -result {430 90300}

# The gate riser keeps the 0.18 um of M1.b to the via1 pad of the drain
# column beside it, which takes 0.35 um of gate on SG13G2.
test riser-short "a gate just short of room for its riser fails with the shortest length" -body {
    load case_garbled -silent
    powkeel::mos_array -type nfet -w 1 -l 0.345 -rows {BAB} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}
} -returnCodes error -match glob -result "*gate length 0.345 um leaves no room for the gate riser, the shortest is 0.35 um*"

test riser-fits "a gate of the shortest length for its riser is drawn" -body {
    load case_riser -silent
    dict size [powkeel::mos_array -type nfet -w 1 -l 0.35 -rows {BAB} -gate G \
        -nets {A {drain X source S} B {drain Y source S}}]
} -result 4

# LATCH-UP REACH
# The NMOS case at 8/4 is far longer than high.  Its ring's hole runs from
# 0.6 um below the VSS track, whose lower edge is at -3.22 um, to 0.6 um
# above the VPD track, whose upper edge is at 5.64 um.  The hole is thus
# 10.06 um high and its centre lies 5.03 um from the taps.  The kit's reach
# is lowered in the table in memory, and each test puts the saved table
# back.

set kit_saved $::powkeel::kit

test reach-past "a ring that leaves a point past the kit's tap reach is refused" -setup {
    dict set ::powkeel::kit rule tap_reach 5025
} -body {
    load case_reach_past -silent
    draw_case_nmos_array 8 4
} -cleanup {
    set ::powkeel::kit $kit_saved
} -returnCodes error -match glob -result "*the ring leaves a point 5.03 um from its taps, past the 5.025 um that the kit allows*"

test reach-within "a ring whose farthest point lies at the kit's tap reach is drawn" -setup {
    dict set ::powkeel::kit rule tap_reach 5030
} -body {
    load case_reach_within -silent
    lassign [dict get [draw_case_nmos_array 8 4] hole] x1 y1 x2 y2
    list $y1 $y2 [expr {min($x2 - $x1, $y2 - $y1) / 2}]
} -cleanup {
    set ::powkeel::kit $kit_saved
} -result {-3820 6240 5030}

test reach-restored "the kit's own tap reach is back after the reach tests" -body {
    powkeel::rule tap_reach
} -result 20000

# CASCODE ARRAY
# At 8/4 with two fingers each lower unit is two devices 4 um wide, and
# at 8/1 with four fingers each cascode unit four devices 2 um wide.

test cascode-units "the written SG13G2 cascode array holds N1, N2, their cascodes and a dummy at each end of both rows" -body {
    tally [written_devices case_cascode_array {draw_case_cascode_array 8 4 8 1}]
} -result [list \
    {N1DRAIN VN VSENSE VSS sg13_lv_nmos 4 4 2} \
    {N1DRAIN VNC VN VSS sg13_lv_nmos 2 1 4} \
    {N2DRAIN VN VRES VSS sg13_lv_nmos 4 4 8} \
    {N2DRAIN VNC VPD VSS sg13_lv_nmos 2 1 16} \
    {VSS VSS VSS VSS sg13_lv_nmos 2 1 2} \
    {VSS VSS VSS VSS sg13_lv_nmos 4 4 2}]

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

test cascode-option "a cascode array without its cascode row fails" -body {
    load case_garbled -silent
    powkeel::cascode_array -type nfet -w 8 -l 4 -rows {AB} -gate G -rail VSS \
        -nets {A {drain X source S} B {drain Y source S}} -cascode_w 8 -cascode_l 1 \
        -cascode_nets {A {drain P source X} B {drain Q source Y}}
} -returnCodes error -result {cascode_array: option -cascode_rows is required}

# RESISTOR STRIPS

# The rppd strips of a written case.  Nets of end a read "a", those of end
# b read "b", and joints between strips read "internal".  Returns the
# strips as sorted pairs of end nets with width and length in um, and the
# number of dummies, whose ends and body all lie on the rail.
proc written_strips {cell script} {
    lassign [written_views $cell $script] layout extraction text
    set strips {}
    set dummies 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+(.*)$} $line -> one two body rest]} {
            if {$one eq "VSS" && $two eq "VSS" && $body eq "VSS"} {
                incr dummies
                continue
            }
            set ends {}
            foreach net [list $one $two] {
                lappend ends [string map {FA a SA a FB b SB b} [expr {[string match a_* $net] ? "internal" : $net}]]
            }
            regexp -nocase {\mw=([0-9.]+)u\M} $rest -> w
            regexp -nocase {\ml=([0-9.]+)u\M} $rest -> l
            lappend strips [list [lsort $ends] $w $l]
        }
    }
    return [list [lsort $strips] $dummies]
}

test strips-two "two rppd strips lie in series from end a to end b between two dummies" -body {
    written_strips case_strips_two {draw_case_strips 2 6 2}
} -result {{{{a internal} 2 6} {{b internal} 2 6}} 2}

test strips-three "three rppd strips chain from end a to end b, which is a top head" -body {
    written_strips case_strips_three {draw_case_strips 1 4.5 3}
} -result {{{{a internal} 1 4.5} {{b internal} 1 4.5} {{internal internal} 1 4.5}} 2}

# Each tap is a port on a metal2 track of its own, and extraction finds the
# force and sense taps of one end on one node, the head.
test strips-taps "the four taps have tracks of their own and meet in pairs at the heads" -body {
    lassign [written_views case_strips_taps {draw_case_strips 2 6 2}] layout extraction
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

# Writes a case as GDS, runs the EXTBlock step on it and returns what the
# step printed and, read back with KLayout, the rppd bodies and how many
# of them or of their heads EXTBlock leaves without 0.18 um around them.
proc extblock_case {cell script} {
    global work python root
    load $cell -silent
    uplevel #0 $script
    set gds [file join $work $cell.gds]
    gds write $gds
    set printed [exec $python [file join $root scripts extblock.py] $gds 2>@1]
    set counts [exec $python -c {import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()[0]
region = lambda pair: db.Region(top.begin_shapes_rec(layout.layer(*pair)))
bodies = region((128, 0))
resistor = (bodies + region((5, 0)).interacting(bodies)).merged()
reach = int(round(0.18 / layout.dbu))
short = resistor.sized(reach) - region((111, 0))
print(bodies.count(), resistor.count(), short.count())} $gds]
    return [list [regsub {^.*: } $printed {}] $counts]
}

test strips-extblock "the written GDS holds EXTBlock 0.18 um around every rppd body and head" -body {
    extblock_case case_strips_extblock {draw_case_strips 2 6 3}
} -result {{EXTBlock over 5 rppd bodies} {5 5 0}}

test extblock-twice "the EXTBlock step refuses a GDS that holds EXTBlock already" -body {
    set gds [file join $work case_strips_extblock.gds]
    list [catch {exec $python [file join $root scripts extblock.py] $gds 2>@1} message] $message
} -match glob -result {1 {*already holds EXTBlock (111/0)*}}

test extblock-missing "the EXTBlock step fails on a missing GDS" -body {
    list [catch {exec $python [file join $root scripts extblock.py] [file join $work missing.gds] 2>@1} message] $message
} -match glob -result {1 {*missing.gds: no such file*}}

test strips-width-min "a strip under the kit's minimum width fails and names the minimum" -body {
    load case_garbled -silent
    draw_case_strips 0.495 6 2
} -returnCodes error -match glob -result "*a strip 0.495 um wide is narrower than the kit's 0.5 um*"

# Two tap rows need two contacts and the metal1 space between them.
test strips-narrow "a strip one grid step too narrow for two tap rows fails" -body {
    load case_garbled -silent
    draw_case_strips 0.875 6 2
} -returnCodes error -match glob -result "*0.875 um wide has no room for a force and a sense tap*"

test strips-narrowest "the narrowest strip that takes two tap rows is drawn" -body {
    lindex [written_strips case_strips_narrowest {draw_case_strips 0.88 6 2}] 1
} -result 2

# The two tap risers of a head keep M1.b between them while they are at
# most 0.3 um wide, and M1.e once they would be wider.  A 2 um strip has
# its riser centres 1 um apart and risers 0.78 um wide.
proc wide_metal_verdict {cell script} {
    global work python root
    load $cell -silent
    uplevel #0 $script
    set gds [file join $work $cell.gds]
    gds write $gds
    set status [catch {exec $python [file join $root checks sg13g2_wide_metal.py] $gds 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $status [lindex [split $output \n] end]]
}

test strips-risers-at-width "the risers of a 0.97 um strip, 0.3 um wide, pass the wide-metal check" -body {
    wide_metal_verdict case_strips_risers_at {draw_case_strips 0.97 6 2}
} -match glob -result {0 {*: clean}}

test strips-risers-over-width "a 0.98 um strip, whose risers would be 0.31 um wide at the M1.b space, passes the wide-metal check" -body {
    wide_metal_verdict case_strips_risers_over {draw_case_strips 0.98 6 2}
} -match glob -result {0 {*: clean}}

test strips-risers-wide "the risers of a 2 um strip keep exactly the 0.22 um of M1.e" -body {
    wide_metal_verdict case_strips_risers_wide {draw_case_strips 2 6 2}
} -match glob -result {0 {sg13g2_wide_metal: case_strips_risers_wide: M1.e 0.220 um at *: clean}}

cleanupTests
