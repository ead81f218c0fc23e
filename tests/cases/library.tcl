# Widths and lengths in um.  Every source is on the rail, so the rail
# carries the whole mirror current.  The 1:8 case takes the shortest gate
# that leaves room for the gate riser.  The 1:3 and 1:7 cases have two odd
# counts, so their units are drawn as halves, and the cascoded 1:3 case
# draws its cascode row in halves too.
set library_cases {
    case_nmos_1_1 {type nfet w 4 l 1 counts {A 2 B 2}}
    case_nmos_1_4 {type nfet w 8 l 4 counts {A 1 B 4}}
    case_nmos_1_8 {type nfet w 1 l 0.48 counts {A 1 B 8}}
    case_pmos_six {type pfet w 10 l 1 counts {A 2 B 2 C 2 E 2 F 2 G 2}}
    case_nmos_1_3 {type nfet w 4 l 1 counts {A 1 B 3}}
    case_pmos_1_7 {type pfet w 10 l 1 counts {A 1 B 7}}
    case_cascode_1_3 {type nfet w 8 l 4 counts {A 1 B 3} cascode {w 8 l 1 fingers 4}}
}

proc case_rail {type} {
    return [dict get {nfet VSS pfet VDD} $type]
}

# Each device letter drives its own drain net, D and the letter.  In a
# cascoded case the lower unit drives X and the letter, and its cascode,
# with its gate on C, drives D and the letter.
proc case_nets {name {row lower}} {
    global library_cases
    set case [dict get $library_cases $name]
    set rail [case_rail [dict get $case type]]
    set cascoded [dict exists $case cascode]
    set nets [dict create]
    foreach {letter units} [dict get $case counts] {
        if {$row eq "cascode"} {
            dict set nets $letter [list drain D$letter source X$letter]
        } elseif {$cascoded} {
            dict set nets $letter [list drain X$letter source $rail]
        } else {
            dict set nets $letter [list drain D$letter source $rail]
        }
    }
    return $nets
}

proc case_ports {name} {
    global library_cases
    set case [dict get $library_cases $name]
    set ports G
    if {[dict exists $case cascode]} {
        lappend ports C
    }
    foreach {letter units} [dict get $case counts] {
        lappend ports D$letter
    }
    lappend ports [case_rail [dict get $case type]]
    return $ports
}

proc draw_library_case {name} {
    global library_cases
    set case [dict get $library_cases $name]
    dict with case {}
    set rows [powkeel::centroid_pattern $counts]
    if {![info exists cascode]} {
        return [powkeel::mos_array -type $type -w $w -l $l -fingers 2 \
            -rows $rows -gate G -rail [case_rail $type] \
            -nets [case_nets $name] -ports [case_ports $name]]
    }
    return [powkeel::cascode_array -type $type -w $w -l $l -fingers 2 \
        -rows $rows -gate G -rail [case_rail $type] -nets [case_nets $name] \
        -cascode_w [dict get $cascode w] -cascode_l [dict get $cascode l] \
        -cascode_fingers [dict get $cascode fingers] \
        -cascode_rows $rows -cascode_gate C -cascode_nets [case_nets $name cascode] \
        -ports [case_ports $name]]
}

foreach name [dict keys $library_cases] {
    proc build_$name {} [list draw_library_case $name]
}
