# The typical models for a short deck: the kit's library section where it
# has one, else the corner files of a typical corner.
proc spice_library {kit corner} {
    if {![dict exists $kit spice library]} {
        return [corner_header $kit [dict create name $corner process $corner]]
    }
    set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [dict get $kit spice library]]
    if {![file exists $path]} {
        error "sizing: model library $path is missing"
    }
    return ".lib $path $corner"
}

# A length in um as the kit's models take it, "4" on sky130 and "4u" on
# sg13g2.
proc spice_length {kit um} {
    return [format %.6g $um][dict get $kit spice length_suffix]
}

# MODEL HEADER
# The same files that a sign-off run includes for a corner, from the kit
# table's template.  A seed draws one mismatch sample, as a sign-off run
# with that seed does.
proc corner_header {kit corner {seed ""}} {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : ""}]
    if {![dict exists $kit spice resistor_corners $res]} {
        error "sizing: kit [dict get $kit name] has no resistor corner \"$res\""
    }
    set folder [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [dict get $kit spice models]]
    set mismatch [lindex [dict get $kit spice mismatch] [expr {$seed ne ""}]]
    set map [list %models% $folder %process% [dict get $corner process] %mismatch% $mismatch]
    foreach {key value} [dict get $kit spice resistor_corners $res] {
        lappend map %$key% $value
    }
    set header [string map $map [dict get $kit spice corner_header]]
    if {$seed ne ""} {
        append header ".option seed=$seed\n"
    }
    return $header
}

# One resistor strip of the kit's poly resistor, with width and length in
# um.
proc resistor_card {kit name a b bulk width length} {
    set map [list %name% $name %a% $a %b% $b %bulk% $bulk \
        %w% [spice_length $kit $width] %l% [spice_length $kit $length] \
        %wname% [string map {. p} [format %.2f $width]]]
    return [string map $map [dict get $kit resistor card]]
}

# Title, models and one diode-connected NMOS unit fed by I1 at the typical
# corner.  Widths and lengths in um.  With an offset in V the drain sits
# that far above the gate, which I1 still feeds.
proc diode_deck {kit title width length current {offset 0}} {
    set deck "$title\n[spice_library $kit [dict get $kit spice typical]]\n"
    set size "W=[spice_length $kit $width] L=[spice_length $kit $length]"
    if {$offset == 0} {
        append deck "XM1 d d 0 0 [dict get $kit spice nmos] $size\n"
    } else {
        append deck "XM1 drain d 0 0 [dict get $kit spice nmos] $size\nVOFFSET drain d $offset\n"
    }
    append deck "I1 0 d $current\n"
    return $deck
}

# Runs one deck in its own folder and returns the last value of each name
# it printed, as a dict.  A name in expected that was not printed is an
# error.
proc spice_run {folder deck expected} {
    set printed [lindex [run_decks [list [list $folder $deck ""]] 1 ""] 0]
    set values [dict create]
    dict for {name list} $printed {
        dict set values $name [lindex $list end]
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            error "sizing: ngspice in $folder printed no $name"
        }
    }
    return $values
}

# Each run is {folder deck post}, where post is the nominal supply for the
# bench's figure script or empty.  Up to jobs decks run at once, one thread
# each.  Returns, for each run, a dict of every name printed as "name =
# number" and the list of its values.  A run that fails is an error.
proc run_decks {runs jobs post_script} {
    set kit $::powkeel::kit
    set results {}
    for {set first 0} {$first < [llength $runs]} {incr first $jobs} {
        set batch [lrange $runs $first [expr {$first + $jobs - 1}]]
        set channels {}
        set here [pwd]
        foreach run $batch {
            lassign $run folder deck
            file delete -force $folder
            file mkdir $folder
            set handle [open [file join $folder .spiceinit] w]
            puts $handle "set num_threads=1"
            puts $handle [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [dict get $kit spice init]]
            close $handle
            set handle [open [file join $folder run.sp] w]
            puts -nonewline $handle $deck
            close $handle
            cd $folder
            lappend channels [open "|ngspice -b run.sp 2>@1"]
            cd $here
        }
        foreach run $batch channel $channels {
            lassign $run folder deck post
            set text [read $channel]
            set status [catch {close $channel} message]
            set handle [open [file join $folder run.out] w]
            puts -nonewline $handle $text
            close $handle
            if {$status} {
                error "sizing: ngspice failed in $folder: $message"
            }
            # ngspice reports a failed let or measure and still exits 0.
            foreach line [split $text \n] {
                if {[string match *Error:* $line]} {
                    error "sizing: ngspice in $folder reported \"[string trim $line]\""
                }
            }
            if {$post ne ""} {
                if {[catch {exec tclsh $post_script $folder $post 2>@1} output]} {
                    error "sizing: the figure script failed in $folder: $output"
                }
                append text \n$output
            }
            set values [dict create]
            foreach line [split $text \n] {
                if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
                    dict lappend values [string tolower $name] $value
                }
            }
            lappend results $values
        }
    }
    return $results
}
