namespace eval ::powkeel {
    namespace export mos_unit mos_array cascode_array res_strips guard_ring draw box_nm box_read mark_port via2_at label_box
}

# DRAWING

# Magic's commands fail with an empty message when called from inside a
# namespace, so they are run at the global level.
proc ::powkeel::magic_do {args} {
    uplevel #0 $args
}

# Sets Magic's box to a rectangle given in nm.  The values carry Magic's
# suffix for internal units, because the sg13g2 start-up file switches the
# units to microns.
proc ::powkeel::box_nm {x1 y1 x2 y2} {
    variable kit
    set step [dict get $kit internal_nm]
    magic_do box values [expr {$x1 / $step}]i [expr {$y1 / $step}]i [expr {$x2 / $step}]i [expr {$y2 / $step}]i
}

# Magic's box in nm, whatever units are set.
proc ::powkeel::box_read {} {
    variable kit
    set saved [magic_do units]
    magic_do units internal
    set values [magic_do box values]
    magic_do units {*}$saved
    set step [dict get $kit internal_nm]
    return [lmap value $values {expr {$value * $step}}]
}

proc ::powkeel::draw {layer x1 y1 x2 y2} {
    variable kit
    variable known_layers
    if {![info exists known_layers]} {
        set known_layers [magic_do tech layers *]
    }
    if {$layer ni $known_layers} {
        error "powkeel: Magic has no layer \"$layer\" in this technology"
    }
    set step [dict get $kit internal_nm]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "powkeel: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % $step} {
            error "powkeel: $layer rectangle $x1 $y1 $x2 $y2 is off the $step nm grid"
        }
    }
    box_nm $x1 $y1 $x2 $y2
    magic_do paint $layer
}

proc ::powkeel::mark_port {name index layer x1 y1 x2 y2} {
    box_nm $x1 $y1 $x2 $y2
    magic_do label $name c $layer
    magic_do port make $index
}

# The box of a label of the edit cell in nm, with the box in internal
# units.  Magic's findlabel leaves the box where it was when no label
# matches, so the box is first parked where no label can be.
proc ::powkeel::label_box {name} {
    variable kit
    set far [expr {-40000000 * [dict get $kit internal_nm]}]
    box_nm $far $far $far $far
    magic_do findlabel $name
    set found [box_read]
    if {[lindex $found 0] == $far && [lindex $found 1] == $far} {
        error "powkeel: the cell [magic_do cellname list self] has no label $name"
    }
    return $found
}

# Whether the kit has local interconnect between contacts and metal1.
proc ::powkeel::has_local {} {
    return [expr {[layer local] ne ""}]
}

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

# The landing over a gate's poly contact, which spans the gate from left to
# right and the contact from bottom to top.  On local interconnect it covers
# the whole span.  On metal1 it keeps to the contact across the gate, so
# that it keeps the metal1 space to the source and drain columns beside it.
proc ::powkeel::gate_pad {left right bottom top} {
    if {[has_local]} {
        draw [layer local] $left $bottom $right $top
        return [list $left $bottom $right $top]
    }
    set inset [rule poly_enclose_poly_contact]
    set end [rule metal1_end_enclose_cut]

    # A short gate gives a pad under the metal1 area minimum, so the pad
    # grows along the gate, in whole grid steps on each side.
    if {[dict exists $::powkeel::kit rule metal1_area_min]} {
        set width [expr {$right - $left - 2 * $inset}]
        set height [expr {$top - $bottom + 2 * $end}]
        set short [expr {[rule metal1_area_min] - $width * $height}]
        if {$short > 0} {
            set step [dict get $::powkeel::kit grid]
            set grow [expr {int(ceil($short / (2.0 * $width * $step))) * $step}]
            set end [expr {$end + $grow}]
        }
    }
    set pad [list [expr {$left + $inset}] [expr {$bottom - $end}] [expr {$right - $inset}] [expr {$top + $end}]]
    draw [layer metal1] {*}$pad
    return $pad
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

# UNIT GEOMETRY

# A column keeps the larger of the diffusion enclosure and the gate space
# on both sides of its contacts, since a column between two fingers has a
# gate on each side.
proc ::powkeel::column_width {} {
    set side [expr {max([rule diffusion_enclose_contact], [rule contact_to_gate])}]
    return [expr {[rule contact] + 2 * $side}]
}

# Lengths in nm of a unit with the given finger width, gate length, finger
# count and gates in series per finger, without drawing anything.
proc ::powkeel::unit_shape {finger length fingers {series 1}} {
    set column [column_width]
    set stack [expr {$series * $length + ($series - 1) * [rule stack_gap]}]
    set pitch [expr {$column + $stack}]
    set pad_bottom [expr {$finger + [rule poly_contact_to_diffusion]}]
    set pad_top [expr {$pad_bottom + [rule contact]}]
    return [dict create column $column pitch $pitch \
        width [expr {$fingers * $pitch + $column}] \
        pad_bottom $pad_bottom pad_top $pad_top \
        poly_top [expr {$pad_top + [rule poly_enclose_poly_contact]}] \
        poly_bottom [expr {-[rule poly_endcap]}]]
}

proc ::powkeel::check_unit {type w l fingers} {
    device $type
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "mos_unit: fingers must be a whole number of at least 1, got \"$fingers\""
    }
    set width [nm $w width]
    set length [nm $l length]
    if {$width % $fingers || ($width / $fingers) % [dict get $::powkeel::kit grid]} {
        error "mos_unit: width $w um does not split into $fingers fingers on the grid"
    }
    set finger [expr {$width / $fingers}]
    if {$finger < [rule gate_width_min]} {
        error "mos_unit: finger width [format %g [expr {$finger / 1000.0}]] um is below the kit minimum of [format %g [expr {[rule gate_width_min] / 1000.0}]] um"
    }
    # The gate contact needs poly enclosure on both sides of a full contact.
    set narrowest [expr {[rule contact] + 2 * [rule poly_enclose_poly_contact]}]
    if {$length < $narrowest} {
        error "mos_unit: gate length $l um is below [expr {$narrowest / 1000.0}] um, the shortest gate that takes a contact"
    }
    return [list $finger $length]
}

# One transistor unit with its left diffusion edge at x and its diffusion
# bottom at y.  Columns alternate source and drain from the left.  With
# series above 1 each finger is that many gates in series on one diffusion,
# contacted only at its ends.  Returns the column centres and the gate spans
# in nm.
proc ::powkeel::mos_unit {type x y w l {fingers 2} {series 1}} {
    lassign [check_unit $type $w $l $fingers] finger length
    if {![string is integer -strict $series] || $series < 1} {
        error "mos_unit: series must be a whole number of at least 1, got \"$series\""
    }
    set spec [device $type]
    set shape [unit_shape $finger $length $fingers $series]
    set column [dict get $shape column]
    set pitch [dict get $shape pitch]
    set width [dict get $shape width]

    draw [dict get $spec diffusion] $x $y [expr {$x + $width}] [expr {$y + $finger}]

    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        for {set j 0} {$j < $series} {incr j} {
            set left [expr {$x + $column + $i * $pitch + $j * ($length + [rule stack_gap])}]
            set right [expr {$left + $length}]
            draw [dict get $spec transistor] $left $y $right [expr {$y + $finger}]
            draw [layer poly] $left [expr {$y + [dict get $shape poly_bottom]}] $right $y
            draw [layer poly] $left [expr {$y + $finger}] $right [expr {$y + [dict get $shape poly_top]}]
            set inset [rule poly_enclose_poly_contact]
            draw [layer poly_contact] [expr {$left + $inset}] [expr {$y + [dict get $shape pad_bottom]}] \
                [expr {$right - $inset}] [expr {$y + [dict get $shape pad_top]}]
            gate_pad $left $right [expr {$y + [dict get $shape pad_bottom]}] [expr {$y + [dict get $shape pad_top]}]
            lappend gates [list $left $right]
        }
    }

    set columns {}
    set enclose [rule diffusion_enclose_contact]
    for {set i 0} {$i <= $fingers} {incr i} {
        set centre [expr {$x + $i * $pitch + $column / 2}]
        contact_column [dict get $spec contact] $centre [expr {$y + $enclose}] [expr {$y + $finger - $enclose}]
        lappend columns $centre
    }
    return [dict create columns $columns gates $gates shape $shape finger $finger length $length]
}

# GUARD RING

# A closed tap ring whose hole is the rectangle x1 y1 x2 y2, contacted on all
# four sides, with local interconnect and metal1 over its whole width.
# Returns the outer edge.
proc ::powkeel::guard_ring {type x1 y1 x2 y2} {
    set spec [device $type]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "guard_ring: empty hole $x1 $y1 $x2 $y2"
    }
    set ring [rule ring_width]
    set inset [rule tap_enclose_contact]
    set outer [list [expr {$x1 - $ring}] [expr {$y1 - $ring}] [expr {$x2 + $ring}] [expr {$y2 + $ring}]]
    lassign $outer ox1 oy1 ox2 oy2

    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $oy1 $x1 $oy2] [list $x2 $oy1 $ox2 $oy2]]
    foreach side $sides {
        draw [dict get $spec tap] {*}$side
    }
    set cx1 [expr {$ox1 + $inset}]
    set cy1 [expr {$oy1 + $inset}]
    set cx2 [expr {$ox2 - $inset}]
    set cy2 [expr {$oy2 - $inset}]
    set contact_sides [list \
        [list $cx1 $cy1 $cx2 [expr {$y1 - $inset}]] [list $cx1 [expr {$y2 + $inset}] $cx2 $cy2] \
        [list $cx1 $cy1 [expr {$x1 - $inset}] $cy2] [list [expr {$x2 + $inset}] $cy1 $cx2 $cy2]]
    foreach side $contact_sides {
        draw [dict get $spec tap_contact] {*}$side
        if {[has_local]} {
            draw [layer local_via] {*}$side
        }
    }
    foreach side $sides {
        if {[has_local]} {
            draw [layer local] {*}$side
        }
        draw [layer metal1] {*}$side
    }

    set well [dict get $spec well]
    if {$well ne ""} {
        set grow [rule well_enclose_tap]
        draw $well [expr {$ox1 - $grow}] [expr {$oy1 - $grow}] [expr {$ox2 + $grow}] [expr {$oy2 + $grow}]
    }
    return $outer
}

# TRACKS AND FRAME

# Places metal2 tracks above top and below bottom, in list order outwards.
# Returns the centre of every track and its half width.
proc ::powkeel::place_tracks {above below widths top bottom} {
    set space [expr {[rule track_pitch] - [rule track_width]}]
    set track_half [dict create]
    foreach net [concat $above $below] {
        set width [rule track_width]
        if {[dict exists $widths $net]} {
            set width [dict get $widths $net]
        }
        dict set track_half $net [expr {$width / 2}]
    }
    set track_y [dict create]
    set edge [expr {$top + [rule ring_clearance] / 2}]
    foreach net $above {
        set half [dict get $track_half $net]
        dict set track_y $net [expr {$edge + $half}]
        set edge [expr {$edge + 2 * $half + $space}]
    }
    set edge [expr {$bottom - [rule ring_clearance] / 2}]
    foreach net $below {
        set half [dict get $track_half $net]
        dict set track_y $net [expr {$edge - $half}]
        set edge [expr {$edge - 2 * $half - $space}]
    }
    return [dict create y $track_y half $track_half above $above below $below]
}

# The ring around everything from left to right and between the outermost
# tracks, the tracks across it, the rail joined to the ring and the port
# labels at the left edge.  extra lists further tracks inside, as {net y
# half}, such as those between two rows.  Returns the ring's outer edge and
# its hole.
proc ::powkeel::frame {type tracks left right top bottom rail ports {extra {}}} {
    set track_y [dict get $tracks y]
    set track_half [dict get $tracks half]
    set above [dict get $tracks above]
    set below [dict get $tracks below]
    set clearance [rule ring_clearance]
    if {[llength $above]} {
        set last [lindex $above end]
        set top [expr {[dict get $track_y $last] + [dict get $track_half $last]}]
    }
    if {[llength $below]} {
        set last [lindex $below end]
        set bottom [expr {[dict get $track_y $last] - [dict get $track_half $last]}]
    }
    set hole [list [expr {$left - $clearance}] [expr {$bottom - $clearance}] \
        [expr {$right + $clearance}] [expr {$top + $clearance}]]

    # LATCH-UP REACH
    # No point of the hole lies further from the ring than half the hole's
    # shorter side.
    if {[dict exists $::powkeel::kit rule tap_reach]} {
        lassign $hole hx1 hy1 hx2 hy2
        set farthest [expr {min($hx2 - $hx1, $hy2 - $hy1) / 2}]
        if {$farthest > [rule tap_reach]} {
            error "powkeel: the ring leaves a point [format %g [expr {$farthest / 1000.0}]] um from its taps, past the [format %g [expr {[rule tap_reach] / 1000.0}]] um that the kit allows"
        }
    }

    set outer [guard_ring $type {*}$hole]
    lassign $outer ox1 oy1 ox2 oy2

    # TRACKS ACROSS THE RING
    set all {}
    foreach {net y} $track_y {
        lappend all [list $net $y [dict get $track_half $net]]
    }
    lappend all {*}$extra
    foreach track $all {
        lassign $track net y half
        draw [layer metal2] $ox1 [expr {$y - $half}] $ox2 [expr {$y + $half}]
    }

    # RAIL TO RING
    # One via area at each side spans each rail track, and Magic cuts it
    # into an array of vias.
    set ring_centre [expr {[rule ring_width] / 2}]
    set via_half [expr {[rule via1] / 2}]
    if {[lsearch -index 0 -exact $all $rail] < 0} {
        error "powkeel: rail $rail has no track"
    }
    foreach track $all {
        lassign $track net y half
        if {$net ne $rail} {
            continue
        }
        set reach [expr {$half - [rule metal_enclose_via1]}]
        foreach centre [list [expr {$ox1 + $ring_centre}] [expr {$ox2 - $ring_centre}]] {
            draw [layer via1] [expr {$centre - $via_half}] [expr {$y - $reach}] [expr {$centre + $via_half}] [expr {$y + $reach}]
        }
    }

    # PORTS
    set index 1
    foreach net $ports {
        set found [lsearch -index 0 -exact -inline $all $net]
        if {$found eq ""} {
            error "powkeel: port $net has no track"
        }
        lassign $found - y half
        mark_port $net $index [layer metal2] $ox1 [expr {$y - $half}] [expr {$ox1 + [rule ring_width]}] [expr {$y + $half}]
        incr index
    }
    return [dict create outer $outer hole $hole]
}

# ARRAY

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

# MOS ARRAY

# Units in a pattern of device letters.  A unit has an even finger count,
# so that both its outer columns are sources, or one finger of several
# gates in series with its source on the left.  Drain nets and gate nets
# run on metal2 tracks above the row, source nets and the rail below it.
# Each device takes the gate of -gate unless its nets name one.  A
# one-finger dummy closes each end with gate, source and drain on the rail,
# unless -dummies is 0.  Returns the places of tracks, ring and units in nm.
#
# Every unit is its own diffusion island, one island space from the next.
# A source column shared by two units carries twice the current of an end
# column, and its contact drop set the ratio error of the library cases, so
# no column is shared.  A pattern in lower case draws each letter as half a
# unit, an island of half its fingers.
proc ::powkeel::mos_array {args} {
    set options [array_options $args]
    dict with options {}
    set type ${-type}
    set rail ${-rail}
    set series ${-series}
    lassign [row_nets mos_array ${-rows} ${-nets} [expr {[info exists -gate] ? ${-gate} : ""}]] row nets split
    if {${-dummies} ni {0 1}} {
        error "mos_array: -dummies takes 0 or 1, got \"${-dummies}\""
    }
    lassign [row_shape mos_array $type ${-w} ${-l} ${-fingers} $series $split] finger length shape

    # PLACEMENT
    set items [split $row ""]
    if {${-dummies}} {
        set items [list D {*}$items D]
    }
    set dummy_width [dict get [unit_shape $finger $length 1] width]
    set x 0
    set places {}
    foreach item $items {
        lappend places $x
        set width [expr {$item eq "D" ? $dummy_width : [dict get $shape width]}]
        set right [expr {$x + $width}]
        set x [expr {$right + [rule island_space]}]
    }
    set drawn [draw_row $type ${-w} ${-l} ${-fingers} $series $finger $items $places 0 $nets $rail $split]

    # TRACKS
    lassign [row_tracks $row $nets] above below
    if {$rail ni $above && $rail ni $below} {
        lappend below $rail
    }
    # A source track carries the current of all its units, and its drop
    # along the row is what the array's ratio error is made of, so source
    # tracks are drawn wider.
    set widths [dict create]
    foreach letter [split $row ""] {
        dict set widths [dict get $nets $letter source] [rule source_track_width]
    }
    set tracks [place_tracks $above $below $widths [dict get $shape poly_top] [dict get $shape poly_bottom]]
    set track_y [dict get $tracks y]
    wire_row $drawn $nets $track_y $shape $finger 0

    # RING, TRACKS AND PORTS
    set frame [frame $type $tracks 0 $right [dict get $shape poly_top] [dict get $shape poly_bottom] $rail ${-ports}]
    return [dict create tracks $track_y outer [dict get $frame outer] hole [dict get $frame hole] items [dict get $drawn placed]]
}

# CASCODE ARRAY

# A mos_array row with a matched cascode row stacked above it: the same
# pattern, one cascode unit centred over each unit and each dummy, its own
# gate bus and a dummy at each end.  Each cascode's source must be the
# drain of the unit below it.  The tracks between the rows carry the lower
# row's gates, the joined drains and sources, and the rail for the upper
# dummies; the cascode drains and gates run above the upper row.  A net on
# tracks both between and above the rows is joined on metal3 over the
# ring's right side.  Returns the places of tracks, ring and units in nm.
proc ::powkeel::cascode_array {args} {
    set cascode_keys {-cascode_w -cascode_l -cascode_fingers -cascode_rows -cascode_nets -cascode_gate}
    set options [array_options $args cascode_array $cascode_keys]
    if {![dict exists $options -cascode_fingers]} {
        dict set options -cascode_fingers 2
    }
    foreach key {-cascode_w -cascode_l -cascode_rows -cascode_nets} {
        if {![dict exists $options $key]} {
            error "cascode_array: option $key is required"
        }
    }
    if {[dict get $options -dummies] != 1} {
        error "cascode_array: both rows end in dummies, so -dummies takes only 1"
    }
    dict with options {}
    set type ${-type}
    set rail ${-rail}
    lassign [row_nets cascode_array ${-rows} ${-nets} [expr {[info exists -gate] ? ${-gate} : ""}]] row nets split
    lassign [row_nets cascode_array ${-cascode_rows} ${-cascode_nets} \
        [expr {[info exists -cascode_gate] ? ${-cascode_gate} : ""}]] upper upper_nets upper_split

    # MATCHED PATTERN
    if {$upper_split != $split} {
        set halves [expr {$split ? "the row" : "the cascode row"}]
        error "cascode_array: $halves alone is drawn in half units, in \"[lindex ${-rows} 0]\" and \"[lindex ${-cascode_rows} 0]\""
    }
    if {[string length $upper] != [string length $row]} {
        error "cascode_array: the cascode row \"$upper\" has [string length $upper] units and the row \"$row\" has [string length $row]"
    }
    for {set index 0} {$index < [string length $row]} {incr index} {
        if {[string index $upper $index] ne [string index $row $index]} {
            error "cascode_array: the cascode row \"$upper\" differs from the row \"$row\" at unit [expr {$index + 1}]"
        }
    }
    foreach letter [lsort -unique [split $row ""]] {
        set drain [dict get $nets $letter drain]
        if {[dict get $upper_nets $letter source] ne $drain} {
            error "cascode_array: the cascode of $letter has source [dict get $upper_nets $letter source], not $drain, the drain of its unit"
        }
    }

    lassign [row_shape cascode_array $type ${-w} ${-l} ${-fingers} ${-series} $split] finger length shape
    lassign [row_shape cascode_array $type ${-cascode_w} ${-cascode_l} ${-cascode_fingers} 1 $split] \
        upper_finger upper_length upper_shape

    # SLOTS
    # Each slot is as wide as the wider of its two units, which sit centred
    # in it on the grid.
    set items [list D {*}[split $row ""] D]
    set grid [dict get $::powkeel::kit grid]
    set widths [dict create \
        lower [dict get $shape width] upper [dict get $upper_shape width] \
        lower_dummy [dict get [unit_shape $finger $length 1] width] \
        upper_dummy [dict get [unit_shape $upper_finger $upper_length 1] width]]
    set x 0
    set lower_places {}
    set upper_places {}
    foreach item $items {
        set suffix [expr {$item eq "D" ? "_dummy" : ""}]
        set lower_width [dict get $widths lower$suffix]
        set upper_width [dict get $widths upper$suffix]
        set slot [expr {max($lower_width, $upper_width)}]
        lappend lower_places [expr {$x + ($slot - $lower_width) / 2 / $grid * $grid}]
        lappend upper_places [expr {$x + ($slot - $upper_width) / 2 / $grid * $grid}]
        set right [expr {$x + $slot}]
        set x [expr {$right + [rule island_space]}]
    }

    # TRACKS
    # Between the rows the lower gates come first, so that their risers end
    # below the joined drains and sources, and the rail comes last.
    lassign [row_tracks $row $nets] lower_above below
    lappend below $rail
    set source_widths [dict create]
    foreach letter [split $row ""] {
        dict set source_widths [dict get $nets $letter source] [rule source_track_width]
    }
    set drain_nets [lmap letter [split $row ""] {dict get $nets $letter drain}]
    set drains [lmap net $lower_above {expr {$net in $drain_nets ? $net : [continue]}}]
    set gates [lmap net $lower_above {expr {$net in $drain_nets ? [continue] : $net}}]
    set between [concat $gates $drains [list $rail]]
    set below_tracks [place_tracks {} $below $source_widths [dict get $shape poly_top] [dict get $shape poly_bottom]]
    set between_tracks [place_tracks $between {} {} [dict get $shape poly_top] 0]

    set last [lindex $between end]
    set between_top [expr {[dict get $between_tracks y $last] + [dict get $between_tracks half $last]}]
    set upper_y [expr {$between_top + [rule ring_clearance] / 2 - [dict get $upper_shape poly_bottom]}]
    set upper_y [expr {($upper_y + $grid - 1) / $grid * $grid}]
    lassign [row_tracks $upper $upper_nets] above
    set upper_tracks [place_tracks $above {} {} [expr {$upper_y + [dict get $upper_shape poly_top]}] 0]

    # ROWS
    set lower_drawn [draw_row $type ${-w} ${-l} ${-fingers} ${-series} $finger $items $lower_places 0 $nets $rail $split]
    set upper_drawn [draw_row $type ${-cascode_w} ${-cascode_l} ${-cascode_fingers} 1 $upper_finger \
        $items $upper_places $upper_y $upper_nets $rail $split]
    set lower_y [dict merge [dict get $between_tracks y] [dict get $below_tracks y]]
    wire_row $lower_drawn $nets $lower_y $shape $finger 0
    set upper_track_y [dict get $upper_tracks y]
    foreach net [list {*}$drains $rail] {
        dict set upper_track_y $net [dict get $between_tracks y $net]
    }
    wire_row $upper_drawn $upper_nets $upper_track_y $upper_shape $upper_finger $upper_y

    # JOINED DRAINS AND SOURCES
    # In each slot one metal1 bar on the track joins the lower unit's drain
    # columns and the cascode's source columns, which would otherwise leave
    # pads of one net closer than the metal1 space.
    set side [expr {[rule via1] / 2 + [rule metal1_side_enclose_via1]}]
    set pad [expr {[rule via1] / 2 + [rule metal_enclose_via1]}]
    foreach lower [dict get $lower_drawn placed] upper [dict get $upper_drawn placed] {
        set item [dict get $lower item]
        if {$item eq "D"} {
            continue
        }
        set centres [concat [dict get $lower drains] [dict get $upper sources]]
        set y [dict get $between_tracks y [dict get $nets $item drain]]
        draw [layer metal1] [expr {[tcl::mathfunc::min {*}$centres] - $side}] [expr {$y - $pad}] \
            [expr {[tcl::mathfunc::max {*}$centres] + $side}] [expr {$y + $pad}]
    }

    # RING, TRACKS AND PORTS
    set tracks [dict create \
        y [dict merge [dict get $below_tracks y] [dict get $upper_tracks y]] \
        half [dict merge [dict get $below_tracks half] [dict get $upper_tracks half]] \
        above $above below $below]
    set extra {}
    foreach net $between {
        lappend extra [list $net [dict get $between_tracks y $net] [dict get $between_tracks half $net]]
    }
    set frame [frame $type $tracks 0 $right [expr {$upper_y + [dict get $upper_shape poly_top]}] \
        [dict get $shape poly_bottom] $rail ${-ports} $extra]
    lassign [dict get $frame outer] ox1 oy1 ox2 oy2

    # NETS ON TWO BANDS
    # A net with tracks between and above the rows, or below, is joined by
    # a metal3 riser over the ring's right side, one via2 pitch inwards for
    # each further net.
    set bands [dict create]
    foreach {band net_list} [list below $below between $between above $above] {
        foreach net $net_list {
            if {$net ne $rail} {
                dict lappend bands $net $band
            }
        }
    }
    set track_of [dict create below $below_tracks between $between_tracks above $upper_tracks]
    set pitch [expr {[rule via2] + 2 * [rule metal3_enclose_via2] + [rule metal3_space]}]
    set riser_x [expr {$ox2 - [rule ring_width] / 2}]
    dict for {net found} $bands {
        if {[llength $found] < 2} {
            continue
        }
        set ys [lmap band $found {dict get $track_of $band y $net}]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set half [expr {[rule via2] / 2 + [rule metal3_enclose_via2]}]
        draw [layer metal3] [expr {$riser_x - $half}] [expr {$low - $half}] [expr {$riser_x + $half}] [expr {$high + $half}]
        foreach y $ys {
            via2_at $riser_x $y
        }
        set riser_x [expr {$riser_x - $pitch}]
    }

    return [dict create tracks $lower_y cascode_tracks $upper_track_y outer [dict get $frame outer] \
        hole [dict get $frame hole] items [dict get $lower_drawn placed] cascode_items [dict get $upper_drawn placed] \
        cascode_y $upper_y]
}

# RESISTOR STRIPS

proc ::powkeel::strip_options {arguments} {
    set options [dict create -ports {}]
    foreach {key value} $arguments {
        if {$key ni {-w -l -count -nets -rail -ports}} {
            error "res_strips: unknown option \"$key\""
        }
        dict set options $key $value
    }
    foreach key {-w -l -count -nets} {
        if {![dict exists $options $key]} {
            error "res_strips: option $key is required"
        }
    }
    if {![dict exists $options -rail]} {
        dict set options -rail [dict get [device nfet] rail]
    }
    foreach key {a_force a_sense b_force b_sense} {
        if {![dict exists [dict get $options -nets] $key]} {
            error "res_strips: -nets has no $key net"
        }
    }
    return $options
}

# Equal resistor strips side by side, joined in series at alternate ends,
# with a dummy strip at each side whose heads are tied to the ring.  End a
# of the chain is the bottom head of the first strip and end b the free
# head of the last.  Each end has a force and a sense tap, each its own
# metal1 riser to its own metal2 track.  Tracks for bottom heads run below
# the strips and those for top heads above.  Lengths are in um, and -l is
# the model length of one strip.
#
# A kit's head contacts are columns along the strip, or one row across it
# at a fixed distance from the body.
proc ::powkeel::res_strips {args} {
    variable kit
    set options [strip_options $args]
    dict with options {}
    set nets ${-nets}
    set rail ${-rail}

    if {![dict exists $kit resistor] || ![dict exists $kit layer resistor_head]} {
        error "res_strips: kit [dict get $kit name] has no resistor strip facts"
    }
    set count ${-count}
    if {![string is integer -strict $count] || $count < 1} {
        error "res_strips: the strip count must be a whole number of at least 1, got \"$count\""
    }
    set width [nm ${-w} width]
    if {[dict exists $kit resistor widths]} {
        set offered [dict get $kit resistor widths]
        if {$width ni $offered} {
            set list {}
            foreach value $offered {
                lappend list [format %g [expr {$value / 1000.0}]]
            }
            error "res_strips: the kit offers no strip ${-w} um wide, only [join $list {, }] um"
        }
    } elseif {$width < [dict get $kit resistor width_min]} {
        error "res_strips: a strip ${-w} um wide is narrower than the kit's [format %g [expr {[dict get $kit resistor width_min] / 1000.0}]] um"
    }
    set body [expr {[nm ${-l} length] - [dict get $kit resistor length_added]}]
    if {$body <= 0} {
        error "res_strips: a strip of ${-l} um leaves no body between its heads"
    }
    set rows [expr {[dict get $kit resistor contacts] eq "row"}]
    set metal_half [expr {[rule contact] / 2 + [rule metal1_enclose_cut]}]
    set end [rule metal1_end_enclose_cut]
    if {$rows} {
        # Each tap row keeps the metal1 space to its neighbour in the
        # middle of the strip.
        set tap_half [expr {($width / 2 - [rule metal1_space]) / 2 - $end}]
        set tap_half [expr {$tap_half - $tap_half % 5}]
        set room [expr {$tap_half >= [rule contact] / 2 && $width / 4 - $tap_half >= [rule poly_enclose_poly_contact]}]
    } else {
        set room [expr {$width >= 4 * $metal_half + [rule metal1_space]}]
    }
    if {!$room} {
        error "res_strips: a strip ${-w} um wide has no room for a force and a sense tap"
    }
    set head [rule resistor_head]
    set pitch [expr {$width + [rule resistor_space]}]

    # STRIPS AND HEADS
    set heads [dict create bottom [list [expr {-$head}] 0] top [list $body [expr {$body + $head}]]]
    for {set k 0} {$k <= $count + 1} {incr k} {
        set x [expr {$k * $pitch}]
        draw [layer resistor] $x 0 [expr {$x + $width}] $body
        foreach {side span} $heads {
            lassign $span y1 y2
            draw [layer resistor_head] $x $y1 [expr {$x + $width}] $y2
            if {[has_local]} {
                draw [layer local] $x $y1 [expr {$x + $width}] $y2
            }
        }
    }
    set right [expr {($count + 1) * $pitch + $width}]

    # CONTACT ROWS
    # The band of the contact row of each head, and the span of a row
    # across a whole strip, with the poly enclosure at both sides.
    if {$rows} {
        set offset [rule resistor_contact_offset]
        set bands [dict create \
            bottom [list [expr {-$offset - [rule contact]}] [expr {-$offset}]] \
            top [list [expr {$body + $offset}] [expr {$body + $offset + [rule contact]}]]]
        set across [rule poly_enclose_poly_contact]
    }

    # SERIES JOINTS
    # Each joint is strapped on metal1.  The extracted joint on local
    # interconnect alone came to about 60 ohm, which lowered Iout by 2 %.
    set inset [expr {$head / 10}]
    set inset [expr {$inset - $inset % 5}]
    for {set k 1} {$k < $count} {incr k} {
        set side [expr {$k % 2 ? "top" : "bottom"}]
        lassign [dict get $heads $side] y1 y2
        set x [expr {$k * $pitch}]
        if {$rows} {
            lassign [dict get $bands $side] band_bottom band_top
            foreach strip [list $k [expr {$k + 1}]] {
                set left [expr {$strip * $pitch + $across}]
                draw [layer resistor_contact] $left $band_bottom [expr {$left + $width - 2 * $across}] $band_top
            }
            draw [layer metal1] [expr {$x + $across - $end}] $band_bottom \
                [expr {$x + $pitch + $width - $across + $end}] $band_top
            continue
        }
        draw [layer local] $x $y1 [expr {$x + $pitch + $width}] $y2
        set columns {}
        foreach strip [list $k [expr {$k + 1}]] {
            foreach quarter {1 3} {
                set centre [expr {$strip * $pitch + $quarter * $width / 4}]
                lappend columns [expr {$centre - $centre % 5}]
            }
        }
        foreach centre $columns {
            contact_column [layer resistor_head] $centre [expr {$y1 + $inset}] [expr {$y2 - $inset}]
        }
        draw [layer metal1] [expr {[lindex $columns 0] - $metal_half}] [expr {$y1 + $inset}] \
            [expr {[lindex $columns end] + $metal_half}] [expr {$y2 - $inset}]
    }

    # TAPS
    # A tap is placed by its strip, its head and its quarter of the strip
    # width.  Sense taps sit a quarter of the width from the left edge and
    # force taps a quarter from the right.
    set b_end [expr {$count % 2 ? "top" : "bottom"}]
    set taps [list \
        a_force [list 1 bottom 3] a_sense [list 1 bottom 1] \
        b_force [list $count $b_end 3] b_sense [list $count $b_end 1]]
    set above {}
    set below {}
    foreach {tap place} $taps {
        set net [dict get $nets $tap]
        if {[lindex $place 1] eq "top"} {
            if {$net ni $above} {
                lappend above $net
            }
        } elseif {$net ni $below} {
            lappend below $net
        }
    }
    if {$rail ni $above && $rail ni $below} {
        lappend below $rail
    }
    set tracks [place_tracks $above $below {} [expr {$body + $head}] [expr {-$head}]]
    set track_y [dict get $tracks y]

    foreach {tap place} $taps {
        lassign $place k side quarter
        lassign [dict get $heads $side] y1 y2
        set centre [expr {$k * $pitch + $quarter * $width / 4}]
        set centre [expr {$centre - $centre % 5}]
        set y [dict get $track_y [dict get $nets $tap]]
        # A riser ends where it covers the row, or where it meets the
        # column's own metal1.
        if {$rows} {
            lassign [dict get $bands $side] contact_bottom contact_top
            draw [layer resistor_contact] [expr {$centre - $tap_half}] $contact_bottom [expr {$centre + $tap_half}] $contact_top
            set riser_half [expr {$tap_half + $end}]
            set reach [expr {$side eq "bottom" ? $contact_top : $contact_bottom}]
        } else {
            contact_column [layer resistor_head] $centre [expr {$y1 + $inset}] [expr {$y2 - $inset}]
            set riser_half $metal_half
            set reach [expr {$side eq "bottom" ? $y1 + $inset : $y2 - $inset}]
        }
        if {$side eq "bottom"} {
            draw [layer metal1] [expr {$centre - $riser_half}] $y [expr {$centre + $riser_half}] $reach
        } else {
            draw [layer metal1] [expr {$centre - $riser_half}] $reach [expr {$centre + $riser_half}] $y
        }
        via1_at $centre $y
    }

    # DUMMY HEADS TO THE RING
    # On local interconnect, or else through a contact row on metal1.
    set ring_middle [expr {[rule ring_clearance] + [rule ring_width] / 2}]
    foreach {side span} $heads {
        lassign $span y1 y2
        if {$rows} {
            lassign [dict get $bands $side] y1 y2
            foreach x [list 0 [expr {$right - $width}]] {
                draw [layer resistor_contact] [expr {$x + $across}] $y1 [expr {$x + $width - $across}] $y2
            }
            set layer [layer metal1]
            set inner [expr {$width - $across + $end}]
        } else {
            set layer [layer local]
            set inner $width
        }
        draw $layer [expr {-$ring_middle}] $y1 $inner $y2
        draw $layer [expr {$right - $inner}] $y1 [expr {$right + $ring_middle}] $y2
    }

    # RING, TRACKS AND PORTS
    set frame [frame nfet $tracks 0 $right [expr {$body + $head}] [expr {-$head}] $rail ${-ports}]
    return [dict create tracks $track_y outer [dict get $frame outer] hole [dict get $frame hole] \
        pitch $pitch body $body]
}
