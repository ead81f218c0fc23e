v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 220 -60 {}
L 4 220 -60 220 60 {}
L 4 220 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -90 -10 210 -10 {dash=4}
L 4 40 -60 40 -10 {dash=4}
L 4 -90 20 220 20 {dash=4}
B 5 237.5 17.5 242.5 22.5 {name=VN dir=inout}
L 4 220 20 240 20 {}
T {VN} 215 4 0 1 0.2 0.2 {}
B 5 37.5 -82.5 42.5 -77.5 {name=VNC dir=inout}
L 4 40 -80 40 -60 {}
T {VNC} 45 -55 0 0 0.2 0.2 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VPD dir=inout}
L 4 -40 -80 -40 -60 {}
T {VPD} -35 -55 0 0 0.2 0.2 {}
B 5 -42.5 77.5 -37.5 82.5 {name=VRES dir=inout}
L 4 -40 60 -40 80 {}
T {VRES} -35 43 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=VSENSE dir=inout}
L 4 120 60 120 80 {}
T {VSENSE} 125 43 0 0 0.2 0.2 {}
B 5 197.5 77.5 202.5 82.5 {name=VSS dir=inout}
L 4 200 60 200 80 {}
T {VSS} 195 43 0 1 0.2 0.2 {}
T {NC2, 4 units} -90 -26 0 0 0.2 0.2 {}
T {NC1} 125 -26 0 0 0.2 0.2 {}
T {N2, 4 units} -90 4 0 0 0.2 0.2 {}
T {N1} 125 4 0 0 0.2 0.2 {}
T {@symname} 60 -100 0 0 0.25 0.25 {}
T {@name} 225 -60 0 0 0.25 0.25 {}
