# Lengths in um, currents in A
set choices(sky130) {
    current 20e-6
    ratio 4
    nmos_length 2
    inversion 5
    pmos_length 2
    pmos_aspect 20
    fingers 2
    width_step 0.1
}
