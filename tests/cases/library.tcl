# Widths and lengths in um.  Every source is on the rail, so the rail
# carries the whole mirror current.  The 1:8 case takes the shortest gate
# that leaves room for the gate riser.
set library_cases {
    case_nmos_1_1 {type nfet w 4 l 1 counts {A 2 B 2}}
    case_nmos_1_4 {type nfet w 8 l 4 counts {A 1 B 4}}
    case_nmos_1_8 {type nfet w 1 l 0.48 counts {A 1 B 8}}
    case_pmos_six {type pfet w 10 l 1 counts {A 2 B 2 C 2 E 2 F 2 G 2}}
}

proc case_rail {type} {
    return [dict get {nfet VSS pfet VDD} $type]
}

# Each device letter drives its own drain net, D and the letter.
proc case_nets {name} {
    global library_cases
    set case [dict get $library_cases $name]
    set nets [dict create]
    foreach {letter units} [dict get $case counts] {
        dict set nets $letter [list drain D$letter source [case_rail [dict get $case type]]]
    }
    return $nets
}

proc case_ports {name} {
    global library_cases
    set case [dict get $library_cases $name]
    set ports G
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
    return [powkeel::mos_array -type $type -w $w -l $l -fingers 2 \
        -rows [powkeel::centroid_pattern $counts] -gate G -rail [case_rail $type] \
        -nets [case_nets $name] -ports [case_ports $name]]
}

foreach name [dict keys $library_cases] {
    proc build_$name {} [list draw_library_case $name]
}
