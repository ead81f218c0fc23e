# Sizes in um, resistances in ohm
# A cascode row puts one cascode unit above each unit of N1 and N2, unless
# cascode_n1 is 0, with the gate resistor bias_ohm between VNC and VN.
set topologies(sg13g2) {
    plain {
        about "plain loop"
        nmos_w 16 nmos_l 4 pmos_w 40 pmos_l 2
    }
    plain_wide_nmos {
        about "plain loop, NMOS units at the fitted inversion level"
        nmos_w 34.3 nmos_l 4 pmos_w 40 pmos_l 2
    }
    plain_long_pmos {
        about "plain loop, P2 and the copies twice as long"
        nmos_w 16 nmos_l 4 pmos_w 80 pmos_l 4
    }
    plain_longer_pmos {
        about "plain loop, P2 and the copies three times as long"
        nmos_w 16 nmos_l 4 pmos_w 120 pmos_l 6
    }
    cascode_n2_only {
        about "N2 cascoded, N1 a plain diode, 5 kohm"
        nmos_w 16 nmos_l 4 pmos_w 40 pmos_l 2
        cascode_w 40 cascode_l 1 bias_ohm 5000 cascode_n1 0
    }
    cascode_3k {
        about "cascode row 40/1, 3 kohm"
        nmos_w 16 nmos_l 4 pmos_w 40 pmos_l 2
        cascode_w 40 cascode_l 1 bias_ohm 3000
    }
    cascode_4k {
        about "cascode row 40/1, 4 kohm"
        nmos_w 16 nmos_l 4 pmos_w 40 pmos_l 2
        cascode_w 40 cascode_l 1 bias_ohm 4000
    }
    cascode_5k {
        about "cascode row 40/1, 5 kohm"
        nmos_w 16 nmos_l 4 pmos_w 40 pmos_l 2
        cascode_w 40 cascode_l 1 bias_ohm 5000
    }
    cascode_6k {
        about "cascode row 40/1, 6 kohm"
        nmos_w 16 nmos_l 4 pmos_w 40 pmos_l 2
        cascode_w 40 cascode_l 1 bias_ohm 6000
    }
    cascode_narrow_4k {
        about "cascode row 20/1, 4 kohm"
        nmos_w 16 nmos_l 4 pmos_w 40 pmos_l 2
        cascode_w 20 cascode_l 1 bias_ohm 4000
    }
    cascode_narrow_5k {
        about "cascode row 20/1, 5 kohm"
        nmos_w 16 nmos_l 4 pmos_w 40 pmos_l 2
        cascode_w 20 cascode_l 1 bias_ohm 5000
    }
    cascode_narrow_nmos {
        about "cascode row 40/1 over NMOS units 8/4, 5 kohm"
        nmos_w 8 nmos_l 4 pmos_w 40 pmos_l 2
        cascode_w 40 cascode_l 1 bias_ohm 5000
    }
    cascode_long_pmos {
        about "cascode row 40/1, P2 and the copies 120/4, 5 kohm"
        nmos_w 16 nmos_l 4 pmos_w 120 pmos_l 4
        cascode_w 40 cascode_l 1 bias_ohm 5000
    }
}
