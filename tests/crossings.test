package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies crossing_tables.tcl]

set work [file join $root build tests crossings]
file delete -force $work
file mkdir $work
set limits [read_limits [file join $root signoff bias_sky130.limits.toml]]
set specs [dict get $limits specs]

# CASES
# A study of two corners at two temperatures and three supplies, written
# as signoff sim writes its values.csv.
set plan [list [dict create name dc title "Bias cell, dc bench" bench dc config none rows {iout_all all line_regulation nominal} \
    groups [list [dict create corners {tt ss_rlow} temps {-40 125} supplies {1.62 1.8 1.98}]]]]
proc case_values {name lines {header "row,where,value,unit,netlist"}} {
    global work plan
    set out [file join $work $name]
    set path [file join [group_folder $out [lindex $plan 0] 0] spec values.csv]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join [concat [list $header] $lines] \n]
    close $handle
    return $out
}

# Every condition of the case plan with two copies of each row, at the
# given values where a key "row corner temp vdd" names one, else at
# values well inside the limits.
proc full_lines {{special {}}} {
    set lines {}
    foreach corner {tt ss_rlow} {
        foreach temp {-40.0 125.0} {
            foreach vdd {1.62 1.8 1.98} {
                foreach {row unit plain} {iout_all uA 20 line_regulation % 1.5} {
                    set value [expr {[dict exists $special "$row $corner $temp $vdd"] ? [dict get $special "$row $corner $temp $vdd"] : $plain}]
                    foreach copy {1 2} {
                        lappend lines "$row,$corner temp=$temp vdd=$vdd,$value,$unit,layout"
                    }
                }
            }
        }
    }
    return $lines
}

proc case_study {name lines} {
    global plan specs
    return [study_rows $plan $specs 1.8 [case_values $name $lines]]
}

proc summary_of {results row} {
    lassign [row_summary [dict get $results $row]] best misses empty
    lassign $best value condition
    return [list $value $condition $misses $empty]
}

# WORST OF SEVERAL VALUES
test worst-max-orders "a row with an upper limit takes the greatest value in either order" -body {
    set spec [dict get $specs line_regulation]
    list [worst_value {2.0 2.5} $spec] [worst_value {2.5 2.0} $spec]
} -result {2.5 2.5}

test worst-min-orders "a row with a lower limit takes the least value in either order" -body {
    set spec [dict get $specs startup_kick]
    list [worst_value {150 134} $spec] [worst_value {134 150} $spec]
} -result {134 134}

test worst-band-low-orders "a two-sided row takes the value nearer its lower limit in either order" -body {
    set spec [dict get $specs iout_all]
    list [worst_value {13.35 32.08} $spec] [worst_value {32.08 13.35} $spec]
} -result {13.35 13.35}

test worst-band-high-orders "a two-sided row takes the value nearer its upper limit in either order" -body {
    set spec [dict get $specs iout_all]
    list [worst_value {11.5 39.5} $spec] [worst_value {39.5 11.5} $spec]
} -result {39.5 39.5}

test margin-no-limit "a row without a limit cannot give a margin" -body {
    margin 1.0 [dict create name bare]
} -returnCodes error -result "row bare has no limit"

# WORST OVER CONDITIONS
test study-worst-first "the worst condition is found where it comes first" -body {
    summary_of [case_study worst_first [full_lines {"line_regulation tt -40.0 1.8" 2.6 "line_regulation ss_rlow 125.0 1.8" 2.2}]] line_regulation
} -result {2.6 {tt -40 1.8} 0 0}

test study-worst-last "the worst condition is found where it comes last" -body {
    summary_of [case_study worst_last [full_lines {"line_regulation tt -40.0 1.8" 2.2 "line_regulation ss_rlow 125.0 1.8" 2.6}]] line_regulation
} -result {2.6 {ss_rlow 125 1.8} 0 0}

test study-band-orders "a two-sided row picks the condition nearest either limit" -body {
    list \
        [summary_of [case_study band_low [full_lines {"iout_all tt -40.0 1.62" 12 "iout_all ss_rlow 125.0 1.98" 37}]] iout_all] \
        [summary_of [case_study band_high [full_lines {"iout_all tt -40.0 1.62" 13 "iout_all ss_rlow 125.0 1.98" 38}]] iout_all]
} -result {{12 {tt -40 1.62} 0 0} {38 {ss_rlow 125 1.98} 0 0}}

# LIMITS
test limit-line-at "a line regulation at its limit is met" -body {
    summary_of [case_study line_at [full_lines {"line_regulation ss_rlow -40.0 1.8" 3}]] line_regulation
} -result {3 {ss_rlow -40 1.8} 0 0}

test limit-line-past "a line regulation just past its limit is a miss" -body {
    summary_of [case_study line_past [full_lines {"line_regulation ss_rlow -40.0 1.8" 3.0001}]] line_regulation
} -result {3.0001 {ss_rlow -40 1.8} 1 0}

test limit-iout-low "an Iout just under its lower limit is a miss" -body {
    summary_of [case_study iout_low [full_lines {"iout_all tt -40.0 1.62" 9.9999}]] iout_all
} -result {9.9999 {tt -40 1.62} 1 0}

test limit-iout-high "an Iout just over its upper limit is a miss" -body {
    summary_of [case_study iout_high [full_lines {"iout_all ss_rlow 125.0 1.98" 40.0001}]] iout_all
} -result {40.0001 {ss_rlow 125 1.98} 1 0}

test limit-kick-past "a kick current just under its limit is a miss" -body {
    set spec [dict get $specs startup_kick]
    list [margin 1 $spec] [expr {[margin 0.9999 $spec] < 0}]
} -result {0 1}

test limit-miss-written "a miss is marked in the worst table and the crossing table and listed" -body {
    set results [case_study line_written [full_lines {"line_regulation ss_rlow -40.0 1.8" 3.0001}]]
    set text [crossing_document sky130 $plan $results 1.8 abc1234 "make crossings KIT=sky130"]
    list [regexp -line {^\| line_regulation \| 3 % at most \| 3.0001 % \| ss_rlow, -40 C, 1.8 V \| -0.0001 % \| 4 \| 1 \|$} $text] \
        [regexp -line {^\| ss_rlow \| -40 C \| 20 \| 20 \| 20 \| 3.0001, missed \|$} $text] \
        [regexp -line {^- line_regulation read 3.0001 % at ss_rlow, -40 C, 1.8 V, against 3 % at most.$} $text]
} -result {1 1 1}

# NOMINAL SUPPLY
test nominal-refused "a line regulation from a run off nominal supply is not taken" -body {
    set results [case_study nominal_refused [full_lines {"line_regulation tt -40.0 1.62" 9 "line_regulation ss_rlow 125.0 1.98" 8}]]
    concat [summary_of $results line_regulation] [dict get $results line_regulation refused]
} -result {1.5 {tt -40 1.8} 0 0 16}

test nominal-missing "a crossing without its nominal run is a miss with no value" -body {
    set lines [lsearch -all -inline -not -glob [full_lines] "line_regulation,ss_rlow temp=125.0 vdd=1.8,*"]
    set results [case_study nominal_missing $lines]
    list [summary_of $results line_regulation] [dict get $results line_regulation worst {ss_rlow 125 1.8}]
} -result {{1.5 {tt -40 1.8} 1 1} {}}

test no-value-written "a condition that gave no value is written as a miss" -body {
    set lines [lsearch -all -inline -not -glob [full_lines] "iout_all,tt temp=125.0 vdd=1.62,*"]
    set results [case_study no_value $lines]
    set text [crossing_document sky130 $plan $results 1.8 abc1234 "make crossings KIT=sky130"]
    list [lrange [summary_of $results iout_all] 2 3] \
        [regexp -line {^\| tt \| 125 C \| no value, missed \| 20 \| 20 \| 1.5 \|$} $text] \
        [regexp -line {^- iout_all gave no value at tt, 125 C, 1.62 V.$} $text]
} -result {{1 1} 1 1}

# BAD INPUTS
test values-missing "a missing values file fails" -body {
    study_rows $plan $specs 1.8 [file join $work no_such_study]
} -returnCodes error -match glob -result "*values.csv is missing"

test values-header "a file without the values header fails" -body {
    study_rows $plan $specs 1.8 [case_values bad_header [full_lines] "row,where,value"]
} -returnCodes error -match glob -result "*does not begin with the header*"

test values-fields "a line with a field too few fails" -body {
    case_study fields [concat [full_lines] [list "iout_all,tt temp=27.0 vdd=1.8,20,uA"]]
} -returnCodes error -match glob -result "*has 4 fields, not 5*"

test values-number "a value that is not a number fails" -body {
    case_study number [concat [lrange [full_lines] 1 end] [list "iout_all,tt temp=-40.0 vdd=1.62,nan,uA,layout"]]
} -returnCodes error -match glob -result "*gives iout_all as \"nan\"*"

test values-schematic "values from the schematic netlist fail" -body {
    case_study schematic [string map {,layout ,schematic} [full_lines]]
} -returnCodes error -match glob -result "*from the schematic netlist*"

test values-sample "a mismatch sample fails" -body {
    case_study sample [concat [full_lines] [list "iout_all,tt sample=3,20,uA,layout"]]
} -returnCodes error -match glob -result "*sets sample=3*"

test values-place "a place that cannot be read fails" -body {
    case_study place [concat [full_lines] [list "iout_all,,20,uA,layout"]]
} -returnCodes error -match glob -result "*place that cannot be read*"

test values-elsewhere "a value where the study ran nothing fails" -body {
    case_study elsewhere [concat [full_lines] [list "iout_all,ff temp=-40.0 vdd=1.62,20,uA,layout"]]
} -returnCodes error -match glob -result "*gives iout_all at ff -40 1.62, where the study ran nothing"

test values-unit "a value in another unit fails" -body {
    case_study unit [concat [lrange [full_lines] 1 end] [list "iout_all,tt temp=-40.0 vdd=1.62,2e-5,A,layout"]]
} -returnCodes error -match glob -result "*gives iout_all in A, not uA"

# SIGNOFF SIM LOG
proc case_log {name text} {
    global work
    set path [file join $work $name.log]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test log-clean "a finished call without failed runs gives no lines" -body {
    sim_log_failures [case_log clean "dc tt temp=27.0 vdd=1.8: iout_ua=19.9\nNot a sign-off. Extracted netlists; runs in out/spec"]
} -result {}

test log-failed-runs "the lines of voided runs and of runs without a value are returned" -body {
    sim_log_failures [case_log failed "dc tt: ngspice: Error on line 3\nrow iout_all: dc ss gave no value\nNot a sign-off. Extracted netlists"]
} -result {{dc tt: ngspice: Error on line 3} {row iout_all: dc ss gave no value}}

test log-unfinished "a call without its closing line fails" -body {
    sim_log_failures [case_log unfinished "dc tt temp=27.0 vdd=1.8: iout_ua=19.9"]
} -returnCodes error -match glob -result "signoff sim did not finish, see *unfinished.log"

test log-missing "a missing log fails" -body {
    sim_log_failures [file join $work no_such.log]
} -returnCodes error -match glob -result "*no_such.log is missing"

# CORNER PAIRS
proc pair_corners {skip {extra {}}} {
    set corners {}
    foreach process {tt ss ff sf fs} {
        foreach resistor {"" low high} {
            set name [expr {$resistor eq "" ? $process : "${process}_r$resistor"}]
            if {$name eq $skip} {
                continue
            }
            set corner [dict create name $name process $process vdd 1.8 temp 27]
            if {$resistor ne ""} {
                dict set corner res $resistor
            }
            lappend corners $corner
        }
    }
    return [concat $corners $extra]
}

test pairs-all "fifteen pairs are named by transistor corner, typical resistor first" -body {
    corner_names [pair_corners none]
} -result {tt tt_rhigh tt_rlow ss ss_rhigh ss_rlow ff ff_rhigh ff_rlow sf sf_rhigh sf_rlow fs fs_rhigh fs_rlow}

test pairs-missing "a missing pair fails" -body {
    corner_names [pair_corners fs_rhigh]
} -returnCodes error -result "no corner pairs fs with the high resistor"

test pairs-twice "a pair named twice fails" -body {
    corner_names [pair_corners none [list [dict create name slow_low process ss res low vdd 1.8 temp 27]]]
} -returnCodes error -result "corners ss_rlow and slow_low both pair ss with the low resistor"

# THE KIT'S PLAN
set setup [apply {{root} {
    set here [pwd]
    cd $root
    set setup [study_setup sky130]
    cd $here
    return $setup
}} $root]

test plan-counts "the SKY130 plan runs each bench at the conditions of the study" -body {
    lmap set [dict get $setup plan] {list [dict get $set name] [llength [set_conditions $set]]}
} -result {{dc 225} {kick 60} {startup 18} {ratio 30}}

test plan-startup "the 1 us ramp runs slow and cold and fast and hot" -body {
    lmap group [dict get [lindex [dict get $setup plan] 2] groups] {list [dict get $group corners] [dict get $group temps]}
} -result {{{ss ss_rhigh ss_rlow} -40} {{ff ff_rhigh ff_rlow} 125}}

test plan-command "a group runs as one signoff sim call without samples" -body {
    set set [lindex [dict get $setup plan] 1]
    lrange [group_command $set [lindex [dict get $set groups] 0] out 2] 4 end
} -result {--corner tt,tt_rhigh,tt_rlow,ss,ss_rhigh,ss_rlow,ff,ff_rhigh,ff_rlow,sf,sf_rhigh,sf_rlow,fs,fs_rhigh,fs_rlow --at temp=-40,125 --at vdd=1.62,1.98 --samples 0 -j 2 --out out}

# THE COMMITTED NOTE
# The cells of one table of the note, by corner and temperature and then
# by row and supply, read from the column headings.  A row taken at the
# corner's own supply has an empty supply.
proc note_cells {text title} {
    if {![regexp "\n## [string map {( \\( ) \\)} $title]\n\n(\\|\[^\n\]*\n)+" $text table]} {
        error "the note has no table \"$title\""
    }
    set lines [split [string trim $table] \n]
    set columns {}
    foreach heading [lrange [lmap field [split [string trim [lindex $lines 2] |] |] {string trim $field}] 2 end] {
        if {![regexp {^(\w+)(?: at (\S+) V)? \(} $heading -> row vdd]} {
            error "the note's column \"$heading\" names no row"
        }
        lappend columns [list $row $vdd]
    }
    set cells [dict create]
    foreach line [lrange $lines 4 end] {
        set fields [lmap field [split [string trim $line |] |] {string trim $field}]
        set place [list [lindex $fields 0] [string map {" C" ""} [lindex $fields 1]]]
        foreach column $columns field [lrange $fields 2 end] {
            dict set cells $place $column $field
        }
    }
    return $cells
}

set note_path [file join $root doc crossings_sky130.md]
set note [expr {[file readable $note_path] ? [read [open $note_path]] : ""}]

test note-origin "the note names its generator, command and commit" -body {
    regexp {generated by `studies/crossings.tcl`. It was written by `make crossings KIT=sky130` on commit [0-9a-f]{7}[,.]} $note
} -result 1

test note-crossings "the note has a line for every corner and temperature of the plan" -body {
    set problems {}
    foreach set [dict get $setup plan] {
        set cells [note_cells $note [dict get $set title]]
        set places [lsort -unique [lmap condition [set_conditions $set] {lrange $condition 0 1}]]
        if {[lsort [dict keys $cells]] ne [lsort $places]} {
            lappend problems [dict get $set name]
        }
    }
    set problems
} -result {}

# The worst copy of each row at each condition of the last sign-off run
# that the note also ran, against the note, within 0.5 %.  The sign-off
# run names no supply where a row keeps the corner's own.
test note-against-signoff "the note agrees with the last sign-off run where both ran" -body {
    set rows {iout_all line_regulation startup_kick}
    set records [read_values [file join $root build signoff bias_sky130 spec values.csv] $rows]
    set tables [dict create]
    foreach set [dict get $setup plan] {
        foreach row [dict keys [dict get $set rows]] {
            dict set tables $row [note_cells $note [dict get $set title]]
        }
    }
    set found [dict create]
    foreach record $records {
        lassign [dict get $record condition] corner temp vdd
        if {$vdd eq ""} {
            set vdd [dict get $setup nominal]
        }
        dict lappend found [list [dict get $record row] $corner $temp $vdd] [dict get $record value]
    }
    set compared 0
    set problems {}
    dict for {key values} $found {
        lassign $key row corner temp vdd
        set cells [dict get $tables $row]
        if {![dict exists $cells [list $corner $temp] [list $row $vdd]]} {
            continue
        }
        set written [dict get $cells [list $corner $temp] [list $row $vdd]]
        set signed [worst_value $values [dict get $specs $row]]
        if {abs($written - $signed) > 0.005 * abs($signed)} {
            lappend problems "$row at $corner, $temp C, $vdd V: note $written, sign-off $signed"
        }
        incr compared
    }
    list $compared $problems
} -result {112 {}}

cleanupTests
