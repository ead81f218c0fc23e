package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests netlist]
file delete -force $work
file mkdir $work

# Devices of a schematic netlist counted by drain, gate and source.  Every
# unit must be a device of its own, so a multiplier or a finger count other
# than 1 fails, as does a netlist without devices.
proc netlist_units {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set counts [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^[XM](\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+(.*)$} $line -> name drain gate source rest]} {
            continue
        }
        foreach key {m nf ng} {
            if {[regexp -nocase "\\m$key=(\\S+)" $rest -> value] && $value ne "1"} {
                error "netlist: device $name of $path has $key=$value"
            }
        }
        dict incr counts [list $drain $gate $source]
    }
    if {![dict size $counts]} {
        error "netlist: $path holds no device"
    }
    return [lsort -index 0 [lmap {key count} $counts {list {*}$key $count}]]
}

proc built {kit cell} {
    global root
    return [file join $root build $kit netlist $cell.spice]
}

proc written {name text} {
    global work
    set path [file join $work $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set nmos_units {{VN VN VSENSE 1} {VPD VN VRES 4}}
set cascoded_units {{N1DRAIN VN VSENSE 1} {N2DRAIN VN VRES 4} {VN VNC N1DRAIN 1} {VPD VNC N2DRAIN 4}}
set pmos_units {{IOUT1 VP VDD 2} {IOUT2 VP VDD 2} {IOUT3 VP VDD 2} {IOUT4 VP VDD 2} {VN VP VDD 2} {VPD VP VDD 2}}

# BUILT ARRAYS

test nmos-sky130 "the sky130 NMOS array schematic draws N1 and each N2 unit as a device" -body {
    netlist_units [built sky130 powkeel_nmos_array]
} -result $nmos_units

test nmos-sg13g2 "the sg13g2 NMOS array schematic draws N1, each N2 unit and each cascode as a device" -body {
    netlist_units [built sg13g2 powkeel_nmos_array]
} -result $cascoded_units

foreach kit {sky130 sg13g2} {

    test pmos-$kit "the $kit PMOS array schematic draws each of its twelve units as a device" -body {
        netlist_units [built $kit powkeel_pmos_array]
    } -result $pmos_units
}

# BAD NETLISTS

# SG13G2 CORE
# Strips whose names start with prefix, from the core's subcircuit, as the
# ends of their series chain and their count.  A chain that branches, or
# does not run from one end to another, reads as its nodes of odd degree.
proc strip_chain {path prefix} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set degree [dict create]
    set count 0
    foreach line [split $text \n] {
        if {[regexp "^R${prefix}\\d+\\s+(\\S+)\\s+(\\S+)" $line -> a b]} {
            dict incr degree $a
            dict incr degree $b
            incr count
        }
    }
    set ends [lsort [lmap {node number} $degree {expr {$number % 2 ? $node : [continue]}}]]
    return [list $ends $count]
}

proc instance_pins {path instance} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$instance\\s+(.*)\$" $text -> rest]} {
        error "netlist: $path has no instance $instance"
    }
    return [lrange $rest 0 end-1]
}

test core-bias-resistor "the SG13G2 core chains its two bias strips from VNC, P2's drain, to VN" -body {
    set core [built sg13g2 powkeel_bias_core]
    list [strip_chain $core RB] [lindex [instance_pins $core xpmos] 3] [lrange [instance_pins $core xnmos] 0 1]
} -result {{{VN VNC} 2} VNC {VN VNC}}

test core-resistor "the SG13G2 core chains R's two strips from VRES to VSS" -body {
    strip_chain [built sg13g2 powkeel_bias_core] R
} -result {{VRES VSS} 2}

test wide-device "N2 drawn as one device four times as wide counts one unit, not four" -body {
    netlist_units [written wide ".subckt wide VN VPD VRES VSENSE VSS
XN1 VN VN VSENSE VSS nfet W=4 L=1 nf=1 m=1
XN2 VPD VN VRES VSS nfet W=16 L=1 nf=1 m=1
.ends
"]
} -result {{VN VN VSENSE 1} {VPD VN VRES 1}}

test multiplied "a device with m=4 fails" -body {
    netlist_units [written multiplied ".subckt multiplied VN VPD VRES VSENSE VSS
XN2 VPD VN VRES VSS nfet W=4 L=1 nf=1 m=4
.ends
"]
} -returnCodes error -match glob -result {*device N2 * has m=4}

test fingers "a device of two fingers fails" -body {
    netlist_units [written fingers ".subckt fingers A B C D
MP1 A B C D sg13_lv_pmos w=4u l=1u ng=2 m=1
.ends
"]
} -returnCodes error -match glob -result {*device P1 * has ng=2}

test empty "a netlist without devices fails" -body {
    netlist_units [written empty ".subckt empty A\n.ends\n"]
} -returnCodes error -match glob -result {*holds no device}

test missing "a missing netlist fails" -body {
    netlist_units [file join $work absent.spice]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
