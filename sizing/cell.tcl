# COMMAND LINE
# Options of a sizing script after its kit name, as a dict.  defaults maps
# each option that takes a value to its default, and flags lists those
# that take none and read 1 when given.  An unknown option, a missing value
# or a jobs count under 1 is an error.
proc script_options {arguments defaults flags} {
    set options $defaults
    foreach flag $flags {
        dict set options $flag 0
    }
    while {[llength $arguments]} {
        set arguments [lassign $arguments key]
        if {$key in $flags} {
            dict set options $key 1
            continue
        }
        if {![dict exists $defaults $key]} {
            error "unknown option \"$key\""
        }
        if {[llength $arguments] == 0} {
            error "option $key has no value"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    if {[dict exists $options -jobs]} {
        set jobs [dict get $options -jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "-jobs takes a count of 1 or more, not \"$jobs\""
        }
    }
    return $options
}

# SIGNOFF SIM LOG
# signoff sim exits 1 where a row misses its limit at a condition that the
# row does not name, which characterisation and the studies do on purpose,
# so its exit status is not read.  A call that ended prints its closing
# line.  Returns the lines that tell of a run that ngspice voided or that
# gave no value.
proc sim_log_failures {log} {
    if {![file readable $log]} {
        error "$log is missing"
    }
    set handle [open $log]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {![string match "Not a sign-off.*" [lindex $lines end]]} {
        error "signoff sim did not finish, see $log"
    }
    return [lsearch -all -inline -regexp $lines {ngspice: Error|gave no value}]
}

# LIMITS FILE
# Reads the [[corner]] and [[spec]] tables of a limits or sign-off file.
# Values are strings, numbers, booleans, one-line lists, and "at" tables of
# one-line lists.  Any other line is an error.
proc read_limits {path} {
    if {![file readable $path]} {
        error "sizing: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set corners {}
    set specs [dict create]
    set table ""
    set entry [dict create]
    set number 0
    foreach line [concat [split $text \n] {{[end]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$table eq "corner"} {
                foreach key {name process vdd temp} {
                    if {![dict exists $entry $key]} {
                        error "sizing: a corner in $path has no $key"
                    }
                }
                lappend corners $entry
            } elseif {$table eq "spec"} {
                if {![dict exists $entry name]} {
                    error "sizing: a spec row in $path has no name"
                }
                dict set specs [dict get $entry name] $entry
            }
            set table [expr {[regexp {^\[\[(\w+)\]\]$} $line -> found] ? $found : ""}]
            set entry [dict create]
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
            dict set entry $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(true|false)$} $line -> key value]} {
            dict set entry $key $value
        } elseif {[regexp {^(\w+)\s*=\s*\[(.*)\]$} $line -> key values]} {
            dict set entry $key [lmap item [regexp -all -inline {[^\s,]+} $values] {string trim $item \"}]
        } elseif {[regexp {^at\s*=\s*\{(.*)\}$} $line -> inner]} {
            set at [dict create]
            foreach {- key values} [regexp -all -inline {(\w+)\s*=\s*\[([^\]]*)\]} $inner] {
                dict set at $key [regexp -all -inline {[^\s,]+} $values]
            }
            if {[dict size $at] == 0} {
                error "sizing: $path line $number cannot be read: $line"
            }
            dict set entry at $at
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set entry $key $value
        } else {
            error "sizing: $path line $number cannot be read: $line"
        }
    }
    return [dict create corners $corners specs $specs]
}

proc limit_of {limits row key} {
    if {![dict exists $limits specs $row $key]} {
        error "sizing: the limits have no $key for row $row"
    }
    return [dict get $limits specs $row $key]
}

proc corner_named {limits name} {
    foreach corner [dict get $limits corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "sizing: the limits have no corner $name"
}

# CELL NETLIST
# Design of a kit from its choices, without the loop's own sizes, in the
# keys of cell_netlist.
proc base_design {choice} {
    set design [dict create]
    foreach {key from} {
        ratio ratio pmos_units pmos_units resistor_w resistor_width resistor_strips resistor_strips
        pullup_w pullup_width pullup_l pullup_length pullup_series pullup_series
        startup_w startup_width startup_l startup_length load_w load_width load_l load_length
        live_vn live_vn live_vsg live_vsg
    } {
        dict set design $key [dict get $choice $from]
    }
    foreach {key from} {bias_w bias_width bias_strips bias_strips} {
        if {[dict exists $choice $from]} {
            dict set design $key [dict get $choice $from]
        }
    }
    return $design
}

# powkeel_bias as one flat subcircuit with the ports of the schematic, so a
# bench runs on it as on the extracted cell.
proc cell_netlist {kit design} {
    set nmos [dict get $kit spice nmos]
    set pmos [dict get $kit spice pmos]
    foreach key {nmos_w nmos_l pmos_w pmos_l resistor_l pullup_w pullup_l startup_w startup_l} {
        set $key [spice_length $kit [dict get $design $key]]
    }
    set text ".subckt powkeel_bias VDD VSS IOUT1 IOUT2 IOUT3 IOUT4\n"

    # PMOS mirror and copies
    # With a cascode row each unit of N2, and of N1 unless cascode_n1 is 0,
    # has its own cascode unit above it.  The cascode gates sit on VNC,
    # which the bias resistor holds above VN by its drop in the N1 branch,
    # so P2 feeds VNC.
    set cascode [expr {[dict exists $design cascode_l] && [dict get $design cascode_l] > 0}]
    set drains [list VP [expr {$cascode ? "VNC" : "VN"}] IOUT1 IOUT2 IOUT3 IOUT4]
    foreach drain $drains device {P1 P2 P3 P4 P5 P6} {
        for {set unit 1} {$unit <= [dict get $design pmos_units]} {incr unit} {
            append text "X$device$unit $drain VP VDD VDD $pmos W=$pmos_w L=$pmos_l\n"
        }
    }

    # NMOS pair
    if {$cascode} {
        set cascode_w [spice_length $kit [dict get $design cascode_w]]
        set cascode_l [spice_length $kit [dict get $design cascode_l]]
        if {[dict exists $design cascode_n1] && ![dict get $design cascode_n1]} {
            append text "XN1 VN VN VSS VSS $nmos W=$nmos_w L=$nmos_l\n"
        } else {
            append text "XNC1 VN VNC N1D VSS $nmos W=$cascode_w L=$cascode_l\n"
            append text "XN1 N1D VN VSS VSS $nmos W=$nmos_w L=$nmos_l\n"
        }
        for {set unit 1} {$unit <= [dict get $design ratio]} {incr unit} {
            append text "XNC2$unit VP VNC N2D VSS $nmos W=$cascode_w L=$cascode_l\n"
            append text "XN2$unit N2D VN R0 VSS $nmos W=$nmos_w L=$nmos_l\n"
        }
        set strips [dict get $design bias_strips]
        for {set strip 1} {$strip <= $strips} {incr strip} {
            set high [expr {$strip == 1 ? "VNC" : "B[expr {$strip - 1}]"}]
            set low [expr {$strip == $strips ? "VN" : "B$strip"}]
            append text "[resistor_card $kit RB$strip $high $low VSS [dict get $design bias_w] [dict get $design bias_l]]\n"
        }
    } else {
        append text "XN1 VN VN VSS VSS $nmos W=$nmos_w L=$nmos_l\n"
        for {set unit 1} {$unit <= [dict get $design ratio]} {incr unit} {
            append text "XN2$unit VP VN R0 VSS $nmos W=$nmos_w L=$nmos_l\n"
        }
    }

    # Resistor strips, R0 at N2 and the last node at VSS
    set strips [dict get $design resistor_strips]
    for {set strip 1} {$strip <= $strips} {incr strip} {
        set low [expr {$strip == $strips ? "VSS" : "R$strip"}]
        append text "[resistor_card $kit R$strip R[expr {$strip - 1}] $low VSS [dict get $design resistor_w] [dict get $design resistor_l]]\n"
    }

    # Start-up branch
    set node VDD
    for {set gate 1} {$gate <= [dict get $design pullup_series]} {incr gate} {
        set next [expr {$gate == [dict get $design pullup_series] ? "SU" : "PU$gate"}]
        append text "XPU$gate $next VSS $node VDD $pmos W=$pullup_w L=$pullup_l\n"
        set node $next
    }
    append text "XSENSE SU VN VSS VSS $nmos W=$startup_w L=$startup_l\n"
    append text "XINJECT VP SU VSS VSS $nmos W=$startup_w L=$startup_l\n"
    append text ".ends\n"
    return $text
}

# BENCH CELLS
# What the benches take from the kit: the diode of the receiving mirror as
# the subcircuit bench_load, and the voltages of the live state from which
# the start-up bench finds its reference point.
proc bench_cells {kit design} {
    set size "W=[spice_length $kit [dict get $design load_w]] L=[spice_length $kit [dict get $design load_l]]"
    set text ".subckt bench_load d g s b\nXM1 d g s b [dict get $kit spice nmos] $size\n.ends\n"
    append text ".param live_vn=[dict get $design live_vn] live_vsg=[dict get $design live_vsg]\n"
    return $text
}

# The flat cell and the kit's cells of the benches, as a bench runs on them.
proc bench_netlist {kit design} {
    return [cell_netlist $kit $design][bench_cells $kit $design]
}

# BENCH DECKS
# A bench's netlist part, without its title line, and its control section
# from .control to the end.
proc bench_parts {bench} {
    if {![file readable $bench]} {
        error "sizing: bench $bench is missing"
    }
    set handle [open $bench]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle
    set split [lsearch -exact $lines .control]
    if {$split < 0} {
        error "sizing: bench $bench has no control section"
    }
    return [list [join [lrange $lines 0 [expr {$split - 1}]] \n] [join [lrange $lines $split end] \n]]
}

# A bench's own title line is replaced, and its netlist part is kept with
# either its own control section or the one given.  cells is the netlist
# text of the cells that the bench instantiates.  A seed draws a mismatch
# sample.
proc bench_deck {kit bench cells corner temp vdd {control ""} {seed ""}} {
    lassign [bench_parts $bench] netlist own
    set deck "sizing run of [file tail $bench] at [dict get $corner name], $temp C, $vdd V\n"
    append deck [corner_header $kit $corner $seed]
    append deck ".temp $temp\n.param vdd=$vdd\n"
    append deck $cells $netlist \n
    if {$control eq ""} {
        append deck $own
    } else {
        append deck ".control\n$control.endc\n.end\n"
    }
    return $deck
}

# Path of the transistor inside an instance of a kit device, for @ vectors.
# quantity is one of vds, vdsat, gds and id, renamed to the model's own
# name where the kit table gives one.
proc device_vector {kit instance type quantity} {
    if {[dict exists $kit spice quantities $quantity]} {
        set quantity [dict get $kit spice quantities $quantity]
    }
    set map [list %instance% $instance %model% [dict get $kit spice $type] %quantity% $quantity]
    return [string map $map [dict get $kit spice device_vector]]
}

# Least or greatest of one figure over a sweep, as {value corner temp vdd}.
# Each result is {corner temp vdd values}.
proc extreme {results figure sense} {
    set best ""
    foreach result $results {
        lassign $result corner temp vdd values
        foreach value [dict get $values $figure] {
            if {$best eq "" || ($sense eq "least" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
                set best [list $value $corner $temp $vdd]
            }
        }
    }
    return $best
}

# A plain decimal number, so that nan and inf are refused.
proc finite {value} {
    return [expr {[regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value] && [string is double -strict $value]}]
}

proc mean {values} {
    if {[llength $values] == 0} {
        error "sizing: no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# The sample deviation, as the sign-off's sigma statistic takes it.
proc sample_deviation {values} {
    if {[llength $values] < 2} {
        error "sizing: a deviation needs two or more values, not [llength $values]"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# RESISTOR
# fit is a dict of the fit file's values.
proc strip_length {fit design resistance} {
    set strip_ohm [expr {$resistance / [dict get $design resistor_strips]}]
    return [expr {($strip_ohm - [dict get $fit resistor_heads]) * [dict get $design resistor_w] / [dict get $fit resistor_sheet]}]
}

proc strip_resistance {fit design length} {
    return [expr {[dict get $design resistor_strips] * ([dict get $fit resistor_heads] + [dict get $fit resistor_sheet] * $length / [dict get $design resistor_w])}]
}

# Strip length of the bias resistor of a cascode row, rounded to 10 nm,
# from bias_ohm, bias_strips and bias_w of the design.
proc bias_length {fit design} {
    set strip_ohm [expr {[dict get $design bias_ohm] / double([dict get $design bias_strips])}]
    set length [expr {($strip_ohm - [dict get $fit resistor_heads]) * [dict get $design bias_w] / [dict get $fit resistor_sheet]}]
    if {$length <= 0} {
        error "sizing: a bias resistor of [dict get $design bias_ohm] ohm leaves no strip body"
    }
    return [format %.2f $length]
}

# SECANT ITERATION
# Iout follows R to a power between -1.4 and -1.6 near the target, so the
# first step takes -1.5 and later steps the exponent of the last two runs.
# measure is a command that takes a strip length and returns Iout in A.
# Steps already taken may be passed in history, as {R length Iout
# exponent}, with an empty start to go on from the last of them.
proc iterate_resistance {fit design start target tolerance steps measure {history {}}} {
    set resistance $start
    if {$start eq ""} {
        lassign [lindex $history end] last_r - last_i exponent
        set power [expr {$exponent eq "" || $exponent <= 0 ? 1.5 : $exponent}]
        set resistance [expr {$last_r * ($last_i / $target) ** (1.0 / $power)}]
    }
    for {set step 1} {$step <= $steps} {incr step} {
        set length [strip_length $fit $design $resistance]
        if {$length <= 0} {
            error "sizing: R of [format %.0f $resistance] ohm leaves no strip body"
        }
        set current [{*}$measure $length]
        if {$current <= 0} {
            error "sizing: the cell carries no current with R of [format %.0f $resistance] ohm"
        }
        set exponent ""
        if {[llength $history] > 0} {
            lassign [lindex $history end] last_r - last_i
            set exponent [expr {-log($current / $last_i) / log($resistance / $last_r)}]
        }
        lappend history [list $resistance $length $current $exponent]
        if {abs($current / $target - 1.0) <= $tolerance} {
            return $history
        }
        set power [expr {$exponent eq "" || $exponent <= 0 ? 1.5 : $exponent}]
        set resistance [expr {$resistance * ($current / $target) ** (1.0 / $power)}]
    }
    error "sizing: Iout is not within [expr {100 * $tolerance}] % of [format %.3g [expr {$target * 1e6}]] uA after $steps steps"
}

# NMOS LENGTH
# Index of the first length whose worst line regulation is within the
# bound, or else of the least.  Lengths come shortest first.
proc choose_length {worst bound} {
    if {[llength $worst] == 0} {
        error "sizing: no NMOS length was tried"
    }
    set best 0
    for {set index 0} {$index < [llength $worst]} {incr index} {
        if {[lindex $worst $index] <= $bound} {
            return $index
        }
        if {[lindex $worst $index] < [lindex $worst $best]} {
            set best $index
        }
    }
    return $best
}

# TARGET
# The typical current that gives the best smallest relative margin to the
# four limits, when the extremes scale with it: low and high are the
# extreme currents divided by the typical one.  spread_low and spread_high
# are the shares of the typical current that the own mismatch rows read,
# taken as the same at the extremes, and are 1 without mismatch.
proc best_target {typical_min typical_max all_min all_max low high {spread_low 1.0} {spread_high 1.0}} {
    set rising [expr {min($spread_low / $typical_min, $low * $spread_low / $all_min)}]
    set falling [expr {max($spread_high / $typical_max, $high * $spread_high / $all_max)}]
    set target [expr {2.0 / ($rising + $falling)}]
    return [list $target [expr {$target * $rising - 1.0}]]
}

# MISMATCH SPREAD
# The least copy's mean minus 3 sigma and the greatest copy's mean plus 3
# sigma over samples, as shares of the typical current.  Each sample gives
# one least and one greatest.  Samples that all read the same show no
# mismatch, which is an error.
proc mismatch_spread {least greatest typical} {
    if {[llength $least] < 2 || [llength $least] != [llength $greatest]} {
        error "sizing: the mismatch spread needs two or more samples, each with a least and a greatest copy"
    }
    if {$typical <= 0} {
        error "sizing: the typical current $typical is not positive"
    }
    set shares {}
    foreach values [list $least $greatest] sense {-1 1} {
        set average [mean $values]
        set sigma [sample_deviation $values]
        if {$sigma == 0} {
            error "sizing: every mismatch sample reads the same, so mismatch does not act"
        }
        lappend shares [expr {($average + $sense * 3.0 * $sigma) / $typical}]
    }
    return $shares
}

# START-UP BRANCH
# The netlist without every device on one of the given nets, which are the
# start-up branch's own.  A net that no device touches is an error, so a
# renamed net cannot leave the branch in place.
proc strip_startup {netlist nets} {
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "sizing: the netlist begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    set kept {}
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $words 0]]
        if {[string index $name 0] in {X M}} {
            set nodes [lrange [lsearch -all -inline -not $words *=*] 1 end-1]
            set touched [lmap net $nets {expr {[lsearch -exact -nocase $nodes $net] >= 0 ? $net : [continue]}}]
            if {[llength $touched] > 0} {
                lappend found {*}$touched
                continue
            }
        }
        lappend kept $line
    }
    foreach net $nets {
        if {$net ni $found} {
            error "sizing: no device of the netlist is on $net"
        }
    }
    return [join $kept \n]
}

# START-UP BRANCH STUDY
# Corners, temperatures and supplies of a limits row, as a list of {corner
# temp vdd}.  A row without its own corners or "at" lists takes those of
# the corner tables.
proc row_conditions {limits row} {
    if {![dict exists $limits specs $row]} {
        error "sizing: the limits have no row $row"
    }
    if {[dict exists $limits specs $row corners]} {
        set names [limit_of $limits $row corners]
    } else {
        set names [lmap corner [dict get $limits corners] {dict get $corner name}]
    }
    set at [expr {[dict exists $limits specs $row at] ? [limit_of $limits $row at] : {}}]
    set conditions {}
    foreach name $names {
        set corner [corner_named $limits $name]
        set temps [expr {[dict exists $at temp] ? [dict get $at temp] : [dict get $corner temp]}]
        set supplies [expr {[dict exists $at vdd] ? [dict get $at vdd] : [dict get $corner vdd]}]
        foreach temp $temps {
            foreach vdd $supplies {
                lappend conditions [list $name $temp $vdd]
            }
        }
    }
    return $conditions
}

# A deck of the flat cell at one corner and temperature, with VDD at vdd
# and each copy feeding bench_load through a 0 V ammeter, up to its
# control section.
proc loaded_deck {kit design corner temp vdd title} {
    set deck "$title\n"
    append deck [corner_header $kit $corner]
    append deck ".temp $temp\n"
    append deck "VDD vdd 0 $vdd\n"
    append deck "X1 vdd 0 iout1 iout2 iout3 iout4 powkeel_bias\n"
    append deck [bench_netlist $kit $design]
    for {set copy 1} {$copy <= 4} {incr copy} {
        append deck "VAM$copy iout$copy load$copy 0\n"
        append deck "XL$copy load$copy load$copy 0 0 bench_load\n"
    }
    return $deck
}

# The cell with the kit's diode loads at one condition.  Its operating
# point prints the current of the pull-up gate whose drain is SU, the
# drain currents of the sense and inject devices, and the voltages at SU
# and VN.
proc branch_deck {kit design corner temp vdd} {
    set deck [loaded_deck $kit $design $corner $temp $vdd "start-up branch at [dict get $corner name], $temp C, $vdd V"]
    append deck ".control\nop\n"
    set vectors [list \
        pullup_id [device_vector $kit x1.xpu[dict get $design pullup_series] pmos id] \
        sense_id [device_vector $kit x1.xsense nmos id] \
        inject_id [device_vector $kit x1.xinject nmos id] \
        su v(x1.su) \
        vn v(x1.vn)]
    foreach {name vector} $vectors {
        append deck "let $name = $vector\n"
        append deck "echo \"$name = \$&$name\"\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Figures of one run from its printed values, currents in A and voltages
# in V.  A value must be a finite number, so nan and inf fail here.  The
# pull-up current is taken as a magnitude, whatever sign the model gives a
# PMOS drain current.  The branch current is what VSSSU carries, the sense
# and inject currents together.
proc branch_figures {values} {
    set figures [dict create]
    foreach {name key} {pullup_id pullup sense_id sense inject_id inject su su vn vn} {
        if {![dict exists $values $name]} {
            error "sizing: the start-up run printed no $name"
        }
        set value [lindex [dict get $values $name] end]
        if {![finite $value]} {
            error "sizing: the start-up run printed $name as \"$value\""
        }
        dict set figures $key $value
    }
    dict set figures pullup [expr {abs([dict get $figures pullup])}]
    dict set figures branch [expr {[dict get $figures sense] + [dict get $figures inject]}]
    return $figures
}

# Runs the deck at every condition of the row, jobs at a time, each in its
# own folder under work.  Returns a list of {corner temp vdd figures}.
proc branch_study {kit design limits row work jobs} {
    set runs {}
    set conditions [row_conditions $limits $row]
    foreach condition $conditions {
        lassign $condition corner temp vdd
        set deck [branch_deck $kit $design [corner_named $limits $corner] $temp $vdd]
        lappend runs [list [file join $work [join [list branch $corner $temp $vdd] _]] $deck ""]
    }
    set results {}
    foreach condition $conditions values [run_decks $runs $jobs ""] {
        lappend results [concat $condition [list [branch_figures $values]]]
    }
    return $results
}

# The result of greatest branch current at each corner, in the order of
# the results, the first of equals.
proc branch_worst {results} {
    set worst [dict create]
    foreach result $results {
        set corner [lindex $result 0]
        set current [dict get [lindex $result 3] branch]
        if {![dict exists $worst $corner] || $current > [dict get [lindex [dict get $worst $corner] 3] branch]} {
            dict set worst $corner $result
        }
    }
    return [dict values $worst]
}

# The row's maximum in uA against every branch current.  A run past it is
# an error that names the worst place and the count of places past it.
proc branch_check {results limits row} {
    if {[limit_of $limits $row unit] ne "uA"} {
        error "sizing: row $row is given in [limit_of $limits $row unit], not uA"
    }
    set limit [limit_of $limits $row max]
    if {[llength $results] == 0} {
        error "sizing: the start-up branch was run at no condition"
    }
    lassign [extreme $results branch greatest] current corner temp vdd
    if {$current * 1e6 > $limit} {
        set past [llength [lmap result $results {
            expr {[dict get [lindex $result 3] branch] * 1e6 > $limit ? 1 : [continue]}
        }]]
        error "sizing: the start-up branch carries [format %.4f [expr {$current * 1e6}]] uA at $corner, $temp C, $vdd V, over the $limit uA of $row, and exceeds it at $past of [llength $results] conditions"
    }
}

# Section of the sizing report, as a list of lines.
proc branch_section {results limits row} {
    if {[llength $results] == 0} {
        error "sizing: the start-up branch was run at no condition"
    }
    set temps [lsort -unique -real [lmap result $results {lindex $result 1}]]
    set supplies [lsort -unique -real [lmap result $results {lindex $result 2}]]
    set corners [lsort -unique [lmap result $results {lindex $result 0}]]
    set lines {}
    lappend lines "## Start-up branch" ""
    lappend lines "An operating point of the cell with its diode loads was run at the [llength $results] conditions of $row, [llength $corners] corners at [join $temps {, }] C and [join $supplies {, }] V. The branch current is the sum of the sense and inject currents, which VSSSU carries." ""
    lappend lines "| Corner | Greatest branch current (uA) | Where | SU (mV) | VN (mV) | Inject (pA) |" "|---|---|---|---|---|---|"
    foreach result [branch_worst $results] {
        lassign $result corner temp vdd figures
        lappend lines [format "| %s | %.3f | %s C, %s V | %.1f | %.1f | %.3g |" $corner \
            [expr {[dict get $figures branch] * 1e6}] $temp $vdd [expr {[dict get $figures su] * 1e3}] \
            [expr {[dict get $figures vn] * 1e3}] [expr {[dict get $figures inject] * 1e12}]]
    }
    lassign [extreme $results branch greatest] greatest corner temp vdd
    set cold [lindex $temps 0]
    set high [lindex $supplies end]
    set highest ""
    foreach result $results {
        lassign $result - temp_here vdd_here here
        if {$temp_here == $cold && $vdd_here == $high
            && ($highest eq "" || [dict get $here su] > [dict get [lindex $highest 3] su])} {
            set highest $result
        }
    }
    lassign $highest su_corner - - su_figures
    lappend lines "" "The greatest branch current of all is [format %.3f [expr {$greatest * 1e6}]] uA at $corner, $temp C, $vdd V, against the limit of [limit_of $limits $row max] uA. At the cold, high-supply crossings, $cold C and $high V, the sense device holds SU at [format %.1f [expr {[dict get $su_figures su] * 1e3}]] mV at most, at $su_corner, where the inject device draws [format %.3g [expr {[dict get $su_figures inject] * 1e12}]] pA."
    return $lines
}

# ZERO-STATE BOUND
# Rows {V I} of a sweep of VN from 0 V, with I the current that the core
# without its branch drives into VN.  The largest leakage resistor that
# holds a zero state is the first peak of V / I, returned as {R V}.  Where
# V / I rises until the current turns at the live state, no resistor holds
# one, and {0 {}} is returned.  A peak that may lie past the sweep's end is
# an error.
proc zero_state_bound {rows} {
    set ratios {}
    set turned 0
    foreach row $rows {
        lassign $row voltage current
        if {![finite $voltage] || ![finite $current]} {
            error "sizing: the zero-state sweep holds \"$row\""
        }
        if {$voltage <= 0} {
            continue
        }
        if {$current <= 0} {
            set turned 1
            break
        }
        lappend ratios [list [expr {$voltage / $current}] $voltage]
    }
    for {set index 1} {$index < [llength $ratios]} {incr index} {
        if {[lindex $ratios $index 0] < [lindex $ratios $index-1 0]} {
            return [lindex $ratios $index-1]
        }
    }
    if {!$turned} {
        error "sizing: V / I rises to the end of the zero-state sweep, so its peak may lie past it"
    }
    return {0 {}}
}
