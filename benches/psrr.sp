Supply rejection of each copy, AC on VDD

* Each copy feeds bench_load, the kit's diode-connected NMOS taken as the
* receiving mirror, through a 0 V ammeter.  With 1 V of AC on VDD each
* ammeter carries its copy's change of current per volt of supply.
VDD vdd 0 dc {vdd} ac 1
X1 vdd 0 iout1 iout2 iout3 iout4 powkeel_bias

* LOADS
VAM1 iout1 load1 0
XL1 load1 load1 0 0 bench_load
VAM2 iout2 load2 0
XL2 load2 load2 0 0 bench_load
VAM3 iout3 load3 0
XL3 load3 load3 0 0 bench_load
VAM4 iout4 load4 0
XL4 load4 load4 0 0 bench_load

.control
op
wrdata psrr_op.txt i(vam1) i(vam2) i(vam3) i(vam4)

* Ten points a decade from 100 Hz put a point on every decade.
ac dec 10 100 1g
let change1 = mag(i(vam1))
let change2 = mag(i(vam2))
let change3 = mag(i(vam3))
let change4 = mag(i(vam4))
wrdata psrr_ac.txt change1 change2 change3 change4
.endc
.end
