v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=IOUT1}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=IOUT2}
C {iopin.sym} -400 20 0 0 {name=p5 lab=IOUT3}
C {iopin.sym} -400 50 0 0 {name=p6 lab=IOUT4}
C {powkeel_bias_core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -100 -50 0 0 {name=lxcoreVDD lab=VDD}
C {lab_pin.sym} -100 -30 0 0 {name=lxcoreVSS lab=VSS}
C {lab_pin.sym} -100 -10 0 0 {name=lxcoreVSSSU lab=VSS}
C {lab_pin.sym} -100 10 0 0 {name=lxcoreVPD lab=VP}
C {lab_pin.sym} -100 30 0 0 {name=lxcoreVP lab=VP}
C {lab_pin.sym} -100 50 0 0 {name=lxcoreVN lab=VN}
C {lab_pin.sym} 100 -50 2 0 {name=lxcoreIOUT1 lab=IOUT1}
C {lab_pin.sym} 100 -30 2 0 {name=lxcoreIOUT2 lab=IOUT2}
C {lab_pin.sym} 100 -10 2 0 {name=lxcoreIOUT3 lab=IOUT3}
C {lab_pin.sym} 100 10 2 0 {name=lxcoreIOUT4 lab=IOUT4}
