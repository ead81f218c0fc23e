package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests startup]
file delete -force $work
file mkdir $work

source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing spice.tcl]
source [file join $root sizing cell.tcl]
source [file join $root benches wrdata.tcl]
powkeel::use_kit sky130
set kit $::powkeel::kit
set limits [read_limits [file join $root signoff bias_sky130.limits.toml]]
set bench [file join $root benches startup.sp]
set figures [file join $root benches startup_figures.tcl]

proc read_text {path} {
    if {![file readable $path]} {
        error "$path is missing, run make KIT=sky130 build"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set core [read_text [file join $root build sky130 simulation powkeel_bias_core.spice]]
set bench_text [read_text [file join $root build sky130 bench.spice]]
set leakage "$bench_text[read_text [file join $root build sky130 startup.spice]]"

# BRANCH REMOVAL
set sample {.subckt top A B SU
XA A SU B B nfet W=1 L=1
XB A B 0 0 nfet
+ W=2 L=1
XC SU
+ A B B nfet W=1 L=1
R1 SU B 1k
.ends}

test strip-branch "every device on SU goes, resistors and other devices stay" -body {
    strip_startup $sample {SU}
} -result {.subckt top A B SU
XB A B 0 0 nfet W=2 L=1
R1 SU B 1k
.ends}

test strip-case "net names are matched without regard to case" -body {
    llength [split [strip_startup $sample {su}] \n]
} -result 4

test strip-unknown "a net that no device touches is refused" -body {
    list [catch {strip_startup $sample {SU PU}} message] $message
} -result {1 {sizing: no device of the netlist is on PU}}

test strip-core "the core without its branch keeps no device on SU, PU or VSSSU" -body {
    set bare [strip_startup $core {SU PU VSSSU}]
    list [regexp -nocase {\n(XMPU|XMSENSE|XMINJECT)} $bare] [regexp {\nXMN2A } $bare]
} -result {0 1}

# ZERO-STATE BOUND FROM A SWEEP
# V / I of 0.1/1e-8 = 10 Mohm at 0.1 V falls to 5 Mohm at 0.2 V, so 10
# Mohm is the first peak.  A later and higher peak is not taken.
test bound-first-peak "the bound is the first peak of V / I" -body {
    zero_state_bound {{0 1e-9} {0.1 1e-8} {0.2 4e-8} {0.3 1e-8} {0.4 1e-9} {0.5 -1e-6}}
} -result {10000000.0 0.1}

test bound-peaks-swapped "a higher peak first is taken in the other order too" -body {
    zero_state_bound {{0 1e-9} {0.1 1e-9} {0.2 4e-8} {0.3 1e-8} {0.4 1e-6} {0.5 -1e-6}}
} -result {100000000.0 0.1}

test bound-none "V / I rising until the current turns gives no bound" -body {
    zero_state_bound {{0 1e-6} {0.1 2e-6} {0.2 1e-6} {0.3 1e-7} {0.4 -1e-6}}
} -result {0 {}}

test bound-open-end "V / I rising to the sweep's end fails" -body {
    zero_state_bound {{0 1e-6} {0.1 2e-6} {0.2 1e-6} {0.3 1e-7}}
} -returnCodes error -match glob -result "*rises to the end*"

test bound-garbled "a row that is no number fails" -body {
    zero_state_bound {{0 1e-6} {0.1 nan} {0.2 1e-6}}
} -returnCodes error -match glob -result "*holds \"0.1 nan\"*"

# INJECT DEVICE HALF ON
# The core's schematic with the inject gate held 0.7 V above VSSSU, as if
# the sense device held SU only near the inject threshold.  The branch
# current read at VSSSU must then fail the 1 uA row.
proc branch_current {name cells} {
    global kit bench limits figures work
    set deck [bench_deck $kit $bench "$cells\n$::leakage" [corner_named $limits tt] 27 1.8]
    set values [lindex [run_decks [list [list [file join $work $name] $deck 1.8]] 1 $figures] 0]
    return [dict get $values istartup_ua]
}

test inject-half-on "the inject device half on fails the branch-current row" -body {
    set line "XMINJECT VP SU VSSSU VSS"
    if {[string first $line $core] < 0} {
        error "the core netlist has no line $line"
    }
    set forced [string map [list $line "VHALF HALF VSSSU 0.7\nXMINJECT VP HALF VSSSU VSS"] $core]
    set limit [limit_of $limits startup_branch_current max]
    list [expr {[branch_current clean $core] < $limit}] [expr {[branch_current half_on $forced] > $limit}]
} -result {1 1}

# On SG13G2 the inject gate is held 0.4 V above VSSSU, near the threshold
# of sg13_lv_nmos.
test inject-half-on-sg13g2 "the SG13G2 inject device half on fails the branch-current row" -body {
    powkeel::use_kit sg13g2
    set sg13g2 $::powkeel::kit
    set sg13g2_limits [read_limits [file join $root signoff bias_sg13g2.limits.toml]]
    set sg13g2_core [read_text [file join $root build sg13g2 simulation powkeel_bias_core.spice]]
    set extra "[read_text [file join $root build sg13g2 bench.spice]][read_text [file join $root build sg13g2 startup.spice]]"
    set line "XMINJECT VP SU VSSSU VSS"
    if {[string first $line $sg13g2_core] < 0} {
        error "the SG13G2 core netlist has no line $line"
    }
    set forced [string map [list $line "VHALF HALF VSSSU 0.4\nXMINJECT VP HALF VSSSU VSS"] $sg13g2_core]
    set currents {}
    foreach name {clean half_on} cells [list $sg13g2_core $forced] {
        set deck [bench_deck $sg13g2 $bench "$cells\n$extra" [corner_named $sg13g2_limits tt] 27 1.2]
        set values [lindex [run_decks [list [list [file join $work sg13g2_$name] $deck 1.2]] 1 $figures] 0]
        lappend currents [dict get $values istartup_ua]
    }
    set limit [limit_of $sg13g2_limits startup_branch_current max]
    list [expr {[lindex $currents 0] < $limit}] [expr {[lindex $currents 1] > $limit}] [lmap value $currents {format %.2f $value}]
} -cleanup {
    powkeel::use_kit sky130
} -match glob -result {1 1 *}

# KICK CURRENT
# In the zero state SU is pulled up to the supply, so the inject device
# sinks about what one 2/1 nfet_01v8 carries at VGS = VDS = 1.8 V.  That
# device alone is the second simulation.
test kick-second-simulation "the kick current at tt, 27 C and 1.8 V is within 10 % of a lone inject device fully on" -body {
    set deck [bench_deck $kit [file join $root benches kick.sp] "$core\n$leakage" [corner_named $limits tt] 27 1.8]
    set kick [lindex [dict get [lindex [run_decks [list [list [file join $work kick] $deck ""]] 1 ""] 0] ikick_ua] 0]
    set control "op\nlet lone_ua = -1e6 * i(vdrain)\necho \"lone_ua = \$&lone_ua\"\n"
    set lone "lone inject device\n[corner_header $kit [corner_named $limits tt]].temp 27\n"
    append lone "VDRAIN d 0 1.8\nXM1 d d 0 0 [dict get $kit spice nmos] W=2 L=1\n.control\n$control.endc\n.end\n"
    set device [dict get [lindex [run_decks [list [list [file join $work lone] $lone ""]] 1 ""] 0] lone_ua]
    list [expr {abs($kick / $device - 1.0) < 0.1}] [format %.0f $kick] [format %.0f $device]
} -match glob -result {1 * *}

# ZERO STATE AT EVERY CONDITION
set report [read_text [file join $root build sky130 startup report.md]]

test zero-state-held "the study finds the zero state held and both ramps off at all 63 conditions" -body {
    list [regexp {The zero state is held at 63 of 63 conditions} $report] \
        [regexp {both ramps end with every copy under 1 % of its live current at 63 of 63\.} $report]
} -result {1 1}

# CELL THAT NEVER STARTS
# The core without its branch, under the leakage resistor, at the review's
# case of ss, -40 C and 1.62 V.  Its reference point must be the live
# state, so that the copies read as not settled and fail both settle rows.
test bare-core-fails "the core without its branch fails both settle rows with a live reference" -body {
    set cells "[strip_startup $core {SU PU VSSSU}]\n$leakage"
    set deck [bench_deck $kit $bench $cells [corner_named $limits ss_rhigh] -40 1.62]
    set values [lindex [run_decks [list [list [file join $work bare] $deck 1.62]] 1 $figures] 0]
    set handle [open [file join $work bare startup_op.txt]]
    set reference [lindex [regexp -all -inline {\S+} [read $handle]] 1]
    close $handle
    list [expr {$reference > 10e-6}] \
        [expr {[tcl::mathfunc::min {*}[dict get $values settle_1us_us]] > [limit_of $limits startup_1us max]}] \
        [expr {[tcl::mathfunc::min {*}[dict get $values settle_100us_us]] > [limit_of $limits startup_100us max]}]
} -result {1 1 1}

# On SG13G2 at tt, -40 C and 1.2 V the nodeset alone led the reference
# point of the schematic into the zero state, which opening RLEAK cures.
test bare-core-fails-sg13g2 "the SG13G2 core without its branch fails both settle rows with a live reference" -body {
    powkeel::use_kit sg13g2
    set sg13g2 $::powkeel::kit
    set sg13g2_limits [read_limits [file join $root signoff bias_sg13g2.limits.toml]]
    set bare [strip_startup [read_text [file join $root build sg13g2 simulation powkeel_bias_core.spice]] {SU PU VSSSU}]
    set cells "$bare\n[read_text [file join $root build sg13g2 bench.spice]][read_text [file join $root build sg13g2 startup.spice]]"
    set deck [bench_deck $sg13g2 $bench $cells [corner_named $sg13g2_limits tt] -40 1.2]
    set folder [file join $work bare_sg13g2]
    set values [lindex [run_decks [list [list $folder $deck 1.2]] 1 $figures] 0]
    set handle [open [file join $folder startup_op.txt]]
    set reference [lindex [regexp -all -inline {\S+} [read $handle]] 1]
    close $handle
    list [expr {$reference > 10e-6}] \
        [expr {[tcl::mathfunc::min {*}[dict get $values settle_1us_us]] > [limit_of $sg13g2_limits startup_1us max]}] \
        [expr {[tcl::mathfunc::min {*}[dict get $values settle_100us_us]] > [limit_of $sg13g2_limits startup_100us max]}]
} -cleanup {
    powkeel::use_kit sky130
} -result {1 1 1}

# ZERO-STATE BOUND
# The study's bound on the leakage resistor at ff_rlow, 125 C, 1.98 V
# against long transients of the core without its branch: half the bound
# must hold the zero state for 10 ms and twice the bound must start.

proc end_current {name rleak} {
    global kit bench limits core work
    set control "option method=gear\ntran 1u 10m 0 10u\nwrdata end.txt i(vam1)\n"
    set cells "[strip_startup $core {SU PU VSSSU}]\n$::bench_text.param rleak=$rleak\n"
    set deck [bench_deck $kit $bench $cells [corner_named $limits ff_rlow] 125 1.98 $control]
    set folder [file join $work $name]
    run_decks [list [list $folder $deck ""]] 1 ""
    return [lindex [wrdata_values [file join $folder end.txt] 1] end 1]
}

test bound-second-simulation "half the reported bound holds the zero state and twice the bound starts" -body {
    if {![regexp {\| ff_rlow, 125 C, 1.98 V \| ([0-9.]+) \|} $report -> bound]} {
        error "the start-up report has no bound at ff_rlow, 125 C, 1.98 V"
    }
    set bound [expr {$bound * 1e6}]
    list [expr {[end_current half [expr {$bound / 2}]] < 0.2e-6}] [expr {[end_current double [expr {$bound * 2}]] > 10e-6}]
} -result {1 1}

cleanupTests
