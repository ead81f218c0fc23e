namespace eval ::powkeel {
    variable here [file dirname [file normalize [info script]]]
    variable kit {}
    namespace export use_kit rule
}

source [file join $::powkeel::here centroid.tcl]

# KIT TABLE

proc ::powkeel::use_kit {name} {
    variable here
    variable kit
    set path [file join $here kit $name.tcl]
    if {![regexp {^[a-z0-9_]+$} $name] || ![file exists $path]} {
        error "powkeel: no kit table for \"$name\" in [file join $here kit]"
    }
    source $path
    set kit [set ::powkeel::kit::$name]
    return $name
}

proc ::powkeel::rule {name} {
    variable kit
    if {$kit eq ""} {
        error "powkeel: no kit chosen, call powkeel::use_kit first"
    }
    if {![dict exists $kit rule $name]} {
        error "powkeel: kit [dict get $kit name] has no rule $name"
    }
    return [dict get $kit rule $name]
}

proc ::powkeel::layer {name} {
    variable kit
    return [dict get $kit layer $name]
}

proc ::powkeel::device {type} {
    variable kit
    if {$kit eq ""} {
        error "powkeel: no kit chosen, call powkeel::use_kit first"
    }
    if {![dict exists $kit device $type]} {
        error "powkeel: unknown device \"$type\" for kit [dict get $kit name], expected one of [join [dict keys [dict get $kit device]] {, }]"
    }
    return [dict get $kit device $type]
}

# Lengths arrive in um from the sizing file and are kept in nm here.
proc ::powkeel::nm {um {what length}} {
    variable kit
    if {![string is double -strict $um] || $um <= 0} {
        error "powkeel: $what must be a positive number of um, got \"$um\""
    }
    set value [expr {round($um * 1000.0)}]
    set grid [dict get $kit grid]
    if {abs($um * 1000.0 - $value) > 1e-6 || $value % $grid} {
        error "powkeel: $what of $um um is off the ${grid} nm grid"
    }
    return $value
}

# DRAWING PRIMITIVES
if {[info commands ::magic::paint] ne "" || [info commands paint] ne ""} {
    apply {{here} {
        foreach part {paint contacts units rings rows arrays strips} {
            source [file join $here $part.tcl]
        }
    }} $::powkeel::here
}

package provide powkeel 0.1
