#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
package require yaml
source [file join $root sizing cell.tcl]

proc usage {} {
    puts stderr "usage: tclsh datasheet/ngspice.tcl KIT -out FOLDER ?-jobs N?"
    exit 2
}

proc fail {message} {
    puts stderr "datasheet-ngspice: $message"
    exit 1
}

# ARGUMENTS
if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    usage
}
set kit [lindex $argv 0]
set options [dict create -jobs 2]
foreach {key value} [lrange $argv 1 end] {
    if {$key ni {-out -jobs}} {
        usage
    }
    dict set options $key $value
}
if {![dict exists $options -out]} {
    usage
}
set jobs [dict get $options -jobs]
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "-jobs takes a count of 1 or more, not \"$jobs\""
}
set config [file join signoff bias_$kit.toml]
if {![file readable [file join $root $config]]} {
    fail "$config is missing"
}

# CONDITIONS OF A PARAMETER
# A CACE condition is a list of values or a linear range.  A corner named
# with _mm runs mismatch samples, seeds 1 to N as the sign-off takes them.
proc condition_values {parameter name condition} {
    if {[dict exists $condition enumerate]} {
        return [dict get $condition enumerate]
    }
    foreach key {minimum maximum step stepsize} {
        if {![dict exists $condition $key]} {
            fail "$parameter: the $name condition has neither a list nor a $key"
        }
    }
    if {[dict get $condition step] ne "linear"} {
        fail "$parameter: the $name condition steps [dict get $condition step], not linear"
    }
    set values {}
    set value [dict get $condition minimum]
    while {$value <= [dict get $condition maximum] + 1e-9} {
        lappend values $value
        set value [expr {$value + [dict get $condition stepsize]}]
    }
    return $values
}

proc sim_arguments {parameter settings} {
    set conditions [dict get $settings conditions]
    set corners {}
    set samples 0
    foreach corner [condition_values $parameter corner [dict get $conditions corner]] {
        if {[regsub {_mm$} $corner "" corner]} {
            if {![dict exists $conditions seed]} {
                fail "$parameter: the mismatch corner has no seeds"
            }
            set seeds [condition_values $parameter seed [dict get $conditions seed]]
            if {[lindex $seeds 0] != 1} {
                fail "$parameter: the seeds begin at [lindex $seeds 0], where the sign-off's begin at 1"
            }
            set samples [llength $seeds]
        }
        lappend corners $corner
    }
    set arguments [list --corner [join $corners ,] --samples $samples]
    foreach {name key} {temperature temp vdd vdd} {
        lappend arguments --at "$key=[join [condition_values $parameter $name [dict get $conditions $name]] ,]"
    }
    return $arguments
}

# SIGNOFF SIM LOG
# A run that ngspice voided fails.  The datasheet generator then holds
# each run to every figure of its bench.
proc check_log {log} {
    if {[catch {sim_log_failures $log} failures]} {
        fail $failures
    }
    if {[llength $failures]} {
        fail "a run failed, see $log: [lindex $failures 0]"
    }
}

# A deck that reads figures on the schematic alone declares the vector
# schematic_netlist, which schematic=1 sets.  signoff refuses the
# parameter for a deck that does not use it.
proc told_schematic {bench} {
    set handle [open [file join benches $bench.sp]]
    set text [read $handle]
    close $handle
    return [regexp -line {^\.csparam\s+schematic_netlist\s*=} $text]
}

# RUNS
# One signoff sim run a parameter and netlist.  gm_r is not run on the
# extracted netlist.  The schematic runs take the simulation netlists that
# the build writes, as CACE takes xschem's.
set out [dict get $options -out]
file delete -force $out
file mkdir $out
cd $root
foreach cell {powkeel_bias powkeel_bias_core} {
    set sheet [file join cace ${cell}_$kit.yaml]
    if {![file readable $sheet]} {
        fail "$sheet is missing"
    }
    dict for {parameter settings} [dict get [::yaml::yaml2dict -file $sheet] parameters] {
        set bench [file rootname [dict get $settings tool ngspice template]]
        set arguments [sim_arguments $parameter $settings]
        foreach netlist {schematic extracted} {
            if {$parameter eq "gm_r" && $netlist eq "extracted"} {
                continue
            }
            set folder [file join $out ${parameter}_$netlist]
            set command [list signoff sim $config $bench {*}$arguments -j $jobs --out $folder]
            if {$netlist eq "schematic"} {
                lappend command --schematic -D schematics=build/$kit/simulation
                if {[told_schematic $bench]} {
                    lappend command --at schematic=1
                }
            }
            puts "datasheet-ngspice: $parameter on the $netlist netlist"
            set log [file join $out ${parameter}_$netlist.log]
            catch {exec {*}$command >$log 2>@1}
            check_log $log

        }
    }
}
