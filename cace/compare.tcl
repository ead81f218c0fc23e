#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing cell.tcl]

set tolerance_pct 0.5
set copies 4

proc usage {} {
    puts stderr "usage: tclsh cace/compare.tcl -run FOLDER -parameter NAME -values CSV -row ROW -extracted NETLIST -corner NAME -temperature C -vdd V"
    exit 2
}

proc fail {message} {
    puts stderr "compare: $message"
    exit 1
}

# Text files are read with any line ending, netlists byte for byte.
proc read_file {path what {translation auto}} {
    if {![file readable $path]} {
        fail "$what $path is missing"
    }
    set handle [open $path]
    fconfigure $handle -translation $translation
    set text [read $handle]
    close $handle
    return $text
}

# The fields of one CSV line.  A field in double quotes may hold commas.
proc csv_fields {line path} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"([^"]*)"(,|$)(.*)$} $rest -> field comma rest]} {
            lappend fields $field
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $rest -> field comma rest]} {
            lappend fields $field
        } else {
            fail "$path holds the line \"$line\", which cannot be read"
        }
        if {$comma eq ""} {
            return $fields
        }
    }
}

# ARGUMENTS
set options [dict create]
if {[llength $argv] % 2} {
    usage
}
foreach {key value} $argv {
    if {$key ni {-run -parameter -values -row -extracted -corner -temperature -vdd}} {
        usage
    }
    dict set options $key $value
}
foreach key {-run -parameter -values -row -extracted -corner -temperature -vdd} {
    if {![dict exists $options $key]} {
        usage
    }
}
set run [dict get $options -run]
set parameter [dict get $options -parameter]

# SIGN-OFF FIGURES
# The row's values at the point, in the order printed, which is the order
# of the copies.  They must come from the extracted netlist.
set where "[dict get $options -corner] temp=[dict get $options -temperature] vdd=[dict get $options -vdd]"
set values_path [dict get $options -values]
set lines [split [string trimright [read_file $values_path "the sign-off report"] \n] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$values_path does not begin with the header of a sign-off values.csv"
}
set signed {}
foreach line [lrange $lines 1 end] {
    set fields [csv_fields $line $values_path]
    if {[llength $fields] != 5} {
        fail "$values_path holds the line \"$line\" with [llength $fields] fields, not 5"
    }
    lassign $fields row place value unit netlist
    if {$row ne [dict get $options -row] || $place ne $where} {
        continue
    }
    if {$netlist ne "layout" || ![finite $value]} {
        fail "$values_path gives [dict get $options -row] at $where as \"$value\" on the $netlist netlist"
    }
    lappend signed $value
}
if {[llength $signed] != $copies} {
    fail "$values_path holds [llength $signed] values of [dict get $options -row] at $where, not one for each of the $copies copies"
}

# CACE RUN
# One simulation of the parameter, at the point given, with no extraction
# of CACE's own.
set flow [read_file [file join $run flow.log] "CACE's log"]
if {[regexp -line {^.*Extracting.*$} $flow line]} {
    fail "CACE extracted a netlist of its own: [string trim $line]"
}
if {![regexp {Skipping extraction of rcx netlist} $flow]} {
    fail "CACE's log does not show that it took the rcx netlist as it was"
}
set folder [file join $run parameters $parameter]
set runs [glob -nocomplain -type d -directory $folder run_*]
if {[llength $runs] != 1} {
    fail "$folder holds [llength $runs] simulations, not 1"
}
set conditions [dict create]
foreach line [split [read_file [file join [lindex $runs 0] conditions.yaml] "CACE's conditions"] \n] {
    if {[regexp {^(\w+):\s*'?([^']*)'?\s*$} $line -> key value]} {
        dict set conditions $key $value
    }
}
foreach {key option} {corner -corner temperature -temperature vdd -vdd DUT_path ""} {
    if {![dict exists $conditions $key]} {
        fail "CACE's conditions of $parameter name no $key"
    }
    if {$option ne "" && [dict get $conditions $key] != [dict get $options $option]} {
        fail "CACE ran $parameter at $key [dict get $conditions $key], not [dict get $options $option]"
    }
}

# NETLIST
set simulated [dict get $conditions DUT_path]
if {[read_file $simulated "the netlist that CACE simulated," binary] ne [read_file [dict get $options -extracted] "the extracted netlist" binary]} {
    fail "$simulated, which CACE simulated, differs from [dict get $options -extracted]"
}

# CACE FIGURES
set summary_lines [split [string trimright [read_file [file join $folder simulation_summary.csv] "CACE's summary"] \n] \n]
if {[llength $summary_lines] != 2} {
    fail "CACE's summary of $parameter holds [expr {[llength $summary_lines] - 1}] rows, not 1"
}
set names [csv_fields [lindex $summary_lines 0] simulation_summary.csv]
set row [csv_fields [lindex $summary_lines 1] simulation_summary.csv]
if {[llength $names] != [llength $row]} {
    fail "CACE's summary of $parameter has [llength $names] names and [llength $row] values"
}
set measured {}
for {set copy 1} {$copy <= $copies} {incr copy} {
    set index [lsearch -exact $names iout_ua_$copy]
    if {$index < 0 || ![finite [lindex $row $index]]} {
        fail "CACE gives no value of iout_ua_$copy for $parameter"
    }
    lappend measured [lindex $row $index]
}

# COMPARISON
set worst 0.0
set report {}
for {set copy 1} {$copy <= $copies} {incr copy} {
    set reference [lindex $signed [expr {$copy - 1}]]
    set value [lindex $measured [expr {$copy - 1}]]
    if {$reference <= 0} {
        fail "the sign-off run gives copy $copy [format %.6g $reference] uA"
    }
    set difference [expr {100.0 * ($value - $reference) / $reference}]
    lappend report [format "copy %d: CACE %.6g uA, sign-off %.6g uA, %+.3f %%" $copy $value $reference $difference]
    set worst [expr {max($worst, abs($difference))}]
}
puts [join $report \n]
if {$worst > $tolerance_pct} {
    fail [format "CACE and the sign-off run differ by %.3f %% at %s, more than %g %%" $worst $where $tolerance_pct]
}
puts [format "compare: CACE agrees with the sign-off run within %g %% at %s" $tolerance_pct $where]
