package require tcltest
package require json
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests pending]
file delete -force $work
file mkdir $work
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# FAULTS OF THE SPECIFICATION
# Each fault with the item that must catch it.  startup_open has two
# entries, one for the kick row and one for the slow ramp.
proc required_faults {kit} {
    return [list \
        k_equals_1 {fails spec:iout_typ} \
        resistor_halved {fails spec:iout_typ} \
        startup_open {fails spec:startup_kick} \
        startup_open {fails spec:startup_100us} \
        dummy_removed [list command "make KIT=$kit matching"] \
        guard_ring_removed [list command "make KIT=$kit matching"]]
}

# The [[fault]] entries of a configuration, read with Python's tomllib.
proc fault_entries {config} {
    global python
    if {![file exists $config]} {
        error "pending: $config is missing"
    }
    set script {import json, sys, tomllib
print(json.dumps(tomllib.load(open(sys.argv[1], "rb")).get("fault", [])))}
    if {[catch {exec $python -c $script $config 2>@1} text]} {
        error "pending: $config cannot be read: $text"
    }
    return [json::json2dict $text]
}

# The names of the open items, one a line before the reason.
proc pending_names {path} {
    if {![file exists $path]} {
        error "pending: $path is missing"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set names {}
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+\S} $line -> name]} {
            error "pending: a line of $path has no reason: $line"
        }
        lappend names $name
    }
    return $names
}

# Each fault of the specification that neither has its entry, with the
# patch of its name and the item that catches it, nor stands in the open
# items as powkeel:fault:KIT:NAME.
proc uncovered_faults {kit config pending} {
    set entries [fault_entries $config]
    set names [pending_names $pending]
    set missing {}
    foreach {fault item} [required_faults $kit] {
        lassign $item key value
        set found 0
        foreach entry $entries {
            if {[dict exists $entry patch] && [dict get $entry patch] eq "tests/faults/$fault.patch"
                && [dict exists $entry $key] && [dict get $entry $key] eq $value} {
                set found 1
            }
        }
        if {!$found && "powkeel:fault:$kit:$fault" ni $names} {
            lappend missing "$fault ($key $value)"
        }
    }
    return [expr {[llength $missing] ? $missing : "covered"}]
}

foreach kit {sky130 sg13g2} {
    test faults-$kit "every fault of the specification is an entry of signoff/bias_$kit.toml or an open item" -body {
        uncovered_faults $kit [file join $root signoff bias_$kit.toml] [file join $root signoff pending]
    } -result covered
}

# A patch that no longer applies fails its fault rerun, so every patch of
# every configuration is tried on the tree here first.
proc patches_refused {configs} {
    global root
    set refused {}
    foreach config $configs {
        foreach entry [fault_entries $config] {
            set patch [dict get $entry patch]
            if {[catch {exec git -C $root apply --check [file join $root $patch] 2>@1} message]} {
                lappend refused "[file tail $config] [dict get $entry name]: $message"
            }
        }
    }
    return [expr {[llength $refused] ? $refused : "all apply"}]
}

test patches-apply "every fault patch of the four configurations applies to the tree" -body {
    patches_refused [lmap name {bias_sky130 bias_sg13g2 cases_sky130 cases_sg13g2} {file join $root signoff $name.toml}]
} -result "all apply"

test patches-stale "a patch written against other lines is refused" -body {
    set handle [open [file join $work stale.patch] w]
    puts $handle "diff --git a/README.md b/README.md\n--- a/README.md\n+++ b/README.md\n@@ -1,1 +1,1 @@\n-# No such title\n+# Another title"
    close $handle
    set config [file join $work stale.toml]
    set handle [open $config w]
    puts $handle "\[\[fault\]\]\nname = \"stale\"\npatch = \"build/tests/pending/stale.patch\"\nfails = \"spec:iout_typ\""
    close $handle
    string match "stale.toml stale: *" [lindex [patches_refused [list $config]] 0]
} -result 1

# CASES
# A configuration with the faults given, as name, patch, key and value.
proc case_config {name entries} {
    global work
    set path [file join $work $name.toml]
    set handle [open $path w]
    foreach {fault patch key value} $entries {
        puts $handle "\[\[fault\]\]\nname = \"$fault\"\npatch = \"tests/faults/$patch.patch\"\n$key = \"$value\"\n"
    }
    close $handle
    return $path
}

proc case_pending {name lines} {
    global work
    set path [file join $work $name.pending]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

set whole {
    k_equals_1 k_equals_1 fails spec:iout_typ
    resistor_halved resistor_halved fails spec:iout_typ
    startup_open_kick startup_open fails spec:startup_kick
    startup_open_ramp startup_open fails spec:startup_100us
    dummy_removed dummy_removed command "make KIT=sky130 matching"
    guard_ring_removed guard_ring_removed command "make KIT=sky130 matching"
}
set empty [case_pending empty {}]

test case-whole "a configuration with all six entries is covered" -body {
    uncovered_faults sky130 [case_config whole $whole] $empty
} -result covered

test case-dropped "a configuration without resistor_halved and no open item fails" -body {
    uncovered_faults sky130 [case_config dropped [lreplace $whole 4 7]] $empty
} -result {{resistor_halved (fails spec:iout_typ)}}

test case-listed "the same configuration with powkeel:fault:sky130:resistor_halved open is covered" -body {
    uncovered_faults sky130 [case_config dropped [lreplace $whole 4 7]] \
        [case_pending listed {"powkeel:fault:sky130:resistor_halved   the patch is not written yet"}]
} -result covered

test case-other-kit "an open item of the other kit does not cover the fault" -body {
    uncovered_faults sky130 [case_config dropped [lreplace $whole 4 7]] \
        [case_pending other {"powkeel:fault:sg13g2:resistor_halved   the patch is not written yet"}]
} -result {{resistor_halved (fails spec:iout_typ)}}

test case-one-ramp "startup_open with the kick entry alone misses the ramp" -body {
    uncovered_faults sky130 [case_config ramp [lreplace $whole 12 15]] $empty
} -result {{startup_open (fails spec:startup_100us)}}

test case-wrong-item "an entry caught by another row does not count" -body {
    uncovered_faults sky130 [case_config wrong [lreplace $whole 3 3 spec:iout_all]] $empty
} -result {{k_equals_1 (fails spec:iout_typ)}}

test case-wrong-kit "a matching entry of the other kit's command does not count" -body {
    uncovered_faults sg13g2 [case_config kit $whole] $empty
} -result {{dummy_removed (command make KIT=sg13g2 matching)} {guard_ring_removed (command make KIT=sg13g2 matching)}}

test case-garbled-config "a configuration that is not TOML fails" -body {
    set path [file join $work garbled.toml]
    set handle [open $path w]
    puts $handle "\[\[fault\]\nname = "
    close $handle
    uncovered_faults sky130 $path $empty
} -returnCodes error -match glob -result {*garbled.toml cannot be read*}

test case-missing-config "a missing configuration fails" -body {
    uncovered_faults sky130 [file join $work absent.toml] $empty
} -returnCodes error -match glob -result {*absent.toml is missing}

test case-garbled-pending "an open item without a reason fails" -body {
    uncovered_faults sky130 [case_config whole $whole] [case_pending bare {powkeel:fault:sky130:k_equals_1}]
} -returnCodes error -match glob -result {*has no reason*}

test case-missing-pending "a missing list of open items fails" -body {
    uncovered_faults sky130 [case_config whole $whole] [file join $work absent.pending]
} -returnCodes error -match glob -result {*absent.pending is missing}

cleanupTests
