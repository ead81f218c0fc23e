# End a of the chain is the ground end of R.  Its force tap is on the rail
# and its sense tap becomes VSENSE, the source of N1.  End b is the top of
# R under N2, whose sense tap is drawn but joins nothing.
proc build_powkeel_res_strips {} {
    global sizes
    powkeel::res_strips -w $sizes(resistor_w) -l $sizes(resistor_l) -count $sizes(resistor_strips) \
        -nets {a_force VSS a_sense VSENSE b_force VRES b_sense VRES_SENSE} -rail VSS \
        -ports {VRES VSENSE VSS}
}
