v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -50 -260 -50 {lab=VDD}
N -100 -30 -260 -30 {lab=VSS}
N -100 -10 -160 -10 {lab=VSS}
N -160 -10 -160 -30 {lab=VSS}
N -100 10 -160 10 {lab=VP}
N -160 10 -160 30 {lab=VP}
N -160 30 -100 30 {lab=VP}
N -100 50 -140 50 {lab=VN}
N 100 -50 200 -50 {lab=IOUT1}
N 100 -30 200 -30 {lab=IOUT2}
N 100 -10 200 -10 {lab=IOUT3}
N 100 10 200 10 {lab=IOUT4}
C {powkeel_bias_core.sym} 0 0 0 0 {name=xcore}
C {lab_wire.sym} -130 30 0 0 {name=l1 lab=VP}
C {lab_wire.sym} -130 50 0 0 {name=l2 lab=VN}
C {iopin.sym} -260 -50 2 0 {name=p1 lab=VDD}
C {iopin.sym} -260 -30 2 0 {name=p2 lab=VSS}
C {iopin.sym} 200 -50 0 0 {name=p3 lab=IOUT1}
C {iopin.sym} 200 -30 0 0 {name=p4 lab=IOUT2}
C {iopin.sym} 200 -10 0 0 {name=p5 lab=IOUT3}
C {iopin.sym} 200 10 0 0 {name=p6 lab=IOUT4}
