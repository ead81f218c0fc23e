# Written by sizing/fit.tcl from ngspice operating points of one diode-connected
# NMOS unit and of two resistor strips at the typical corner and 27 C.  Rerun it
# after a change of models or of sizing/choices.tcl.
set fit(kit) sky130
set fit(length) 2
set fit(aspect) 7.968
set fit(current) 20e-6
set fit(un_cox) 0.0002271
set fit(slope_factor) 1.482
set fit(vgs) 0.6873
set fit(resistor_width) 1.41
set fit(resistor_sheet) 324.73
set fit(resistor_heads) 277.89
