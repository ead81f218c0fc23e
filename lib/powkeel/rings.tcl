namespace eval ::powkeel {
    namespace export guard_ring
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
