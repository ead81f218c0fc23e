#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing cell.tcl]

# COLUMNS OF EACH BENCH
# Each figure that a bench prints, with the count of values it prints.  A
# figure printed more than once becomes that many columns, numbered from
# 1 in the order printed, which is the order of the copies.
set columns {
    dc {iout_ua 4 line_reg_pct 4 iout_least_ua 1 iout_greatest_ua 1 copy_mismatch_pct 1 rout_mohm 4}
    loop {pm_deg 1 unity_mhz 1}
    startup {istartup_ua 1 iout_sweep_ua 4 settle_1us_us 4 settle_100us_us 4}
    kick {ikick_ua 1}
    psrr {psrr_1khz_pct_v 4 psrr_1mhz_pct_v 4 psrr_100mhz_pct_v 4}
}

# Figures that a bench prints on the schematic netlist alone, as its last
# columns there.
set schematic_columns {
    dc {gm_r 1}
}

proc fail {message} {
    puts stderr "columns: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: tclsh cace/columns.tcl BENCH VDD DATA SOURCE\n       tclsh cace/columns.tcl -names BENCH SOURCE\n       tclsh cace/columns.tcl -figures BENCH SOURCE"
    exit 2
}

# The figures of a bench, with their counts, on a netlist of CACE's
# sources.
proc bench_figures {bench source} {
    global columns schematic_columns
    set figures [dict get $columns $bench]
    if {$source eq "schematic" && [dict exists $schematic_columns $bench]} {
        lappend figures {*}[dict get $schematic_columns $bench]
    }
    return $figures
}

proc column_names {bench source} {
    set names {}
    foreach {figure count} [bench_figures $bench $source] {
        if {$count == 1} {
            lappend names $figure
        } else {
            for {set copy 1} {$copy <= $count} {incr copy} {
                lappend names ${figure}_$copy
            }
        }
    }
    return $names
}

# "name = number" lines, in the order printed.  Any other line that is not
# blank is an error, so that a figure never goes missing unseen.
proc read_figures {text source} {
    set figures {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
            || ![finite $value]} {
            fail "$source holds \"$line\", which is not a figure"
        }
        dict lappend figures $name $value
    }
    return $figures
}

# ARGUMENTS
set sources {schematic layout pex rcx}
if {[lindex $argv 0] in {-names -figures}} {
    if {[llength $argv] != 3 || ![dict exists $columns [lindex $argv 1]] || [lindex $argv 2] ni $sources} {
        usage
    }
    lassign $argv option bench source
    puts [expr {$option eq "-names" ? [column_names $bench $source] : [bench_figures $bench $source]}]
    exit 0
}
if {[llength $argv] != 4} {
    usage
}
lassign $argv bench supply data source
if {![dict exists $columns $bench]} {
    fail "no columns are known for bench \"$bench\""
}
if {$source ni $sources} {
    fail "\"$source\" is not a netlist source of CACE"
}
if {![string is double -strict $supply] || $supply <= 0} {
    fail "the supply \"$supply\" is not a voltage"
}

# FIGURES
# The deck's own echo lines were sent to figures.txt.  The bench's figure
# script reads the files that the deck wrote in this folder, which it is
# told as signoff tells it.
set text ""
if {[file exists figures.txt]} {
    set handle [open figures.txt]
    set text [read $handle]
    close $handle
}
set script [file join $root benches ${bench}_figures.tcl]
if {[file exists $script]} {
    set ::env(SIGNOFF_DIR) [pwd]
    set ::env(SIGNOFF_VDD) $supply
    if {[catch {exec tclsh $script 2>@stderr} output]} {
        fail "the figure script of $bench failed: $output"
    }
    append text \n $output
}
set figures [read_figures $text "the figures of $bench"]

# ONE ROW
set row {}
foreach {figure count} [bench_figures $bench $source] {
    set values [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : {}}]
    if {[llength $values] != $count} {
        fail "$bench printed [llength $values] values of $figure, not $count"
    }
    lappend row {*}$values
    dict unset figures $figure
}
if {[dict size $figures]} {
    fail "$bench printed figures that have no column: [dict keys $figures]"
}
set handle [open $data.part w]
puts $handle [join $row " "]
close $handle
file rename -force $data.part $data
