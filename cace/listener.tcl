#!/usr/bin/env tclsh

proc usage {} {
    puts stderr "usage: tclsh cace/listener.tcl FOLDER"
    exit 2
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Every folder under a CACE run folder, links not followed.
proc folders {top} {
    set found [list $top]
    foreach path [glob -nocomplain -types d -directory $top *] {
        if {[file type $path] eq "directory"} {
            lappend found {*}[folders $path]
        }
    }
    return $found
}

# ARGUMENTS
if {[llength $argv] != 1} {
    usage
}
set run [lindex $argv 0]
if {![file isdirectory $run]} {
    puts stderr "listener: $run is no CACE run folder"
    exit 1
}

# XSCHEM OUTPUT
# CACE keeps xschem's stderr of each simulation in xschem_stderr.out beside
# its conditions.yaml.  The kit's xschemrc always prints there, so a
# simulation without the file cannot be judged.  A port that was taken is
# reported on stdout.
set problems {}
set judged 0
foreach folder [folders $run] {
    set stderr_file [file join $folder xschem_stderr.out]
    if {[file exists [file join $folder conditions.yaml]] && ![file isfile $stderr_file]} {
        lappend problems "$folder holds a simulation without xschem_stderr.out"
    }
    foreach name {xschem_stderr.out xschem_stdout.out} {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            continue
        }
        if {$name eq "xschem_stderr.out"} {
            incr judged
        }
        foreach line [split [slurp $path] \n] {
            if {[string match -nocase "*listening to TCP port*" $line]} {
                lappend problems "$path: $line"
            }
        }
    }
}
if {$judged == 0} {
    lappend problems "$run holds no xschem_stderr.out, so no netlist run can be judged"
}

if {[llength $problems] > 0} {
    foreach problem $problems {
        puts stderr "listener: $problem"
    }
    exit 1
}
puts "listener: $judged xschem runs under $run opened no TCP port"
