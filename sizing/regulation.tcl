# Devices whose operating point the study prints, as name, instance and
# type.  The cascode units exist only in a design with a cascode row.
proc study_devices {design} {
    set devices {
        P1 x1.xp11 pmos
        P2 x1.xp21 pmos
        copy x1.xp31 pmos
        N1 x1.xn1 nmos
        N2 x1.xn21 nmos
    }
    if {[dict exists $design cascode_l] && [dict get $design cascode_l] > 0} {
        if {![dict exists $design cascode_n1] || [dict get $design cascode_n1]} {
            lappend devices NC1 x1.xnc1 nmos
        }
        lappend devices NC2 x1.xnc21 nmos
    }
    lappend devices load xl1.xm1 nmos
    return $devices
}

# DECK
# Each copy feeds bench_load through a 0 V ammeter.  The operating point
# at operating, or else at the first supply, gives every device's figures,
# and a sweep over the supplies, which are evenly spaced, gives each copy's
# current.
proc study_deck {kit design corner temp supplies {operating ""}} {
    if {$operating eq ""} {
        set operating [lindex $supplies 0]
    }
    set deck [loaded_deck $kit $design $corner $temp $operating "topology study at [dict get $corner name], $temp C"]
    append deck ".control\nop\n"
    foreach {device instance type} [study_devices $design] {
        foreach quantity {vds vdsat gds id} {
            set vector [string tolower ${device}_$quantity]
            append deck "let $vector = [device_vector $kit $instance $type $quantity]\n"
            append deck "echo \"$vector = \$&$vector\"\n"
        }
    }
    set first [lindex $supplies 0]
    set step [expr {([lindex $supplies end] - $first) / double([llength $supplies] - 1)}]
    append deck "dc vdd $first [lindex $supplies end] $step\n"
    for {set copy 1} {$copy <= 4} {incr copy} {
        append deck "let iout$copy = 1e6 * i(vam$copy)\n"
        for {set index 0} {$index < [llength $supplies]} {incr index} {
            append deck "let iout${copy}_$index = iout$copy\[$index\]\n"
            append deck "echo \"iout${copy}_$index = \$&iout${copy}_$index\"\n"
        }
    }
    append deck ".endc\n.end\n"
    return $deck
}

# FIGURES
# From the printed values of one run: the copies' currents at each supply
# in uA, the line regulation in percent as the largest relative step of any
# copy from the middle supply, and per device VDS - VDSAT and gds / Id.
proc study_figures {values design supplies} {
    set middle [expr {[llength $supplies] / 2}]
    set currents {}
    set line 0.0
    for {set copy 1} {$copy <= 4} {incr copy} {
        set row {}
        for {set index 0} {$index < [llength $supplies]} {incr index} {
            set name iout${copy}_$index
            if {![dict exists $values $name]} {
                error "study: the run printed no $name"
            }
            lappend row [lindex [dict get $values $name] end]
        }
        set nominal [lindex $row $middle]
        if {$nominal <= 0} {
            error "study: copy $copy carries no current at the middle supply"
        }
        foreach current $row {
            set line [expr {max($line, 100.0 * abs($current - $nominal) / $nominal)}]
        }
        lappend currents $row
    }
    set devices [dict create]
    foreach {device instance type} [study_devices $design] {
        set figures {}
        foreach quantity {vds vdsat gds id} {
            set name [string tolower ${device}_$quantity]
            if {![dict exists $values $name]} {
                error "study: the run printed no $name"
            }
            dict set figures $quantity [lindex [dict get $values $name] end]
        }
        dict set devices $device [dict create \
            margin [expr {abs([dict get $figures vds]) - abs([dict get $figures vdsat])}] \
            lambda [expr {abs([dict get $figures gds] / [dict get $figures id])}]]
    }
    return [dict create currents $currents line $line devices $devices]
}

# The architecture's estimate of line regulation in percent from the
# output conductances at one crossing, for a supply step of step volts.
proc line_budget {devices step} {
    set sum 0.0
    foreach {device weight} {N2 1 P2 2 copy 1} {
        if {![dict exists $devices $device lambda]} {
            error "study: no lambda for $device"
        }
        set sum [expr {$sum + $weight * [dict get $devices $device lambda]}]
    }
    return [expr {100.0 * $sum * $step}]
}

# CHOICE
# The range of typical currents that keeps every condition inside the
# limits when all currents scale with the typical one, given the least and
# greatest current over all conditions at a typical of typical.  Returns
# {from to}, or an empty list when no typical fits.
proc typical_window {typical least greatest typical_min typical_max all_min all_max} {
    foreach value [list $typical $least $greatest] {
        if {![string is double -strict $value] || $value <= 0} {
            error "study: current \"$value\" is not positive"
        }
    }
    set from [expr {max($typical_min, $all_min * double($typical) / $least)}]
    set to [expr {min($typical_max, $all_max * double($typical) / $greatest)}]
    if {$from > $to} {
        return {}
    }
    return [list $from $to]
}

# Of the candidates whose worst line regulation is at most bar and whose
# window of typical currents is not empty, the one with the least worst
# line regulation, the first of equals.  Each candidate is {name worst
# window}.  Returns its name, or an empty string when none qualifies.
proc choose_topology {candidates bar} {
    set chosen ""
    foreach candidate $candidates {
        lassign $candidate name worst window
        if {![string is double -strict $worst]} {
            error "study: candidate $name has no line regulation \"$worst\""
        }
        if {$worst > $bar || [llength $window] != 2} {
            continue
        }
        if {$chosen eq "" || $worst < $best} {
            set chosen $name
            set best $worst
        }
    }
    return $chosen
}
