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

# Units of each device in a list of rows.  A lower-case letter is half a
# unit of its device.
proc count_units {rows} {
    set counts [dict create]
    foreach row $rows {
        foreach letter [split $row ""] {
            dict incr counts [string toupper $letter] [expr {[string is lower $letter] ? 1 : 2}]
        }
    }
    dict for {device halves} $counts {
        dict set counts $device [expr {$halves % 2 ? $halves / 2.0 : $halves / 2}]
    }
    return [lsort -stride 2 $counts]
}

# ONE TO K

# A single unit of A sits at the centre of a row of whole units when K is
# even.  With K odd both counts are odd, and the row is one of halves.
for {set k 1} {$k <= 8} {incr k} {
    test ratio-row-$k "1:$k in one row has a common centroid" -body {
        set rows [powkeel::centroid_pattern [list A 1 B $k]]
        list [llength $rows] [centroids_coincide $rows] [count_units $rows] [string is lower [lindex $rows 0]]
    } -result [list 1 ok [list A 1 B $k] [expr {$k % 2}]]

    test ratio-two-rows-$k "1:$k in two rows has a common centroid" -body {
        set rows [powkeel::centroid_pattern [list A 2 B [expr {2 * $k}]] 2]
        list [llength $rows] [centroids_coincide $rows] [count_units $rows]
    } -result [list 2 ok [list A 2 B [expr {2 * $k}]]]
}

test ratio-four-order "1:4 puts N1 in the middle of N2" -body {
    powkeel::centroid_pattern {A 1 B 4}
} -result BBABB

# M TO N

test every-pair "every M:N with M + N up to 12 has a common centroid of the asked units" -body {
    set wrong {}
    for {set m 1} {$m < 12} {incr m} {
        for {set n 1} {$m + $n <= 12} {incr n} {
            set rows [powkeel::centroid_pattern [list A $m B $n]]
            set verdict [list [centroids_coincide $rows] [count_units $rows]]
            if {$verdict ne [list ok [list A $m B $n]]} {
                lappend wrong "$m:$n $rows $verdict"
            }
        }
    }
    set wrong
} -result {}

# SPLIT UNITS

test split-one-to-one "1:1 of single units is a row of halves with A inside" -body {
    powkeel::centroid_pattern {A 1 B 1}
} -result baab

test split-one-to-three "1:3 spreads the halves of B around those of A" -body {
    powkeel::centroid_pattern {A 1 B 3}
} -result bbabbabb

test split-three-to-five "3:5 interleaves the halves" -body {
    powkeel::centroid_pattern {A 3 B 5}
} -result babbababbababbab

test split-three-devices "three devices, two of them odd, are drawn in halves" -body {
    set rows [powkeel::centroid_pattern {A 1 B 2 C 3}]
    list [centroids_coincide $rows] [count_units $rows] {*}$rows
} -result {ok {A 1 B 2 C 3} cbcabccbacbc}

test whole-units-one-odd "one odd count keeps whole units, the odd device at the centre" -body {
    powkeel::centroid_pattern {A 3 B 4}
} -result BABABAB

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

test two-rows-odd "an odd count has no two-row common centroid, and one row is offered" -body {
    powkeel::centroid_pattern {A 1 B 4} 2
} -returnCodes error -match glob -result "*no two-row common centroid for \"A 1 B 4\": devices A have odd*one row can be drawn, as centroid_pattern {A 1 B 4} gives it*"

test two-rows-two-odd "two odd counts in two rows name both devices" -body {
    powkeel::centroid_pattern {A 1 B 3} 2
} -returnCodes error -match glob -result "*devices A, B have odd unit counts*"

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

test centroid-inner-dummies "dummies inside a row can balance two odd counts" -body {
    centroids_coincide {BDDABBD}
} -result ok

test centroid-halves-off "a row of halves with one half moved is seen off centre, in both orders" -body {
    list [centroids_coincide {abbbbabb}] [centroids_coincide {bbabbbba}]
} -result {{a off centre in abbbbabb} {b off centre in bbabbbba}}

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
