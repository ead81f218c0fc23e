proc spice_library {kit corner} {
    set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [dict get $kit spice library]]
    if {![file exists $path]} {
        error "sizing: model library $path is missing"
    }
    return ".lib $path $corner"
}

# Scale a length in um to the unit that the kit's models take.
proc spice_length {kit um} {
    return [format %.6g [expr {$um * [dict get $kit spice length_scale]}]]
}

# Title, models and one diode-connected NMOS unit fed by I1 at the typical
# corner.  Widths and lengths in um.
proc diode_deck {kit title width length current} {
    set deck "$title\n[spice_library $kit [dict get $kit spice typical]]\n"
    append deck "XM1 d d 0 0 [dict get $kit spice nmos] W=[spice_length $kit $width] L=[spice_length $kit $length]\n"
    append deck "I1 0 d $current\n"
    return $deck
}

# Runs a deck in its own folder and returns the values it printed as
# "name = number", as a dict.  A run that fails or prints an expected name
# nowhere is an error.
proc spice_run {folder deck expected} {
    set kit $::powkeel::kit
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    foreach line [split [dict get $kit spice init] \n] {
        puts $handle $line
    }
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts $handle $deck
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.out 2>@1} message]
    cd $here
    set handle [open [file join $folder run.out]]
    set text [read $handle]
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
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_()]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            error "sizing: ngspice in $folder printed no $name"
        }
    }
    return $values
}
