namespace eval ::powkeel {
    namespace export via2_at
}

# CONTACTS AND VIAS

# A strip of contacts with its local interconnect and, on request, a local
# via and metal1 over it.  The strip runs along y.  Where the kit has no
# local interconnect, the contacts land on metal1 in every case.
proc ::powkeel::contact_column {contact cx y1 y2 {metal 1}} {
    set half [expr {[rule contact] / 2}]
    draw $contact [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
    if {[has_local]} {
        set over [rule local_enclose_contact]
        draw [layer local] [expr {$cx - $half}] [expr {$y1 - $over}] [expr {$cx + $half}] [expr {$y2 + $over}]
    }
    if {$metal || ![has_local]} {
        if {[has_local]} {
            draw [layer local_via] [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
        }
        set side [expr {$half + [rule metal1_enclose_cut]}]
        set end [rule metal1_end_enclose_cut]
        draw [layer metal1] [expr {$cx - $side}] [expr {$y1 - $end}] [expr {$cx + $side}] [expr {$y2 + $end}]
    }
}

# A via1 landing at (cx, cy).  The extra metal1 enclosure runs along y and
# the metal2 enclosure along x, the directions of columns and tracks, so
# the pad is no wider than the via beside a neighbouring column.
proc ::powkeel::via1_at {cx cy} {
    set half [expr {[rule via1] / 2}]
    set pad [expr {$half + [rule metal_enclose_via1]}]
    set side [expr {$half + [rule metal1_side_enclose_via1]}]
    draw [layer metal1] [expr {$cx - $side}] [expr {$cy - $pad}] [expr {$cx + $side}] [expr {$cy + $pad}]
    draw [layer metal2] [expr {$cx - $pad}] [expr {$cy - $half}] [expr {$cx + $pad}] [expr {$cy + $half}]
    draw [layer via1] [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
}

# A via2 landing at (cx, cy), with the longer metal2 enclosure along x.
proc ::powkeel::via2_at {cx cy} {
    set half [expr {[rule via2] / 2}]
    set long [expr {$half + [rule metal2_enclose_via2]}]
    set pad [expr {$half + [rule metal3_enclose_via2]}]
    draw [layer metal2] [expr {$cx - $long}] [expr {$cy - $half}] [expr {$cx + $long}] [expr {$cy + $half}]
    draw [layer metal3] [expr {$cx - $pad}] [expr {$cy - $pad}] [expr {$cx + $pad}] [expr {$cy + $pad}]
    draw [layer via2] [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
}
