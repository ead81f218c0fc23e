v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {powkeel_pmos_array.sym} 0 -300 0 0 {name=xpmos}
C {powkeel_nmos_array.sym} -100 -60 0 0 {name=xnmos}
N -180 -370 -180 -420 {lab=VDD}
N -260 -420 560 -420 {lab=VDD}
N 560 -420 560 -230 {lab=VDD}
N -260 240 680 240 {lab=VSS}
N 20 -370 20 -470 {lab=IOUT1}
N 80 -370 80 -470 {lab=IOUT2}
N 140 -370 140 -470 {lab=IOUT3}
N 200 -370 200 -470 {lab=IOUT4}
N -140 -230 -140 -130 {lab=VPD}
N -140 -180 -260 -180 {lab=VPD}
N -60 -230 -60 -130 {lab=VN}
N -60 -180 120 -180 {lab=VN}
N 80 -180 80 160 {lab=VN}
N 80 160 480 160 {lab=VN}
N 480 160 480 100 {lab=VN}
N 480 100 520 100 {lab=VN}
N 240 -300 400 -300 {lab=VP}
N 340 -300 340 10 {lab=VP}
N -140 10 -140 30 {lab=VRES}
N -140 90 -140 130 {lab=RMID}
N -140 190 -140 240 {lab=VSS}
N -160 60 -180 60 {lab=VSS}
N -160 160 -180 160 {lab=VSS}
N -180 60 -180 240 {lab=VSS}
N -60 10 -60 240 {lab=VSS}
N 20 10 20 240 {lab=VSS}
N 340 40 310 40 {lab=VSS}
N 310 40 310 240 {lab=VSS}
N 560 -200 530 -200 {lab=VDD}
N 560 -100 530 -100 {lab=VDD}
N 530 -100 530 -250 {lab=VDD}
N 530 -250 560 -250 {lab=VDD}
N 560 -170 560 -130 {lab=PU}
N 600 -200 640 -200 {lab=VSS}
N 600 -100 640 -100 {lab=VSS}
N 640 -200 640 240 {lab=VSS}
N 560 -70 560 70 {lab=SU}
N 560 -20 400 -20 {lab=SU}
N 400 -20 400 40 {lab=SU}
N 400 40 380 40 {lab=SU}
N 560 100 600 100 {lab=VSS}
N 600 100 600 240 {lab=VSS}
N 340 70 340 200 {lab=VSSSU}
N 560 130 560 200 {lab=VSSSU}
N 340 200 560 200 {lab=VSSSU}
N 340 200 260 200 {lab=VSSSU}
C {sky130_fd_pr/res_high_po_1p41.sym} -140 60 0 0 {name=R1
L="tcleval($sizes(resistor_l))"
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_1p41.sym} -140 160 0 0 {name=R2
L="tcleval($sizes(resistor_l))"
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8.sym} 580 -200 0 1 {name=MPU1
L="tcleval($sizes(pullup_l))"
W="tcleval($sizes(pullup_w))"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 580 -100 0 1 {name=MPU2
L="tcleval($sizes(pullup_l))"
W="tcleval($sizes(pullup_w))"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=MSENSE
L="tcleval($sizes(startup_l))"
W="tcleval($sizes(startup_w))"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 360 40 0 1 {name=MINJECT
L="tcleval($sizes(startup_l))"
W="tcleval($sizes(startup_w))"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} -140 110 0 0 {name=l1 lab=RMID}
C {lab_wire.sym} -140 20 0 0 {name=l4 lab=VRES}
C {lab_wire.sym} 560 -150 0 1 {name=l2 lab=PU}
C {lab_wire.sym} 480 -20 0 0 {name=l3 lab=SU}
C {iopin.sym} -260 -420 2 0 {name=p1 lab=VDD}
C {iopin.sym} -260 240 2 0 {name=p2 lab=VSS}
C {iopin.sym} 260 200 2 0 {name=p3 lab=VSSSU}
C {iopin.sym} -260 -180 2 0 {name=p4 lab=VPD}
C {iopin.sym} 400 -300 0 0 {name=p5 lab=VP}
C {iopin.sym} 120 -180 0 0 {name=p6 lab=VN}
C {iopin.sym} 20 -470 3 0 {name=p7 lab=IOUT1}
C {iopin.sym} 80 -470 3 0 {name=p8 lab=IOUT2}
C {iopin.sym} 140 -470 3 0 {name=p9 lab=IOUT3}
C {iopin.sym} 200 -470 3 0 {name=p10 lab=IOUT4}
