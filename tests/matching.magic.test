package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require powkeel
powkeel::use_kit sky130
source [file join $root tests cases arrays.tcl]
source [file join $root tests cases strips.tcl]
source [file join $root tests cases matching.tcl]

set work [file join $root build tests matching]
file delete -force $work
file mkdir $work
snap internal
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# Draws a case into a cell of its own and writes its GDS.  Returns what the
# drawing returned.
proc written {cell script} {
    global work
    load $cell -silent
    set result [uplevel #0 $script]
    gds write [file join $work $cell.gds]
    return $result
}

# Runs the check and returns its exit code and its lines of output.
proc run_check {args} {
    global python root
    set status [catch {exec $python [file join $root checks matching.py] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set reason [dict get $options -errorcode]
        set code [expr {[lindex $reason 0] eq "CHILDSTATUS" ? [lindex $reason 2] : $reason}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $code [split $output \n]]
}

# The exit code, the sorted violation lines and the summary of one cell.
proc verdict {cell} {
    global work
    lassign [run_check --kit sky130 [file join $work $cell.gds]] code lines
    set violations {}
    set summary "no summary"
    foreach line $lines {
        if {[regexp "^matching: $cell: (.*)\$" $line -> text]} {
            set summary $text
        } elseif {[string match "$cell: *" $line]} {
            lappend violations $line
        } else {
            lappend violations "unexpected: $line"
        }
    }
    return [list $code [lsort $violations] $summary]
}

# A gate's place as the check prints it, from its span in x and the finger
# width, in nm.
proc place {span finger} {
    lassign $span left right
    format "(%.3f, %.3f) um" [expr {($left + $right) / 2000.0}] [expr {$finger / 2000.0}]
}

proc every_gate {array} {
    set places {}
    foreach item [dict get $array items] {
        foreach span [dict get $item unit gates] {
            lappend places [place $span [dict get $item unit finger]]
        }
    }
    return $places
}

proc item_gate {array index which} {
    set item [lindex [dict get $array items] $index]
    return [place [lindex [dict get $item unit gates] $which] [dict get $item unit finger]]
}

# The centres in x of the gates of the placed items that the filter takes,
# in nm.
proc centres {array filter} {
    set result {}
    set index 0
    foreach item [dict get $array items] {
        if {[apply [list {item index} $filter] [dict get $item item] $index]} {
            foreach span [dict get $item unit gates] {
                lappend result [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
            }
        }
        incr index
    }
    return $result
}

# The greatest distance between the means of lists of centres, in um as
# the check prints it.
proc spread {lists} {
    set means [lmap list $lists {expr {[tcl::mathop::+ {*}$list] / [llength $list]}}]
    format %.3f [expr {([tcl::mathfunc::max {*}$means] - [tcl::mathfunc::min {*}$means]) / 1000.0}]
}

proc letter_spread {array letters} {
    spread [lmap letter $letters {centres $array "expr {\$item eq \"$letter\"}"}]
}

proc write_file {name text} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# CLEAN CELLS

test clean-nmos "a whole NMOS array passes" -body {
    written m_clean draw_matching_array
    verdict m_clean
} -result [list 0 {} "gates 8, rings 1, rows 1, matched rows 1: clean"]

test clean-pmos "a whole PMOS array passes" -body {
    written m_pmos draw_matching_pmos
    verdict m_pmos
} -result [list 0 {} "gates 10, rings 1, rows 1, matched rows 1: clean"]

test clean-own-gates "a row of two devices with gates of their own passes" -body {
    written m_own_gates draw_case_own_gates
    verdict m_own_gates
} -result [list 0 {} "gates 6, rings 1, rows 1, matched rows 1: clean"]

test series-unmatched "one device of gates in series matches nothing and needs no dummies" -body {
    written m_series draw_case_series
    verdict m_series
} -result [list 0 {} "gates 3, rings 1, rows 1, matched rows 0: clean"]

# DUMMIES

test first-dummy-missing "an array without its first dummy fails at the first unit's first gate" -body {
    set array [written m_first {draw_matching_no_dummy first}]
    set expected "m_first: first gate of a matched row is not a dummy tied to the ring's net VSS at [item_gate $array 1 0]: gate on G, ends on VSS and DB"
    string equal [verdict m_first] [list 1 [list $expected] "gates 7, rings 1, rows 1, matched rows 1: 1 violations"]
} -result 1

test last-dummy-missing "an array without its last dummy fails at the last unit's last gate" -body {
    set array [written m_last {draw_matching_no_dummy last}]
    set expected "m_last: last gate of a matched row is not a dummy tied to the ring's net VSS at [item_gate $array end-1 end]: gate on G, ends on DB and VSS"
    string equal [verdict m_last] [list 1 [list $expected] "gates 7, rings 1, rows 1, matched rows 1: 1 violations"]
} -result 1

# The spoilt dummy is a device on the mirror's gate, off the centre.
test signal-dummy "a dummy whose gate is on a signal net fails as an end and as a centroid" -body {
    set array [written m_signal draw_matching_signal_dummy]
    set lists [list [centres $array {expr {$index == 0}}] [centres $array {expr {$item eq "A"}}] [centres $array {expr {$item eq "B"}}]]
    set expected [list \
        "m_signal: first gate of a matched row is not a dummy tied to the ring's net VSS at [item_gate $array 0 0]: gate on G, ends on VSS and VSS" \
        "m_signal: devices with gates on G in one ring have centroids [spread $lists] um apart, the first gate at [item_gate $array 0 0]"]
    string equal [verdict m_signal] [list 1 [lsort $expected] "gates 8, rings 1, rows 1, matched rows 1: 2 violations"]
} -result 1

# ROWS

test two-rows "two units one above the other are two rows of one device each" -body {
    written m_above {draw_matching_two_units above}
    verdict m_above
} -result [list 0 {} "gates 2, rings 1, rows 2, matched rows 0: clean"]

test one-row "the same units side by side are one matched row without dummies" -body {
    lassign [written m_beside {draw_matching_two_units beside}] first second
    set lines [lmap {end unit} [list first $first last $second] {
        set where [place [lindex [dict get $unit gates] 0] [dict get $unit finger]]
        string cat "m_beside: $end gate of a matched row is not a dummy tied to the ring's net *" $where ": gate on *"
    }]
    lassign [verdict m_beside] code found summary
    list $code [llength $found] [string match [lindex $lines 0] [lindex $found 0]] \
        [string match [lindex $lines 1] [lindex $found 1]] $summary
} -result [list 1 2 1 1 "gates 2, rings 1, rows 1, matched rows 1: 2 violations"]

# CENTROIDS

test centroid-three "three devices placed about one centre pass" -body {
    written m_centred {draw_matching_pattern ABCCBA}
    verdict m_centred
} -result [list 0 {} "gates 14, rings 1, rows 1, matched rows 1: clean"]

test centroid-far-last "a row whose outlying device comes last fails with the greatest distance" -body {
    set array [written m_far_last {draw_matching_pattern ABBACC}]
    set expected "m_far_last: devices with gates on G in one ring have centroids [letter_spread $array {A B C}] um apart, the first gate at [item_gate $array 1 0]"
    list [string equal [verdict m_far_last] [list 1 [list $expected] "gates 14, rings 1, rows 1, matched rows 1: 1 violations"]] \
        [expr {[letter_spread $array {A B}] == 0}]
} -result {1 1}

test centroid-far-first "a row whose outlying device comes first fails with the greatest distance" -body {
    set array [written m_far_first {draw_matching_pattern CCABBA}]
    set expected "m_far_first: devices with gates on G in one ring have centroids [letter_spread $array {A B C}] um apart, the first gate at [item_gate $array 1 0]"
    list [string equal [verdict m_far_first] [list 1 [list $expected] "gates 14, rings 1, rows 1, matched rows 1: 1 violations"]] \
        [expr {[letter_spread $array {A B}] == 0}]
} -result {1 1}

# A row of halves weighs each half alike, whichever way it faces.
test centroid-halves "a 1:3 row of halves passes" -body {
    written m_halves {draw_matching_pattern bbabbabb}
    verdict m_halves
} -result [list 0 {} "gates 10, rings 1, rows 1, matched rows 1: clean"]

# A's halves sit 2.5 island pitches from the first half and B's 23/6, so
# the centroids lie 4/3 of an island pitch apart.  A half of one 1 um
# finger with a 1 um gate is 1.58 um wide (two 0.29 um columns and the
# gate), and the islands lie 0.4 um apart, so the pitch is 1.98 um by hand
# and the distance 2.640 um.
test centroid-halves-far "a row of halves with one half of A moved to the end fails by 4/3 of an island pitch" -body {
    set array [written m_halves_far {draw_matching_pattern abbbbabb}]
    set items [dict get $array items]
    set pitch [expr {[dict get [lindex $items 2] x] - [dict get [lindex $items 1] x]}]
    set expected "m_halves_far: devices with gates on G in one ring have centroids 2.640 um apart, the first gate at [item_gate $array 1 0]"
    list [string equal [verdict m_halves_far] [list 1 [list $expected] "gates 10, rings 1, rows 1, matched rows 1: 1 violations"]] \
        $pitch [letter_spread $array {A B}]
} -result {1 1980 2.640}

# RINGS

test ring-gap "a ring cut one grid step wider than the tap space fails at every gate" -body {
    set array [written m_gap draw_matching_ring_gap]
    set expected {}
    foreach where [every_gate $array] {
        lappend expected "m_gap: NMOS gate outside every closed p+ guard ring at $where"
    }
    string equal [verdict m_gap] [list 1 [lsort $expected] "gates 8, rings 0, rows 0, matched rows 0: 8 violations"]
} -result 1

test wrong-ring "an NMOS array in a closed n+ ring fails at every gate" -body {
    set array [written m_wrong draw_matching_wrong_ring]
    set expected {}
    foreach where [every_gate $array] {
        lappend expected "m_wrong: NMOS gate outside every closed p+ guard ring, in a closed n+ ring at $where"
    }
    string equal [verdict m_wrong] [list 1 [lsort $expected] "gates 8, rings 0, rows 0, matched rows 0: 8 violations"]
} -result 1

test outside-gate "a gate one diffusion space beyond the ring fails alone" -body {
    set drawn [written m_outside draw_matching_outside_gate]
    set unit [dict get $drawn unit]
    set expected "m_outside: NMOS gate outside every closed p+ guard ring at [place [lindex [dict get $unit gates] 0] [dict get $unit finger]]"
    string equal [verdict m_outside] [list 1 [list $expected] "gates 9, rings 1, rows 1, matched rows 1: 1 violations"]
} -result 1

# The dummies are judged against the ring nearest them.  Here the outer
# ring joins nothing.
test nested-outer-free "a free outer ring around a whole array passes" -body {
    written m_free {draw_matching_nested free}
    verdict m_free
} -result [list 0 {} "gates 8, rings 1, rows 1, matched rows 1: clean"]

# Here the rail joins the outer ring and not the array's own.
test nested-inner-cut "dummies tied to an outer ring and not to their own fail" -body {
    set array [written m_cut {draw_matching_nested cut}]
    set expected {}
    foreach {end index which} {first 0 0 last end end} {
        lappend expected "m_cut: $end gate of a matched row is not a dummy tied to the ring's net GUARD at [item_gate $array $index $which]: gate on VSS, ends on VSS and VSS"
    }
    string equal [verdict m_cut] [list 1 [lsort $expected] "gates 8, rings 1, rows 1, matched rows 1: 2 violations"]
} -result 1

test open-gate "a gate with diffusion on one side only fails" -body {
    written m_open draw_matching_open_gate
    verdict m_open
} -result [list 1 [list "m_open: NMOS gate without source and drain on opposite sides at (1.750, 0.500) um"] \
    "gates 1, rings 0, rows 0, matched rows 0: 1 violations"]

# SEVERAL CELLS
# The exit code is the worst of the cells, in either order.

test order-clean-first "a clean cell before a failing one exits 1" -body {
    lindex [run_check --kit sky130 [file join $work m_clean.gds] [file join $work m_gap.gds]] 0
} -result 1

test order-failing-first "a failing cell before a clean one exits 1" -body {
    lindex [run_check --kit sky130 [file join $work m_gap.gds] [file join $work m_clean.gds]] 0
} -result 1

test order-missing-last "a missing cell after a failing one exits 2" -body {
    lindex [run_check --kit sky130 [file join $work m_gap.gds] [file join $work no_such.gds]] 0
} -result 2

test order-missing-first "a missing cell before a failing one exits 2" -body {
    lindex [run_check --kit sky130 [file join $work no_such.gds] [file join $work m_gap.gds]] 0
} -result 2

# INPUTS THAT CANNOT BE CHECKED

test no-gates "a layout without gates fails" -body {
    written m_strips {draw_case_strips 1.41 5 2}
    run_check --kit sky130 [file join $work m_strips.gds]
} -match glob -result {2 {*no MOS gate (poly over diffusion) in m_strips*}}

test missing-gds "a missing GDS fails" -body {
    run_check --kit sky130 [file join $work no_such.gds]
} -match glob -result {2 {*no_such.gds: no such file*}}

test garbled-gds "a GDS of text fails" -body {
    run_check --kit sky130 [write_file garbled.gds "not a stream file\n"]
} -match glob -result {2 {*garbled.gds: unreadable*}}

test two-tops "a GDS with two top cells fails" -body {
    set path [file join $work two_tops.gds]
    exec $python -c "import klayout.db as db, sys
layout = db.Layout()
for name in ('one', 'two'):
    layout.create_cell(name).shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 100, 100))
layout.write(sys.argv\[1\])" $path
    run_check --kit sky130 $path
} -match glob -result {2 {*one top cell expected, found one, two*}}

test unknown-kit "a kit without a layer table fails" -body {
    run_check --kit nokit [file join $work m_clean.gds]
} -match glob -result {2 {*no layer table for kit "nokit"*}}

test table-no-tap "a layer table without the tap layer fails" -body {
    set table [string map {"tap = \[65, 44\]" ""} [read [open [file join $root checks kit sky130.toml]]]]
    run_check --table [write_file no_tap.toml $table] [file join $work m_clean.gds]
} -match glob -result {2 {*the table has no layer tap*}}

test table-garbled "a layer table that is not TOML fails" -body {
    run_check --table [write_file garbled.toml "\[layers\nDiffusion = 65/20\n"] [file join $work m_clean.gds]
} -match glob -result {2 {*garbled.toml:*}}

test table-bad-join "a join that names no layer of the table fails" -body {
    set table [string map {{["via4", "metal5"]} {["via4", "metal6"]}} [read [open [file join $root checks kit sky130.toml]]]]
    run_check --table [write_file bad_join.toml $table] [file join $work m_clean.gds]
} -match glob -result {2 {*join*metal6*is not a pair of layers of the table*}}

cleanupTests
