package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests kit]
file delete -force $work
file mkdir $work

source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing spice.tcl]
source [file join $root sizing choices.tcl]

proc kit_table {name} {
    powkeel::use_kit $name
    return $::powkeel::kit
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# GRID

# Magic's lambda is the scale factor of the kit's first GDS output style,
# and the start-up file splits each lambda into internal units with
# scalegrid.
proc magic_internal_nm {cifout magicrc} {
    if {![regexp -line {^\s*scalefactor\s+(\d+)\s+nanometers} [read_text $cifout] -> lambda]} {
        error "no scale factor in $cifout"
    }
    if {![regexp -line {^\s*scalegrid\s+(\d+)\s+(\d+)} [read_text $magicrc] -> numerator denominator]} {
        error "no scalegrid in $magicrc"
    }
    return [expr {$lambda * $numerator / $denominator}]
}

set sg13g2_magic [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic]

test sg13g2-grid "the SG13G2 table keeps a 5 nm grid, the size of Magic's internal unit" -body {
    set kit [kit_table sg13g2]
    list [dict get $kit grid] [dict get $kit internal_nm] \
        [magic_internal_nm [file join $sg13g2_magic ihp-sg13g2-cifout.tech] [file join $sg13g2_magic ihp-sg13g2.magicrc]]
} -result {5 5 5}

test sg13g2-off-grid "a length off the 5 nm grid fails on SG13G2" -body {
    powkeel::use_kit sg13g2
    list [powkeel::nm 0.155] [catch {powkeel::nm 0.152} message] $message
} -result {155 1 {powkeel: length of 0.152 um is off the 5 nm grid}}

# SIMULATION FACTS

test spice-length "lengths reach the models in um on sky130 and in m with the suffix u on sg13g2" -body {
    list [spice_length [kit_table sg13g2] 4] [spice_length [kit_table sky130] 4] [spice_length [kit_table sg13g2] 0.15]
} -result {4u 4 0.15u}

set sg13g2_models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

test corner-header "an SG13G2 corner names its MOS and resistor sections" -body {
    corner_header [kit_table sg13g2] {name ss_rwcs process ss res wcs}
} -result ".lib $sg13g2_models/cornerMOSlv.lib mos_ss\n.lib $sg13g2_models/cornerRES.lib res_wcs\n"

test corner-sections "the sections of an SG13G2 corner header are in the kit's model files" -body {
    set found {}
    foreach line [split [corner_header [kit_table sg13g2] {name ss_rwcs process ss res wcs}] \n] {
        if {[regexp {^\.lib (\S+) (\S+)$} $line -> path section]} {
            lappend found [file tail $path] [regexp -nocase -line "^\\.lib\\s+$section\\s*\$" [read_text $path]]
        }
    }
    set found
} -result {cornerMOSlv.lib 1 cornerRES.lib 1}

test corner-unknown-resistor "a resistor corner that SG13G2 lacks fails" -body {
    corner_header [kit_table sg13g2] {name ss_rhigh process ss res high}
} -returnCodes error -result {sizing: kit sg13g2 has no resistor corner "high"}

test resistor-card "each kit writes one strip of its poly resistor" -body {
    list [resistor_card [kit_table sky130] R1 a b VSS 1.41 5] [resistor_card [kit_table sg13g2] R1 a b VSS 2 5]
} -result {{XR1 a b VSS sky130_fd_pr__res_high_po_1p41 L=5} {XR1 a b VSS rppd w=2u l=5u b=0}}

# KIT TABLES

test unknown-kit "a kit with no table fails and names the folder of tables" -body {
    powkeel::use_kit nokit
} -returnCodes error -result "powkeel: no kit table for \"nokit\" in [file join $root lib powkeel kit]"

# Every [rule NAME] of a source file, with the lines that open the blocks
# around it.  Backslashes skip the character after them, so an escaped
# brace opens nothing.
proc rules_asked {path} {
    set text [read_text $path]
    set asked {}
    set openers {}
    set line_start 0
    set length [string length $text]
    for {set i 0} {$i < $length} {incr i} {
        switch -- [string index $text $i] {
            "\n" {
                set line_start [expr {$i + 1}]
            }
            "\\" {
                incr i
            }
            "\{" {
                set line_end [string first \n $text $i]
                lappend openers [string trim [string range $text $line_start [expr {$line_end - 1}]]]
            }
            "\}" {
                set openers [lrange $openers 0 end-1]
            }
            "\[" {
                if {[regexp {^\[rule ([a-z0-9_]+)\]} [string range $text $i [expr {$i + 60}]] -> name]} {
                    lappend asked [list $name $openers]
                }
            }
        }
    }
    return $asked
}

# Whether a kit reaches a place inside the given blocks.  Drawing on local
# interconnect is skipped where the kit has none, res_strips refuses a kit
# without resistor heads and draws contact rows only where the kit asks
# for them, and a rule tested with dict exists is optional.
proc reached {kit name openers} {
    foreach line $openers {
        if {$line eq "if \{\[has_local\]\} \{" && [dict get $kit layer local] eq ""} {
            return 0
        }
        if {[string match "proc ::powkeel::res_strips *" $line] && ![dict exists $kit layer resistor_head]} {
            return 0
        }
        if {$line eq "if \{\$rows\} \{" && [dict get $kit resistor contacts] ne "row"} {
            return 0
        }
        if {$line eq "if \{\[dict exists \$::powkeel::kit rule $name\]\} \{" && ![dict exists $kit rule $name]} {
            return 0
        }
    }
    return 1
}

proc package_rules {} {
    global root
    set asked {}
    foreach path [lsort [glob -directory [file join $root lib powkeel] *.tcl]] {
        lappend asked {*}[rules_asked $path]
    }
    return $asked
}

# Rules of the package that the kit is asked for and lacks, and those it
# lacks where no drawing on it asks for them.
proc rule_check {name} {
    set kit [kit_table $name]
    set missing {}
    set skipped {}
    foreach place [package_rules] {
        lassign $place rule openers
        if {[dict exists $kit rule $rule]} {
            continue
        }
        if {[reached $kit $rule $openers]} {
            lappend missing $rule
        } else {
            lappend skipped $rule
        }
    }
    set missing [lsort -unique $missing]
    set unreached {}
    foreach rule [lsort -unique $skipped] {
        if {$rule ni $missing} {
            lappend unreached $rule
        }
    }
    return [list $missing $unreached]
}

test rules-found "the scan of the package finds the rules it asks for" -body {
    set names [lsort -unique [lmap place [package_rules] {lindex $place 0}]]
    list [expr {[llength $names] > 20}] [expr {"contact" in $names}] [expr {"tap_reach" in $names}]
} -result {1 1 1}

test rules-both-kits "every rule that the package asks a kit for is in its table" -body {
    list sky130 [lindex [rule_check sky130] 0] sg13g2 [lindex [rule_check sg13g2] 0]
} -result {sky130 {} sg13g2 {}}

test rules-skipped "the rules a kit lacks are asked for only where that kit draws nothing" -body {
    list sky130 [lindex [rule_check sky130] 1] sg13g2 [lindex [rule_check sg13g2] 1]
} -result {sky130 {metal1_area_min metal1_wide_space metal1_wide_width resistor_contact_offset tap_reach} sg13g2 local_enclose_contact}

# SECOND SIMULATION
# sizing/fit.tcl takes un Cox from the slope of sqrt(I) against VGS with
# the drain lifted by fit_drain_offset.  Here it is taken from gm at the
# same point, un Cox = gm^2 / (2 (W/L) I), and the two must agree within
# 15 %.  sg13_lv_nmos is a subcircuit whose PSP device is N followed by
# the subcircuit's name, so gm is read from @n.xm1.nsg13_lv_nmos.
test fit-against-gm "the SG13G2 fit agrees with un Cox from gm of one unit at 20 uA" -body {
    unset -nocomplain fit
    source [file join $root sizing sg13g2.fit.tcl]
    set kit [kit_table sg13g2]
    set width [expr {$fit(aspect) * $fit(length)}]
    set offset [dict get $choices(sg13g2) fit_drain_offset]
    set deck [diode_deck $kit "un Cox from gm on sg13g2" $width $fit(length) $fit(current) $offset]
    append deck ".control\nop\nlet vgs = v(d)\nprint vgs\n"
    append deck "let gm = @n.xm1.n[dict get $kit spice nmos]\[gm\]\nprint gm\n.endc\n.end\n"
    set values [spice_run [file join $work gm] $deck {vgs gm}]
    set vgs [dict get $values vgs]
    set gm [dict get $values gm]
    set un_cox [expr {$gm * $gm / (2.0 * $fit(aspect) * $fit(current))}]
    set ratio [expr {$un_cox / $fit(un_cox)}]
    list [format %.6g $width] [expr {$vgs > 0.1 && $vgs < 0.6 ? "vgs in range" : "vgs $vgs"}] \
        [expr {$ratio > 0.85 && $ratio < 1.15 ? "agree" : "ratio $ratio"}]
} -result {34.3 {vgs in range} agree}

cleanupTests
