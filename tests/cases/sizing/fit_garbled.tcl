set fit(kit) sky130
set fit(length) 2
set fit(aspect) 4
set fit(current) 20e-6
set fit(un_cox) lots
set fit(slope_factor) 1.4
set fit(vgs) 0.75
