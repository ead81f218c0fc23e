v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -130 820 -130 {lab=VPD}
N -120 -80 760 -80 {lab=VN}
N -120 90 820 90 {lab=VRES}
N -120 130 420 130 {lab=VSENSE}
N -120 170 860 170 {lab=VSS}
C {iopin.sym} -120 -80 2 0 {name=p1 lab=VN}
C {iopin.sym} -120 -130 2 0 {name=p2 lab=VPD}
C {iopin.sym} -120 90 2 0 {name=p3 lab=VRES}
C {iopin.sym} -120 130 2 0 {name=p4 lab=VSENSE}
C {iopin.sym} -120 170 2 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN2A
L="tcleval($sizes(nmos_l))"
W="tcleval($sizes(nmos_w))"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -20 0 -40 0 {lab=VN}
N -40 0 -40 -80 {lab=VN}
N 20 -30 20 -130 {lab=VPD}
N 20 30 20 90 {lab=VRES}
N 20 0 60 0 {lab=VSS}
N 60 0 60 170 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2B
L="tcleval($sizes(nmos_l))"
W="tcleval($sizes(nmos_w))"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 180 0 160 0 {lab=VN}
N 160 0 160 -80 {lab=VN}
N 220 -30 220 -130 {lab=VPD}
N 220 30 220 90 {lab=VRES}
N 220 0 260 0 {lab=VSS}
N 260 0 260 170 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1
L="tcleval($sizes(nmos_l))"
W="tcleval($sizes(nmos_w))"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 0 360 0 {lab=VN}
N 360 0 360 -80 {lab=VN}
N 420 -30 420 -80 {lab=VN}
N 420 30 420 130 {lab=VSENSE}
N 420 0 460 0 {lab=VSS}
N 460 0 460 170 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2C
L="tcleval($sizes(nmos_l))"
W="tcleval($sizes(nmos_w))"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 580 0 560 0 {lab=VN}
N 560 0 560 -80 {lab=VN}
N 620 -30 620 -130 {lab=VPD}
N 620 30 620 90 {lab=VRES}
N 620 0 660 0 {lab=VSS}
N 660 0 660 170 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2D
L="tcleval($sizes(nmos_l))"
W="tcleval($sizes(nmos_w))"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 780 0 760 0 {lab=VN}
N 760 0 760 -80 {lab=VN}
N 820 -30 820 -130 {lab=VPD}
N 820 30 820 90 {lab=VRES}
N 820 0 860 0 {lab=VSS}
N 860 0 860 170 {lab=VSS}
