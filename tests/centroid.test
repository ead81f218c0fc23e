package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib powkeel powkeel.tcl]

proc centroids_coincide {rows} {
    foreach {device point} [powkeel::centroid_of $rows] {
        foreach coordinate $point {
            if {abs($coordinate) > 1e-9} {
                return "$device off centre in $rows"
            }
        }
    }
    return ok
}

proc count_units {rows} {
    set counts [dict create]
    foreach row $rows {
        foreach letter [split $row ""] {
            dict incr counts $letter
        }
    }
    return [lsort -stride 2 $counts]
}

# ONE TO K

# Even K takes one unit of A in the middle of one row.  Odd K has no such
# row with a single A, so it takes two units of A and 2K of B.
for {set k 1} {$k <= 8} {incr k} {
    set a [expr {$k % 2 ? 2 : 1}]
    test ratio-row-$k "1:$k in one row has a common centroid" -body {
        set rows [powkeel::centroid_pattern [list A $a B [expr {$a * $k}]]]
        list [llength $rows] [centroids_coincide $rows] [count_units $rows]
    } -result [list 1 ok [list A $a B [expr {$a * $k}]]]

    test ratio-two-rows-$k "1:$k in two rows has a common centroid" -body {
        set rows [powkeel::centroid_pattern [list A 2 B [expr {2 * $k}]] 2]
        list [llength $rows] [centroids_coincide $rows] [count_units $rows]
    } -result [list 2 ok [list A 2 B [expr {2 * $k}]]]
}

test ratio-four-order "1:4 puts N1 in the middle of N2" -body {
    powkeel::centroid_pattern {A 1 B 4}
} -result BBABB

# SIX DEVICES OF TWO UNITS

test six-devices "six devices of two units share one centroid" -body {
    set rows [powkeel::centroid_pattern {A 2 B 2 C 2 E 2 F 2 G 2}]
    list [centroids_coincide $rows] [count_units $rows]
} -result {ok {A 2 B 2 C 2 E 2 F 2 G 2}}

test six-devices-centre "the first two devices sit at the centre of the row" -body {
    string range [lindex [powkeel::centroid_pattern {A 2 B 2 C 2 E 2 F 2 G 2}] 0] 4 7
} -result BAAB

test six-devices-two-rows "six devices of two units in two rows" -body {
    set rows [powkeel::centroid_pattern {A 2 B 2 C 2 E 2 F 2 G 2} 2]
    list [centroids_coincide $rows] {*}$rows
} -result {ok ABCEFG GFECBA}

# NO COMMON CENTROID

test one-to-one-single "1:1 with one unit each has no one-row common centroid" -body {
    powkeel::centroid_pattern {A 1 B 1}
} -returnCodes error -match glob -result "*no one-row common centroid*A, B*"

test one-to-three-single "1:3 with one unit of A has no one-row common centroid" -body {
    powkeel::centroid_pattern {A 1 B 3}
} -returnCodes error -match glob -result "*no one-row common centroid*"

test two-rows-odd "an odd count has no two-row common centroid" -body {
    powkeel::centroid_pattern {A 1 B 4} 2
} -returnCodes error -match glob -result "*no two-row common centroid*devices A have odd*"

# GARBLED REQUESTS

test unknown-device "a device name that is not a single capital fails" -body {
    powkeel::centroid_pattern {N1 1 B 4}
} -returnCodes error -match glob -result "*unknown device \"N1\"*"

test dummy-letter "D is kept for dummies" -body {
    powkeel::centroid_pattern {D 1 B 4}
} -returnCodes error -match glob -result "*unknown device \"D\"*"

test zero-units "zero units fail" -body {
    powkeel::centroid_pattern {A 0 B 4}
} -returnCodes error -match glob -result "*device A needs a whole number of units of at least 1, got \"0\"*"

test negative-units "negative units fail" -body {
    powkeel::centroid_pattern {A 1 B -4}
} -returnCodes error -match glob -result "*device B needs a whole number*got \"-4\"*"

test odd-list "an unpaired list fails" -body {
    powkeel::centroid_pattern {A 1 B}
} -returnCodes error -match glob -result "*expected device and unit count pairs*"

test repeated-device "a device listed twice fails" -body {
    powkeel::centroid_pattern {A 1 A 4}
} -returnCodes error -match glob -result "*device A is listed twice*"

test three-rows "three rows are refused" -body {
    powkeel::centroid_pattern {A 2 B 4} 3
} -returnCodes error -match glob -result "*rows must be 1 or 2*"

# CENTROID ARITHMETIC

test centroid-off "an asymmetric row is seen off centre, in both orders" -body {
    list [centroids_coincide {ABB}] [centroids_coincide {BBA}]
} -result {{A off centre in ABB} {B off centre in BBA}}

test centroid-dummies "dummies do not move a centroid" -body {
    centroids_coincide {DBBABBD}
} -result ok

# KIT TABLE

test unknown-kit "a kit with no table fails" -body {
    powkeel::use_kit nokit
} -returnCodes error -match glob -result "*no kit table for \"nokit\"*"

test known-kit "the sky130 table loads" -body {
    powkeel::use_kit sky130
    powkeel::rule contact
} -result 170

test negative-length "a negative length fails" -body {
    powkeel::use_kit sky130
    powkeel::nm -2 width
} -returnCodes error -match glob -result "*width must be a positive number of um, got \"-2\"*"

test off-grid "a length off the grid fails" -body {
    powkeel::use_kit sky130
    powkeel::nm 1.0001 width
} -returnCodes error -match glob -result "*off the 5 nm grid*"

test unknown-device-type "a device type the kit lacks fails" -body {
    powkeel::use_kit sky130
    powkeel::device xfet
} -returnCodes error -match glob -result "*unknown device \"xfet\"*"

cleanupTests
