v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -70 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VDD dir=inout}
L 4 -100 -30 -80 -30 {}
T {VDD} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=IOUT1 dir=inout}
L 4 80 -50 100 -50 {}
T {IOUT1} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=IOUT2 dir=inout}
L 4 80 -10 100 -10 {}
T {IOUT2} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=IOUT3 dir=inout}
L 4 80 30 100 30 {}
T {IOUT3} 75 24 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=IOUT4 dir=inout}
L 4 80 70 100 70 {}
T {IOUT4} 75 64 0 1 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.25 0.25 {}
T {@name} -80 95 0 0 0.25 0.25 {}
