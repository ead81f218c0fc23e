# Lengths in um, currents in A
# live_vn and live_vsg are VN and VDD - VP of the live state at the typical
# corner, from which the start-up bench finds its reference point.
set choices(sky130) {
    current 20e-6
    ratio 4
    nmos_length 2
    nmos_lengths {2 3 4}
    line_regulation_share 0.75
    current_tolerance 0.01
    iteration_steps 8
    mismatch_samples 30
    inversion 5
    pmos_length 2
    pmos_aspect 20
    pmos_units 2
    fingers 2
    width_step 0.1
    resistor_width 1.41
    resistor_strips 2
    pullup_width 0.42
    pullup_length 15
    pullup_series 2
    startup_width 2
    startup_length 1
    load_width 4
    load_length 1
    live_vn 0.8
    live_vsg 1.2
}

# The plain loop cannot hold line regulation on SG13G2.  The loop and its
# unit sizes are the candidate of sizing/topologies.tcl named by topology,
# which the line-regulation study chose.  The bias resistor of a cascode
# row is drawn in strips as wide as those of R.
#
# sg13_lv_nmos has so low a threshold that a diode at the weak-inversion
# current of the fit keeps under 4 UT across it, so the fit lifts its drain
# by fit_drain_offset volts.
#
# The library contacts no finger narrower than 0.30 um on SG13G2, Cnt.a
# with Cnt.c on both sides, so the pull-up takes two gates of 0.3/12 in
# series to stay under the start-up branch limit at ff, -40 C and 1.32 V.
set choices(sg13g2) {
    current 20e-6
    fit_drain_offset 0.2
    ratio 4
    nmos_length 4
    nmos_lengths {4}
    line_regulation_share 0.75
    current_tolerance 0.01
    iteration_steps 8
    mismatch_samples 30
    inversion 5
    pmos_length 2
    pmos_aspect 20
    pmos_units 2
    fingers 2
    width_step 0.1
    resistor_width 2
    resistor_strips 2
    pullup_width 0.3
    pullup_length 12
    pullup_series 2
    startup_width 4
    startup_length 1
    load_width 4
    load_length 1
    live_vn 0.37
    live_vsg 0.45
    topology cascode_4k
    cascode_fingers 4
    bias_width 2
    bias_strips 2
}
