package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests pictures]
file delete -force $work
file mkdir $work
cd $root

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc slurp {path} {
    set handle [open $path]
    fconfigure $handle -translation binary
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

# Runs a shell line and returns its exit code with its stderr alone.
proc run_line {line} {
    global work
    set errors [file join $work stderr.out]
    file delete $errors
    set code [catch {exec sh -c $line 2>$errors >[file join $work stdout.out]} output]
    return [list $code [expr {[file exists $errors] ? [slurp $errors] : ""}]]
}

proc make_value {kit name} {
    return [exec make -s KIT=$kit print-$name]
}

proc listening {text} {
    return [string match -nocase "*listening to TCP port*" $text]
}

# PICTURES OF EACH KIT
# Every schematic of the kit's folder is a schematic of the Makefile's
# list, and each gets a non-empty SVG in the light colours with every
# size resolved.  Each cell gets a PNG.
proc picture_problems {kit} {
    global root
    lassign [run make KIT=$kit pictures] code output
    if {$code != 0} {
        return "make pictures exited $code: [string range $output end-1500 end]"
    }
    set problems {}
    if {[listening $output]} {
        lappend problems "an xschem run opened a TCP port"
    }
    set schematics [make_value $kit SCHEMATICS]
    set drawn [lsort [lmap path [glob -directory [file join $root xschem $kit] *.sch] {file rootname [file tail $path]}]]
    if {[lsort $schematics] ne $drawn} {
        lappend problems "SCHEMATICS holds $schematics, xschem/$kit holds $drawn"
    }
    set pictures [file join $root build $kit pictures]
    foreach schematic $schematics {
        set path [file join $pictures $schematic.svg]
        if {![file exists $path] || [file size $path] == 0} {
            lappend problems "no SVG of $schematic"
            continue
        }
        set text [slurp $path]
        if {![string match "<svg *" $text]} {
            lappend problems "$schematic.svg is no SVG"
        }
        if {![regexp {\.l0\{\s*fill: #ffffff;} $text]} {
            lappend problems "$schematic.svg is not drawn on white"
        }
        if {[string match "*tcleval*" $text]} {
            lappend problems "$schematic.svg shows a tcleval attribute"
        }
    }
    foreach cell [make_value $kit CELLS] {
        set path [file join $pictures $cell.png]
        if {![file exists $path] || [string range [slurp $path] 1 3] ne "PNG"} {
            lappend problems "no PNG of $cell"
        }
    }
    return $problems
}

foreach kit {sky130 sg13g2} {
    test pictures-$kit "make KIT=$kit pictures draws every schematic and every cell" -body {
        picture_problems $kit
    } -result {}
}

# MISSING TOOLS
# A PATH of links to the tools that make pictures runs, less one.
proc without {tool} {
    global work
    set folder [file join $work path_without_$tool]
    file delete -force $folder
    file mkdir $folder
    foreach name {make mkdir rm klayout xschem} {
        if {$name ne $tool} {
            file link -symbolic [file join $folder $name] [auto_execok $name]
        }
    }
    return [run env PATH=$folder make KIT=sky130 pictures]
}

test pictures-without-xschem "make pictures without xschem fails and names it" -body {
    lassign [without xschem] code output
    list [expr {$code != 0}] [string match "*pictures: xschem is not on PATH*" $output]
} -result {1 1}

test pictures-without-klayout "make pictures without klayout fails and names it" -body {
    lassign [without klayout] code output
    list [expr {$code != 0}] [string match "*pictures: klayout is not on PATH*" $output]
} -result {1 1}

# BATCH NETLIST
# The netlist command of the SKY130 core as make runs it, writing into the
# test's folder.  The kit's set-up must show on stderr, so a listener
# would show there too.
proc netlist_line {} {
    global work
    set schematic xschem/sky130/powkeel_bias_core.sch
    set lines [split [exec make -n KIT=sky130 -W $schematic build/sky130/netlist/powkeel_bias_core.spice] \n]
    set line [lindex $lines [lsearch -glob $lines "* xschem *$schematic"]]
    set folder [file join $work netlist]
    file mkdir $folder
    set moved [string map [list " -o build/sky130/netlist " " -o $folder "] $line]
    if {$moved eq $line} {
        error "pictures: no netlist command in make -n, or it writes elsewhere: $line"
    }
    return $moved
}

test netlist-no-listener "make's batch netlist run of a SKY130 schematic opens no TCP port" -body {
    set netlist [file join $work netlist powkeel_bias_core.spice]
    file delete $netlist
    lassign [run_line [netlist_line]] code errors
    list $code [file exists $netlist] [string match "*Sourcing *sky130A/libs.tech/xschem/xschemrc*" $errors] [listening $errors]
} -result {0 1 1 0}

test netlist-kit-listener "the same run with the kit's rcfile alone opens the port" -body {
    set line [netlist_line]
    if {![regsub { --tcl "[^"]*"} $line "" bare]} {
        error "pictures: the netlist command has no --tcl"
    }
    lassign [run_line $bare] code errors
    list $code [listening $errors]
} -result {0 1}

# CACE KIT ROOT
# The stage writes a kit root of links to the real kit, whose xschemrc
# sources the kit's and clears the port.
set pdk [make_value sky130 PDK_sky130]
set real_kit [file normalize [file join $::env(PDK_ROOT) $pdk]]
set staged_root [file join $root build sky130 cace kit]
set staged_kit [file join $staged_root $pdk]
set staged_rc [file join $staged_kit libs.tech xschem xschemrc]

test stage-runs "make cace-stage writes the kit root" -body {
    lassign [run make KIT=sky130 cace-stage] code output
    list $code [file isfile $staged_rc]
} -result {0 1}

test stage-xschemrc "the staged xschemrc sources the real one and clears the port" -body {
    lrange [split [slurp $staged_rc] \n] 0 1
} -result [list [list source [file join $real_kit libs.tech xschem xschemrc]] {set bespice_listen_port {}}]

# Every entry of the three staged folders is a link to the real entry,
# except the folder that the stage descends into and the xschemrc.
proc entries {folder} {
    set names [concat [glob -nocomplain -tails -directory $folder *] [glob -nocomplain -tails -types hidden -directory $folder *]]
    return [lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]]
}

proc staged_problems {staged real descended} {
    set problems {}
    set names [entries $real]
    set held [entries $staged]
    if {$names ne $held} {
        lappend problems "$staged holds $held, $real holds $names"
    }
    foreach name $held {
        set path [file join $staged $name]
        if {$name eq $descended} {
            if {[file type $path] eq "link"} {
                lappend problems "$path is a link"
            }
        } elseif {[file type $path] ne "link" || [file readlink $path] ne [file join $real $name]} {
            lappend problems "$path does not link to [file join $real $name]"
        }
    }
    return $problems
}

test stage-links "every other entry of the staged kit is a link to the real kit's" -body {
    concat [staged_problems $staged_kit $real_kit libs.tech] \
        [staged_problems [file join $staged_kit libs.tech] [file join $real_kit libs.tech] xschem] \
        [staged_problems [file join $staged_kit libs.tech xschem] [file join $real_kit libs.tech xschem] xschemrc]
} -result {}

test stage-real-root "the staged models and start-up file name the real kit alone" -body {
    set problems {}
    foreach path [concat [glob -directory [file join $root build sky130 cace models] *.spice] \
        [list [file join $root build sky130 cace spiceinit]]] {
        if {[string first $staged_root [slurp $path]] >= 0} {
            lappend problems "[file tail $path] names the staged kit"
        }
    }
    if {[string first "$real_kit/libs.tech/combined/" [slurp [file join $root build sky130 cace models tt.spice]]] < 0} {
        lappend problems "tt.spice does not include the real models"
    }
    set problems
} -result {}

# A template netlisted as CACE does it, with PDK_ROOT at the staged root.
test stage-no-listener "xschem with the staged kit root opens no TCP port" -body {
    set folder [file join $work template]
    file mkdir $folder
    file copy -force [file join $root cace templates sky130 dc.sch] $folder
    set netlist [file join $folder dc.spice]
    file delete $netlist
    set symbols [file join $root xschem sky130]
    set line "env PDK_ROOT=$staged_root PDK=$pdk xschem -n -s -r -x -q\
        --tcl 'append XSCHEM_LIBRARY_PATH :$symbols ; append XSCHEM_LIBRARY_PATH :$folder'\
        --rcfile $staged_rc -o $folder -N dc.spice [file join $folder dc.sch]"
    lassign [run_line $line] code errors
    list $code [file exists $netlist] [string match "*open_pdks installation: using $staged_root*" $errors] [listening $errors]
} -result {0 1 1 0}

# CI GATE
# A CACE run folder with one simulation, and xschem's output as given.
proc gate {name args} {
    global root work
    set run [file join $work gate $name]
    file delete -force $run
    set simulation [file join $run RUN_1 parameters iout_lowest run_0]
    write [file join $simulation conditions.yaml] "corner: ff_rhigh\n"
    foreach {file text} $args {
        write [file join $simulation $file] $text
    }
    return [run tclsh [file join $root cace listener.tcl] $run]
}

set kit_lines "Sourcing $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc init file\nopen_pdks installation: using $::env(PDK_ROOT)\n"

test gate-quiet "a run whose xschem opened no port passes" -body {
    lindex [gate quiet xschem_stderr.out $kit_lines] 0
} -result 0

test gate-listening "a run whose xschem listened on a port fails" -body {
    lassign [gate listening xschem_stderr.out "${kit_lines}setup_tcp_bespice: success : listening to TCP port: 2022\n"] code output
    list $code [string match "*xschem_stderr.out: setup_tcp_bespice*" $output]
} -result {1 1}

test gate-taken "a run whose xschem found the port taken fails" -body {
    lassign [gate taken xschem_stderr.out $kit_lines \
        xschem_stdout.out "setup_tcp_bespice: problems listening to TCP port: 2022 ... 3022\n"] code output
    list $code [string match "*xschem_stdout.out: setup_tcp_bespice*" $output]
} -result {1 1}

test gate-no-stderr "a run without xschem_stderr.out fails" -body {
    lassign [gate no_stderr] code output
    list $code [string match "*without xschem_stderr.out*" $output] [string match "*holds no xschem_stderr.out*" $output]
} -result {1 1 1}

test gate-wired "the CI pass runs CACE on the staged kit root and then the gate" -body {
    set lines [split [exec make -n KIT=sky130 cace-ci] \n]
    set cace [lsearch -glob $lines "PDK_ROOT=$staged_root PDK=$pdk build/cace-venv/bin/cace *"]
    set gate [lsearch -exact $lines "tclsh cace/listener.tcl build/sky130/cace/runs/ci"]
    expr {$cace >= 0 && $gate > $cace}
} -result 1

cleanupTests
