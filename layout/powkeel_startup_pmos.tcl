# The weak pull-up of SU, gates in series because the model bins end at
# 20 um.  It matches nothing, so it has no dummies.
proc build_powkeel_startup_pmos {} {
    global sizes
    powkeel::mos_array -type pfet -w $sizes(pullup_w) -l $sizes(pullup_l) -fingers 1 \
        -series $sizes(pullup_series) -dummies 0 -rows {U} -rail VDD \
        -nets {U {drain SU source VDD gate VSS}} \
        -ports {SU VSS VDD}
}
