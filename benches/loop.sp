Loop gain of the bias loop, broken at the VPD to VP strap

* The strap is opened by VPROBE, with VP on its plus side, and IPROBE
* injects into VPD.  Two AC runs, one for each source, give the return
* ratio by Tian's double injection.
VDD vdd 0 {vdd}
X1 vdd 0 0 vpd vp vn iout1 iout2 iout3 iout4 powkeel_bias_core
VPROBE vp vpd 0 ac 0
IPROBE 0 vpd 0 ac 0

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
* VOLTAGE INJECTION
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 10g

* CURRENT INJECTION
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 10g

* RETURN RATIO
* tv = -v(vpd)/v(vp) with the voltage injected, and ti is the current
* into VPD's side over that into VP's side with the current injected.
let tv = -ac1.v(vpd) / ac1.v(vp)
let ti = -(1 + ac2.i(vprobe)) / ac2.i(vprobe)
let gain = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_gain.txt gain
.endc
.end
