# Procedures of the crossing study.  A plan is a list of run sets, each a
# dict of name, title, bench, config, rows (each row mapped to "all" or
# "nominal") and groups, which are the signoff sim calls of the set, each
# a dict of corners, temps and supplies.  An empty supply list runs each
# corner at its own supply.  An error names what could not be read.

set crossing_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $crossing_root sizing cell.tcl]
package require csv

# PLAN
# Every transistor corner must meet every resistor corner exactly once.
proc corner_pairs {corners} {
    set resistors {}
    set pairs [dict create]
    foreach corner $corners {
        set process [dict get $corner process]
        set resistor [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
        if {[dict exists $pairs $process,$resistor]} {
            error "corners [dict get $pairs $process,$resistor] and [dict get $corner name] both pair $process with the $resistor resistor"
        }
        dict set pairs $process,$resistor [dict get $corner name]
        if {$resistor ni $resistors} {
            lappend resistors $resistor
        }
    }
    foreach process {tt ss ff sf fs} {
        foreach resistor $resistors {
            if {![dict exists $pairs $process,$resistor]} {
                error "no corner pairs $process with the $resistor resistor"
            }
        }
    }
    if {[llength $resistors] != 3} {
        error "the corners hold [llength $resistors] resistor corners, not typical, low and high"
    }
    return $pairs
}

# Corner names by transistor corner, each with the typical resistor first.
proc corner_names {corners {process ""}} {
    set pairs [corner_pairs $corners]
    set resistors [lsort -unique [lmap key [dict keys $pairs] {lindex [split $key ,] 1}]]
    set resistors [concat typical [lsearch -all -inline -not -exact $resistors typical]]
    set names {}
    foreach kind [expr {$process eq "" ? {tt ss ff sf fs} : [list $process]}] {
        foreach resistor $resistors {
            lappend names [dict get $pairs $kind,$resistor]
        }
    }
    return $names
}

# The runs of the study.  The dc bench runs everywhere, the kick bench and
# the ratio bench at the ends of the temperature range, and the 1 us ramp
# slow and cold and fast and hot.
proc crossing_plan {bias cases corners temps supplies} {
    set cold [tcl::mathfunc::min {*}$temps]
    set hot [tcl::mathfunc::max {*}$temps]
    set ends [list [tcl::mathfunc::min {*}$supplies] [tcl::mathfunc::max {*}$supplies]]
    set names [corner_names $corners]
    return [list \
        [dict create name dc title "Bias cell, dc bench" bench dc config $bias rows {iout_all all line_regulation nominal} \
            groups [list [dict create corners $names temps $temps supplies $supplies]]] \
        [dict create name kick title "Bias cell, kick bench" bench kick config $bias rows {startup_kick all} \
            groups [list [dict create corners $names temps [list $cold $hot] supplies $ends]]] \
        [dict create name startup title "Bias cell, 1 us supply ramp" bench startup config $bias rows {startup_1us all} \
            groups [list \
                [dict create corners [corner_names $corners ss] temps [list $cold] supplies $supplies] \
                [dict create corners [corner_names $corners ff] temps [list $hot] supplies $supplies]]] \
        [dict create name ratio title "Library cases, ratio bench" bench ratio config $cases rows {ratio_error all} \
            groups [list [dict create corners $names temps [list $cold $hot] supplies {}]]]]
}

# The plan, the rows' limits and the nominal supply of a kit, from its
# limits, its case configuration and the two crossing configurations,
# read from the project's root.  The ends of the temperatures are the
# specification's range, and 0 and 85 C lie between those that CI runs.
proc study_setup {kit} {
    set temperatures {-40 0 27 85 125}
    set bias [file join signoff crossings_$kit.toml]
    set cases [file join signoff crossings_cases_$kit.toml]
    set limits [read_limits [file join signoff bias_$kit.limits.toml]]
    set case_limits [read_limits [file join signoff cases_$kit.toml]]
    set corners [concat [dict get $limits corners] [dict get [read_limits $bias] corners]]
    set case_corners [concat [dict get $case_limits corners] [dict get [read_limits $cases] corners]]
    if {[corner_names $corners] ne [corner_names $case_corners]} {
        error "$bias and $cases name different corners"
    }
    set range [dict get [limit_of $limits line_regulation at] temp]
    set low [tcl::mathfunc::min {*}$range]
    set high [tcl::mathfunc::max {*}$range]
    if {$low != [lindex $temperatures 0] || $high != [lindex $temperatures end]} {
        error "the limits range from $low to $high C, the study from [lindex $temperatures 0] to [lindex $temperatures end] C"
    }
    set nominal [dict get [corner_named $limits [lindex [limit_of $limits iout_typ corners] 0]] vdd]
    set supplies [dict get [limit_of $limits iout_all at] vdd]
    return [dict create nominal $nominal \
        plan [crossing_plan $bias $cases $corners $temperatures $supplies] \
        specs [dict merge [dict get $limits specs] [dict get $case_limits specs]]]
}

proc group_folder {out set index} {
    return [file join $out [dict get $set name]_[expr {$index + 1}]]
}

proc group_command {set group out jobs} {
    set command [list signoff sim [dict get $set config] [dict get $set bench] \
        --corner [join [dict get $group corners] ,] --at temp=[join [dict get $group temps] ,]]
    if {[llength [dict get $group supplies]]} {
        lappend command --at vdd=[join [dict get $group supplies] ,]
    }
    return [concat $command [list --samples 0 -j $jobs --out $out]]
}

# A condition is "CORNER TEMP VDD" with numbers in %g, and VDD empty where
# the corner keeps its own supply.
proc condition {corner temp vdd} {
    set temp [format %g $temp]
    if {$vdd ne ""} {
        set vdd [format %g $vdd]
    }
    return [list $corner $temp $vdd]
}

proc set_conditions {set} {
    set conditions {}
    foreach group [dict get $set groups] {
        set supplies [expr {[llength [dict get $group supplies]] ? [dict get $group supplies] : {""}}]
        foreach corner [dict get $group corners] {
            foreach temp [dict get $group temps] {
                foreach vdd $supplies {
                    lappend conditions [condition $corner $temp $vdd]
                }
            }
        }
    }
    return $conditions
}

# VALUES FILE
# signoff's spec/values.csv, one value a line, each a copy or device of a
# run.  A study reads extracted netlists only.  Where rows are named, the
# lines of other rows are passed over.
proc read_values {path {rows {}}} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header of a sign-off values.csv"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, not 5: $line"
        }
        lassign $fields row where value unit netlist
        if {[llength $rows] && $row ni $rows} {
            continue
        }
        if {![finite $value]} {
            error "$path line $number gives $row as \"$value\", which is not a number"
        }
        if {$netlist ne "layout"} {
            error "$path line $number comes from the $netlist netlist, not the extracted one"
        }
        if {![regexp {^(\S+)((?: \w+=\S+)*)$} $where -> corner settings]} {
            error "$path line $number has a place that cannot be read: $where"
        }
        set at [dict create temp "" vdd ""]
        foreach {- key number_text} [regexp -all -inline { (\w+)=(\S+)} $settings] {
            if {$key ni {temp vdd} || ![finite $number_text]} {
                error "$path line $number sets $key=$number_text, which a crossing run does not"
            }
            dict set at $key $number_text
        }
        if {[dict get $at temp] eq ""} {
            error "$path line $number names no temperature: $where"
        }
        lappend records [dict create row $row condition [condition $corner [dict get $at temp] [dict get $at vdd]] \
            value $value unit $unit line $number]
    }
    return $records
}

# MARGINS
# The distance to the nearer limit, in the row's unit, negative for a miss.
proc margin {value spec} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {[llength $margins] == 0} {
        error "row [dict get $spec name] has no limit"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Of several values, the one nearest a limit.  The first of equal margins
# is kept.
proc worst_value {values spec} {
    set worst ""
    foreach value $values {
        if {$worst eq "" || [margin $value $spec] < [margin $worst $spec]} {
            set worst $value
        }
    }
    return $worst
}

# STUDY
# For each row of the plan, a dict of spec, the worst value at each
# condition (empty where no run gave one), and the count and the worst of
# the values that a nominal-supply row refused because their run was at
# another supply.
proc study_rows {plan specs nominal out} {
    set results [dict create]
    foreach set $plan {
        set conditions [set_conditions $set]
        set records {}
        set index 0
        foreach group [dict get $set groups] {
            lappend records {*}[read_values [file join [group_folder $out $set $index] spec values.csv]]
            incr index
        }
        dict for {row scope} [dict get $set rows] {
            if {![dict exists $specs $row]} {
                error "the limits have no row $row"
            }
            set spec [dict get $specs $row]
            set values [dict create]
            foreach condition $conditions {
                if {$scope eq "all" || [lindex $condition 2] == $nominal} {
                    dict set values $condition {}
                }
            }
            set refused 0
            set refused_worst ""
            foreach record $records {
                if {[dict get $record row] ne $row} {
                    continue
                }
                set condition [dict get $record condition]
                if {$condition ni $conditions} {
                    error "[dict get $set name] line [dict get $record line] gives $row at $condition, where the study ran nothing"
                }
                if {![dict exists $values $condition]} {
                    incr refused
                    set value [dict get $record value]
                    if {$refused_worst eq "" || [margin $value $spec] < [margin [lindex $refused_worst 0] $spec]} {
                        set refused_worst [list $value $condition]
                    }
                    continue
                }
                if {[dict exists $spec unit] && [dict get $record unit] ne [dict get $spec unit]} {
                    error "[dict get $set name] line [dict get $record line] gives $row in [dict get $record unit], not [dict get $spec unit]"
                }
                dict lappend values $condition [dict get $record value]
            }
            set worst [dict create]
            dict for {condition found} $values {
                dict set worst $condition [worst_value $found $spec]
            }
            dict set results $row [dict create set [dict get $set name] spec $spec worst $worst refused $refused refused_worst $refused_worst]
        }
    }
    return $results
}

# The worst condition of a row as {value condition margin}, the count of
# misses and the count of conditions that gave no value.
proc row_summary {result} {
    set spec [dict get $result spec]
    set best ""
    set misses 0
    set empty 0
    dict for {condition value} [dict get $result worst] {
        if {$value eq ""} {
            incr empty
            incr misses
            continue
        }
        set distance [margin $value $spec]
        if {$distance < 0} {
            incr misses
        }
        if {$best eq "" || $distance < [lindex $best 2]} {
            set best [list $value $condition $distance]
        }
    }
    return [list $best $misses $empty]
}

# DOCUMENT
proc figure {value} {
    return [format %.5g $value]
}

proc distance_text {value} {
    return [format %.4g $value]
}

proc place {condition} {
    lassign $condition corner temp vdd
    set text "$corner, $temp C"
    if {$vdd ne ""} {
        append text ", $vdd V"
    }
    return $text
}

proc limit_words {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return "[figure [dict get $spec min]] to [figure [dict get $spec max]]$unit"
    }
    if {[dict exists $spec min]} {
        return "[figure [dict get $spec min]]$unit at least"
    }
    return "[figure [dict get $spec max]]$unit at most"
}

proc cell_text {value spec} {
    if {$value eq ""} {
        return "no value, missed"
    }
    if {[margin $value $spec] < 0} {
        return "[figure $value], missed"
    }
    return [figure $value]
}

proc joined {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc table_line {cells} {
    return "| [join $cells { | }] |"
}

# One table of a run set, a line for each corner and temperature and a
# column for each row at each supply it was taken at.
proc set_table {set results} {
    set columns {}
    dict for {row scope} [dict get $set rows] {
        set supplies {}
        dict for {condition value} [dict get $results $row worst] {
            if {[lindex $condition 2] ni $supplies} {
                lappend supplies [lindex $condition 2]
            }
        }
        foreach vdd $supplies {
            lappend columns [list $row $vdd]
        }
    }
    set header {Corner Temperature}
    foreach column $columns {
        lassign $column row vdd
        set unit [dict get $results $row spec unit]
        lappend header [expr {$vdd eq "" ? "$row ($unit)" : "$row at $vdd V ($unit)"}]
    }
    set lines [list [table_line $header] [table_line [lrepeat [llength $header] ---]]]
    set places {}
    foreach condition [set_conditions $set] {
        set key [lrange $condition 0 1]
        if {$key ni $places} {
            lappend places $key
        }
    }
    foreach key $places {
        lassign $key corner temp
        set cells [list $corner "$temp C"]
        foreach column $columns {
            lassign $column row vdd
            set worst [dict get $results $row worst]
            set condition [list $corner $temp $vdd]
            lappend cells [expr {[dict exists $worst $condition]
                ? [cell_text [dict get $worst $condition] [dict get $results $row spec]] : "not run"}]
        }
        lappend lines [table_line $cells]
    }
    return [join $lines \n]
}

proc set_words {set} {
    set parts {}
    foreach group [dict get $set groups] {
        set supplies [dict get $group supplies]
        set text "[joined [dict get $group corners]] at [joined [lmap temp [dict get $group temps] {format "%g C" $temp}]]"
        append text [expr {[llength $supplies] ? " and [joined [lmap vdd $supplies {format "%g V" $vdd}]]" : " and the corner's own supply"}]
        lappend parts $text
    }
    return [join $parts ", and "]
}

proc crossing_document {kit plan results nominal commit command} {
    set lines {}
    lappend lines "# [string toupper $kit] crossing study" ""
    lappend lines "We run the shortest bench of each block once at every crossing of transistor corner, resistor corner and temperature that the specification's ranges allow, on the extracted cells with wire resistance." \
        "CI runs the corners of the limits at the temperatures that its rows name, and this study adds the other pairs of corners and the temperatures between them." \
        "The tables give signoff's figure of the worst copy or device of each run." ""
    lappend lines "This file is generated by `studies/crossings.tcl`. It was written by `$command` on commit $commit, with `signoff sim` on the netlists that it extracted." ""

    lappend lines "## Runs" ""
    lappend lines [table_line {Bench Rows Conditions Runs}] [table_line {--- --- --- ---}]
    foreach set $plan {
        lappend lines [table_line [list [dict get $set bench] [joined [dict keys [dict get $set rows]]] \
            [set_words $set] [llength [set_conditions $set]]]]
    }
    lappend lines ""
    lappend lines "Line regulation is taken from the runs at $nominal V only, since each run sweeps 0.9 to 1.1 times its own supply and the limit is stated around the nominal one."
    dict for {row result} $results {
        if {[dict get $result refused] == 0} {
            continue
        }
        lassign [dict get $result refused_worst] value condition
        set spec [dict get $result spec]
        lappend lines "`signoff sim` prints $row at the other supplies too, and the study took none of those [dict get $result refused] values, whose worst was [figure $value] [dict get $spec unit] at [place $condition]."
    }
    lappend lines ""

    lappend lines "## Worst figures" ""
    lappend lines [table_line {Row Limit Worst Where Margin Conditions Misses}] [table_line {--- --- --- --- --- --- ---}]
    set missed {}
    dict for {row result} $results {
        set spec [dict get $result spec]
        lassign [row_summary $result] best misses empty
        set count [dict size [dict get $result worst]]
        if {$best eq ""} {
            lappend lines [table_line [list $row [limit_words $spec] "no value" "" "" $count $misses]]
        } else {
            lassign $best value condition distance
            lappend lines [table_line [list $row [limit_words $spec] "[figure $value] [dict get $spec unit]" \
                [place $condition] "[distance_text $distance] [dict get $spec unit]" $count $misses]]
        }
        dict for {condition value} [dict get $result worst] {
            if {$value eq ""} {
                lappend missed "$row gave no value at [place $condition]."
            } elseif {[margin $value $spec] < 0} {
                lappend missed "$row read [figure $value] [dict get $spec unit] at [place $condition], against [limit_words $spec]."
            }
        }
    }
    lappend lines ""
    if {[llength $missed] == 0} {
        lappend lines "No row missed its limit at any condition, and every run gave its figures." ""
    } else {
        lappend lines "These conditions missed their row." ""
        foreach text $missed {
            lappend lines "- $text"
        }
        lappend lines ""
    }

    foreach set $plan {
        lappend lines "## [dict get $set title]" ""
        lappend lines [set_table $set $results] ""
    }
    return [join $lines \n]
}
