Mirror ratio of the library cases

* The diode A of each case takes 20 uA a unit.  Every other drain is held
* at the diode's voltage by a unity follower and read by a 0 V ammeter.
VDD vdd 0 {vdd}

* NMOS 1:1, TWO UNITS A DEVICE
I11 vdd a11 40u
VA11 a11 a11d 0
EB11 b11 0 a11 0 1
VB11 b11 b11d 0
X11 a11 a11d b11d 0 case_nmos_1_1

* NMOS 1:4, LONG AND WIDE
I14 vdd a14 20u
VA14 a14 a14d 0
EB14 b14 0 a14 0 1
VB14 b14 b14d 0
X14 a14 a14d b14d 0 case_nmos_1_4

* NMOS 1:8, SHORT AND NARROW
I18 vdd a18 20u
VA18 a18 a18d 0
EB18 b18 0 a18 0 1
VB18 b18 b18d 0
X18 a18 a18d b18d 0 case_nmos_1_8

* PMOS SIX DEVICES, TWO UNITS EACH
IP p 0 40u
VPA pad p 0
EPB pb 0 p 0 1
VPB pbd pb 0
EPC pc 0 p 0 1
VPC pcd pc 0
EPE pe 0 p 0 1
VPE ped pe 0
EPF pf 0 p 0 1
VPF pfd pf 0
EPG pg 0 p 0 1
VPG pgd pg 0
XP p pad pbd pcd ped pfd pgd vdd case_pmos_six

.control
op

* ERROR OF EACH DEVICE, IN PERCENT
let nmos_1_1_error_pct = 100 * (i(vb11) / i(va11) - 1)
let nmos_1_4_error_pct = 100 * (i(vb14) / (4 * i(va14)) - 1)
let nmos_1_8_error_pct = 100 * (i(vb18) / (8 * i(va18)) - 1)
let pmos_b_error_pct = 100 * (i(vpb) / i(vpa) - 1)
let pmos_c_error_pct = 100 * (i(vpc) / i(vpa) - 1)
let pmos_e_error_pct = 100 * (i(vpe) / i(vpa) - 1)
let pmos_f_error_pct = 100 * (i(vpf) / i(vpa) - 1)
let pmos_g_error_pct = 100 * (i(vpg) / i(vpa) - 1)

print nmos_1_1_error_pct nmos_1_4_error_pct nmos_1_8_error_pct
print pmos_b_error_pct pmos_c_error_pct pmos_e_error_pct pmos_f_error_pct pmos_g_error_pct
echo "ratio_error_pct = $&nmos_1_1_error_pct"
echo "ratio_error_pct = $&nmos_1_4_error_pct"
echo "ratio_error_pct = $&nmos_1_8_error_pct"
echo "ratio_error_pct = $&pmos_b_error_pct"
echo "ratio_error_pct = $&pmos_c_error_pct"
echo "ratio_error_pct = $&pmos_e_error_pct"
echo "ratio_error_pct = $&pmos_f_error_pct"
echo "ratio_error_pct = $&pmos_g_error_pct"
.endc
.end
