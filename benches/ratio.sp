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

* NMOS 1:3, UNITS IN HALVES
I13 vdd a13 20u
VA13 a13 a13d 0
EB13 b13 0 a13 0 1
VB13 b13 b13d 0
X13 a13 a13d b13d 0 case_nmos_1_3

* PMOS 1:7, UNITS IN HALVES
IQ q 0 20u
VQA qad q 0
EQB qb 0 q 0 1
VQB qbd qb 0
XQ q qad qbd vdd case_pmos_1_7

* CASCODED NMOS 1:3, BOTH ROWS IN HALVES
* The cascode gates sit 0.6 V below the supply.  On SKY130 this keeps the
* lower units and the cascodes saturated at the nine conditions of the
* row.  On SG13G2 the diode's 0.4 to 0.5 V leaves one of the two short of
* saturation at most of them, and the row still measures the wiring, since
* DB is held at DA.
VC3 c3 0 {vdd - 0.6}
I33 vdd a33 20u
VA33 a33 a33d 0
EB33 b33 0 a33 0 1
VB33 b33 b33d 0
X33 a33 c3 a33d b33d 0 case_cascode_1_3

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
let nmos_1_3_error_pct = 100 * (i(vb13) / (3 * i(va13)) - 1)
let pmos_1_7_error_pct = 100 * (i(vqb) / (7 * i(vqa)) - 1)
let cascode_1_3_error_pct = 100 * (i(vb33) / (3 * i(va33)) - 1)

print nmos_1_1_error_pct nmos_1_4_error_pct nmos_1_8_error_pct
print pmos_b_error_pct pmos_c_error_pct pmos_e_error_pct pmos_f_error_pct pmos_g_error_pct
print nmos_1_3_error_pct pmos_1_7_error_pct cascode_1_3_error_pct
echo "ratio_error_pct = $&nmos_1_1_error_pct"
echo "ratio_error_pct = $&nmos_1_4_error_pct"
echo "ratio_error_pct = $&nmos_1_8_error_pct"
echo "ratio_error_pct = $&pmos_b_error_pct"
echo "ratio_error_pct = $&pmos_c_error_pct"
echo "ratio_error_pct = $&pmos_e_error_pct"
echo "ratio_error_pct = $&pmos_f_error_pct"
echo "ratio_error_pct = $&pmos_g_error_pct"
echo "ratio_error_pct = $&nmos_1_3_error_pct"
echo "ratio_error_pct = $&pmos_1_7_error_pct"
echo "ratio_error_pct = $&cascode_1_3_error_pct"
.endc
.end
