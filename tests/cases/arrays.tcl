# Array cases drawn at sizes of their own, so that the tests do not follow
# the sizing of the bias cell.

proc draw_case_nmos_array {w l} {
    powkeel::mos_array -type nfet -w $w -l $l -fingers 2 \
        -rows [powkeel::centroid_pattern {A 1 B 4}] -gate VN -rail VSS \
        -nets {A {drain VN source VSENSE} B {drain VPD source VRES}} \
        -ports {VN VPD VRES VSENSE VSS}
}

proc draw_case_pmos_array {w l} {
    powkeel::mos_array -type pfet -w $w -l $l -fingers 2 \
        -rows [powkeel::centroid_pattern {A 2 B 2 C 2 E 2 F 2 G 2}] -gate VP -rail VDD \
        -nets {
            A {drain VPD source VDD} B {drain VN source VDD}
            C {drain IOUT1 source VDD} E {drain IOUT2 source VDD}
            F {drain IOUT3 source VDD} G {drain IOUT4 source VDD}
        } \
        -ports {VDD VP VPD VN IOUT1 IOUT2 IOUT3 IOUT4}
}

# A 1:3 mirror, whose two odd counts are drawn as halves of units.
proc draw_case_split_array {} {
    powkeel::mos_array -type nfet -w 4 -l 1 -fingers 2 \
        -rows [powkeel::centroid_pattern {A 1 B 3}] -gate G -rail VSS \
        -nets {A {drain DA source VSS} B {drain DB source VSS}} \
        -ports {G DA DB VSS}
}

# A start-up row: two devices with gates of their own, and dummies.
proc draw_case_own_gates {} {
    powkeel::mos_array -type nfet -w 2 -l 1 -fingers 2 -rows {SI} -rail VSS \
        -nets {S {drain SU source VSSSU gate VN} I {drain VP source VSSSU gate SU}} \
        -ports {SU VP VN VSSSU VSS}
}

# A long pull-up of three gates in series, with no dummies.
proc draw_case_series {} {
    powkeel::mos_array -type pfet -w 0.42 -l 4 -fingers 1 -series 3 -dummies 0 \
        -rows {U} -rail VDD -nets {U {drain SU source VDD gate VSS}} \
        -ports {SU VSS VDD}
}

# N1 and N2 with a cascode row above, as in the SG13G2 cell, with the
# joined drains and sources labelled too.  upper is the cascode row's
# pattern, which the garbled cases change.
proc draw_case_cascode_array {w l cascode_w cascode_l {upper ""}} {
    set rows [powkeel::centroid_pattern {A 1 B 4}]
    if {$upper eq ""} {
        set upper $rows
    }
    powkeel::cascode_array -type nfet -w $w -l $l -fingers 2 \
        -rows $rows -gate VN -rail VSS \
        -nets {A {drain N1DRAIN source VSENSE} B {drain N2DRAIN source VRES}} \
        -cascode_w $cascode_w -cascode_l $cascode_l -cascode_fingers 4 \
        -cascode_rows $upper -cascode_gate VNC \
        -cascode_nets {A {drain VN source N1DRAIN} B {drain VPD source N2DRAIN}} \
        -ports {VN VNC VPD VRES VSENSE VSS N1DRAIN N2DRAIN}
}

# READING BACK
# Centres of the units of each row of an extracted cell, from the gates of
# its .ext text, in nm and in order of x.  Rows are told apart by the gates'
# bottom edge.  The first and last gate of a row are one-finger dummies,
# and the units between them have fingers gates each, given per row from
# the bottom.
proc unit_centres {extraction fingers} {
    set step [dict get $::powkeel::kit internal_nm]
    set rows [dict create]
    foreach line [split $extraction \n] {
        if {[regexp {^device\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s+\S+\s+l=(\d+)} $line -> x y length]} {
            dict lappend rows $y [expr {($x + $length / 2.0) * $step}]
        }
    }
    set result {}
    foreach y [lsort -integer [dict keys $rows]] count $fingers {
        set gates [lsort -real [dict get $rows $y]]
        set centres [list [lindex $gates 0]]
        for {set first 1} {$first < [llength $gates] - 1} {incr first $count} {
            set unit [lrange $gates $first [expr {$first + $count - 1}]]
            lappend centres [expr {[tcl::mathop::+ {*}$unit] / [llength $unit]}]
        }
        lappend centres [lindex $gates end]
        lappend result $centres
    }
    return $result
}

# The same mirror with a cascode row, both rows in halves.  The cascode
# units have four fingers, so each half is an island of two.
proc draw_case_split_cascode {} {
    set rows [powkeel::centroid_pattern {A 1 B 3}]
    powkeel::cascode_array -type nfet -w 8 -l 4 -fingers 2 \
        -rows $rows -gate G -rail VSS \
        -nets {A {drain XA source VSS} B {drain XB source VSS}} \
        -cascode_w 8 -cascode_l 1 -cascode_fingers 4 \
        -cascode_rows $rows -cascode_gate C \
        -cascode_nets {A {drain DA source XA} B {drain DB source XB}} \
        -ports {G C DA DB VSS XA XB}
}
