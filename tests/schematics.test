package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib powkeel powkeel.tcl]
source [file join $root sizing spice.tcl]
source [file join $root sizing cell.tcl]
set work [file join $root build tests schematics]
file delete -force $work
file mkdir $work

# NETLIST READER
# Every subcircuit of a netlist as its ports and its card lines, with
# continuation lines joined.  A card outside a subcircuit, or a subcircuit
# that is not closed, fails.
proc subcircuits {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "schematics: $path continues no card"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set found [dict create]
    set inside ""
    foreach card $lines {
        set card [string trim $card]
        if {$card eq "" || [string index $card 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [lindex $words 1]
            dict set found $inside ports [lrange $words 2 end]
            dict set found $inside cards {}
        } elseif {$keyword eq ".ends"} {
            set inside ""
        } elseif {[string index $keyword 0] eq "."} {
            continue
        } elseif {$inside eq ""} {
            error "schematics: $path has a card outside any subcircuit: $card"
        } else {
            dict set found $inside cards [linsert [dict get $found $inside cards] end $words]
        }
    }
    if {$inside ne ""} {
        error "schematics: $path does not close subcircuit $inside"
    }
    return $found
}

# A size as um, from "4", "4u" or "4e-6".
proc size_um {value} {
    if {[regexp -nocase {^([0-9.eE+-]+)u$} $value -> number] && [string is double -strict $number]} {
        return [format %.6g $number]
    }
    if {![string is double -strict $value]} {
        error "schematics: size $value cannot be read"
    }
    return [format %.6g [expr {$value < 1e-3 ? $value * 1e6 : $value}]]
}

# Width and length of a card's parameters, and a refusal of any multiplier
# or finger count other than 1, which would make one card several units.
proc card_sizes {name parameters} {
    set sizes [dict create]
    foreach parameter $parameters {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $parameter -> key value]} {
            continue
        }
        set key [string tolower $key]
        if {$key in {m mult nf ng} && $value ne "1"} {
            error "schematics: device $name has $key=$value"
        }
        if {$key in {w l}} {
            dict set sizes $key [size_um $value]
        }
    }
    return [concat {*}[lmap key {w l} {expr {[dict exists $sizes $key] ? [list $key [dict get $sizes $key]] : [continue]}}]]
}

# One device as its kind, model, nets and sizes.  Resistor ends are sorted,
# since a strip has no sense.
proc device_signature {name words} {
    set letter [string toupper [string index $name 0]]
    if {$letter eq "R"} {
        lassign $words a b
        set bulk ""
        set model ""
        foreach word [lrange $words 3 end] {
            regexp {^\$SUB=(\S+)$} $word -> bulk
            regexp {^\$\[(\S+)\]$} $word -> model
        }
        if {$bulk eq "" || $model eq ""} {
            error "schematics: resistor $name has no model or bulk"
        }
        return [list resistor $model [lsort [list $a $b]] $bulk [card_sizes $name [lrange $words 3 end]]]
    }
    if {$letter ni {M X}} {
        error "schematics: device $name is neither a transistor nor a resistor"
    }
    set at [lsearch -regexp $words {=}]
    set nets [lrange $words 0 [expr {$at < 0 ? "end-1" : $at - 2}]]
    set model [lindex $words [expr {$at < 0 ? "end" : $at - 1}]]
    set sizes [card_sizes $name [lrange $words [expr {$at < 0 ? [llength $words] : $at}] end]]
    if {[regexp {res} $model] || [regexp {^rppd$} $model]} {
        lassign $nets a b bulk
        if {[llength $nets] != 3} {
            error "schematics: resistor $name has [llength $nets] nets"
        }
        return [list resistor $model [lsort [list $a $b]] $bulk $sizes]
    }
    if {[llength $nets] != 4} {
        error "schematics: device $name has [llength $nets] nets"
    }
    return [list transistor $model $nets $sizes]
}

# The devices under one subcircuit with every subcell expanded.  Inside a
# subcell a net that is not a port takes the instance path, so N1's drain
# in the cascoded array of the core reads xcore.xnmos.N1DRAIN from the top
# cell.  Ports are renamed by joins first, as the top cell straps them.
proc flat_devices {cells top {joins {}}} {
    if {![dict exists $cells $top]} {
        error "schematics: no subcircuit $top"
    }
    set names [dict create]
    foreach port [dict get $cells $top ports] {
        dict set names $port [expr {[dict exists $joins $port] ? [dict get $joins $port] : $port}]
    }
    return [expand $cells $top $names ""]
}

proc expand {cells cell names path} {
    set devices {}
    foreach words [dict get $cells $cell cards] {
        set name [lindex $words 0]
        set rest [lrange $words 1 end]
        set subcell [lindex $words end]
        if {[string match -nocase x* $name] && [dict exists $cells $subcell] && ![string match *=* $subcell]} {
            set ports [dict get $cells $subcell ports]
            set given [lrange $rest 0 end-1]
            if {[llength $given] != [llength $ports]} {
                error "schematics: instance $path$name gives [llength $given] nets to the [llength $ports] ports of $subcell"
            }
            set inner [dict create]
            foreach port $ports net $given {
                dict set inner $port [local_net $names $path $net]
            }
            lappend devices {*}[expand $cells $subcell $inner $path[string tolower $name].]
            continue
        }
        set mapped {}
        foreach word $rest {
            if {[string match *=* $word] || [string index $word 0] eq "\$"} {
                lappend mapped $word
            } else {
                lappend mapped [local_net $names $path $word]
            }
        }
        lappend devices [device_signature $name $mapped]
    }
    return $devices
}

# A net of a subcell as the top cell names it.  Models and values pass
# through unchanged, since they are no nets.
proc local_net {names path net} {
    if {[dict exists $names $net]} {
        return [dict get $names $net]
    }
    if {[string is double -strict $net] || [regexp {^sky130_fd_pr__|^sg13_|^rppd$} $net]} {
        return $net
    }
    return $path$net
}

# DEVICES AGAINST THE SIZING
# The sizing's flat cell names the internal nets by their function, and the
# schematics by the names the benches and the start-up study read, so one
# map joins them.  A net left out of the map keeps its schematic name and
# shows up as a difference.
proc sizing_names {kit prefix} {
    set names [list VRES R0 RMID R1 PU PU1 SU SU]
    if {$kit eq "sg13g2"} {
        lappend names VNC VNC BMID B1 xnmos.N1DRAIN N1D xnmos.N2DRAIN N2D
    }
    set map [dict create]
    foreach {net name} $names {
        dict set map $prefix$net $name
    }
    return $map
}

proc renamed {devices map} {
    lmap device $devices {
        lassign $device kind model nets
        set nets [lmap net $nets {expr {[dict exists $map $net] ? [dict get $map $net] : $net}}]
        if {$kind eq "resistor"} {
            set nets [lsort $nets]
            set bulk [lindex $device 3]
            set bulk [expr {[dict exists $map $bulk] ? [dict get $map $bulk] : $bulk}]
            list $kind $model $nets $bulk [lindex $device 4]
        } else {
            list $kind $model $nets [lindex $device 3]
        }
    }
}

# The design of the built sizes, as sizing/cell.tcl takes it.
proc built_design {kit} {
    global root
    set path [file join $root build $kit sizes.tcl]
    if {![file exists $path]} {
        error "schematics: $path is missing, build KIT=$kit first"
    }
    source $path
    set design [dict create]
    foreach key {ratio nmos_w nmos_l pmos_w pmos_l pmos_units resistor_w resistor_strips resistor_l
        pullup_w pullup_l pullup_series startup_w startup_l} {
        dict set design $key $sizes($key)
    }
    if {[info exists sizes(cascode_w)]} {
        foreach key {cascode_w cascode_l bias_w bias_l bias_strips} {
            dict set design $key $sizes($key)
        }
    }
    return $design
}

proc sizing_devices {kit} {
    powkeel::use_kit $kit
    set path [file join $::work sizing_$kit.spice]
    set handle [open $path w]
    puts -nonewline $handle [cell_netlist $::powkeel::kit [built_design $kit]]
    close $handle
    return [flat_devices [subcircuits $path] powkeel_bias]
}

# Devices that only one side holds, each with its count, or same.
proc difference {schematic sizing} {
    set counts [dict create]
    foreach device $schematic {
        dict incr counts $device 1
    }
    foreach device $sizing {
        dict incr counts $device -1
    }
    set only {}
    dict for {device count} $counts {
        if {$count > 0} {
            lappend only [list schematic $count $device]
        } elseif {$count < 0} {
            lappend only [list sizing [expr {-$count}] $device]
        }
    }
    return [expr {[llength $only] ? [lsort $only] : "same"}]
}

proc netlist_path {kit kind cell} {
    global root
    set path [file join $root build $kit $kind $cell.spice]
    if {![file exists $path]} {
        error "schematics: $path is missing, build KIT=$kit first"
    }
    return $path
}

# The top cell's LVS netlist holds every schematic of the kit, and the core's
# simulation netlist, which the start-up study and CACE take, holds all but
# the top cell.  The core is compared with the straps of the top cell.
foreach kit {sky130 sg13g2} {

    test top-lvs-$kit "the $kit top cell's schematic netlist holds the devices and nets of the sizing's flat cell" -body {
        set cells [subcircuits [netlist_path $kit netlist powkeel_bias]]
        difference [renamed [flat_devices $cells powkeel_bias] [sizing_names $kit xcore.]] [sizing_devices $kit]
    } -result same

    test core-simulation-$kit "the $kit core's simulation netlist, strapped as the top cell straps it, holds the sizing's devices and nets" -body {
        set cells [subcircuits [netlist_path $kit simulation powkeel_bias_core]]
        set devices [flat_devices $cells powkeel_bias_core {VPD VP VSSSU VSS}]
        difference [renamed $devices [sizing_names $kit ""]] [sizing_devices $kit]
    } -result same
}

# PORT ORDER
# The benches and the layouts take the ports in this order.
set port_order {
    powkeel_bias {VDD VSS IOUT1 IOUT2 IOUT3 IOUT4}
    powkeel_bias_core {VDD VSS VSSSU VPD VP VN IOUT1 IOUT2 IOUT3 IOUT4}
    powkeel_pmos_array {VDD VP VPD VN IOUT1 IOUT2 IOUT3 IOUT4}
}
foreach kit {sky130 sg13g2} {
    set order $port_order
    dict set order powkeel_nmos_array [expr {$kit eq "sky130" ? {VN VPD VRES VSENSE VSS} : {VN VNC VPD VRES VSENSE VSS}}]
    dict for {cell ports} $order {
        test ports-$kit-$cell "the $kit $cell netlist keeps its port order" -body {
            dict get [subcircuits [netlist_path $kit netlist $cell]] $cell ports
        } -result $ports
    }
}

test ports-sizing "the sizing's flat cell has the top cell's ports in the same order" -body {
    powkeel::use_kit sky130
    set path [file join $work ports.spice]
    set handle [open $path w]
    puts -nonewline $handle [cell_netlist $::powkeel::kit [built_design sky130]]
    close $handle
    dict get [subcircuits $path] powkeel_bias ports
} -result [dict get $port_order powkeel_bias]

# BAD SCHEMATICS
# A small mirror whose schematic is compared with its own text, then
# spoilt one way at a time.
proc written {name text} {
    global work
    set path [file join $work $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set mirror ".subckt mirror VDD VSS OUT
xa VDD A B VSS half
XR1 B VSS VSS sky130_fd_pr__res_high_po_1p41 L=6.25 mult=1 m=1
.ends
.subckt half VDD G S B
XM1 G G S B sky130_fd_pr__nfet_01v8 L=4 W=31.8 nf=1 m=1
XM2 VDD G S B sky130_fd_pr__nfet_01v8 L=4 W=31.8 nf=1 m=1
.ends
"

proc mirror_devices {text} {
    flat_devices [subcircuits [written case $text]] mirror
}

# The built SKY130 top cell, spoilt as a careless redraw would spoil it.
proc spoilt_top {from to} {
    set handle [open [netlist_path sky130 netlist powkeel_bias]]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "schematics: the built netlist has no \"$from\""
    }
    set cells [subcircuits [written spoilt [string map [list $from $to] $text]]]
    difference [renamed [flat_devices $cells powkeel_bias] [sizing_names sky130 xcore.]] [sizing_devices sky130]
}

test spoilt-dropped "an N2 unit left out of the array schematic fails with the unit the sizing holds" -body {
    spoilt_top "XMN2D VPD VN VRES VSS" "* XMN2D VPD VN VRES VSS"
} -result {{sizing 1 {transistor sky130_fd_pr__nfet_01v8 {VP VN R0 VSS} {w 31.8 l 4}}}}

test spoilt-joined "an N2 drain wired to VN fails on both sides" -body {
    spoilt_top "XMN2C VPD VN VRES" "XMN2C VN VN VRES"
} -result {{schematic 1 {transistor sky130_fd_pr__nfet_01v8 {VN VN R0 VSS} {w 31.8 l 4}}} {sizing 1 {transistor sky130_fd_pr__nfet_01v8 {VP VN R0 VSS} {w 31.8 l 4}}}}

test spoilt-unnamed "a strip joint that lost its name fails" -body {
    llength [spoilt_top "RMID" "net1"]
} -result 4

test case-same "a netlist compared with itself is the same" -body {
    difference [mirror_devices $mirror] [mirror_devices $mirror]
} -result same

test case-dropped "a unit left out of the schematic shows as the sizing's alone" -body {
    set spoilt [string map {"XM2 VDD G S B sky130_fd_pr__nfet_01v8 L=4 W=31.8 nf=1 m=1\n" ""} $mirror]
    difference [mirror_devices $spoilt] [mirror_devices $mirror]
} -result {{sizing 1 {transistor sky130_fd_pr__nfet_01v8 {VDD A B VSS} {w 31.8 l 4}}}}

test case-joined "a drain joined to another net shows on both sides" -body {
    set spoilt [string map {"XM2 VDD G" "XM2 G G"} $mirror]
    difference [mirror_devices $spoilt] [mirror_devices $mirror]
} -result {{schematic 1 {transistor sky130_fd_pr__nfet_01v8 {A A B VSS} {w 31.8 l 4}}} {sizing 1 {transistor sky130_fd_pr__nfet_01v8 {VDD A B VSS} {w 31.8 l 4}}}}

test case-resized "a strip of another length shows on both sides" -body {
    set spoilt [string map {L=6.25 L=6.26} $mirror]
    llength [difference [mirror_devices $spoilt] [mirror_devices $mirror]]
} -result 2

test case-resistor-ends "a strip drawn the other way round is the same strip" -body {
    set turned [string map {"XR1 B VSS VSS" "XR1 VSS B VSS"} $mirror]
    difference [mirror_devices $turned] [mirror_devices $mirror]
} -result same

test case-multiplied "a unit drawn as m=2 fails" -body {
    mirror_devices [string map {"W=31.8 nf=1 m=1\n.ends" "W=31.8 nf=1 m=2\n.ends"} $mirror]
} -returnCodes error -match glob -result {*device XM2 has m=2}

test case-ports "an instance with a net too few fails" -body {
    mirror_devices [string map {"xa VDD A B VSS half" "xa VDD A B half"} $mirror]
} -returnCodes error -match glob -result {*gives 3 nets to the 4 ports of half}

test case-unknown "a card that is neither a transistor nor a resistor fails" -body {
    mirror_devices [string map {"XR1 B" "C1 B VSS 1p\nXR1 B"} $mirror]
} -returnCodes error -match glob -result {*C1 is neither*}

test case-unclosed "a subcircuit without .ends fails" -body {
    subcircuits [written unclosed ".subckt open A\nXM1 A A A A nfet W=1 L=1\n"]
} -returnCodes error -match glob -result {*does not close subcircuit open}

test case-stray "a card outside any subcircuit fails" -body {
    subcircuits [written stray "XM1 A A A A nfet W=1 L=1\n"]
} -returnCodes error -match glob -result {*outside any subcircuit*}

test case-size "a size that is no number fails" -body {
    mirror_devices [string map {W=31.8 W=wide} $mirror]
} -returnCodes error -match glob -result {*size wide cannot be read}

test case-missing "a missing netlist fails" -body {
    subcircuits [file join $work absent.spice]
} -returnCodes error -match glob -result {*no such file*}

test case-lvs-resistor "an SG13G2 LVS strip card reads its model and bulk" -body {
    device_signature RR1 {VRES RMID 2322.3 {$SUB=VSS} {$[rppd]} w=2u l=17.7u b=0 m=1}
} -result {resistor rppd {RMID VRES} VSS {w 2 l 17.7}}

cleanupTests
