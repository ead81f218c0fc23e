# CACE netlists the cells in this folder, where xschem reads this file in
# place of the kit's, so it adds our symbols and the sizes of the build.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# The kit's file opens a waveform listener on TCP port 2022, which two
# netlist runs at once would contend for.
set bespice_listen_port {}

set lvs_netlist 0
source [file join [file dirname [file normalize [info script]]] .. .. build sky130 sizes.tcl]
