namespace eval ::powkeel {
    namespace export mos_array cascode_array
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
