package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests datasheet]
file delete -force $work
file mkdir $work
source [file join $root datasheet tables.tcl]
source [file join $root sizing choices.tcl]
source [file join $root sizing sky130.fit.tcl]
set limits [read_limits [file join $root signoff bias_sky130.limits.toml]]
set corners [lmap corner [dict get $limits corners] {dict get $corner name}]

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [expr {[string match $pattern $message] ? "fails" : $message}]
}

# HAND BAND OF GM R
# With K = 4 and n = 1.482 the band is 2 (1 - 1/2) / n and ln 4 / n.
test band-ends "the band is 2 (1 - 1/sqrt K) / n to ln K / n" -body {
    lmap value [gm_r_band 4 1.482] {format %.4f $value}
} -result {0.6748 0.9354}

test band-refuses-one "K of 1 has no band" -body {
    fails {gm_r_band 1 1.482} "*K above 1*"
} -result fails

# The prediction tends to each end of the band, and at level 5 it is
# (v(5) - v(5/4)) (1 - e^-sqrt 5) / sqrt 5 / n with v(i) = 2 ln(e^sqrt i - 1),
# written out here apart from the procedure's stable form.
test predicted-weak "a level of 1e-6 gives the weak-inversion end" -body {
    format %.4f [gm_r_predicted 4 1.482 1e-6]
} -result 0.9353

test predicted-strong "a level of 1e8 gives the strong-inversion end" -body {
    format %.4f [gm_r_predicted 4 1.482 1e8]
} -result 0.6748

test predicted-level-5 "level 5 gives the interpolation's value" -body {
    set v1 [expr {2.0 * log(exp(sqrt(5.0)) - 1.0)}]
    set v2 [expr {2.0 * log(exp(sqrt(1.25)) - 1.0)}]
    set hand [expr {($v1 - $v2) * (1.0 - exp(-sqrt(5.0))) / sqrt(5.0) / 1.482}]
    list [format %.4f [gm_r_predicted 4 1.482 5]] [format %.4f $hand]
} -result {0.7551 0.7551}

# CHECK OF GM R
test gm-r-inside "a value inside the band and near the prediction passes" -body {
    gm_r_check 0.85 4 1.482 5
} -result {}

test gm-r-below-band "a value just under the strong-inversion end fails" -body {
    string match "*outside the hand band*" [gm_r_check 0.674 4 1.482 5]
} -result 1

test gm-r-above-band "a value just over the weak-inversion end fails" -body {
    string match "*outside the hand band*" [gm_r_check 0.936 4 1.482 5]
} -result 1

# With K = 16 and n = 1 the band runs from 1.5 to 2.77 and the prediction
# at level 5 is 1.927, so 25 % above it lies inside the band.
test gm-r-tolerance-outside "26 % above the prediction fails inside a wide band" -body {
    set predicted [gm_r_predicted 16 1.0 5]
    string match "*from the * that inversion level 5 predicts*" [gm_r_check [expr {1.26 * $predicted}] 16 1.0 5]
} -result 1

test gm-r-tolerance-inside "24 % above the prediction passes" -body {
    gm_r_check [expr {1.24 * [gm_r_predicted 16 1.0 5]}] 16 1.0 5
} -result {}

test gm-r-lost-slope "a reading that lost n fails" -body {
    string match "*outside*" [gm_r_check [expr {0.90 * 1.482}] 4 1.482 5]
} -result 1

test gm-r-doubled "twice a good reading fails" -body {
    string match "*outside*" [gm_r_check 1.7 4 1.482 5]
} -result 1

test gm-r-garbled "a reading that is not a number fails" -body {
    string match "*not a number*" [gm_r_check nan 4 1.482 5]
} -result 1

# CHECK OF SUPPLY REJECTION AGAINST LINE REGULATION
# 8.8 %/V over 0.18 V is 1.584 %.
test line-agrees "8.8 %/V agrees with 1.6 % at 1.8 V" -body {
    line_check 8.8 1.8 1.6
} -result {}

test line-just-above "a slope 16 % above the line regulation fails" -body {
    string match "*16.0 % from the line regulation*" [line_check [expr {1.16 * 1.6 / 0.18}] 1.8 1.6]
} -result 1

test line-just-below "a slope 16 % below the line regulation fails" -body {
    string match "*16.0 % from the line regulation*" [line_check [expr {0.84 * 1.6 / 0.18}] 1.8 1.6]
} -result 1

test line-inside "slopes 14 % above and below pass" -body {
    list [line_check [expr {1.14 * 1.6 / 0.18}] 1.8 1.6] [line_check [expr {0.86 * 1.6 / 0.18}] 1.8 1.6]
} -result {{} {}}

test line-factor-two "a slope lost by a factor of 2 fails" -body {
    expr {[line_check 4.4 1.8 1.6] ne ""}
} -result 1

test line-wrong-unit "a slope in A/V of a 20 uA copy fails" -body {
    expr {[line_check [expr {8.8 * 20e-6 / 100}] 1.8 1.6] ne ""}
} -result 1

test line-garbled "a line regulation that is not a number fails" -body {
    string match "*not a positive number*" [line_check 8.8 1.8 x]
} -result 1

# CACE RUN FOLDERS
set dc_values {20 20.1 20.2 20.3 1.6 1.61 1.62 1.63 20 20.3 -0.35 3.8 3.81 3.82 3.83}

proc cace_case {name values {source schematic} {data 1}} {
    global work
    set folder [file join $work cace $name run_0]
    write [file join $folder conditions.yaml] "DUT_path: /x/build/sky130/cace/netlist/$source/powkeel_bias.spice\nN: 0\ncorner: ss_rlow\nfilename: dc\nseed: '1'\ntemperature: '-40.0'\nvdd: '1.62'\n"
    if {$data} {
        write [file join $folder dc_0.data] "[join $values { }]\n"
    }
    return $folder
}

test cace-schematic "a schematic run gives its figures with gm R" -body {
    set record [cace_record gm_r [cace_case schematic [concat $dc_values 0.9]]]
    list [dict get $record netlist] [dict get $record corner] [dict get $record temp] [dict get $record vdd] \
        [dict get $record figures iout_ua] [dict get $record figures gm_r] [dict get $record seed]
} -result {schematic ss_rlow -40.0 1.62 {20 20.1 20.2 20.3} 0.9 {}}

test cace-extracted "an rcx run gives its figures without gm R" -body {
    set record [cace_record iout [cace_case rcx $dc_values rcx]]
    list [dict get $record netlist] [dict exists $record figures gm_r] [dict get $record figures rout_mohm]
} -result {extracted 0 {3.8 3.81 3.82 3.83}}

test cace-extra-column "an rcx run with a gm R column fails" -body {
    fails {cace_record iout [cace_case extra [concat $dc_values 0.9] rcx]} "*16 columns, where dc has 15*"
} -result fails

test cace-short-row "a schematic run without its gm R column fails" -body {
    fails {cace_record iout [cace_case short $dc_values]} "*not a number*"
} -result fails

test cace-garbled "a data file with a word that is not a number fails" -body {
    fails {cace_record iout [cace_case garbled [lreplace [concat $dc_values 0.9] 2 2 x]]} "*\"x\" in column 3*"
} -result fails

test cace-no-data "a run without its data file fails" -body {
    fails {cace_record iout [cace_case no_data $dc_values schematic 0]} "*dc_0.data is missing*"
} -result fails

test cace-layout-source "a run on CACE's layout netlist fails" -body {
    fails {cace_record iout [cace_case layout $dc_values layout]} "*layout netlist*"
} -result fails

# SIGNOFF SIM RUN FOLDERS
proc signoff_case {name log {post ""} {deck ".temp 125\n.param vdd=1.98\n"}} {
    global work
    set folder [file join $work signoff $name]
    write [file join $folder run.sp] "* run at ss, 1.98 V, 125 C\n.param vdd=1.8\n$deck"
    write [file join $folder run.log] $log
    if {$post ne ""} {
        write [file join $folder post.log] $post
    }
    return $folder
}

# The deck's echo lines of the dc bench in run.log, among ngspice's own,
# and its figure script's lines in post.log.
set log "Circuit: * run\nNo. of Data Rows : 1\niout_ua = 30.1\niout_ua = 30.2\niout_ua = 30.3\niout_ua = 30.4\nv(vdd) = 1.98\n"
set post "line_reg_pct = 1.4\nline_reg_pct = 1.41\nline_reg_pct = 1.42\nline_reg_pct = 1.43\niout_least_ua = 30.1\niout_greatest_ua = 30.4\ncopy_mismatch_pct = -0.2\nrout_mohm = 3\nrout_mohm = 3\nrout_mohm = 3\nrout_mohm = 3\n"

test signoff-record "a run folder gives its corner, conditions and figures" -body {
    set folder [signoff_case ss_rlow_temp_125.0_vdd_1.98 $log $post]
    set record [signoff_record iout extracted dc $folder $corners]
    list [dict get $record corner] [dict get $record temp] [dict get $record vdd] [dict get $record seed] \
        [dict get $record figures iout_ua] [dict get $record figures line_reg_pct]
} -result {ss_rlow 125.0 1.98 {} {30.1 30.2 30.3 30.4} {1.4 1.41 1.42 1.43}}

test signoff-sample "a sample's folder gives its seed" -body {
    set record [signoff_record copy_mismatch extracted dc [signoff_case tt_temp_27.0_vdd_1.8_sample_7 $log $post] $corners]
    list [dict get $record corner] [dict get $record seed]
} -result {tt 7}

test signoff-schematic-without-gm-r "a schematic run of the dc bench without gm R fails" -body {
    fails {signoff_record iout schematic dc [signoff_case tt_schematic_1.0 $log $post] $corners} "*0 values of gm_r, not 1*"
} -result fails

test signoff-missing-figure "a run whose figure script printed nothing fails" -body {
    fails {signoff_record iout extracted dc [signoff_case tt_no_post $log] $corners} "*0 values of line_reg_pct, not 4*"
} -result fails

test signoff-extra-figure "a run that printed a figure its bench does not have fails" -body {
    fails {signoff_record iout extracted dc [signoff_case tt_extra $log "${post}gm_r = 0.9\n"] $corners} "*gm_r, which is no figure of dc*"
} -result fails

test signoff-no-corner "a folder at no corner of the limits fails" -body {
    fails {signoff_record iout extracted dc [signoff_case xx_temp_27 $log $post] $corners} "*at no corner*"
} -result fails

test signoff-garbled "a figure line without a number fails" -body {
    fails {signoff_record iout extracted dc [signoff_case tt_garbled "iout_ua = \n"] $corners} "*not a number*"
} -result fails

test signoff-no-temperature "a deck that sets no temperature fails" -body {
    fails {signoff_record iout extracted dc [signoff_case tt_no_temp $log $post ".param vdd=1.8\n"] $corners} "*sets no temperature*"
} -result fails

test signoff-no-figures "a run that printed no figures fails" -body {
    fails {signoff_record iout extracted dc [signoff_case tt_empty "No. of Data Rows : 1\n"] $corners} "*printed no figures*"
} -result fails

test signoff-no-runs "an output folder without runs fails" -body {
    file mkdir [file join $work signoff_empty spec]
    fails {signoff_records [file join $work signoff_empty] iout extracted $corners} "*holds no runs*"
} -result fails

# PICKING
proc record {corner temp values {seed ""}} {
    return [dict create parameter iout netlist extracted bench dc corner $corner temp $temp vdd 1.8 seed $seed \
        folder /runs/$corner$temp figures [dict create iout_ua $values]]
}

set cold [record ss_rlow -40 {20.5 19.5 20.0 20.1}]
set hot [record ff_rhigh 125 {30.0 30.4 29.9 30.2}]

test pick-least-both-orders "the least copy is found in either order of the runs" -body {
    lassign [pick [list $cold $hot] iout_ua least] value first copy
    lassign [pick [list $hot $cold] iout_ua least] again second copy_again
    list $value [where $first $copy] $again [where $second $copy_again]
} -result {19.5 {ss_rlow, -40 C, 1.8 V, copy 2} 19.5 {ss_rlow, -40 C, 1.8 V, copy 2}}

test pick-greatest-both-orders "the greatest copy is found in either order of the runs" -body {
    lassign [pick [list $cold $hot] iout_ua greatest] value first copy
    lassign [pick [list $hot $cold] iout_ua greatest] again second copy_again
    list $value [where $first $copy] $again [where $second $copy_again]
} -result {30.4 {ff_rhigh, 125 C, 1.8 V, copy 2} 30.4 {ff_rhigh, 125 C, 1.8 V, copy 2}}

test pick-single "a figure printed once a run names no copy" -body {
    set first [dict replace $cold figures [dict create pm_deg 108.1]]
    set second [dict replace $hot figures [dict create pm_deg 107.6]]
    lassign [pick [list $first $second] pm_deg least] value record copy
    list $value [where $record $copy]
} -result {107.6 {ff_rhigh, 125 C, 1.8 V}}

test pick-missing-figure "a run without the figure fails" -body {
    fails {pick [list $cold $hot] line_reg_pct greatest} "*gives no line_reg_pct*"
} -result fails

test pick-no-runs "no runs fail" -body {
    fails {pick {} iout_ua least} "*no runs give iout_ua*"
} -result fails

test pick-unknown-sense "a pick other than least or greatest fails" -body {
    fails {pick [list $cold] iout_ua mean} "*no pick*"
} -result fails

# The sample deviation of 1, 2, 3 and 4 is sqrt(5/3).
proc samples {values} {
    set records {}
    set seed 0
    foreach value $values {
        lappend records [dict create parameter copy_mismatch netlist extracted bench dc corner tt temp 27 vdd 1.8 \
            seed [incr seed] folder /runs/$seed figures [dict create copy_mismatch_pct $value]]
    }
    return $records
}

test sigma-sample "the sigma is the sample deviation" -body {
    format %.6f [sample_sigma [samples {1 2 3 4}] copy_mismatch_pct]
} -result [format %.6f [expr {sqrt(5.0 / 3.0)}]]

test sigma-one "one sample fails" -body {
    fails {sample_sigma [samples {1}] copy_mismatch_pct} "*needs two or more*"
} -result fails

test sigma-nominal "a run without a seed fails" -body {
    fails {sample_sigma [list $cold {*}[samples {1 2}]] copy_mismatch_pct} "*no mismatch sample*"
} -result fails

# TABLE ROWS
set range_row {label "Iout" parameter iout figure iout_ua pick range limit {iout_all both} unit uA}

test row-range "a range row gives the least and greatest with where" -body {
    row_cells [list $hot $cold] $range_row extracted
} -result {{19.5 to 30.4} {least at ss_rlow, -40 C, 1.8 V, copy 2, greatest at ff_rhigh, 125 C, 1.8 V, copy 2}}

test row-range-one-run "a range read in one run names its two copies" -body {
    row_cells [list $hot] $range_row extracted
} -result {{29.9 to 30.4} {copies 3 and 2 at ff_rhigh, 125 C, 1.8 V}}

test row-unknown-pick "a row with an unknown pick fails" -body {
    fails {row_cells [list $hot] [dict replace $range_row pick mean] extracted} "*no pick*"
} -result fails

test row-alike "a least read alike in every run names no run" -body {
    set first [dict replace $cold figures [dict create settle_100us_us 0]]
    set second [dict replace $hot figures [dict create settle_100us_us 0]]
    row_cells [list $first $second] {label "Settle" parameter iout figure settle_100us_us pick greatest unit us} extracted
} -result {0 {every run alike}}

test row-copies-alike "a range of one run whose copies read alike says so" -body {
    row_cells [list [dict replace $hot figures [dict create iout_ua {20 20 20 20}]]] $range_row extracted
} -result {20 {every copy alike at ff_rhigh, 125 C, 1.8 V}}

test row-keep "a row kept to one corner reads that corner alone" -body {
    lindex [row_cells [list $hot $cold] [dict merge $range_row {keep {corner ff_rhigh}}] extracted] 0
} -result {29.9 to 30.4}

test row-not-read "a row on a netlist it is not read on says so" -body {
    row_cells [list [dict replace $hot netlist schematic]] [dict merge $range_row {netlists schematic}] extracted
} -result {{not read} {}}

test row-forbidden-run "a run on a netlist where the row cannot be read fails" -body {
    fails {row_cells [list $hot] [dict merge $range_row {netlists schematic}] extracted} "*cannot be read*"
} -result fails

test row-no-runs "a row without runs on its netlist fails" -body {
    fails {row_cells [list $hot] $range_row schematic} "*no runs give*"
} -result fails

test limit-texts "limits read as the specification states them" -body {
    set band [gm_r_band 4 1.482]
    list [limit_text $range_row $limits $band] \
        [limit_text {limit {phase_margin min}} $limits $band] \
        [limit_text {limit {copy_mismatch max}} $limits $band] \
        [limit_text {limit hand} $limits $band] \
        [limit_text {} $limits $band]
} -result {{10 to 40} {at least 60} {at most 1 (stretch goal)} {0.6748 to 0.9354 by hand} none}

# SECOND OPINIONS ON THE BUILT CELL
# gm R at tt, 27 C and 1.8 V on the schematic netlist, against the band and
# the sizing's inversion level.  The PMOS diode P1 reads nearly the same
# gm R, so only a reading of N2 in place of N1 can be told by value.
proc sim {name bench args} {
    global root work
    set out [file join $work sim $name]
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim signoff/bias_sky130.toml $bench --corner tt --at temp=27 --at vdd=1.8 \
        -j 1 --out $out {*}$args 2>@1} output]
    cd $here
    if {$failed} {
        error "signoff sim $bench failed: $output"
    }
    return $out
}

test gm-r-typical "gm R of N1 at tt and 27 C agrees with the hand band and the sizing's level" -body {
    set out [sim gm_r dc --samples 0 --schematic --at schematic=1]
    set found [signoff_records $out iout schematic $corners]
    set value [dict get [lindex $found 0] figures gm_r]
    list [llength $found] [gm_r_check $value [dict get $choices(sky130) ratio] $fit(slope_factor) [dict get $choices(sky130) inversion]]
} -result {1 {}}

test gm-r-not-extracted "the dc bench prints no gm R on the extracted netlist" -body {
    set found [signoff_records [sim extracted dc --samples 0] iout extracted $corners]
    dict exists [lindex $found 0] figures gm_r
} -result 0

test psrr-line "each copy's supply rejection at 1 kHz agrees with its line regulation" -body {
    set rejection [dict get [lindex [signoff_records [sim psrr psrr] psrr extracted $corners] 0] figures psrr_1khz_pct_v]
    set regulation [dict get [lindex [signoff_records [file join $work sim extracted] iout extracted $corners] 0] figures line_reg_pct]
    set problems {}
    foreach slope $rejection line $regulation {
        lappend problems [line_check $slope 1.8 $line]
    }
    list [llength $rejection] [lsort -unique $problems]
} -result {4 {{}}}

cleanupTests
