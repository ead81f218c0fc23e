DC figures of the bias cell with four diode loads

* Each copy feeds bench_load, the kit's diode-connected NMOS taken as the
* receiving mirror, through a 0 V ammeter.  The diodes return to SHIFT,
* which the output-resistance sweep moves by 50 mV either way.
VDD vdd 0 {vdd}
VSHIFT shift 0 0
X1 vdd 0 iout1 iout2 iout3 iout4 powkeel_bias

* LOADS
VAM1 iout1 load1 0
XL1 load1 load1 shift 0 bench_load
VAM2 iout2 load2 0
XL2 load2 load2 shift 0 bench_load
VAM3 iout3 load3 0
XL3 load3 load3 shift 0 bench_load
VAM4 iout4 load4 0
XL4 load4 load4 shift 0 bench_load

.control
op
let iout1_ua = 1e6 * i(vam1)
let iout2_ua = 1e6 * i(vam2)
let iout3_ua = 1e6 * i(vam3)
let iout4_ua = 1e6 * i(vam4)
echo "iout_ua = $&iout1_ua"
echo "iout_ua = $&iout2_ua"
echo "iout_ua = $&iout3_ua"
echo "iout_ua = $&iout4_ua"

* SUPPLY SWEEP, 0.9 TO 1.1 TIMES NOMINAL
let vnom = v(vdd)
let vlow = 0.9 * vnom
let vhigh = 1.1 * vnom
let vstep = 0.01 * vnom
dc vdd $&vlow $&vhigh $&vstep
wrdata dc_line.txt i(vam1) i(vam2) i(vam3) i(vam4)

* OUTPUT SWEEP
dc vshift -0.05 0.05 0.05
wrdata dc_rout.txt v(iout1) i(vam1) v(iout2) i(vam2) v(iout3) i(vam3) v(iout4) i(vam4)
.endc
.end
