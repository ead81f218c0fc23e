set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
if {[catch {package require powkeel} message]} {
    puts stderr "layout: $message"
    exit 1
}

# KIT and CELLS come from the environment.  SOURCE names one file that
# defines build_CELL for every cell, in place of layout/CELL.tcl, and OUT
# the folder that takes mag/ and gds/.
set kit_name $::env(KIT)
powkeel::use_kit $kit_name
source [file join $root build $kit_name sizes.tcl]

set out [file join $root build $kit_name]
if {[info exists ::env(OUT)]} {
    set out [file join $root $::env(OUT)]
}
set mag_folder [file join $out mag]
set gds_folder [file join $out gds]
file mkdir $mag_folder $gds_folder
if {[info exists ::env(SOURCE)]} {
    source [file join $root $::env(SOURCE)]
}

snap internal
foreach cell $::env(CELLS) {
    set status [catch {
        if {![info exists ::env(SOURCE)]} {
            source [file join $root layout $cell.tcl]
        }
        load $cell -silent
        build_$cell
        select top cell

        # The GDS is written first, because saving under a path renames
        # the top cell to that path, and the GDS would carry it.
        gds write [file join $gds_folder $cell.gds]
        cellname filepath $cell $mag_folder
        save [file join $mag_folder $cell]
    } message]
    if {$status} {
        puts stderr "layout: $cell: $::errorInfo"
        exit 1
    }
    puts "layout: wrote $cell"
}
quit -noprompt
