namespace eval ::powkeel {
    namespace export mos_unit mos_array guard_ring draw mark_port
}

# DRAWING

# Magic's commands fail with an empty message when called from inside a
# namespace, so they are run at the global level.
proc ::powkeel::magic_do {args} {
    uplevel #0 $args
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
    magic_do box values [expr {$x1 / $step}] [expr {$y1 / $step}] [expr {$x2 / $step}] [expr {$y2 / $step}]
    magic_do paint $layer
}

proc ::powkeel::mark_port {name index layer x1 y1 x2 y2} {
    variable kit
    set step [dict get $kit internal_nm]
    magic_do box values [expr {$x1 / $step}] [expr {$y1 / $step}] [expr {$x2 / $step}] [expr {$y2 / $step}]
    magic_do label $name c $layer
    magic_do port make $index
}

# A strip of contacts with its local interconnect and, on request, a local
# via and metal1 over it.  The strip runs along y.
proc ::powkeel::contact_column {contact cx y1 y2 {metal 1}} {
    set half [expr {[rule contact] / 2}]
    draw $contact [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
    set over [rule local_enclose_contact]
    draw [layer local] [expr {$cx - $half}] [expr {$y1 - $over}] [expr {$cx + $half}] [expr {$y2 + $over}]
    if {$metal} {
        draw [layer local_via] [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
        set side [expr {$half + [rule metal1_enclose_local_via]}]
        set end [rule metal1_end_enclose_local_via]
        draw [layer metal1] [expr {$cx - $side}] [expr {$y1 - $end}] [expr {$cx + $side}] [expr {$y2 + $end}]
    }
}

# A via1 landing at (cx, cy).  The extra metal1 enclosure runs along y and
# the metal2 enclosure along x, the directions of columns and tracks, so
# the pad is no wider than the via beside a neighbouring column.
proc ::powkeel::via1_at {cx cy} {
    set half [expr {[rule via1] / 2}]
    set pad [expr {$half + [rule metal_enclose_via1]}]
    draw [layer metal1] [expr {$cx - $half}] [expr {$cy - $pad}] [expr {$cx + $half}] [expr {$cy + $pad}]
    draw [layer metal2] [expr {$cx - $pad}] [expr {$cy - $half}] [expr {$cx + $pad}] [expr {$cy + $half}]
    draw [layer via1] [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
}

# UNIT GEOMETRY

proc ::powkeel::column_width {} {
    return [expr {[rule diffusion_enclose_contact] + [rule contact] + [rule contact_to_gate]}]
}

# Lengths in nm of a unit with the given finger width, gate length and
# finger count, without drawing anything.
proc ::powkeel::unit_shape {finger length fingers} {
    set column [column_width]
    set pitch [expr {$column + $length}]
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
        error "mos_unit: finger width [expr {$finger / 1000.0}] um is below the kit minimum"
    }
    # The gate contact needs poly enclosure on both sides of a full contact.
    set narrowest [expr {[rule contact] + 2 * [rule poly_enclose_poly_contact]}]
    if {$length < $narrowest} {
        error "mos_unit: gate length $l um is below [expr {$narrowest / 1000.0}] um, the shortest gate that takes a contact"
    }
    return [list $finger $length]
}

# One transistor unit with its left diffusion edge at x and its diffusion
# bottom at y.  Columns alternate source and drain from the left.  Returns
# the column centres and the gate spans in nm.
proc ::powkeel::mos_unit {type x y w l {fingers 2}} {
    lassign [check_unit $type $w $l $fingers] finger length
    set spec [device $type]
    set shape [unit_shape $finger $length $fingers]
    set column [dict get $shape column]
    set pitch [dict get $shape pitch]
    set width [dict get $shape width]

    draw [dict get $spec diffusion] $x $y [expr {$x + $width}] [expr {$y + $finger}]

    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        set left [expr {$x + $column + $i * $pitch}]
        set right [expr {$left + $length}]
        draw [dict get $spec transistor] $left $y $right [expr {$y + $finger}]
        draw [layer poly] $left [expr {$y + [dict get $shape poly_bottom]}] $right $y
        draw [layer poly] $left [expr {$y + $finger}] $right [expr {$y + [dict get $shape poly_top]}]
        set inset [rule poly_enclose_poly_contact]
        draw [layer poly_contact] [expr {$left + $inset}] [expr {$y + [dict get $shape pad_bottom]}] \
            [expr {$right - $inset}] [expr {$y + [dict get $shape pad_top]}]
        draw [layer local] $left [expr {$y + [dict get $shape pad_bottom]}] $right [expr {$y + [dict get $shape pad_top]}]
        lappend gates [list $left $right]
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
        draw [layer local_via] {*}$side
    }
    foreach side $sides {
        draw [layer local] {*}$side
        draw [layer metal1] {*}$side
    }

    set well [dict get $spec well]
    if {$well ne ""} {
        set grow [rule well_enclose_tap]
        draw $well [expr {$ox1 - $grow}] [expr {$oy1 - $grow}] [expr {$ox2 + $grow}] [expr {$oy2 + $grow}]
    }
    return $outer
}

# ARRAY

proc ::powkeel::array_options {arguments} {
    set options [dict create -fingers 2 -ports {}]
    foreach {key value} $arguments {
        if {$key ni {-type -w -l -fingers -rows -nets -gate -rail -ports}} {
            error "mos_array: unknown option \"$key\""
        }
        dict set options $key $value
    }
    foreach key {-type -w -l -rows -nets -gate} {
        if {![dict exists $options $key]} {
            error "mos_array: option $key is required"
        }
    }
    if {![dict exists $options -rail]} {
        dict set options -rail [dict get [device [dict get $options -type]] rail]
    }
    return $options
}

# Units in a pattern of device letters, each unit with an even finger
# count so that both its outer columns are sources.  Drain nets and the gate
# net run on metal2 tracks above the row, source nets and the rail below it.
# A one-finger dummy closes each end with gate, source and drain on the
# rail.  Returns the places of tracks, ring and units in nm.
#
# Every unit is its own diffusion island, one island space from the next.
# A source column shared by two units carries twice the current of an end
# column, and its contact drop set the ratio error of the library cases, so
# no column is shared.
proc ::powkeel::mos_array {args} {
    set options [array_options $args]
    dict with options {}
    set type ${-type}
    set rail ${-rail}
    set rows ${-rows}
    set nets ${-nets}

    if {[llength $rows] != 1} {
        error "mos_array: only one row is drawn, got [llength $rows] rows"
    }
    set row [lindex $rows 0]
    if {${-fingers} % 2} {
        error "mos_array: units need an even finger count, got ${-fingers}"
    }
    foreach letter [split $row ""] {
        if {$letter eq "D"} {
            error "mos_array: D in pattern \"$row\" is kept for the end dummies"
        }
        if {![dict exists $nets $letter]} {
            error "mos_array: unknown device \"$letter\" in pattern \"$row\""
        }
        foreach key {drain source} {
            if {![dict exists $nets $letter $key]} {
                error "mos_array: device $letter has no $key net"
            }
        }
    }
    lassign [check_unit $type ${-w} ${-l} ${-fingers}] finger length
    set shape [unit_shape $finger $length ${-fingers}]

    # The gate riser runs up between a source and a drain column, beside the
    # drain's via1 pad.
    set reach [expr {$length / 2.0 + [rule contact_to_gate] + [rule contact] / 2}]
    set gap [expr {$reach - [rule via1] / 2 - [rule contact] / 2 - [rule metal1_enclose_local_via]}]
    if {$gap < [rule metal1_space]} {
        set shortest [expr {$length + 2 * ([rule metal1_space] - $gap)}]
        error "mos_array: gate length ${-l} um leaves no room for the gate riser, the shortest is [format %g [expr {$shortest / 1000.0}]] um"
    }

    # ITEMS IN ORDER
    set items [list D {*}[split $row ""] D]

    # PLACEMENT
    set x 0
    set placed {}
    foreach item $items {
        if {$item eq "D"} {
            set unit [mos_unit $type $x 0 [expr {$finger / 1000.0}] ${-l} 1]
        } else {
            set unit [mos_unit $type $x 0 ${-w} ${-l} ${-fingers}]
        }
        lappend placed [dict create item $item x $x unit $unit]
        set right [expr {$x + [dict get $unit shape width]}]
        set x [expr {$right + [rule island_space]}]
    }

    # COLUMN NETS
    set column_net [dict create]
    set active_gates {}
    set dummy_ties {}
    set index 0
    foreach entry $placed {
        set item [dict get $entry item]
        set unit [dict get $entry unit]
        set centres [dict get $unit columns]
        if {$item eq "D"} {
            foreach centre $centres {
                dict set column_net $centre $rail
            }
            set tie [expr {$index == 0 ? [lindex $centres 0] : [lindex $centres end]}]
            lappend dummy_ties [list $tie [lindex [dict get $unit gates] 0]]
        } else {
            set i 0
            foreach centre $centres {
                set role [expr {$i % 2 ? "drain" : "source"}]
                dict set column_net $centre [dict get $nets $item $role]
                incr i
            }
            lappend active_gates {*}[dict get $unit gates]
        }
        incr index
    }

    # TRACKS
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
    if {${-gate} ni $above && ${-gate} ni $below} {
        lappend above ${-gate}
    }
    if {$rail ni $above && $rail ni $below} {
        lappend below $rail
    }
    # A source track carries the current of all its units, and its drop
    # along the row is what the array's ratio error is made of, so source
    # tracks are drawn wider.
    set sources {}
    foreach letter [split $row ""] {
        lappend sources [dict get $nets $letter source]
    }
    set space [expr {[rule track_pitch] - [rule track_width]}]
    set track_half [dict create]
    foreach net [concat $above $below] {
        dict set track_half $net [expr {($net in $sources ? [rule source_track_width] : [rule track_width]) / 2}]
    }
    set track_y [dict create]
    set edge [expr {[dict get $shape poly_top] + [rule ring_clearance] / 2}]
    foreach net $above {
        set half [dict get $track_half $net]
        dict set track_y $net [expr {$edge + $half}]
        set edge [expr {$edge + 2 * $half + $space}]
    }
    set edge [expr {[dict get $shape poly_bottom] - [rule ring_clearance] / 2}]
    foreach net $below {
        set half [dict get $track_half $net]
        dict set track_y $net [expr {$edge - $half}]
        set edge [expr {$edge - 2 * $half - $space}]
    }

    # COLUMNS TO TRACKS
    set metal_half [expr {[rule contact] / 2 + [rule metal1_enclose_local_via]}]
    foreach {centre net} $column_net {
        set y [dict get $track_y $net]
        if {$y > 0} {
            draw [layer metal1] [expr {$centre - $metal_half}] 0 [expr {$centre + $metal_half}] $y
        } else {
            draw [layer metal1] [expr {$centre - $metal_half}] $y [expr {$centre + $metal_half}] $finger
        }
        via1_at $centre $y
    }

    # GATE BUS
    set pad_bottom [dict get $shape pad_bottom]
    set pad_top [dict get $shape pad_top]
    if {[llength $active_gates] > 0} {
        set bus_left [lindex $active_gates 0 0]
        set bus_right [lindex $active_gates end 1]
        draw [layer local] $bus_left $pad_bottom $bus_right $pad_top
        set gate_y [dict get $track_y ${-gate}]
        set contact_half [expr {[rule contact] / 2}]
        set end [rule metal1_end_enclose_local_via]
        for {set i 0} {$i < [llength $active_gates]} {incr i ${-fingers}} {
            lassign [lindex $active_gates $i] left right
            set centre [expr {($left + $right) / 2}]
            set centre [expr {$centre - $centre % 5}]
            draw [layer local_via] [expr {$centre - $contact_half}] $pad_bottom [expr {$centre + $contact_half}] $pad_top
            draw [layer metal1] [expr {$centre - $metal_half}] [expr {$pad_bottom - $end}] [expr {$centre + $metal_half}] $gate_y
            via1_at $centre $gate_y
        }
    }

    # DUMMY GATES TO THE RAIL
    set contact_half [expr {[rule contact] / 2}]
    foreach tie $dummy_ties {
        lassign $tie centre gate
        lassign $gate left right
        set top_of_column [expr {$finger - [rule diffusion_enclose_contact] + [rule local_enclose_contact]}]
        draw [layer local] [expr {$centre - $contact_half}] $top_of_column [expr {$centre + $contact_half}] $pad_top
        draw [layer local] [expr {min($centre - $contact_half, $left)}] $pad_bottom [expr {max($centre + $contact_half, $right)}] $pad_top
    }

    # GUARD RING
    set track_top [expr {[dict get $track_y [lindex $above end]] + [dict get $track_half [lindex $above end]]}]
    set track_bottom [expr {[dict get $track_y [lindex $below end]] - [dict get $track_half [lindex $below end]]}]
    set clearance [rule ring_clearance]
    set hole [list [expr {-$clearance}] [expr {$track_bottom - $clearance}] \
        [expr {$right + $clearance}] [expr {$track_top + $clearance}]]
    set outer [guard_ring $type {*}$hole]
    lassign $outer ox1 oy1 ox2 oy2

    # TRACKS ACROSS THE RING
    foreach {net y} $track_y {
        set half [dict get $track_half $net]
        draw [layer metal2] $ox1 [expr {$y - $half}] $ox2 [expr {$y + $half}]
    }

    # RAIL TO RING
    # One via area at each side spans the rail, and Magic cuts it into an
    # array of vias.
    set ring_centre [expr {[rule ring_width] / 2}]
    set via_half [expr {[rule via1] / 2}]
    set y [dict get $track_y $rail]
    set reach [expr {[dict get $track_half $rail] - [rule metal_enclose_via1]}]
    foreach centre [list [expr {$ox1 + $ring_centre}] [expr {$ox2 - $ring_centre}]] {
        draw [layer via1] [expr {$centre - $via_half}] [expr {$y - $reach}] [expr {$centre + $via_half}] [expr {$y + $reach}]
    }

    # PORTS
    set index 1
    foreach net ${-ports} {
        if {![dict exists $track_y $net]} {
            error "mos_array: port $net has no track"
        }
        set y [dict get $track_y $net]
        set half [dict get $track_half $net]
        mark_port $net $index [layer metal2] $ox1 [expr {$y - $half}] [expr {$ox1 + [rule ring_width]}] [expr {$y + $half}]
        incr index
    }

    return [dict create tracks $track_y outer $outer hole $hole items $placed]
}
