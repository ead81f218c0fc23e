# S senses VN and pulls SU down once the loop runs.  I injects from VP while
# SU is high.  Both sources are VSSSU, where the branch current is read.
proc build_powkeel_startup_nmos {} {
    global sizes
    powkeel::mos_array -type nfet -w $sizes(startup_w) -l $sizes(startup_l) -fingers 2 \
        -rows {SI} -rail VSS \
        -nets {S {drain SU source VSSSU gate VN} I {drain VP source VSSSU gate SU}} \
        -ports {SU VP VN VSSSU VSS}
}
