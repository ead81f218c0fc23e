v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 140 -50 {}
L 4 140 -50 140 50 {}
L 4 140 50 -100 50 {}
L 4 -100 50 -100 -50 {}
L 4 -90 0 130 0 {dash=4}
B 5 37.5 -72.5 42.5 -67.5 {name=VN dir=inout}
L 4 40 -70 40 -50 {}
T {VN} 45 -45 0 0 0.2 0.2 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=VPD dir=inout}
L 4 -40 -70 -40 -50 {}
T {VPD} -35 -45 0 0 0.2 0.2 {}
B 5 -42.5 67.5 -37.5 72.5 {name=VRES dir=inout}
L 4 -40 50 -40 70 {}
T {VRES} -35 33 0 0 0.2 0.2 {}
B 5 37.5 67.5 42.5 72.5 {name=VSENSE dir=inout}
L 4 40 50 40 70 {}
T {VSENSE} 45 33 0 0 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=VSS dir=inout}
L 4 120 50 120 70 {}
T {VSS} 115 33 0 1 0.2 0.2 {}
T {N2, 4 units} -90 -20 0 0 0.2 0.2 {}
T {N1} 45 -20 0 0 0.2 0.2 {}
T {@symname} -100 -100 0 0 0.25 0.25 {}
T {@name} 145 -50 0 0 0.25 0.25 {}
