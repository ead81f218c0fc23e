# N1 is one diode unit (letter A) and N2 is K units (letter B) around it.
# With a cascode row each unit has its cascode above it, with the gates on
# VNC, and N1's cascode closes the diode at VN.
proc build_powkeel_nmos_array {} {
    global sizes
    set rows [powkeel::centroid_pattern [list A 1 B $sizes(ratio)]]
    if {![info exists sizes(cascode_w)]} {
        powkeel::mos_array -type nfet -w $sizes(nmos_w) -l $sizes(nmos_l) -fingers $sizes(fingers) \
            -rows $rows -gate VN -rail VSS \
            -nets {A {drain VN source VSENSE} B {drain VPD source VRES}} \
            -ports {VN VPD VRES VSENSE VSS}
    } else {
        powkeel::cascode_array -type nfet -w $sizes(nmos_w) -l $sizes(nmos_l) -fingers $sizes(fingers) \
            -rows $rows -gate VN -rail VSS \
            -nets {A {drain N1DRAIN source VSENSE} B {drain N2DRAIN source VRES}} \
            -cascode_w $sizes(cascode_w) -cascode_l $sizes(cascode_l) -cascode_fingers $sizes(cascode_fingers) \
            -cascode_rows $rows -cascode_gate VNC \
            -cascode_nets {A {drain VN source N1DRAIN} B {drain VPD source N2DRAIN}} \
            -ports {VN VNC VPD VRES VSENSE VSS}
    }
}
