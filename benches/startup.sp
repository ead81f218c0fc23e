Start-up of the bias cell from a supply ramp, with the zero state held by leakage

* VPD is strapped to VP as in the top cell, and VSSSU returns through VSU,
* where the start-up branch current is read.  RLEAK stands for the
* junction leakage of VN that can hold the zero state in silicon.
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VSU vsssu 0 0
X1 vdd 0 vsssu vp vp vn iout1 iout2 iout3 iout4 powkeel_bias_core
RLEAK vn 0 {rleak}
.param ramp=1u

* LOADS
VAM1 iout1 load1 0
XL1 load1 load1 0 0 bench_load
VAM2 iout2 load2 0
XL2 load2 load2 0 0 bench_load
VAM3 iout3 load3 0
XL3 load3 load3 0 0 bench_load
VAM4 iout4 load4 0
XL4 load4 load4 0 0 bench_load

* The reference point must be the live state, not the zero state that the
* leakage makes possible.  It starts from a nodeset near the live state,
* and RLEAK is opened for it, since a nodeset alone fell into the zero
* state at some cold conditions.
.nodeset v(vn)={live_vn} v(vp)={vdd-live_vsg}

.control
* Gear integration, because trapezoidal steps ring on the extracted
* netlist and the ringing reaches the end point.
option method=gear

* REFERENCE POINT
let leakage = @rleak[resistance]
alter rleak resistance = 1e15
op
wrdata startup_op.txt i(vam1) i(vam2) i(vam3) i(vam4) i(vsu)
alter rleak resistance = $&leakage

* QUASI-STATIC SWEEP FROM 0 V
let supply = v(vdd)
let supply_step = supply / 200
dc vdd 0 $&supply $&supply_step
wrdata startup_sweep.txt i(vam1) i(vam2) i(vam3) i(vam4)

* RAMPS OF 1 US AND 100 US
tran 10n 21u 0 20n
wrdata startup_1us.txt v(vdd) i(vam1) i(vam2) i(vam3) i(vam4)
alterparam ramp=100u
reset
tran 100n 120u 0 200n
wrdata startup_100us.txt v(vdd) i(vam1) i(vam2) i(vam3) i(vam4)
.endc
.end
