namespace eval ::powkeel {
    namespace export mos_unit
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

# MOS UNIT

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
