namespace eval ::powkeel {
    namespace export draw box_nm box_read mark_port label_box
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
