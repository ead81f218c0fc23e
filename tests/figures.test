package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set kits {sky130 sg13g2}

source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing spice.tcl]
source [file join $root sizing cell.tcl]

# Values of one row at one place of the kit's last sign-off run, from its
# values.csv.  A place with no value is an error.
proc values_path {kit} {
    global root
    return [file join $root build signoff bias_$kit spec values.csv]
}

# The fields of one CSV line.  A field in double quotes may hold commas.
proc csv_fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"([^"]*)"(,|$)(.*)$} $rest -> field comma rest]} {
            lappend fields $field
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $rest -> field comma rest]} {
            lappend fields $field
        } else {
            error "figures: the line \"$line\" cannot be read"
        }
        if {$comma eq ""} {
            return $fields
        }
    }
}

proc signed_off {kit row where {values_path ""}} {
    if {$values_path eq ""} {
        set values_path [values_path $kit]
    }
    if {![file readable $values_path]} {
        error "figures: $values_path is missing, run make signoff first"
    }
    set handle [open $values_path]
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "figures: $values_path does not begin with its header"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        if {$line eq ""} {
            continue
        }
        set fields [csv_fields $line]
        if {[lindex $fields 0] eq $row && [lindex $fields 1] eq $where} {
            if {[lindex $fields 4] ne "layout"} {
                error "figures: $row at $where was not simulated on the extracted cell"
            }
            lappend found [lindex $fields 2]
        }
    }
    if {[llength $found] == 0} {
        error "figures: $values_path holds no $row at $where"
    }
    return $found
}

proc sizes {kit} {
    set sizes_path [file join $::root build $kit sizes.tcl]
    if {![file readable $sizes_path]} {
        error "figures: $sizes_path is missing"
    }
    array set sizes {}
    source $sizes_path
    return [array get sizes]
}

proc within {value reference tolerance} {
    set ratio [expr {$value / $reference}]
    if {abs($ratio - 1.0) <= $tolerance} {
        return agree
    }
    return "ratio [format %.3f $ratio]"
}

# PREDICTED EXTREMES
# The sizing report predicts both extremes on the schematic.  The extracted
# cell must read the same within 10 % at the same crossing.
foreach kit $kits {
    test predicted-highest-$kit "the highest Iout on $kit agrees with the extracted cell at its crossing" -body {
        set sizes [sizes $kit]
        lassign [dict get $sizes predicted_high_at] corner temp vdd
        set values [signed_off $kit iout_all "$corner temp=$temp vdd=$vdd"]
        within [tcl::mathfunc::max {*}$values] [dict get $sizes predicted_high_ua] 0.1
    } -result agree

    test predicted-lowest-$kit "the lowest Iout on $kit agrees with the extracted cell at its crossing" -body {
        set sizes [sizes $kit]
        lassign [dict get $sizes predicted_low_at] corner temp vdd
        set values [signed_off $kit iout_all "$corner temp=$temp vdd=$vdd"]
        within [tcl::mathfunc::min {*}$values] [dict get $sizes predicted_low_ua] 0.1
    } -result agree

    # LINE REGULATION BUDGET
    # (lambda_N2 + 2 lambda_P2 + lambda_copy) dVDD from operating points,
    # against the extracted cell's line regulation at the worst crossing.
    test line-budget-$kit "the line-regulation budget on $kit agrees with the extracted cell within 35 %" -body {
        set sizes [sizes $kit]
        lassign [dict get $sizes line_worst_at] corner temp
        set values [signed_off $kit line_regulation "$corner temp=$temp"]
        within [tcl::mathfunc::max {*}$values] [dict get $sizes line_budget_pct] 0.35
    } -result agree

    # MISMATCH SHARES
    # The sizing's mismatch shares on the schematic against the own rows
    # at the typical corner on the extracted cell, each as its distance
    # from the mean of iout_typ.  Signoff gives a 3 sigma row as mean minus
    # and plus 3 sigma, and the row judges the least or the greatest.
    test mismatch-shares-$kit "the sizing's mismatch shares on $kit agree with the extracted cell within 30 %" -body {
        set sizes [sizes $kit]
        set typical [mean [signed_off $kit iout_typ tt]]
        set low [tcl::mathfunc::min {*}[signed_off $kit iout_mismatch_typ_low "tt, 3sigma of 30 samples"]]
        set high [tcl::mathfunc::max {*}[signed_off $kit iout_mismatch_typ_high "tt, 3sigma of 30 samples"]]
        list [within [expr {1.0 - $low / $typical}] [expr {1.0 - [dict get $sizes mismatch_low_share]}] 0.3] \
            [within [expr {$high / $typical - 1.0}] [expr {[dict get $sizes mismatch_high_share] - 1.0}] 0.3]
    } -result {agree agree}

    # OWN ROWS
    # The own mismatch rows at the extremes must hold the crossings that the
    # sizing names.
    test own-rows-crossings-$kit "the own mismatch rows on $kit hold the sizing's extreme crossings" -body {
        set limits [read_limits [file join $root signoff bias_$kit.toml]]
        set sizes [sizes $kit]
        set rows {}
        foreach {row key} {iout_mismatch_extremes_low predicted_low_at iout_mismatch_extremes_high predicted_high_at} {
            lassign [dict get $sizes $key] corner temp vdd
            set at [limit_of $limits $row at]
            set held [expr {$corner in [limit_of $limits $row corners]
                && $temp in [dict get $at temp] && $vdd in [dict get $at vdd]}]
            lappend rows [expr {$held ? "held" : "$row lacks $corner $temp $vdd"}]
        }
        set rows
    } -result {held held}
}

# READER
test reader-no-place "a place that the run did not simulate fails" -body {
    signed_off sky130 iout_all "nocorner temp=27 vdd=1.8"
} -returnCodes error -match glob -result "*holds no iout_all*"

test reader-quoted "a place in quotes with a comma in it is read" -body {
    set path [file join $root build tests figures quoted.csv]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "row,where,value,unit,netlist\niout_typ,tt,20.1,uA,layout\nrow_low,\"tt, 3sigma of 30 samples\",19.7,uA,layout"
    close $handle
    list [signed_off sky130 row_low "tt, 3sigma of 30 samples" $path] [signed_off sky130 iout_typ tt $path]
} -result {19.7 20.1}

test reader-garbled "a line with an open quote fails" -body {
    csv_fields {row,"tt, 3sigma,19.7}
} -returnCodes error -match glob -result "*cannot be read*"

test reader-missing "a missing values file fails" -body {
    signed_off sky130 iout_all "tt temp=27 vdd=1.8" [file join $root build no_such_values.csv]
} -returnCodes error -match glob -result "*is missing*"

cleanupTests
