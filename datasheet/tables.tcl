# Procedures of the datasheet generator.  A record is one simulation run as
# a dict: parameter, netlist (schematic or extracted), corner, temp, vdd,
# seed (empty for a run without mismatch), folder, and figures, which maps
# each figure to its values in the order printed.  An error names what
# could not be read.

set datasheet_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $datasheet_root sizing cell.tcl]
source [file join $datasheet_root benches wrdata.tcl]

proc slurp {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# FIGURES OF A BENCH
# The figures and counts that cace/columns.tcl gives the bench on CACE's
# netlist source, read once a bench and source.
proc bench_figures {bench source} {
    global datasheet_root bench_figure_cache
    set key $bench,$source
    if {![info exists bench_figure_cache($key)]} {
        if {[catch {exec tclsh [file join $datasheet_root cace columns.tcl] -figures $bench $source 2>@1} figures]} {
            error "no columns are known for bench $bench: $figures"
        }
        set bench_figure_cache($key) $figures
    }
    return $bench_figure_cache($key)
}

# "name = number" lines, which a bench echoes and a figure script prints.
# A figure line whose value is not a plain number is an error.  Lines of
# other shapes are ngspice's own.
proc printed_figures {text source} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) =(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![finite $value]} {
            error "$source prints \"$line\", whose value is not a number"
        }
        dict lappend figures $name $value
    }
    return $figures
}

# CACE RUNS
# CACE's conditions.yaml holds one "key: value" a line, the value quoted
# where it is a number.
proc cace_conditions {path} {
    set conditions [dict create]
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+): (.*)$} $line -> key value]} {
            error "$path holds \"$line\", which cannot be read"
        }
        dict set conditions $key [string trim $value ']
    }
    foreach key {DUT_path N corner filename temperature vdd} {
        if {![dict exists $conditions $key]} {
            error "$path has no $key"
        }
    }
    return $conditions
}

proc cace_netlist {dut path} {
    if {![regexp {/netlist/(\w+)/[^/]+$} $dut -> source]} {
        error "$path names the netlist $dut, in no source folder"
    }
    switch -- $source {
        schematic { return [list schematic schematic] }
        rcx { return [list extracted rcx] }
    }
    error "$path names a $source netlist, which no datasheet here runs"
}

# One record for a run folder of CACE, from its conditions and its data
# file, whose columns are the bench's figures in order.
proc cace_record {parameter folder} {
    set conditions [cace_conditions [file join $folder conditions.yaml]]
    lassign [cace_netlist [dict get $conditions DUT_path] $folder] netlist source
    set bench [dict get $conditions filename]
    set data [file join $folder "$bench\_[dict get $conditions N].data"]
    set rows [split [string trim [slurp $data]] \n]
    if {[llength $rows] != 1} {
        error "$data holds [llength $rows] rows, not one"
    }
    set values [regexp -all -inline {\S+} [lindex $rows 0]]
    set figures [dict create]
    set column 0
    foreach {figure count} [bench_figures $bench $source] {
        for {set copy 0} {$copy < $count} {incr copy} {
            set value [lindex $values $column]
            if {![finite $value]} {
                error "$data has \"$value\" in column [expr {$column + 1}], not a number"
            }
            dict lappend figures $figure $value
            incr column
        }
    }
    if {$column != [llength $values]} {
        error "$data holds [llength $values] columns, where $bench has $column"
    }
    set seed [expr {[dict exists $conditions seed] && [string match *_mm [dict get $conditions corner]] ? [dict get $conditions seed] : ""}]
    return [dict create parameter $parameter netlist $netlist bench $bench \
        corner [regsub {_mm$} [dict get $conditions corner] ""] \
        temp [expr {double([dict get $conditions temperature])}] \
        vdd [expr {double([dict get $conditions vdd])}] \
        seed $seed folder $folder figures $figures]
}

# Every record of one CACE run, RUN_* of CACE's run path.  A collated
# parameter has one folder a sample inside each run folder.
proc cace_records {run} {
    set records {}
    set parameters [lsort [glob -nocomplain -type d -directory [file join $run parameters] *]]
    if {[llength $parameters] == 0} {
        error "$run holds no parameters"
    }
    foreach folder $parameters {
        set parameter [file tail $folder]
        set runs [lsort [glob -nocomplain -type f [file join $folder run_* conditions.yaml] [file join $folder run_* run_* conditions.yaml]]]
        if {[llength $runs] == 0} {
            error "parameter $parameter in $run has no runs"
        }
        foreach conditions $runs {
            lappend records [cace_record $parameter [file dirname $conditions]]
        }
    }
    return $records
}

# SIGNOFF SIM RUNS
# One record for a run folder that signoff sim left, named
# CORNER_temp_T_vdd_V and so on.  Temperature, supply and seed are read
# from the deck that ran, the corner from the front of the folder's name.
proc signoff_record {parameter netlist bench folder corners} {
    set name [file tail $folder]
    set corner ""
    foreach candidate $corners {
        if {($name eq $candidate || [string match ${candidate}_* $name]) && [string length $candidate] > [string length $corner]} {
            set corner $candidate
        }
    }
    if {$corner eq ""} {
        error "run $folder is at no corner of the limits"
    }
    set deck [slurp [file join $folder run.sp]]
    if {![regexp -line {^\.temp (\S+)$} $deck -> temp] || ![finite $temp]} {
        error "$folder/run.sp sets no temperature"
    }
    set supplies [regexp -all -line -inline {^\.param vdd=(\S+)$} $deck]
    if {[llength $supplies] == 0} {
        error "$folder/run.sp sets no supply"
    }
    set vdd [lindex $supplies end]
    set seed [expr {[regexp {_sample_(\d+)$} $name -> sample] ? $sample : ""}]
    set figures [printed_figures [slurp [file join $folder run.log]] $folder/run.log]
    if {[file exists [file join $folder post.log]]} {
        dict for {figure values} [printed_figures [slurp [file join $folder post.log]] $folder/post.log] {
            dict lappend figures $figure {*}$values
        }
    }
    if {[dict size $figures] == 0} {
        error "run $folder printed no figures"
    }
    set expected [bench_figures $bench [expr {$netlist eq "schematic" ? "schematic" : "rcx"}]]
    foreach {figure count} $expected {
        set printed [expr {[dict exists $figures $figure] ? [llength [dict get $figures $figure]] : 0}]
        if {$printed != $count} {
            error "run $folder printed $printed values of $figure, not $count"
        }
    }
    foreach figure [dict keys $figures] {
        if {![dict exists $expected $figure]} {
            error "run $folder printed $figure, which is no figure of $bench"
        }
    }
    return [dict create parameter $parameter netlist $netlist bench $bench corner $corner \
        temp [expr {double($temp)}] vdd [expr {double($vdd)}] seed $seed folder $folder figures $figures]
}

# Every record of one signoff sim output folder, spec/BENCH/RUN.
proc signoff_records {out parameter netlist corners} {
    set records {}
    set runs [lsort [glob -nocomplain -type d [file join $out spec * *]]]
    if {[llength $runs] == 0} {
        error "$out holds no runs"
    }
    foreach folder $runs {
        set bench [file tail [file dirname $folder]]
        lappend records [signoff_record $parameter $netlist $bench $folder $corners]
    }
    return $records
}

# PICKING
proc records_of {records parameter netlist {keep {}}} {
    set found {}
    foreach record $records {
        if {[dict get $record parameter] ne $parameter || [dict get $record netlist] ne $netlist} {
            continue
        }
        set kept 1
        dict for {key value} $keep {
            set have [dict get $record $key]
            if {[string is double -strict $value] ? $have != $value : $have ne $value} {
                set kept 0
            }
        }
        if {$kept} {
            lappend found $record
        }
    }
    return $found
}

# The least or greatest value of a figure over the records, as {value
# record copy} with copy counted from 1, or empty for a figure printed
# once a run.  The first of equal values is kept.  A record without the
# figure is an error.
proc pick {records figure sense} {
    if {$sense ni {least greatest}} {
        error "no pick \"$sense\", only least and greatest"
    }
    if {[llength $records] == 0} {
        error "no runs give $figure"
    }
    set best ""
    foreach record $records {
        if {![dict exists $record figures $figure]} {
            error "run [dict get $record folder] gives no $figure"
        }
        set values [dict get $record figures $figure]
        set copy 0
        foreach value $values {
            incr copy
            if {$best eq "" || ($sense eq "least" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
                set best [list $value $record [expr {[llength $values] > 1 ? $copy : ""}]]
            }
        }
    }
    return $best
}

# The sample deviation of one figure over the records of a mismatch run,
# as the sign-off's sigma statistic takes it.
proc sample_sigma {records figure} {
    set values {}
    foreach record $records {
        if {[dict get $record seed] eq ""} {
            error "run [dict get $record folder] is no mismatch sample"
        }
        if {![dict exists $record figures $figure] || [llength [dict get $record figures $figure]] != 1} {
            error "run [dict get $record folder] gives no single $figure"
        }
        lappend values [dict get $record figures $figure]
    }
    if {[llength $values] < 2} {
        error "$figure has [llength $values] samples, a sigma needs two or more"
    }
    return [sample_deviation $values]
}

proc number {value} {
    return [format %.4g $value]
}

proc where {record {copy ""}} {
    set text "[dict get $record corner], [format %g [dict get $record temp]] C, [format %g [dict get $record vdd]] V"
    if {$copy ne ""} {
        append text ", copy $copy"
    }
    return $text
}

# GM R OF N1
# EKV's interpolation i = ln^2(1 + e^(v/2)) of the normalised current and
# pinch-off voltage, for N1 at inversion level i and N2 at i / K.  N2's
# source sits I R above its bulk, so gm R = (v1 - v2) (gm n UT / I) / n.
# In strong inversion this tends to 2 (1 - 1/sqrt K) / n and in weak
# inversion to ln K / n, the two ends of the band.
proc pinch_off {level} {
    set root [expr {sqrt($level)}]
    return [expr {2.0 * ($root + log(1.0 - exp(-$root)))}]
}

proc gm_r_band {ratio slope} {
    if {$ratio <= 1 || $slope < 1} {
        error "gm R needs K above 1 and a slope factor of 1 or more, not K $ratio and n $slope"
    }
    return [list [expr {2.0 * (1.0 - 1.0 / sqrt($ratio)) / $slope}] [expr {log($ratio) / $slope}]]
}

# SECOND OPINIONS
# gm R at the typical point must lie inside the hand band and within
# gm_r_tolerance of the sizing's prediction.  The empty string is a pass.
set gm_r_tolerance 0.25

proc gm_r_check {value ratio slope level} {
    global gm_r_tolerance
    if {![finite $value]} {
        return "gm R reads \"$value\", which is not a number"
    }
    lassign [gm_r_band $ratio $slope] strong weak
    if {$value < $strong || $value > $weak} {
        return "gm R of [number $value] lies outside the hand band [number $strong] to [number $weak]"
    }
    set predicted [gm_r_predicted $ratio $slope $level]
    set off [expr {abs($value - $predicted) / $predicted}]
    if {$off > $gm_r_tolerance} {
        return "gm R of [number $value] is [format %.1f [expr {100.0 * $off}]] % from the [number $predicted] that inversion level $level predicts"
    }
    return ""
}

# The supply rejection at low frequency, in %/V, times a tenth of the
# nominal supply must give the line regulation, in %, within
# line_tolerance.
set line_tolerance 0.15

proc line_check {rejection nominal regulation} {
    global line_tolerance
    foreach {name value} [list "the supply rejection" $rejection "the nominal supply" $nominal "the line regulation" $regulation] {
        if {![finite $value] || $value <= 0} {
            return "$name reads \"$value\", not a positive number"
        }
    }
    set from_slope [expr {$rejection * 0.1 * $nominal}]
    set off [expr {abs($from_slope - $regulation) / $regulation}]
    if {$off > $line_tolerance} {
        return "[number $rejection] %/V over [number [expr {0.1 * $nominal}]] V gives [number $from_slope] %, [format %.1f [expr {100.0 * $off}]] % from the line regulation of [number $regulation] %"
    }
    return ""
}

proc gm_r_predicted {ratio slope level} {
    gm_r_band $ratio $slope
    if {$level <= 0} {
        error "an inversion level of $level has no gm R"
    }
    set efficiency [expr {(1.0 - exp(-sqrt($level))) / sqrt($level)}]
    return [expr {([pinch_off $level] - [pinch_off [expr {$level / double($ratio)}]]) * $efficiency / $slope}]
}

# TABLE ROWS
# The limit of a table row as text.  band is the hand band of gm R.
proc limit_text {row limits band} {
    lassign $band strong weak
    if {![dict exists $row limit]} {
        return "none"
    }
    set limit [dict get $row limit]
    if {$limit eq "hand"} {
        return "[number $strong] to [number $weak] by hand"
    }
    lassign $limit name bound
    set spec [dict get $limits specs $name]
    set text [switch -- $bound {
        min { format "at least %s" [number [dict get $spec min]] }
        max { format "at most %s" [number [dict get $spec max]] }
        both { format "%s to %s" [number [dict get $spec min]] [number [dict get $spec max]] }
    }]
    if {[dict exists $spec stretch] && [dict get $spec stretch]} {
        append text " (stretch goal)"
    }
    return $text
}

# The figure of a table row and where it was read, on one netlist.
proc row_cells {records row netlist} {
    set keep [expr {[dict exists $row keep] ? [dict get $row keep] : {}}]
    set found [records_of $records [dict get $row parameter] $netlist $keep]
    if {[dict exists $row netlists] && $netlist ni [dict get $row netlists]} {
        if {[llength $found]} {
            error "[dict get $row parameter] was run on the $netlist netlist, where it cannot be read"
        }
        return [list "not read" ""]
    }
    set figure [dict get $row figure]
    switch -- [dict get $row pick] {
        least - greatest {
            lassign [pick $found $figure [dict get $row pick]] value record copy
            if {[llength $found] > 1 && [pick $found $figure least] eq [pick $found $figure greatest]} {
                return [list [number $value] "every run alike"]
            }
            return [list [number $value] [where $record $copy]]
        }
        range {
            lassign [pick $found $figure least] low low_record low_copy
            lassign [pick $found $figure greatest] high high_record high_copy
            if {$low == $high && [llength $found] == 1} {
                return [list [number $low] "every copy alike at [where $low_record]"]
            }
            if {[dict get $low_record folder] eq [dict get $high_record folder] && $low_copy ne ""} {
                return [list "[number $low] to [number $high]" "copies $low_copy and $high_copy at [where $low_record]"]
            }
            return [list "[number $low] to [number $high]" "least at [where $low_record $low_copy], greatest at [where $high_record $high_copy]"]
        }
        sigma {
            set samples {}
            foreach record $found {
                if {[dict get $record seed] ne ""} {
                    lappend samples $record
                }
            }
            set first [lindex $samples 0]
            return [list [number [sample_sigma $samples $figure]] "sigma of [llength $samples] samples at [where $first]"]
        }
        default {
            error "no pick \"[dict get $row pick]\" for a table row"
        }
    }
}

