v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VN dir=inout}
L 4 -100 -50 -80 -50 {}
T {VN} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VNC dir=inout}
L 4 -100 -30 -80 -30 {}
T {VNC} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VPD dir=inout}
L 4 -100 -10 -80 -10 {}
T {VPD} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VRES dir=inout}
L 4 -100 10 -80 10 {}
T {VRES} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSENSE dir=inout}
L 4 -100 30 -80 30 {}
T {VSENSE} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
L 4 -100 50 -80 50 {}
T {VSS} -75 44 0 0 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.25 0.25 {}
T {@name} -80 65 0 0 0.25 0.25 {}
