DC figures of the bias cell with four diode loads

* Each copy feeds bench_load, the kit's diode-connected NMOS taken as the
* receiving mirror, through a 0 V ammeter.  The diodes return to SHIFT,
* which the output-resistance sweep moves by 50 mV either way.
VDD vdd 0 {vdd}
VSHIFT shift 0 0
X1 vdd 0 iout1 iout2 iout3 iout4 powkeel_bias
.param schematic=0
.csparam schematic_netlist={schematic}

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

* GM R OF N1
* Extraction renumbers the devices, so gm R is read only when the run is
* told by schematic=1 that its netlist is the schematic.  The device names
* are those of the SKY130 schematic.  R is taken as VRES over the current
* of N2's units.
if schematic_netlist > 0
let gm_n1 = @m.x1.xcore.xnmos.xmn1.msky130_fd_pr__nfet_01v8[gm]
let id_n2a = @m.x1.xcore.xnmos.xmn2a.msky130_fd_pr__nfet_01v8[id]
let id_n2b = @m.x1.xcore.xnmos.xmn2b.msky130_fd_pr__nfet_01v8[id]
let id_n2c = @m.x1.xcore.xnmos.xmn2c.msky130_fd_pr__nfet_01v8[id]
let id_n2d = @m.x1.xcore.xnmos.xmn2d.msky130_fd_pr__nfet_01v8[id]
let gm_r = gm_n1 * v(x1.xcore.vres) / (id_n2a + id_n2b + id_n2c + id_n2d)
echo "gm_r = $&gm_r"
end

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
