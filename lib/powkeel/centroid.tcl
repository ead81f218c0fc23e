namespace eval ::powkeel {
    namespace export centroid_pattern centroid_of
}

# PATTERN CHECKS

proc ::powkeel::check_counts {counts} {
    if {[llength $counts] == 0 || [llength $counts] % 2} {
        error "centroid_pattern: expected device and unit count pairs, got \"$counts\""
    }
    set seen {}
    foreach {device units} $counts {
        if {![regexp {^[A-Z]$} $device] || $device eq "D"} {
            error "centroid_pattern: unknown device \"$device\": devices are single capitals other than D, which marks a dummy"
        }
        if {$device in $seen} {
            error "centroid_pattern: device $device is listed twice"
        }
        lappend seen $device
        if {![string is integer -strict $units] || $units < 1} {
            error "centroid_pattern: device $device needs a whole number of units of at least 1, got \"$units\""
        }
    }
}

# Centroid of each device in a list of rows, in unit pitches from the array
# centre.  Dummies are left out.
proc ::powkeel::centroid_of {rows} {
    set result [dict create]
    set height [llength $rows]
    set r 0
    foreach row $rows {
        set width [string length $row]
        for {set c 0} {$c < $width} {incr c} {
            set device [string index $row $c]
            if {$device eq "D"} {
                continue
            }
            dict lappend places $device [list [expr {$c - ($width - 1) / 2.0}] [expr {$r - ($height - 1) / 2.0}]]
        }
        incr r
    }
    foreach {device points} $places {
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        dict set result $device [list [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}]]
    }
    return $result
}

# Spread the given counts along a line so that each device is placed as
# evenly as its share allows.  The first listed device wins ties, so it
# lands nearest the centre when the line is mirrored.
proc ::powkeel::spread {counts} {
    set total 0
    foreach {device units} $counts {
        incr total $units
        dict set placed $device 0
    }
    set line ""
    for {set position 1} {$position <= $total} {incr position} {
        set best ""
        set best_deficit -1e9
        foreach {device units} $counts {
            if {[dict get $placed $device] >= $units} {
                continue
            }
            set deficit [expr {double($units) * $position / $total - [dict get $placed $device]}]
            if {$deficit > $best_deficit + 1e-9} {
                set best $device
                set best_deficit $deficit
            }
        }
        append line $best
        dict incr placed $best
    }
    return $line
}

# ONE OR TWO ROWS

# Returns a list of rows, each a string of device letters, whose device
# centroids all coincide.  One row is a palindrome.  Two rows are point
# symmetric, the second row being the first reversed.
#
# A palindrome of whole units holds at most one device with an odd unit
# count, at its centre.  Where two or more counts are odd, every unit is
# split into two halves of its fingers, each an island of its own, and the
# row is a palindrome of halves.  A half is written as the lower case of its
# device letter, so {A 1 B 3} gives bbabbabb.
proc ::powkeel::centroid_pattern {counts {rows 1}} {
    check_counts $counts
    if {$rows ni {1 2}} {
        error "centroid_pattern: rows must be 1 or 2, got \"$rows\""
    }

    set odd {}
    foreach {device units} $counts {
        if {$units % 2} {
            lappend odd $device
        }
    }

    if {$rows == 1 && [llength $odd] > 1} {
        set outward [spread $counts]
        set result [list [string tolower "[string reverse $outward]$outward"]]
    } elseif {$rows == 1} {
        set half {}
        foreach {device units} $counts {
            if {$units / 2 > 0} {
                lappend half $device [expr {$units / 2}]
            }
        }
        set outward [expr {[llength $half] ? [spread $half] : ""}]
        set pattern [string reverse $outward]
        append pattern [join $odd ""] $outward
        set result [list $pattern]
    } else {
        if {[llength $odd] > 0} {
            error "centroid_pattern: no two-row common centroid for \"$counts\": devices [join $odd {, }] have odd unit counts; one row can be drawn, as centroid_pattern {$counts} gives it"
        }
        set half {}
        foreach {device units} $counts {
            lappend half $device [expr {$units / 2}]
        }
        set first [spread $half]
        set result [list $first [string reverse $first]]
    }

    set centroids [centroid_of $result]
    foreach {device point} $centroids {
        foreach coordinate $point {
            if {abs($coordinate) > 1e-9} {
                error "centroid_pattern: device $device is off centre in \"$result\""
            }
        }
    }
    return $result
}
