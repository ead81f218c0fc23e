# Resistor strips drawn at sizes of their own, with every tap on a net of
# its own so that the tests can tell them apart.

proc draw_case_strips {w l count} {
    powkeel::res_strips -w $w -l $l -count $count \
        -nets {a_force FA a_sense SA b_force FB b_sense SB} -rail VSS \
        -ports {FA SA FB SB VSS}
}
