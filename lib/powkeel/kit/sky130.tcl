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
    dict set sky130 layer via2 m3contact
    dict set sky130 layer metal3 metal3

    # POLY RESISTOR
    # res_high_po is offered in five widths.  Its heads are xpolycontact, on which
    # Magic cuts the 0.19 x 2.0 um contact slots, and extraction adds
    # 0.16 um to the body length.
    dict set sky130 layer resistor ppolyres
    dict set sky130 layer resistor_head xpolycontact
    dict set sky130 resistor widths {350 690 1410 2850 5730}
    dict set sky130 resistor contacts column
    dict set sky130 resistor length_added 160
    dict set sky130 resistor card {X%name% %a% %b% %bulk% sky130_fd_pr__res_high_po_%wname% L=%l%}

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

    # Series gates on one diffusion keep the diffusion overhang of poly.7
    # between them.
    dict set sky130 rule stack_gap 250

    # LOCAL INTERCONNECT AND METAL
    dict set sky130 rule local_enclose_contact 80
    dict set sky130 rule metal1_enclose_cut 30
    dict set sky130 rule metal1_end_enclose_cut 60
    dict set sky130 rule metal1_space 140
    dict set sky130 rule via1 260
    dict set sky130 rule metal_enclose_via1 30
    dict set sky130 rule metal1_side_enclose_via1 0
    dict set sky130 rule via2 280
    dict set sky130 rule metal2_enclose_via2 45
    dict set sky130 rule metal3_enclose_via2 25

    # Metal3 space, m3.2
    dict set sky130 rule metal3_space 300

    # RESISTOR RULES
    # Head length is licon.1c with li.5.  Strips keep the poly.9 space to
    # poly between them, so that every strip sees the same neighbours.
    dict set sky130 rule resistor_head 2160
    dict set sky130 rule resistor_space 480

    # TAPS AND WELLS
    # Diffusion and tap keep difftap.3 between them.
    dict set sky130 rule diffusion_space 270
    dict set sky130 rule tap_enclose_contact 120
    dict set sky130 rule well_enclose_tap 180

    # PLACEMENT CHOICES
    dict set sky130 rule track_width 320
    dict set sky130 rule track_pitch 500
    dict set sky130 rule source_track_width 960
    dict set sky130 rule ring_width 410
    dict set sky130 rule ring_clearance 600
    dict set sky130 rule island_space 400

    # Metal3 lines between blocks are wider and further apart than met3.1
    # and met3.2 ask, 0.3 um each.
    dict set sky130 rule line_width 400
    dict set sky130 rule line_pitch 800
}

# SIMULATION FACTS
namespace eval ::powkeel::kit {
    dict set sky130 spice library {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
    dict set sky130 spice typical tt
    dict set sky130 spice fast ff
    dict set sky130 spice length_suffix {}
    dict set sky130 spice nmos sky130_fd_pr__nfet_01v8
    dict set sky130 spice pmos sky130_fd_pr__pfet_01v8
    dict set sky130 spice device_vector {@m.%instance%.m%model%[%quantity%]}
    dict set sky130 spice init {set ngbehavior=hsa}

    # Corner decks include the model files one by one, as a sign-off run
    # does, because the library's sections fix the resistor corner to
    # nominal.
    dict set sky130 spice models {$PDK_ROOT/sky130A/libs.tech/combined}
    dict set sky130 spice resistor_corners {
        {} {res nom rescap res_typical__cap_typical}
        high {res high rescap res_high__cap_high}
        low {res low rescap res_low__cap_low}
    }
    dict set sky130 spice mismatch {0 1}
    dict set sky130 spice corner_header {.param MC_MM_SWITCH=%mismatch%
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include %models%/continuous/parameters_fet_%process%.spice
.include %models%/continuous/parameters_res_%res%.spice
.include %models%/continuous/parameters_cap_%res%.spice
.include %models%/continuous/models_global.spice
.include %models%/continuous/models_fet.spice
.include %models%/continuous/models_bjt.spice
.include %models%/continuous/models_diodes.spice
.include %models%/continuous/models_resistors.spice
.include %models%/continuous/models_capacitors.spice
.include %models%/corners/%process%.spice
.include %models%/corners/%process%/specialized_cells.spice
.include %models%/rescap/%rescap%.spice
.include %models%/rescap/%rescap%__lin.spice
}
}
