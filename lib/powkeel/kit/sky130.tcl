namespace eval ::powkeel::kit {
    variable sky130

    # GRID AND UNITS
    # Rules are in nm.
    dict set sky130 name sky130
    dict set sky130 grid 5
    dict set sky130 internal_nm 5

    # DEVICES
    dict set sky130 device nfet {
        transistor ntransistor diffusion ndiffusion contact ndcontact
        tap psubstratepdiff tap_contact psubstratepcontact
        well {} rail VSS
    }
    dict set sky130 device pfet {
        transistor ptransistor diffusion pdiffusion contact pdcontact
        tap nsubstratendiff tap_contact nsubstratencontact
        well nwell rail VDD
    }

    # ROUTING LAYERS
    # The local via (mcon) is drawn at its cut size and via1 with its metal
    # enclosure included, as the sky130A Magic technology expects.
    dict set sky130 layer poly polysilicon
    dict set sky130 layer poly_contact pcontact
    dict set sky130 layer local locali
    dict set sky130 layer local_via viali
    dict set sky130 layer metal1 metal1
    dict set sky130 layer via1 m2contact
    dict set sky130 layer metal2 metal2

    # DIFFUSION AND GATE
    dict set sky130 rule gate_width_min 420
    dict set sky130 rule contact 170
    dict set sky130 rule diffusion_enclose_contact 60
    dict set sky130 rule contact_to_gate 60
    dict set sky130 rule poly_endcap 130

    # Poly contacts sit 250 nm above the diffusion, more than the 190 nm
    # minimum, so that the gate bus clears the drain and source local
    # interconnect by 230 nm.
    dict set sky130 rule poly_contact_to_diffusion 250
    dict set sky130 rule poly_enclose_poly_contact 80

    # LOCAL INTERCONNECT AND METAL
    dict set sky130 rule local_enclose_contact 80
    dict set sky130 rule metal1_enclose_local_via 30
    dict set sky130 rule metal1_end_enclose_local_via 60
    dict set sky130 rule metal1_space 140
    dict set sky130 rule via1 260
    dict set sky130 rule metal_enclose_via1 30

    # TAPS AND WELLS
    dict set sky130 rule tap_enclose_contact 120
    dict set sky130 rule well_enclose_tap 180

    # PLACEMENT CHOICES
    dict set sky130 rule track_width 320
    dict set sky130 rule track_pitch 500
    dict set sky130 rule source_track_width 960
    dict set sky130 rule ring_width 410
    dict set sky130 rule ring_clearance 600
    dict set sky130 rule island_space 400
}

# SIMULATION FACTS
namespace eval ::powkeel::kit {
    dict set sky130 spice library {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
    dict set sky130 spice typical tt
    dict set sky130 spice length_scale 1
    dict set sky130 spice nmos sky130_fd_pr__nfet_01v8
    dict set sky130 spice pmos sky130_fd_pr__pfet_01v8
    dict set sky130 spice init {set ngbehavior=hsa}
}
