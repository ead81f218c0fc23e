package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Rows of an RST list table, each a list of its cells' texts.
proc table_rows {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set rows {}
    set row {}
    set cell ""
    set inside 0
    foreach line $lines {
        if {[regexp {^   \* - (.*)$} $line -> text]} {
            if {$inside} {
                lappend row [string trim $cell]
                lappend rows $row
            }
            set row {}
            set cell $text
            set inside 1
        } elseif {$inside && [regexp {^     - (.*)$} $line -> text]} {
            lappend row [string trim $cell]
            set cell $text
        } elseif {$inside && [regexp {^       (\S.*)$} $line -> text]} {
            append cell " " $text
        } elseif {$inside && [string trim $line] ne ""} {
            error "table_rows: unread line \"$line\" in $path"
        }
    }
    if {$inside} {
        lappend row [string trim $cell]
        lappend rows $row
    }
    return $rows
}

set expected {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 22 25 26 S1 S2}

# What is wrong with a review table, or ok.
proc review_problems {path} {
    global expected
    set ids {}
    foreach row [lrange [table_rows $path] 1 end] {
        if {[llength $row] != 6} {
            return "row [lindex $row 0] has [llength $row] cells"
        }
        foreach cell $row {
            if {$cell eq ""} {
                return "row [lindex $row 0] has an empty cell"
            }
        }
        lappend ids [lindex $row 0]
    }
    foreach id $expected {
        if {$id ni $ids} {
            return "no row for $id"
        }
    }
    return ok
}

proc write_case {name text} {
    global root
    set path [file join $root build tests docs $name.rst]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

proc case_table {ids {blank ""}} {
    set text ".. list-table::\n\n   * - No.\n     - a\n     - b\n     - c\n     - d\n     - e"
    foreach id $ids {
        append text "\n   * - $id"
        foreach cell {a b c d e} {
            append text "\n     - [expr {$id eq $blank && $cell eq "c" ? "" : $cell}]"
        }
    }
    return $text
}

test review-rows "the review table has a full row for every finding and case" -body {
    review_problems [file join $root doc design_review.rst]
} -result ok

test review-complete-case "a complete case table passes" -body {
    review_problems [write_case review_complete [case_table $expected]]
} -result ok

test review-missing "a table without finding 3 fails" -body {
    review_problems [write_case review_missing [case_table {1 2 4 5 6 7 8 9 10 11 12 13 14 20 26 S1 S2}]]
} -result "no row for 3"

test review-empty-cell "a row with an empty cell fails" -body {
    review_problems [write_case review_empty [case_table $expected S2]]
} -result "row S2 has an empty cell"

test review-garbled "a line the table reader cannot place fails" -body {
    table_rows [write_case review_garbled "   * - 1\n     - b\n  stray"]
} -returnCodes error -match glob -result "*unread line*stray*"

test review-no-file "a missing table fails" -body {
    table_rows [file join $root build tests docs no_such_table.rst]
} -returnCodes error -match glob -result "*no such file*"

cleanupTests
