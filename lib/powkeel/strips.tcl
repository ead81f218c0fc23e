namespace eval ::powkeel {
    namespace export res_strips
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
        # middle of the strip.  Where that leaves the two risers wider than
        # the wide-line width, they are narrowed to keep the wide-line space
        # instead, whatever their run.
        foreach space [list [rule metal1_space] [rule metal1_wide_space]] {
            set tap_half [expr {($width / 2 - $space) / 2 - $end}]
            set tap_half [expr {$tap_half - $tap_half % 5}]
            if {2 * ($tap_half + $end) <= [rule metal1_wide_width]} {
                break
            }
        }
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
