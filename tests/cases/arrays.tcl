# Array cases drawn at sizes of their own, so that the tests do not follow
# the sizing of the bias cell.

proc draw_case_nmos_array {w l} {
    powkeel::mos_array -type nfet -w $w -l $l -fingers 2 \
        -rows [powkeel::centroid_pattern {A 1 B 4}] -gate VN -rail VSS \
        -nets {A {drain VN source VSENSE} B {drain VPD source VRES}} \
        -ports {VN VPD VRES VSENSE VSS}
}

proc draw_case_pmos_array {w l} {
    powkeel::mos_array -type pfet -w $w -l $l -fingers 2 \
        -rows [powkeel::centroid_pattern {A 2 B 2 C 2 E 2 F 2 G 2}] -gate VP -rail VDD \
        -nets {
            A {drain VPD source VDD} B {drain VN source VDD}
            C {drain IOUT1 source VDD} E {drain IOUT2 source VDD}
            F {drain IOUT3 source VDD} G {drain IOUT4 source VDD}
        } \
        -ports {VDD VP VPD VN IOUT1 IOUT2 IOUT3 IOUT4}
}

# A start-up row: two devices with gates of their own, and dummies.
proc draw_case_own_gates {} {
    powkeel::mos_array -type nfet -w 2 -l 1 -fingers 2 -rows {SI} -rail VSS \
        -nets {S {drain SU source VSSSU gate VN} I {drain VP source VSSSU gate SU}} \
        -ports {SU VP VN VSSSU VSS}
}

# A long pull-up of three gates in series, with no dummies.
proc draw_case_series {} {
    powkeel::mos_array -type pfet -w 0.42 -l 4 -fingers 1 -series 3 -dummies 0 \
        -rows {U} -rail VDD -nets {U {drain SU source VDD gate VSS}} \
        -ports {SU VSS VDD}
}
