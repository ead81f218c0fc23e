# N1 is one diode unit (letter A) and N2 is K units (letter B) around it.
proc build_powkeel_nmos_array {} {
    global sizes
    set rows [powkeel::centroid_pattern [list A 1 B $sizes(ratio)]]
    powkeel::mos_array -type nfet -w $sizes(nmos_w) -l $sizes(nmos_l) -fingers $sizes(fingers) \
        -rows $rows -gate VN -rail VSS \
        -nets {A {drain VN source VSENSE} B {drain VPD source VRES}} \
        -ports {VN VPD VRES VSENSE VSS}
}
