source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

# FIGURE SCRIPTS
# A figure script names its failure on stderr and exits 1, and signoff then
# counts the run as one without figures.
proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc read_columns {path columns} {
    if {[catch {wrdata_rows $path $columns} rows]} {
        fail $rows
    }
    return $rows
}

proc read_values {path vectors} {
    if {[catch {wrdata_values $path $vectors} rows]} {
        fail $rows
    }
    return $rows
}

# The last row whose first column lies within tolerance times value of
# value, or the empty string.
proc row_at {rows value tolerance} {
    set found ""
    foreach row $rows {
        if {abs([lindex $row 0] - $value) <= $tolerance * abs($value)} {
            set found $row
        }
    }
    return $found
}

# The run's folder and nominal supply, from the arguments FOLDER VDD or
# from SIGNOFF_DIR and SIGNOFF_VDD as signoff sets them.
proc run_arguments {} {
    global argv env
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set supply [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : ""}]
    if {[llength $argv] == 2} {
        lassign $argv folder supply
    } elseif {[llength $argv] != 0} {
        puts stderr "usage: tclsh $::argv0 ?FOLDER VDD?"
        exit 2
    }
    if {![string is double -strict $supply] || $supply <= 0} {
        fail "no nominal supply, set SIGNOFF_VDD"
    }
    return [list $folder $supply]
}
