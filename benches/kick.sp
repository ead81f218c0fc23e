Current injected by the start-up branch in the zero state

* VP is held at VDD through the ammeter VKICK and VPD is left open, so
* every PMOS unit is off and VN sits at VSS.  What VKICK carries is the
* current that the branch sinks from VP.
VDD vdd 0 {vdd}
VKICK vdd vp 0
X1 vdd 0 0 vpd vp vn iout1 iout2 iout3 iout4 powkeel_bias_core
RLEAK vn 0 {rleak}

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
let ikick_ua = 1e6 * i(vkick)
echo "ikick_ua = $&ikick_ua"
.endc
.end
