namespace eval ::powkeel::kit {
    variable sg13g2

    # GRID AND UNITS
    # Rules are in nm.  They come from the SG13G2 Process Layout Rules, whose
    # section and rule name stand beside each value.
    dict set sg13g2 name sg13g2
    dict set sg13g2 grid 5
    dict set sg13g2 internal_nm 5

    # DEVICES
    # The Magic technology takes the same long layer names as sky130A.  Its
    # p+ tap writes Activ with pSD, and its n+ tap Activ without.
    dict set sg13g2 device nfet {
        transistor ntransistor diffusion ndiffusion contact ndcontact
        tap psubstratepdiff tap_contact psubstratepcontact
        well {} rail VSS
    }
    dict set sg13g2 device pfet {
        transistor ptransistor diffusion pdiffusion contact pdcontact
        tap nsubstratendiff tap_contact nsubstratencontact
        well nwell rail VDD
    }

    # ROUTING LAYERS
    # The kit has no local interconnect.  Contacts land on Metal1, so the
    # gate bus of an array runs in GatPoly.  Via1 and Via2 are drawn 5 nm
    # wider than their cuts on each side, as ihp-sg13g2.tech writes them.
    dict set sg13g2 layer poly polysilicon
    dict set sg13g2 layer poly_contact pcontact
    dict set sg13g2 layer local {}
    dict set sg13g2 layer local_via {}
    dict set sg13g2 layer metal1 metal1
    dict set sg13g2 layer via1 m2contact
    dict set sg13g2 layer metal2 metal2
    dict set sg13g2 layer via2 m3contact
    dict set sg13g2 layer metal3 metal3

    # POLY RESISTOR
    # rppd strips take any width from Rppd.a up.  Magic extracts the body
    # between the heads, and the model adds the heads itself.  The heads are
    # plain GatPoly, on which Magic writes SalBlock flush with the body, and
    # their contacts lie in one row across the strip, since Rppd.c holds
    # every contact at exactly 0.20 um from the SalBlock.  Magic cuts each
    # row into square contacts and draws no ContBar, as the kit's own rppd
    # generator does with 'bar 0', whose bars would miss CntB.h1.
    dict set sg13g2 layer resistor ppolyres
    dict set sg13g2 layer resistor_head polysilicon
    dict set sg13g2 layer resistor_contact pcontact
    dict set sg13g2 resistor width_min 500
    dict set sg13g2 resistor contacts row
    dict set sg13g2 resistor length_added 0
    dict set sg13g2 resistor card {X%name% %a% %b% %bulk% rppd w=%w% l=%l% b=0}

    # DIFFUSION AND GATE
    # 5.5 Act.a, 5.14 Cnt.a, Cnt.c and Cnt.f, 5.8 Gat.c
    dict set sg13g2 rule gate_width_min 150
    dict set sg13g2 rule contact 160
    dict set sg13g2 rule diffusion_enclose_contact 70
    dict set sg13g2 rule contact_to_gate 110
    dict set sg13g2 rule poly_endcap 180

    # Poly contacts sit 250 nm above the diffusion, more than the 140 nm of
    # Cnt.e, so that the poly gate bus keeps Gat.d to Activ and a dummy's
    # tie keeps M1.b to the top of the next contact column.
    dict set sg13g2 rule poly_contact_to_diffusion 250
    dict set sg13g2 rule poly_enclose_poly_contact 70

    # Series gates keep more than the 0.18 um of Gat.b between them.
    dict set sg13g2 rule stack_gap 250

    # METAL
    # 5.16 M1.b, M1.c and M1.c1 for Metal1 over Cont, M1.d in nm2, 5.19 V1.a, V1.c and
    # V1.c1, 5.17 M2.c1, 5.20 V2.a and V2.c1, 5.17 M3.b (Mn.b)
    dict set sg13g2 rule metal1_enclose_cut 0
    dict set sg13g2 rule metal1_end_enclose_cut 50
    dict set sg13g2 rule metal1_space 180
    dict set sg13g2 rule metal1_area_min 90000
    dict set sg13g2 rule via1 200
    dict set sg13g2 rule metal_enclose_via1 45
    dict set sg13g2 rule metal1_side_enclose_via1 5
    dict set sg13g2 rule via2 200
    dict set sg13g2 rule metal2_enclose_via2 45
    dict set sg13g2 rule metal3_enclose_via2 45
    dict set sg13g2 rule metal3_space 210

    # 5.16 M1.e, the space beside a Metal1 line wider than 0.3 um over a
    # run of more than 1.0 um
    dict set sg13g2 rule metal1_wide_width 300
    dict set sg13g2 rule metal1_wide_space 220

    # RESISTOR RULES
    # Rppd.c places the contact row, and the head ends at the GatPoly
    # enclosure of Cnt.d.  Strips keep the 0.48 um that the kit's own rppd
    # generator leaves between them.
    dict set sg13g2 rule resistor_contact_offset 200
    dict set sg13g2 rule resistor_head 430
    dict set sg13g2 rule resistor_space 480

    # TAPS AND WELLS
    # 5.5 Act.b, and 5.1 NW.e for the n-well around an n+ tap
    dict set sg13g2 rule diffusion_space 210
    dict set sg13g2 rule tap_enclose_contact 90
    dict set sg13g2 rule well_enclose_tap 240

    # LATCH-UP
    # 7.2 LU.b, the reach of a pSD tap over N+ Activ in PWell
    dict set sg13g2 rule tap_reach 20000

    # PLACEMENT CHOICES
    # Tracks keep 0.26 um between them, more than the 0.24 um that M2.e asks
    # beside a track wider than 0.39 um.
    dict set sg13g2 rule track_width 300
    dict set sg13g2 rule track_pitch 560
    dict set sg13g2 rule source_track_width 960
    dict set sg13g2 rule ring_width 340
    dict set sg13g2 rule ring_clearance 600
    dict set sg13g2 rule island_space 400
    dict set sg13g2 rule line_width 400
    dict set sg13g2 rule line_pitch 800
}

# SIMULATION FACTS
# The models take lengths in m, written with the suffix u.  Decks load the
# compiled PSP and resistor models through osdi in the run's .spiceinit.
namespace eval ::powkeel::kit {
    dict set sg13g2 spice typical tt
    dict set sg13g2 spice fast ff
    dict set sg13g2 spice length_suffix u
    dict set sg13g2 spice nmos sg13_lv_nmos
    dict set sg13g2 spice pmos sg13_lv_pmos

    # The MOS models are subcircuits around a PSP instance named N.
    dict set sg13g2 spice device_vector {@n.%instance%.n%model%[%quantity%]}

    # PSP names the saturation voltage vdss and the drain current ids.
    dict set sg13g2 spice quantities {vdsat vdss id ids}
    dict set sg13g2 spice init {osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'}
    dict set sg13g2 spice models {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models}
    dict set sg13g2 spice resistor_corners {
        {} {res typ}
        typ {res typ}
        bcs {res bcs}
        wcs {res wcs}
    }
    dict set sg13g2 spice mismatch {{} _mismatch}
    dict set sg13g2 spice corner_header {.lib %models%/cornerMOSlv.lib mos_%process%%mismatch%
.lib %models%/cornerRES.lib res_%res%%mismatch%
}
}
