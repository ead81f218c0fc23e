package require tcltest
package require yaml
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests cace]
file delete -force $work
file mkdir $work
set cace [file join $root build cace-venv bin cace]

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs a command and returns its exit code with its output, stderr included.
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        return [list [expr {[string is integer -strict $code] ? $code : 1}] $output]
    }
    return [list 0 $output]
}

# COLUMNS
proc columns_run {name figures args} {
    global root work
    set folder [file join $work columns $name]
    file mkdir $folder
    if {$figures ne ""} {
        write [file join $folder figures.txt] $figures
    }
    set here [pwd]
    cd $folder
    set result [run tclsh [file join $root cace columns.tcl] {*}$args]
    cd $here
    set data [file join $folder row.data]
    lappend result [expr {[file exists $data] ? [string trim [slurp $data]] : "no data file"}]
    return $result
}

test columns-kick "one figure of the kick bench becomes one column" -body {
    lassign [columns_run kick "ikick_ua = 4.25\n" kick 1.8 row.data rcx] code output data
    list $code $data
} -result {0 4.25}

test columns-missing "a figure missing from the run writes no data file" -body {
    lassign [columns_run missing "" kick 1.8 row.data rcx] code output data
    list $code $data [string match "*printed 0 values of ikick_ua*" $output]
} -result {1 {no data file} 1}

test columns-extra "a figure that has no column writes no data file" -body {
    lassign [columns_run extra "ikick_ua = 4.25\nikick_other = 1\n" kick 1.8 row.data rcx] code output data
    list $code $data
} -result {1 {no data file}}

test columns-garbled "a line that is not a figure writes no data file" -body {
    lassign [columns_run garbled "ikick_ua = 4.25x\n" kick 1.8 row.data rcx] code output data
    list $code $data
} -result {1 {no data file}}

test columns-unknown-bench "a bench without columns is refused" -body {
    lassign [columns_run unknown "x = 1\n" nobench 1.8 row.data rcx] code output data
    list $code $data
} -result {1 {no data file}}

# Four copies at 20, 20.1, 20.2 and 20.3 uA, flat over the sweep, and an
# output resistance of 4 Mohm, so the dc figure script gives known values.
# The copy mismatch is -0.1 / (sqrt(2) 20.05) = -0.3527 %.
proc dc_case {name iout_lines {source rcx}} {
    global work
    set folder [file join $work columns $name]
    file mkdir $folder
    set line {}
    for {set step 0} {$step <= 20} {incr step} {
        set v [expr {1.62 + $step * 0.018}]
        set row {}
        for {set copy 0} {$copy < 4} {incr copy} {
            lappend row $v [expr {(20.0 + 0.1 * $copy) * 1e-6}]
        }
        lappend line [join $row " "]
    }
    write [file join $folder dc_line.txt] [join $line \n]\n
    set rout {}
    foreach shift {-0.05 0 0.05} {
        set row {}
        for {set copy 0} {$copy < 4} {incr copy} {
            lappend row $shift [expr {1.0 + $shift}] $shift [expr {(20.0 + 0.1 * $copy) * 1e-6 - $shift / 4e6}]
        }
        lappend rout [join $row " "]
    }
    write [file join $folder dc_rout.txt] [join $rout \n]\n
    return [columns_run $name $iout_lines dc 1.8 row.data $source]
}

test columns-dc "the dc bench's echo lines and figure script give its 15 columns in order" -body {
    lassign [dc_case dc "iout_ua = 20\niout_ua = 20.1\niout_ua = 20.2\niout_ua = 20.3\n"] code output data
    set values {}
    foreach value $data {
        lappend values [format %.4g $value]
    }
    list $code $values
} -result {0 {20 20.1 20.2 20.3 0 0 0 0 20 20.3 -0.3527 4 4 4 4}}

test columns-dc-schematic "on the schematic netlist the dc bench's gm R is its 16th column" -body {
    lassign [dc_case dc_schematic "iout_ua = 20\niout_ua = 20.1\niout_ua = 20.2\niout_ua = 20.3\ngm_r = 0.9\n" schematic] code output data
    list $code [llength $data] [lindex $data end]
} -result {0 16 0.9}

test columns-dc-schematic-without "a schematic run of the dc bench without gm R writes no data file" -body {
    lassign [dc_case dc_schematic_without "iout_ua = 20\niout_ua = 20.1\niout_ua = 20.2\niout_ua = 20.3\n" schematic] code output data
    list $code $data [string match "*printed 0 values of gm_r, not 1*" $output]
} -result {1 {no data file} 1}

test columns-dc-extracted-with "an extracted run of the dc bench that prints gm R writes no data file" -body {
    lassign [dc_case dc_extracted_with "iout_ua = 20\niout_ua = 20.1\niout_ua = 20.2\niout_ua = 20.3\ngm_r = 0.9\n"] code output data
    list $code $data [string match "*no column: gm_r*" $output]
} -result {1 {no data file} 1}

test columns-unknown-source "a netlist source that CACE does not have is refused" -body {
    lassign [columns_run source "ikick_ua = 4.25\n" kick 1.8 row.data extracted] code output data
    list $code $data [string match "*not a netlist source*" $output]
} -result {1 {no data file} 1}

test columns-dc-three-copies "three echoed copies of the four are refused" -body {
    lassign [dc_case three "iout_ua = 20\niout_ua = 20.1\niout_ua = 20.2\n"] code output data
    list $code $data [string match "*printed 3 values of iout_ua, not 4*" $output]
} -result {1 {no data file} 1}

test columns-dc-script-fails "a figure script that fails writes no data file" -body {
    global work
    set folder [file join $work columns script_fails]
    file mkdir $folder
    lassign [columns_run script_fails "iout_ua = 20\niout_ua = 20\niout_ua = 20\niout_ua = 20\n" dc 1.8 row.data rcx] code output data
    list $code $data [string match "*figure script of dc failed*" $output]
} -result {1 {no data file} 1}

# DATASHEETS
# Every parameter's column list is that of its template's bench, every
# spec names a column or a script's result, and every corner has models
# from the stage.
proc datasheet_problems {path} {
    global root
    set sheet [::yaml::yaml2dict -file $path]
    set problems {}
    dict for {name parameter} [dict get $sheet parameters] {
        set tool [dict get $parameter tool ngspice]
        set bench [file rootname [dict get $tool template]]
        set expected [exec tclsh [file join $root cace columns.tcl] -names $bench schematic]
        if {[dict get $tool variables] ne $expected} {
            lappend problems "$name: columns differ from those of $bench"
        }
        set results [dict get $tool variables]
        if {[dict exists $tool script_variables]} {
            lappend results {*}[dict get $tool script_variables]
        }
        foreach result [dict keys [dict get $parameter spec]] {
            if {$result ni $results} {
                lappend problems "$name: spec $result is no result"
            }
        }
        foreach corner [dict get $parameter conditions corner enumerate] {
            if {![file exists [file join $root build sky130 cace models $corner.spice]]} {
                lappend problems "$name: corner $corner has no models"
            }
        }
        if {![file exists [file join $root cace templates sky130 [dict get $tool template]]]} {
            lappend problems "$name: no template [dict get $tool template]"
        }
    }
    return $problems
}

foreach sheet {powkeel_bias_sky130 powkeel_bias_core_sky130} {
    test datasheet-$sheet "$sheet names its benches' columns, results and corners" -body {
        datasheet_problems [file join $root cace $sheet.yaml]
    } -result {}
}

test datasheet-wrong-columns "a datasheet whose columns differ from its bench's is found" -body {
    set text [slurp [file join $root cace powkeel_bias_core_sky130.yaml]]
    set text [string map {"variables: \[pm_deg, unity_mhz\]" "variables: \[unity_mhz, pm_deg\]"} $text]
    write [file join $work swapped.yaml] $text
    datasheet_problems [file join $work swapped.yaml]
} -result {{loop_gain: columns differ from those of loop}}

# MODELS OF EACH CORNER
# The staged models of each corner are the lines that the last sign-off run
# loaded there, before its seed, and those of a mismatch sample.
proc signed_off_header {folder} {
    set lines {}
    foreach line [lrange [split [slurp [file join $folder run.sp]] \n] 1 end] {
        if {[string match ".option seed=*" $line]} {
            return [join $lines \n]\n
        }
        lappend lines $line
    }
    error "$folder/run.sp has no seed"
}

set dc_runs [file join $root build signoff bias_sky130 spec dc]
foreach corner {tt ss_rhigh ff_rlow ss_rlow ff_rhigh sf fs} {
    test stage-models-$corner "the staged models of $corner are those that signoff loaded" -body {
        set models [file join $root build sky130 cace models $corner.spice]
        expr {[slurp $models] eq [signed_off_header [file join $dc_runs ${corner}_temp_27_vdd_1.8]] ? "same" : "differ"}
    } -result same
}

test stage-models-mismatch "the staged mismatch models of tt are those of a sign-off sample" -body {
    set models [file join $root build sky130 cace models tt_mm.spice]
    expr {[slurp $models] eq [signed_off_header [file join $dc_runs tt_sample_1]] ? "same" : "differ"}
} -result same

# TEMPLATES
# A generator run in a copy of the tree, with one bench replaced.
proc generate {name bench_text {bench kick}} {
    global root work
    set tree [file join $work trees $name]
    file mkdir [file join $tree cace] [file join $tree benches] [file join $tree xschem] [file join $tree signoff]
    file copy -force [file join $root cace templates.tcl] [file join $tree cace]
    file copy -force [file join $root xschem sky130] [file join $tree xschem]
    file copy -force [file join $root signoff bias_sky130.toml] [file join $tree signoff]
    foreach file [glob -directory [file join $root benches] *.sp] {
        file copy -force $file [file join $tree benches]
    }
    if {$bench_text ne ""} {
        write [file join $tree benches $bench.sp] $bench_text
    }
    return [run tclsh [file join $tree cace templates.tcl] sky130 -out [file join $tree out]]
}

test templates-quote "a double quote outside an echo of a figure is refused" -body {
    set text [slurp [file join $root benches kick.sp]]
    set text [string map {"VKICK vdd vp 0" "VKICK vdd vp 0 \$ \"probe\""} $text]
    lassign [generate quote $text] code output
    list $code [string match "*double quote*" $output]
} -result {1 1}

test templates-no-control "a deck without a control section is refused" -body {
    set text [slurp [file join $root benches kick.sp]]
    regsub {\.control.*\.endc\n} $text "" text
    lassign [generate no_control $text] code output
    list $code [string match "*no control section*" $output]
} -result {1 1}

test templates-two-cells "a deck that places two cells of ours is refused" -body {
    set text [slurp [file join $root benches kick.sp]]
    set text [string map {"RLEAK vn 0" "X2 vdd 0 0 vpd vp vn iout1 iout2 iout3 iout4 powkeel_bias_core\nRLEAK vn 0"} $text]
    lassign [generate two_cells $text] code output
    list $code [string match "*more than one cell*" $output]
} -result {1 1}

test templates-pin-count "a deck that gives the cell fewer nets than its symbol has pins is refused" -body {
    set text [slurp [file join $root benches kick.sp]]
    set text [string map {"iout4 powkeel_bias_core" "powkeel_bias_core"} $text]
    lassign [generate pin_count $text] code output
    list $code [string match "*9 nets, its symbol has 10 pins*" $output]
} -result {1 1}

# A deck that declares schematic_netlist is told by CACE which netlist it
# runs, right after .control, and no other deck is.
proc netlist_source_lines {bench} {
    global root
    set lines [split [slurp [file join $root cace templates sky130 $bench.sch]] \n]
    set at [lsearch -exact $lines .control]
    set told [expr {[lindex $lines $at+1] eq "* NETLIST SOURCE"
        && [lindex $lines $at+3] eq {strcmp other_netlist CACE\{netlist_source\} schematic}
        && [lindex $lines $at+4] eq {if $other_netlist = 0}
        && [lindex $lines $at+5] eq {let schematic_netlist = 1}}]
    set shell [lindex $lines [lsearch -glob $lines "shell tclsh *"]]
    set tail {CACE\{netlist_source\}}
    return [list $told [expr {[string range $shell end-[expr {[string length $tail] - 1}] end] eq $tail}]]
}

test templates-told-dc "the dc template sets schematic_netlist from CACE's netlist source" -body {
    netlist_source_lines dc
} -result {1 1}

test templates-told-kick "the kick template is not told, and passes the source to its columns" -body {
    netlist_source_lines kick
} -result {0 1}

# xschem writes each template's instance of the cell with the nets of the
# bench's own instance line, in the same order.
foreach bench {dc psrr loop startup kick} {
    test templates-instance-$bench "xschem writes the $bench template's cell with the bench's nets" -body {
        set folder [file join $work netlist $bench]
        file mkdir $folder
        file copy -force [file join $root cace templates sky130 $bench.sch] $folder
        set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
        set symbols [file join $root xschem sky130]
        lassign [run xschem -n -s -r -x -q --rcfile $rc --tcl "append XSCHEM_LIBRARY_PATH :$symbols; set bespice_listen_port {}" \
            -o $folder -N $bench.spice [file join $folder $bench.sch]] code output
        set netlist [slurp [file join $folder $bench.spice]]
        regexp -line {^[xX]1 .*$} $netlist written
        regexp -line {^X1 .*$} [slurp [file join $root benches $bench.sp]] given
        expr {[string tolower $written] eq [string tolower $given] ? "same" : "$written | $given"}
    } -result same
}

# COMPARISON
# A CACE run folder and a sign-off values.csv around four copies.
proc compare_case {name args} {
    global root work
    set options [dict merge {-cace {13.351 13.355 13.361 13.368} -signoff {13.3515 13.3555 13.3609 13.3676}
        -temperature -40 -flow "Skipping extraction of rcx netlist. Up to date.\n" -runs 1 -netlist same -header yes} $args]
    set folder [file join $work compare $name]
    file delete -force $folder
    set run [file join $folder RUN_1]
    write [file join $run flow.log] [dict get $options -flow]
    write [file join $folder extracted.spice] "* extracted\n.subckt powkeel_bias VDD VSS IOUT1 IOUT2 IOUT3 IOUT4\n.ends\n"
    set simulated [file join $folder rcx powkeel_bias.spice]
    write $simulated [slurp [file join $folder extracted.spice]]
    if {[dict get $options -netlist] ne "same"} {
        write $simulated "[slurp [file join $folder extracted.spice]] "
    }
    for {set index 0} {$index < [dict get $options -runs]} {incr index} {
        write [file join $run parameters iout_lowest run_$index conditions.yaml] \
            "DUT_path: $simulated\nN: 0\ncorner: ff_rhigh\nfilename: dc\nseed: '1'\ntemperature: '[dict get $options -temperature]'\nvdd: '1.62'\n"
    }
    set names {}
    set copy 0
    foreach value [dict get $options -cace] {
        lappend names iout_ua_[incr copy]
    }
    write [file join $run parameters iout_lowest simulation_summary.csv] \
        "run,[join $names ,],copy_mismatch_pct\r\nrun_0,[join [dict get $options -cace] ,],-2.120e-02\r\n"
    set csv [expr {[dict get $options -header] eq "yes" ? "row,where,value,unit,netlist\r\n" : "row,where\r\n"}]
    append csv "iout_typ,tt,19.9263,uA,layout\r\n"
    foreach value [dict get $options -signoff] {
        append csv "iout_all,ff_rhigh temp=-40 vdd=1.62,$value,uA,layout\r\n"
    }
    append csv "iout_all,ff_rhigh temp=27 vdd=1.62,15.0,uA,layout\r\n"
    if {[dict exists $options -garble]} {
        append csv [dict get $options -garble]
    }
    set values [file join $folder values.csv]
    write $values $csv
    if {[dict exists $options -no_values]} {
        file delete $values
    }
    return [run tclsh [file join $root cace compare.tcl] -run $run -parameter iout_lowest -values $values -row iout_all \
        -extracted [file join $folder extracted.spice] -corner ff_rhigh -temperature -40 -vdd 1.62]
}

test compare-agrees "CACE and sign-off within 0.5 % pass" -body {
    lindex [compare_case agrees] 0
} -result 0

test compare-above "copy 3 just over 0.5 % above the sign-off figure fails" -body {
    lassign [compare_case above -cace {13.3515 13.3555 13.4278 13.3676}] code output
    list $code [string match "*differ by 0.501 %*" $output]
} -result {1 1}

test compare-below "copy 1 just over 0.5 % below the sign-off figure fails" -body {
    lassign [compare_case below -cace {13.2846 13.3555 13.3609 13.3676}] code output
    list $code [string match "*differ by 0.501 %*" $output]
} -result {1 1}

test compare-inside "copies 0.49 % above and below the sign-off figures pass" -body {
    lindex [compare_case inside -cace {13.2861 13.3555 13.3609 13.4331}] 0
} -result 0

test compare-cace-copy-missing "a copy missing from CACE's summary fails" -body {
    lassign [compare_case cace_missing -cace {13.3515 13.3555 13.3609}] code output
    list $code [string match "*no value of iout_ua_4*" $output]
} -result {1 1}

test compare-cace-no-value "a copy without a value in CACE's summary fails" -body {
    lassign [compare_case cace_empty -cace {13.3515 13.3555 {} 13.3676}] code output
    list $code [string match "*no value of iout_ua_3*" $output]
} -result {1 1}

test compare-signoff-copy-missing "a copy missing from the sign-off figures fails" -body {
    lassign [compare_case signoff_missing -signoff {13.3515 13.3555 13.3609}] code output
    list $code [string match "*3 values of iout_all*" $output]
} -result {1 1}

test compare-garbled "a garbled line in the sign-off values fails" -body {
    lassign [compare_case garbled -garble "iout_all,\"ff_rhigh,13.3\r\n"] code output
    list $code [string match "*cannot be read*" $output]
} -result {1 1}

test compare-short-line "a sign-off line with too few fields fails" -body {
    lassign [compare_case short -garble "iout_all,ff_rhigh temp=-40 vdd=1.62\r\n"] code output
    list $code [string match "*2 fields, not 5*" $output]
} -result {1 1}

test compare-header "a sign-off file without its header fails" -body {
    lassign [compare_case header -header no] code output
    list $code [string match "*does not begin with the header*" $output]
} -result {1 1}

test compare-no-values "a missing sign-off report fails" -body {
    lassign [compare_case no_values -no_values 1] code output
    list $code [string match "*sign-off report * is missing*" $output]
} -result {1 1}

test compare-netlist "a simulated netlist that differs by one byte fails" -body {
    lassign [compare_case netlist -netlist other] code output
    list $code [string match "*differs from*" $output]
} -result {1 1}

test compare-extraction "a CACE log that shows an extraction fails" -body {
    lassign [compare_case extraction -flow "Extracting rcx netlist from layout\n"] code output
    list $code [string match "*extracted a netlist of its own*" $output]
} -result {1 1}

test compare-no-skip "a CACE log that does not show the netlist taken as it was fails" -body {
    lassign [compare_case no_skip -flow "Running parameters: iout_lowest\n"] code output
    list $code [string match "*took the rcx netlist as it was*" $output]
} -result {1 1}

test compare-temperature "a CACE run at another temperature fails" -body {
    lassign [compare_case temperature -temperature 27] code output
    list $code [string match "*at temperature 27, not -40*" $output]
} -result {1 1}

test compare-two-runs "two simulations of the parameter fail" -body {
    lassign [compare_case two_runs -runs 2] code output
    list $code [string match "*2 simulations, not 1*" $output]
} -result {1 1}

# SIGMA SCRIPT
proc sigma {values} {
    global root
    set script [file join $root cace scripts sigma.py]
    return [run python3 -c "import importlib.util, sys
spec = importlib.util.spec_from_file_location('sigma', '$script')
module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(module)
print(module.postprocess({'copy_mismatch_pct': \[[join $values ,]\]}, {})\['copy_mismatch_sigma_pct'\]\[0\])"]
}

# The sample deviation of 1, 2, 3 and 4 is sqrt(5/3), where the population
# deviation would read sqrt(5/4).
test sigma-sample "the sigma script takes the sample deviation" -body {
    lassign [sigma {1 2 3 4}] code output
    list $code [format %.6f $output] [format %.6f [expr {sqrt(5.0 / 3.0)}]]
} -result {0 1.290994 1.290994}

test sigma-one "one sample is refused" -body {
    lindex [sigma {0.5}] 0
} -result 1

test sigma-nan "a sample that is not a number is refused" -body {
    lindex [sigma {0.5 float('nan')}] 0
} -result 1

# CACE RUN
# CACE runs the generated dc template on the schematic netlist to four
# values inside the specification's range, with the staged kit root as
# make runs it, and its xschem run opens no TCP port.
test cace-runs-template "CACE runs the dc template to a value for each copy" -body {
    set run [file join $work cace_run]
    set sheet [file join $root cace powkeel_bias_sky130.yaml]
    set pdk [dict get [::yaml::yaml2dict -file $sheet] PDK]
    lassign [run env PDK_ROOT=[file join $root build sky130 cace kit] PDK=$pdk $cace $sheet -s schematic -p iout_lowest -j 1 \
        --run-path $run --no-progress-bar] code output
    if {$code != 0} {
        return "CACE exited $code: [string range $output end-2000 end]"
    }
    lassign [run tclsh [file join $root cace listener.tcl] $run] code output
    if {$code != 0} {
        return $output
    }
    set summary [glob [file join $run RUN_* parameters iout_lowest simulation_summary.csv]]
    lassign [split [string trim [slurp $summary]] \n] names row
    set values {}
    foreach name [split [string trim $names] ,] value [split [string trim $row] ,] {
        if {[string match iout_ua_* $name]} {
            lappend values [expr {$value >= 10 && $value <= 40 ? "in range" : $value}]
        }
    }
    set values
} -result {{in range} {in range} {in range} {in range}}

cleanupTests
