# Layouts for the matching check, each a small NMOS array of its own sizes
# with one flaw drawn into it after the library has drawn it whole.  Units
# are 1 um fingers of 1 um gates, so every gate centre falls on a whole nm.

proc erase_box {layers x1 y1 x2 y2} {
    powkeel::box_nm $x1 $y1 $x2 $y2
    if {$layers eq "*"} {
        erase
    } else {
        erase $layers
    }
}

proc draw_matching_array {} {
    powkeel::mos_array -type nfet -w 2 -l 1 -fingers 2 \
        -rows [powkeel::centroid_pattern {A 1 B 2}] -gate G -rail VSS \
        -nets {A {drain DA source VSS} B {drain DB source VSS}} \
        -ports {G DA DB VSS}
}

proc draw_matching_pmos {} {
    powkeel::mos_array -type pfet -w 2 -l 1 -fingers 2 \
        -rows [powkeel::centroid_pattern {A 2 B 2}] -gate G -rail VDD \
        -nets {A {drain DA source VDD} B {drain DB source VDD}} \
        -ports {G DA DB VDD}
}

# The whole height of a placed item, from the bottom of its poly to the top
# of its gate contact.
proc item_box {item} {
    set shape [dict get $item unit shape]
    set x [dict get $item x]
    return [list $x [dict get $shape poly_bottom] [expr {$x + [dict get $shape width]}] [dict get $shape poly_top]]
}

proc draw_matching_no_dummy {end} {
    erase_end_dummy [draw_matching_array] $end
}

proc draw_matching_ring_gap {} {
    cut_ring [draw_matching_array]
}

proc draw_matching_wrong_ring {} {
    replace_with_n_ring [draw_matching_array]
}

# SPOILS ON ANY KIT
# Each takes an array that the library has drawn, spoils it with Magic
# using the kit's own layer names, and returns the array.

proc erase_end_dummy {array end} {
    set item [lindex [dict get $array items] [expr {$end eq "first" ? 0 : "end"}]]
    erase_box * {*}[item_box $item]
    return $array
}

# A cut across the top of the ring, one grid step wider than the space
# that the kit asks between two taps.
proc cut_ring {array} {
    set grid [dict get $::powkeel::kit grid]
    lassign [dict get $array outer] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    set middle [expr {$middle - $middle % $grid}]
    set gap [expr {[powkeel::rule diffusion_space] + $grid}]
    erase_box * $middle [expr {$y2 - [powkeel::rule ring_width]}] [expr {$middle + $gap}] $y2
    return $array
}

# The taps of the ring and their contacts.  The metal over them and any
# well stay.
proc erase_ring_taps {array type} {
    set spec [powkeel::device $type]
    erase_box [dict get $spec tap],[dict get $spec tap_contact] {*}[dict get $array outer]
    return $array
}

# The p+ taps become an n+ ring in an n-well frame, which leaves the NMOS
# units on the substrate.  Magic turns n diffusion under newly painted
# n-well into p diffusion, so the ring is drawn without its well and the
# frame is painted as four sides.
proc replace_with_n_ring {array} {
    erase_ring_taps $array nfet
    set kit $::powkeel::kit
    set well [dict get $kit device pfet well]
    dict set ::powkeel::kit device bare_ntap [dict replace [dict get $kit device pfet] well {}]
    powkeel::guard_ring bare_ntap {*}[dict get $array hole]
    set ::powkeel::kit $kit

    set grow [powkeel::rule well_enclose_tap]
    lassign [dict get $array outer] x1 y1 x2 y2
    lassign [dict get $array hole] hx1 hy1 hx2 hy2
    set wx1 [expr {$x1 - $grow}]
    set wy1 [expr {$y1 - $grow}]
    set wx2 [expr {$x2 + $grow}]
    set wy2 [expr {$y2 + $grow}]
    set ix1 [expr {$hx1 + $grow}]
    set iy1 [expr {$hy1 + $grow}]
    set ix2 [expr {$hx2 - $grow}]
    set iy2 [expr {$hy2 - $grow}]
    foreach side [list [list $wx1 $wy1 $wx2 $iy1] [list $wx1 $iy2 $wx2 $wy2] \
            [list $wx1 $wy1 $ix1 $wy2] [list $ix2 $wy1 $wx2 $wy2]] {
        powkeel::draw $well {*}$side
    }
    return $array
}

# The first dummy's gate is cut from its tie column and joined to the gate
# bus of the unit beside it.
proc draw_matching_signal_dummy {} {
    set array [draw_matching_array]
    lassign [dict get $array items] dummy neighbour
    set shape [dict get $dummy unit shape]
    set finger [dict get $dummy unit finger]
    set centre [lindex [dict get $dummy unit columns] 0]
    set half [expr {[powkeel::rule contact] / 2}]
    set column_top [expr {$finger - [powkeel::rule diffusion_enclose_contact] + [powkeel::rule local_enclose_contact]}]
    erase_box locali [expr {$centre - $half}] $column_top [expr {$centre + $half}] [dict get $shape pad_bottom]
    set right [lindex [dict get $dummy unit gates] 0 1]
    set left [lindex [dict get $neighbour unit gates] 0 0]
    powkeel::draw [powkeel::layer local] $right [dict get $shape pad_bottom] $left [dict get $shape pad_top]
    return $array
}

# A lone one-finger unit beyond the ring, one diffusion space from its
# outer edge.
proc draw_matching_outside_gate {} {
    set array [draw_matching_array]
    lassign [dict get $array outer] x1 y1 x2 y2
    set unit [powkeel::mos_unit nfet [expr {$x2 + [powkeel::rule diffusion_space]}] 0 1 1 1]
    return [dict create array $array unit $unit]
}

# A second p+ ring around the array's own ring.  With inner "free" the
# outer ring joins nothing.  With inner "cut" the rail is cut from the
# array's ring and joined to the outer ring instead.
proc draw_matching_nested {inner} {
    set array [draw_matching_array]
    set ring [powkeel::rule ring_width]
    set clearance [powkeel::rule ring_clearance]
    lassign [dict get $array outer] x1 y1 x2 y2
    set outer [powkeel::guard_ring nfet [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
        [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]
    lassign $outer ox1 oy1 ox2 oy2
    powkeel::mark_port GUARD 10 metal1 $x1 $y1 [expr {$x1 + $ring}] $y2
    if {$inner eq "free"} {
        powkeel::mark_port OUTER 11 metal1 $ox1 $oy1 [expr {$ox1 + $ring}] $oy2
    } else {
        set y [dict get $array tracks VSS]
        set half [expr {[powkeel::rule source_track_width] / 2}]
        foreach band [list [list $x1 [expr {$x1 + $ring}]] [list [expr {$x2 - $ring}] $x2]] {
            lassign $band left right
            erase_box m2contact $left [expr {$y - $half}] $right [expr {$y + $half}]
            foreach layer {metal1 metal2} {
                powkeel::draw [powkeel::layer $layer] $left [expr {$y - $half}] $right [expr {$y + $half}]
            }
        }
        set middle [expr {$ox2 - $ring / 2}]
        powkeel::draw [powkeel::layer metal2] $x2 [expr {$y - $half}] $middle [expr {$y + $half}]
        powkeel::via1_at $middle $y
    }
    return $array
}

# Poly over the right end of a diffusion, so its gate has diffusion on one
# side only, in a ring of its own.
proc draw_matching_open_gate {} {
    powkeel::draw ndiffusion 0 0 2000 1000
    powkeel::draw polysilicon 1500 -200 2000 1200
    powkeel::guard_ring nfet -1000 -1000 3000 2000
}

# Units of up to three devices on one gate, in the order given.
proc draw_matching_pattern {pattern} {
    set nets [dict create]
    set ports G
    foreach letter [lsort -unique [split [string toupper $pattern] ""]] {
        dict set nets $letter [list drain D$letter source VSS]
        lappend ports D$letter
    }
    powkeel::mos_array -type nfet -w 2 -l 1 -fingers 2 -rows [list $pattern] -gate G -rail VSS \
        -nets $nets -ports [concat $ports VSS]
}

# Two lone one-finger units in one ring, the second beside the first or
# above it.
proc draw_matching_two_units {where} {
    set first [powkeel::mos_unit nfet 0 0 1 1 1]
    if {$where eq "beside"} {
        set second [powkeel::mos_unit nfet 3000 0 1 1 1]
    } else {
        set second [powkeel::mos_unit nfet 0 3000 1 1 1]
    }
    powkeel::guard_ring nfet -1000 -1000 6000 5500
    return [list $first $second]
}
