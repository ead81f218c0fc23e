# The bias resistor of the cascode gates, from VNC at P2's drain down to
# VN.  Its Kelvin taps join their force taps, since nothing senses its
# ends.
proc build_powkeel_bias_strips {} {
    global sizes
    powkeel::res_strips -w $sizes(bias_w) -l $sizes(bias_l) -count $sizes(bias_strips) \
        -nets {a_force VNC a_sense VNC b_force VN b_sense VN} -rail VSS \
        -ports {VNC VN VSS}
}
