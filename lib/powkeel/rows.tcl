# ARRAY OPTIONS

proc ::powkeel::array_options {arguments {command mos_array} {more {}}} {
    set options [dict create -fingers 2 -series 1 -dummies 1 -ports {}]
    foreach {key value} $arguments {
        if {$key ni [concat {-type -w -l -fingers -series -dummies -rows -nets -gate -rail -ports} $more]} {
            error "$command: unknown option \"$key\""
        }
        dict set options $key $value
    }
    foreach key {-type -w -l -rows -nets} {
        if {![dict exists $options $key]} {
            error "$command: option $key is required"
        }
    }
    if {![dict exists $options -rail]} {
        dict set options -rail [dict get [device [dict get $options -type]] rail]
    }
    return $options
}

# ROW PIECES

# The one row of a pattern, with every letter's nets checked and its gate
# filled in from gate where the nets name none.  A row of lower-case
# letters is a row of half units.  Returns the row in capitals, the nets
# and whether the units are split.
proc ::powkeel::row_nets {command rows nets gate} {
    if {[llength $rows] != 1} {
        error "$command: only one row is drawn, got [llength $rows] rows"
    }
    set row [lindex $rows 0]
    set split [expr {$row ne "" && [string is lower $row]}]
    if {!$split && ![string is upper $row]} {
        error "$command: pattern \"$row\" mixes whole units (capitals) and half units (lower case)"
    }
    set row [string toupper $row]
    foreach letter [split $row ""] {
        if {$letter eq "D"} {
            error "$command: D in pattern \"$row\" is kept for the end dummies"
        }
        if {![dict exists $nets $letter]} {
            error "$command: unknown device \"$letter\" in pattern \"$row\""
        }
        foreach key {drain source} {
            if {![dict exists $nets $letter $key]} {
                error "$command: device $letter has no $key net"
            }
        }
        if {![dict exists $nets $letter gate]} {
            if {$gate eq ""} {
                error "$command: device $letter has no gate net and no -gate is given"
            }
            dict set nets $letter gate $gate
        }
    }
    if {$split} {
        foreach letter [lsort -unique [split $row ""]] {
            set halves [llength [lsearch -all [split $row ""] $letter]]
            if {$halves % 2} {
                error "$command: device $letter takes an odd count of halves, $halves, in \"[lindex $rows 0]\", and a unit is drawn as two halves"
            }
        }
    }
    return [list $row $nets $split]
}

# The finger, length and shape of a row's units, or of their halves with
# split, after the checks of unit and gate riser.
proc ::powkeel::row_shape {command type w l fingers series {split 0}} {
    if {![string is integer -strict $series] || $series < 1} {
        error "$command: series must be a whole number of at least 1, got \"$series\""
    }
    if {$series > 1 && $fingers != 1} {
        error "$command: units of gates in series take one finger, got $fingers"
    }
    if {$series == 1 && $fingers % 2} {
        error "$command: units need an even finger count, got $fingers"
    }
    if {$split && $series > 1} {
        error "$command: a row of half units splits each unit into two halves of its fingers, and a unit of gates in series has one finger; a row of whole units takes at most one device with an odd unit count"
    }
    lassign [check_unit $type $w $l $fingers] finger length
    set shape [unit_shape $finger $length [expr {$split ? $fingers / 2 : $fingers}] $series]

    # The gate riser runs up between a source and a drain column, beside the
    # drain's via1 pad.
    set reach [expr {$length / 2.0 + [rule contact_to_gate] + [rule contact] / 2}]
    set gap [expr {$reach - [rule via1] / 2 - [rule metal1_side_enclose_via1] - [rule contact] / 2 - [rule metal1_enclose_cut]}]
    if {$gap < [rule metal1_space]} {
        set shortest [expr {$length + 2 * ([rule metal1_space] - $gap)}]
        error "$command: gate length $l um leaves no room for the gate riser, the shortest is [format %g [expr {$shortest / 1000.0}]] um"
    }
    return [list $finger $length $shape]
}

# Draws the units of items, D for a dummy, with their diffusion bottom at
# y.  Each unit starts at the x of its item in places.  Returns the placed
# items with their drain and source columns, the net of every column, keyed
# by the column's centre, and the dummy ties.
#
# With split each item is half a unit, an island of half its fingers.  The
# halves right of the row's centre are mirrored, so that a device's halves
# face the centre alike on both sides, even where a half ends in a drain.
proc ::powkeel::draw_row {type w l fingers series finger items places y nets rail {split 0}} {
    set devices [llength [lsearch -all -not -exact $items D]]
    set half [expr {$fingers / 2}]
    set placed {}
    set column_net [dict create]
    set dummy_ties {}
    set index 0
    set device 0
    foreach item $items x $places {
        if {$item eq "D"} {
            set unit [mos_unit $type $x $y [expr {$finger / 1000.0}] $l 1]
            set centres [dict get $unit columns]
            foreach centre $centres {
                dict set column_net $centre $rail
            }
            set tie [expr {$index == 0 ? [lindex $centres 0] : [lindex $centres end]}]
            lappend dummy_ties [list $tie [lindex [dict get $unit gates] 0]]
            lappend placed [dict create item $item x $x unit $unit]
            incr index
            continue
        }

        set mirrored 0
        if {$split} {
            set unit [mos_unit $type $x $y [expr {$half * $finger / 1000.0}] $l $half]
            set mirrored [expr {2 * $device >= $devices}]
        } else {
            set unit [mos_unit $type $x $y $w $l $fingers $series]
        }
        set roles [dict create drain {} source {}]
        set centres [dict get $unit columns]
        set last [expr {[llength $centres] - 1}]
        set i 0
        foreach centre $centres {
            set from_source [expr {$mirrored ? $last - $i : $i}]
            set role [expr {$from_source % 2 ? "drain" : "source"}]
            dict set column_net $centre [dict get $nets $item $role]
            dict lappend roles $role $centre
            incr i
        }
        lappend placed [dict create item $item x $x unit $unit \
            drains [dict get $roles drain] sources [dict get $roles source]]
        incr index
        incr device
    }
    return [dict create placed $placed columns $column_net ties $dummy_ties]
}

# Joins a drawn row at y to its tracks: every column to the track of its
# net, the gate bus and one riser a unit, and the dummies' gates to their
# outer column.
proc ::powkeel::wire_row {row nets track_y shape finger y} {
    set metal_half [expr {[rule contact] / 2 + [rule metal1_enclose_cut]}]
    dict for {centre net} [dict get $row columns] {
        set track [dict get $track_y $net]
        if {$track > $y} {
            draw [layer metal1] [expr {$centre - $metal_half}] $y [expr {$centre + $metal_half}] $track
        } else {
            draw [layer metal1] [expr {$centre - $metal_half}] $track [expr {$centre + $metal_half}] [expr {$y + $finger}]
        }
        via1_at $centre $track
    }

    # GATE BUS
    # Neighbouring units on one gate net share a bus at the height of the
    # poly contacts, and each unit has one riser.  The bus is local
    # interconnect, or poly where the kit has none, since metal1 there would
    # cross the drain columns.
    set pad_bottom [expr {$y + [dict get $shape pad_bottom]}]
    set pad_top [expr {$y + [dict get $shape pad_top]}]
    set contact_half [expr {[rule contact] / 2}]
    set end [rule metal1_end_enclose_cut]
    set groups {}
    set previous ""
    foreach entry [dict get $row placed] {
        set item [dict get $entry item]
        if {$item eq "D"} {
            set previous ""
            continue
        }
        set gates [dict get $entry unit gates]
        set net [dict get $nets $item gate]
        if {$net eq $previous} {
            lset groups end 2 [lindex $gates end 1]
        } else {
            lappend groups [list $net [lindex $gates 0 0] [lindex $gates end 1]]
        }
        set previous $net

        lassign [lindex $gates 0] left right
        set centre [expr {($left + $right) / 2}]
        set centre [expr {$centre - $centre % 5}]
        set gate_y [dict get $track_y $net]
        if {[has_local]} {
            draw [layer local_via] [expr {$centre - $contact_half}] $pad_bottom [expr {$centre + $contact_half}] $pad_top
        }
        draw [layer metal1] [expr {$centre - $metal_half}] [expr {$pad_bottom - $end}] [expr {$centre + $metal_half}] $gate_y
        via1_at $centre $gate_y
    }
    set poly_over [rule poly_enclose_poly_contact]
    foreach group $groups {
        lassign $group net left right
        if {[has_local]} {
            draw [layer local] $left $pad_bottom $right $pad_top
        } else {
            draw [layer poly] $left [expr {$pad_bottom - $poly_over}] $right [expr {$pad_top + $poly_over}]
        }
    }

    # DUMMY GATES TO THE RAIL
    # The outer column rises to the gate's pad and joins it, on local
    # interconnect or else on metal1.
    set column_top [expr {$y + $finger - [rule diffusion_enclose_contact]}]
    foreach tie [dict get $row ties] {
        lassign $tie centre gate
        lassign $gate left right
        if {[has_local]} {
            set top_of_column [expr {$column_top + [rule local_enclose_contact]}]
            draw [layer local] [expr {$centre - $contact_half}] $top_of_column [expr {$centre + $contact_half}] $pad_top
            draw [layer local] [expr {min($centre - $contact_half, $left)}] $pad_bottom [expr {max($centre + $contact_half, $right)}] $pad_top
        } else {
            set inset [rule poly_enclose_poly_contact]
            draw [layer metal1] [expr {$centre - $metal_half}] $column_top [expr {$centre + $metal_half}] [expr {$pad_top + $end}]
            draw [layer metal1] [expr {min($centre - $metal_half, $left + $inset)}] [expr {$pad_bottom - $end}] \
                [expr {max($centre + $metal_half, $right - $inset)}] [expr {$pad_top + $end}]
        }
    }
}

# Drain and gate nets of a row, drains first, and its source nets, each
# once, in the order of the row.
proc ::powkeel::row_tracks {row nets} {
    set above {}
    set below {}
    foreach letter [split $row ""] {
        set drain [dict get $nets $letter drain]
        set source [dict get $nets $letter source]
        if {$drain ni $above} {
            lappend above $drain
        }
        if {$source ni $below && $source ni $above} {
            lappend below $source
        }
    }
    foreach letter [split $row ""] {
        set gate [dict get $nets $letter gate]
        if {$gate ni $above && $gate ni $below} {
            lappend above $gate
        }
    }
    return [list $above $below]
}
