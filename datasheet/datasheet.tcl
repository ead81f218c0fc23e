#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root datasheet tables.tcl]
source [file join $root sizing choices.tcl]
package require yaml

proc usage {} {
    puts stderr "usage: tclsh datasheet/datasheet.tcl KIT (-cace RUNS | -ngspice RUNS) -out FILE -data FOLDER -plots FOLDER -python EXE -commit TEXT -command TEXT"
    exit 2
}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

# ARGUMENTS
# -python none leaves the plots out, for a machine without matplotlib.
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
    usage
}
set kit [lindex $argv 0]
set options [dict create]
foreach {key value} [lrange $argv 1 end] {
    if {$key ni {-cace -ngspice -out -data -plots -python -commit -command}} {
        usage
    }
    dict set options $key $value
}
foreach key {-out -data -plots -python -commit -command} {
    if {![dict exists $options $key]} {
        usage
    }
}
if {[dict exists $options -cace] == [dict exists $options -ngspice]} {
    usage
}
if {![info exists choices($kit)]} {
    fail "no design choices for kit $kit"
}
set sheets [list [file join $root cace powkeel_bias_$kit.yaml] [file join $root cace powkeel_bias_core_$kit.yaml]]
foreach sheet $sheets {
    if {![file readable $sheet]} {
        fail "$sheet is missing"
    }
}
if {[catch {read_limits [file join $root signoff bias_$kit.limits.toml]} limits]} {
    fail $limits
}
set corners [lmap corner [dict get $limits corners] {dict get $corner name}]

# RECORDS
# CACE leaves one RUN folder for each datasheet and netlist.  The ngspice
# fallback leaves one signoff sim folder for each parameter and netlist.
set records {}
if {[dict exists $options -cace]} {
    set runs [dict get $options -cace]
    if {[catch {exec [file join $root build cace-venv bin cace] --version} version]} {
        fail "CACE does not run: $version"
    }
    set tool "CACE [lindex $version end]"
    foreach cell {powkeel_bias powkeel_bias_core} {
        foreach source {schematic rcx} {
            set found [glob -nocomplain -type d [file join $runs ${cell}_$source RUN_*]]
            if {[llength $found] != 1} {
                fail "[file join $runs ${cell}_$source] holds [llength $found] CACE runs, not one"
            }
            if {[catch {cace_records [lindex $found 0]} more]} {
                fail $more
            }
            lappend records {*}$more
        }
    }
} else {
    set runs [dict get $options -ngspice]
    set tool "signoff sim"
    set folders [lsort [glob -nocomplain -type d -directory $runs *]]
    if {[llength $folders] == 0} {
        fail "$runs holds no runs"
    }
    foreach folder $folders {
        if {![regexp {^(\w+)_(schematic|extracted)$} [file tail $folder] -> parameter netlist]} {
            fail "$folder is named for no parameter and netlist"
        }
        if {[catch {signoff_records $folder $parameter $netlist $corners} more]} {
            fail $more
        }

        # signoff sim runs the nominal point beside the samples of a
        # mismatch run, which CACE does not.
        set samples [lmap record $more {expr {[dict get $record seed] ne "" ? $record : [continue]}}]
        lappend records {*}[expr {[llength $samples] ? $samples : $more}]
    }
}

# Runs in the order of the limits' corners, then of temperature, supply
# and seed, so that both sources keep the same one of equal values.
proc run_order {corners record} {
    set seed [dict get $record seed]
    return [list [lsearch -exact $corners [dict get $record corner]] [dict get $record temp] [dict get $record vdd] \
        [expr {$seed eq "" ? 0 : $seed}]]
}
proc compare_runs {first second} {
    global corners
    foreach a [run_order $corners $first] b [run_order $corners $second] {
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}
set records [lsort -command compare_runs $records]

# HAND FIGURES OF GM R
set fit_path [file join $root sizing $kit.fit.tcl]
if {![file readable $fit_path]} {
    fail "$fit_path is missing"
}
source $fit_path
set choice $choices($kit)
set ratio [dict get $choice ratio]
set level [dict get $choice inversion]
set slope $fit(slope_factor)
lassign [gm_r_band $ratio $slope] strong weak
set predicted [gm_r_predicted $ratio $slope $level]

# ROWS OF THE TABLE
# limit names the row of the limits and which of its bounds the figure
# is held to.  A parameter that lists netlists is read on those alone.
set rows {
    {label "Iout of each copy, least" parameter iout figure iout_ua pick least limit {iout_all min} unit uA}
    {label "Iout of each copy, greatest" parameter iout figure iout_ua pick greatest limit {iout_all max} unit uA}
    {label "Iout at the typical point" parameter iout_typical figure iout_ua pick range limit {iout_typ both} unit uA}
    {label "Line regulation" parameter line_regulation figure line_reg_pct pick greatest limit {line_regulation max} unit %}
    {label "Copy mismatch sigma" parameter copy_mismatch figure copy_mismatch_pct pick sigma limit {copy_mismatch max} unit %}
    {label "Output resistance" parameter output_resistance figure rout_mohm pick least limit {output_resistance min} unit Mohm}
    {label "gm R of N1" parameter gm_r figure gm_r pick range limit hand unit "" netlists schematic}
    {label "Supply rejection at 1 kHz" parameter supply_rejection figure psrr_1khz_pct_v pick greatest unit %/V}
    {label "Supply rejection at 1 MHz" parameter supply_rejection figure psrr_1mhz_pct_v pick greatest unit %/V}
    {label "Supply rejection at 100 MHz" parameter supply_rejection figure psrr_100mhz_pct_v pick greatest unit %/V}
    {label "Phase margin" parameter loop_gain figure pm_deg pick least limit {phase_margin min} unit deg}
    {label "Unity-gain frequency" parameter loop_gain figure unity_mhz pick range unit MHz}
    {label "Settle time, 1 us ramp" parameter startup figure settle_1us_us pick greatest limit {startup_1us max} unit us}
    {label "Settle time, 100 us ramp" parameter startup figure settle_100us_us pick greatest limit {startup_100us max} unit us}
    {label "Start-up branch current" parameter startup figure istartup_ua pick greatest limit {startup_branch_current max} unit uA}
    {label "Iout after a DC supply sweep from 0 V" parameter startup figure iout_sweep_ua pick range limit {startup_quasistatic both} unit uA}
    {label "Start-up kick" parameter startup_kick figure ikick_ua pick least limit {startup_kick min} unit uA}
}

set table {}
lappend table "| Parameter | Unit | Limit | Schematic | Where | Extracted | Where |"
lappend table "|---|---|---|---|---|---|---|"
foreach row $rows {
    set cells [list [dict get $row label] [dict get $row unit] [limit_text $row $limits [list $strong $weak]]]
    foreach netlist {schematic extracted} {
        if {[catch {row_cells $records $row $netlist} found]} {
            fail "[dict get $row label], $netlist netlist: $found"
        }
        lappend cells {*}$found
    }
    lappend table "| [join $cells { | }] |"
}

# CONDITIONS
proc spread {values unit} {
    set values [lsort -real -unique $values]
    if {[llength $values] <= 3} {
        return "[join [lmap value $values {format %g $value}] {, }] $unit"
    }
    return "[format %g [lindex $values 0]] to [format %g [lindex $values end]] $unit, [llength $values] points"
}

set conditions {}
lappend conditions "| Parameter | Bench | Corners | Temperatures | Supplies | Runs on each netlist |"
lappend conditions "|---|---|---|---|---|---|"
set parameters {}
foreach row $rows {
    if {[dict get $row parameter] ni $parameters} {
        lappend parameters [dict get $row parameter]
    }
}
foreach parameter $parameters {
    set found [concat [records_of $records $parameter schematic] [records_of $records $parameter extracted]]
    set counts {}
    foreach netlist {schematic extracted} {
        lappend counts [llength [records_of $records $parameter $netlist]]
    }
    set corner_list {}
    foreach record $found {
        if {[dict get $record corner] ni $corner_list} {
            lappend corner_list [dict get $record corner]
        }
    }
    set runs [expr {[lindex $counts 1] == 0 ? "[lindex $counts 0] on the schematic alone" : [join [lsort -unique $counts] " and "]}]
    lappend conditions "| $parameter | [dict get [lindex $found 0] bench] | [join $corner_list {, }] | [spread [lmap record $found {dict get $record temp}] C] | [spread [lmap record $found {dict get $record vdd}] V] | $runs |"
}

# PLOT DATA
# One CSV a plot, with a header line, for datasheet/plots.py.
set data_folder [dict get $options -data]
file delete -force $data_folder
file mkdir $data_folder

proc write_csv {name header rows} {
    global data_folder
    set handle [open [file join $data_folder $name.csv] w]
    puts $handle [join $header ,]
    foreach row $rows {
        puts $handle [join $row ,]
    }
    close $handle
}

proc one_record {records parameter netlist keep} {
    set found [records_of $records $parameter $netlist $keep]
    if {[llength $found] != 1} {
        error "$parameter on the $netlist netlist has [llength $found] runs at $keep, not one"
    }
    return [lindex $found 0]
}

proc run_file {record name} {
    return [file join [dict get $record folder] $name]
}

set nominal [dict get [corner_named $limits tt] vdd]
set typical [list corner tt temp 27 vdd $nominal]
if {[catch {
    set iout_rows {}
    foreach record [records_of $records iout extracted [list vdd $nominal]] {
        lappend iout_rows [list [dict get $record corner] [dict get $record temp] [mean [dict get $record figures iout_ua]]]
    }
    write_csv iout_temperature {corner temperature_c iout_ua} $iout_rows

    set record [one_record $records iout_typical extracted $typical]
    set sweep_rows {}
    foreach row [wrdata_values [run_file $record dc_line.txt] 4] {
        lappend sweep_rows [list [lindex $row 0] {*}[lmap value [lrange $row 1 end] {expr {$value * 1e6}}]]
    }
    write_csv iout_vdd {vdd_v iout1_ua iout2_ua iout3_ua iout4_ua} $sweep_rows

    set gm_rows {}
    foreach record [records_of $records gm_r schematic [list vdd $nominal]] {
        lappend gm_rows [list [dict get $record corner] [dict get $record temp] [dict get $record figures gm_r]]
    }
    write_csv gm_r_temperature {corner temperature_c gm_r} $gm_rows
    write_csv gm_r_band {strong weak predicted} [list [list $strong $weak $predicted]]

    set record [one_record $records supply_rejection extracted $typical]
    set currents [lrange [lindex [wrdata_values [run_file $record psrr_op.txt] 4] 0] 1 end]
    set rejection_rows {}
    foreach row [wrdata_values [run_file $record psrr_ac.txt] 4] {
        set values {}
        foreach change [lrange $row 1 end] current $currents {
            lappend values [expr {100.0 * $change / $current}]
        }
        lappend rejection_rows [list [lindex $row 0] {*}$values]
    }
    write_csv supply_rejection {frequency_hz copy1_pct_v copy2_pct_v copy3_pct_v copy4_pct_v} $rejection_rows

    set record [one_record $records loop_gain extracted $typical]
    write_csv loop_gain {frequency_hz real imaginary} [wrdata_rows [run_file $record loop_gain.txt] 3]

    lassign [pick [records_of $records startup extracted] settle_1us_us greatest] slowest_time slowest
    set startup_rows {}
    foreach row [wrdata_values [run_file $slowest startup_1us.txt] 5] {
        lassign $row time supply
        lappend startup_rows [list [expr {$time * 1e6}] $supply {*}[lmap value [lrange $row 2 end] {expr {$value * 1e6}}]]
    }
    write_csv startup_slowest {time_us vdd_v iout1_ua iout2_ua iout3_ua iout4_ua} $startup_rows
} message]} {
    fail "plot data: $message"
}

# PLOTS
set plots_folder [dict get $options -plots]
set python [dict get $options -python]
set volts "[format %g $nominal] V"
set plots [list \
    iout_temperature "Iout against temperature at $volts, the mean of the four copies, extracted netlist." \
    iout_vdd "Iout of each copy against VDD at tt and 27 C, extracted netlist." \
    gm_r_temperature "gm R of N1 against temperature at $volts, schematic netlist, with the hand band and the value that the sizing's inversion level predicts." \
    supply_rejection "Supply rejection of each copy against frequency at tt, 27 C and $volts, extracted netlist." \
    loop_gain "Loop gain magnitude and phase at tt, 27 C and $volts, extracted netlist." \
    startup_slowest "Iout and VDD against time after the 1 us ramp at the slowest condition, extracted netlist."]
if {$python ne "none"} {
    file mkdir $plots_folder
    if {[catch {exec $python [file join $root datasheet plots.py] $data_folder $plots_folder \
            "[where $slowest]" $slowest_time 2>@1} message]} {
        fail "plots: $message"
    }
    foreach {name caption} $plots {
        if {![file exists [file join $plots_folder $name.png]]} {
            fail "plots.py drew no $name.png"
        }
    }
}

# DOCUMENT
set out [dict get $options -out]
set top [::yaml::yaml2dict -file [lindex $sheets 0]]
set core [::yaml::yaml2dict -file [lindex $sheets 1]]

set ports {}
lappend ports "| Port | Type | Direction | Description |"
lappend ports "|---|---|---|---|"
dict for {name pin} [dict get $top pins] {
    lappend ports "| $name | [dict get $pin type] | [dict get $pin direction] | [dict get $pin description] |"
}
set vdd_pin [dict get $top pins VDD]

proc row_figure {records parameter netlist keep figure} {
    set record [one_record $records $parameter $netlist $keep]
    if {![dict exists $record figures $figure]} {
        error "$parameter on the $netlist netlist gives no $figure at $keep"
    }
    return [dict get $record figures $figure]
}

if {[catch {
    set gm_r_typical [row_figure $records iout_typical schematic $typical gm_r]
    set rejection [tcl::mathfunc::max {*}[row_figure $records supply_rejection extracted $typical psrr_1khz_pct_v]]
    set regulation [tcl::mathfunc::max {*}[row_figure $records line_regulation extracted $typical line_reg_pct]]
} message]} {
    fail $message
}
set step [expr {0.1 * $nominal}]
set from_slope [expr {$rejection * $step}]

set lines {}
lappend lines "# powkeel_bias on [string toupper $kit]" ""
lappend lines "powkeel_bias is a self-biased beta-multiplier bias cell. An NMOS pair of ratio 1:$ratio with the source resistor R under the larger device, a 1:1 PMOS mirror and a start-up branch set the current, and four PMOS copies source [format %g [expr {1e6 * [dict get $choice current]}]] uA each into the diode-connected NMOS of a receiving mirror." ""
set extracted_by [expr {[dict exists $options -cace] ? "that `signoff extract` writes" : "that `signoff sim` extracts as the sign-off run does"}]
lappend lines "This datasheet was written by datasheet/datasheet.tcl from runs of $tool. It was made by `[dict get $options -command]` on commit [dict get $options -commit]. Every figure below comes from that run, on the simulation netlist that xschem writes from the schematic and on the extracted netlists $extracted_by." ""
lappend lines "## Ports" ""
lappend lines {*}$ports ""
lappend lines "The cell runs from a nominal [format %g $nominal] V supply, from [format %g [dict get $vdd_pin Vmin]] to [format %g [dict get $vdd_pin Vmax]] V, at -40 to 125 C. The core, powkeel_bias_core, adds the ports VPD, VP, VN and VSSSU, which the loop, start-up and kick benches reach. The top cell ties VPD to VP and VSSSU to VSS." ""
lappend lines "## Results" ""
lappend lines "Each figure is the worst over the runs of its parameter, with the corner, temperature, supply and copy where it was read. A limit is that of the specification in signoff/bias_$kit.limits.toml, and a row without one is characterisation." ""
lappend lines {*}$table ""
lappend lines "A settle time is taken from the moment VDD passes 90 % of its final value, so a copy that is already within 10 % of its current by then reads 0 us." ""
lappend lines "## Conditions" ""
lappend lines "The parameters are those of cace/powkeel_bias_$kit.yaml and cace/powkeel_bias_core_$kit.yaml, which name the benches in benches/." ""
lappend lines {*}$conditions ""
lappend lines "## gm R of N1" ""
lappend lines "gm R of the diode N1 is the constant-gm property of the beta multiplier. The dc bench reads it from the operating point as gm of N1 times VRES over the current of N2's units. Extraction renumbers the devices, so it is read on the schematic netlist alone." ""
lappend lines "N2's source sits I R above its bulk, so both hand limits carry the slope factor n = [format %.4g $slope] of sizing/$kit.fit.tcl. With K = $ratio, gm R is 2 (1 - 1/sqrt K) / n = [number $strong] in strong inversion and ln K / n = [number $weak] in weak inversion. At the sizing's inversion level of $level, EKV's interpolation gives [number $predicted]." ""
set side [expr {$gm_r_typical > $predicted ? "above that, so N1 sits nearer weak inversion than the sizing's level" : "below that, so N1 sits nearer strong inversion than the sizing's level"}]
lappend lines "At tt, 27 C and [format %g $nominal] V the schematic reads [number $gm_r_typical], [format %.1f [expr {100.0 * abs($gm_r_typical - $predicted) / $predicted}]] % $side." ""
lappend lines "## Supply rejection" ""
lappend lines "The psrr bench puts 1 V of AC on VDD and reads each copy's change of current in percent of its current per volt. It is characterisation and no row of the specification. At 1 kHz it is the slope of Iout against VDD, so 0.1 times the nominal supply times it should give the line regulation of the dc bench." ""
lappend lines "At tt, 27 C on the extracted netlist, the greatest copy reads [number $rejection] %/V at 1 kHz. Over [format %g $step] V that is [number $from_slope] %, against a line regulation of [number $regulation] %, a ratio of [format %.3f [expr {$from_slope / $regulation}]]." ""
lappend lines "## Plots" ""
if {$python eq "none"} {
    lappend lines "This run drew no plots, since no Python with matplotlib was given. The plot data are in [dict get $options -data]." ""
} else {
    set relative [expr {[string first [file dirname [file normalize $out]]/ [file normalize $plots_folder]/] == 0
        ? [string range [file normalize $plots_folder] [string length [file dirname [file normalize $out]]/] end]
        : [file normalize $plots_folder]}]
    foreach {name caption} $plots {
        lappend lines "!\[$name\]($relative/$name.png)" "" $caption ""
    }
}
lappend lines "## Netlists" ""
lappend lines "The schematic column is the simulation netlist that xschem writes from xschem/$kit, with the junction areas that the kit's symbols give each device. The extracted column is the netlist of the layout with its wire resistance and capacitance, as the sign-off judges it. `make datasheet KIT=$kit` runs CACE, and the fallback without CACE, `make datasheet-ngspice KIT=$kit`, runs the same benches at the same conditions through `signoff sim` and writes the same tables." ""

set handle [open $out.part w]
puts -nonewline $handle [join $lines \n]
close $handle
file rename -force $out.part $out
puts "datasheet: wrote $out from [llength $records] runs"
