v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -220 -50 220 -50 {}
L 4 220 -50 220 50 {}
L 4 220 50 -220 50 {}
L 4 -220 50 -220 -50 {}
L 4 -210 0 220 0 {dash=4}
B 5 -182.5 -72.5 -177.5 -67.5 {name=VDD dir=inout}
L 4 -180 -70 -180 -50 {}
T {VDD} -175 -45 0 0 0.2 0.2 {}
B 5 237.5 -2.5 242.5 2.5 {name=VP dir=inout}
L 4 220 0 240 0 {}
T {VP} 215 -16 0 1 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=VPD dir=inout}
L 4 -140 50 -140 70 {}
T {VPD} -135 33 0 0 0.2 0.2 {}
B 5 -62.5 67.5 -57.5 72.5 {name=VN dir=inout}
L 4 -60 50 -60 70 {}
T {VN} -55 33 0 0 0.2 0.2 {}
B 5 17.5 -72.5 22.5 -67.5 {name=IOUT1 dir=inout}
L 4 20 -70 20 -50 {}
T {IOUT1} 25 -45 0 0 0.2 0.2 {}
B 5 77.5 -72.5 82.5 -67.5 {name=IOUT2 dir=inout}
L 4 80 -70 80 -50 {}
T {IOUT2} 85 -45 0 0 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=IOUT3 dir=inout}
L 4 140 -70 140 -50 {}
T {IOUT3} 145 -45 0 0 0.2 0.2 {}
B 5 197.5 -72.5 202.5 -67.5 {name=IOUT4 dir=inout}
L 4 200 -70 200 -50 {}
T {IOUT4} 205 -45 0 0 0.2 0.2 {}
T {P1} -135 10 0 0 0.2 0.2 {}
T {P2} -55 10 0 0 0.2 0.2 {}
T {P3 to P6} 25 10 0 0 0.2 0.2 {}
T {@symname} -165 -100 0 0 0.25 0.25 {}
T {@name} 225 20 0 0 0.25 0.25 {}
