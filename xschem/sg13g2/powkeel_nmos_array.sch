v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -300 820 -300 {lab=VPD}
N -120 -260 760 -260 {lab=VNC}
N -120 -70 960 -70 {lab=VN}
N 420 -340 960 -340 {lab=VN}
N 960 -340 960 -70 {lab=VN}
N 20 -130 820 -130 {lab=N2DRAIN}
N -120 90 820 90 {lab=VRES}
N -120 130 420 130 {lab=VSENSE}
N -120 170 920 170 {lab=VSS}
C {iopin.sym} -120 -70 2 0 {name=p1 lab=VN}
C {iopin.sym} -120 -260 2 0 {name=p2 lab=VNC}
C {iopin.sym} -120 -300 2 0 {name=p3 lab=VPD}
C {iopin.sym} -120 90 2 0 {name=p4 lab=VRES}
C {iopin.sym} -120 130 2 0 {name=p5 lab=VSENSE}
C {iopin.sym} -120 170 2 0 {name=p6 lab=VSS}
C {lab_wire.sym} 200 -130 0 0 {name=l1 lab=N2DRAIN}
C {lab_wire.sym} 420 -100 0 1 {name=l2 lab=N1DRAIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2A
l="tcleval($sizes(nmos_l_spice))"
w="tcleval($sizes(nmos_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 0 -40 0 {lab=VN}
N -40 0 -40 -70 {lab=VN}
N 20 30 20 90 {lab=VRES}
N 20 0 120 0 {lab=VSS}
N 120 0 120 170 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNC2A
l="tcleval($sizes(cascode_l_spice))"
w="tcleval($sizes(cascode_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 -200 -40 -200 {lab=VNC}
N -40 -200 -40 -260 {lab=VNC}
N 20 -230 20 -300 {lab=VPD}
N 20 -170 20 -130 {lab=N2DRAIN}
N 20 -130 20 -30 {lab=N2DRAIN}
N 20 -200 120 -200 {lab=VSS}
N 120 -200 120 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2B
l="tcleval($sizes(nmos_l_spice))"
w="tcleval($sizes(nmos_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 0 160 0 {lab=VN}
N 160 0 160 -70 {lab=VN}
N 220 30 220 90 {lab=VRES}
N 220 0 320 0 {lab=VSS}
N 320 0 320 170 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MNC2B
l="tcleval($sizes(cascode_l_spice))"
w="tcleval($sizes(cascode_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 -200 160 -200 {lab=VNC}
N 160 -200 160 -260 {lab=VNC}
N 220 -230 220 -300 {lab=VPD}
N 220 -170 220 -130 {lab=N2DRAIN}
N 220 -130 220 -30 {lab=N2DRAIN}
N 220 -200 320 -200 {lab=VSS}
N 320 -200 320 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1
l="tcleval($sizes(nmos_l_spice))"
w="tcleval($sizes(nmos_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 0 360 0 {lab=VN}
N 360 0 360 -70 {lab=VN}
N 420 30 420 130 {lab=VSENSE}
N 420 0 520 0 {lab=VSS}
N 520 0 520 170 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MNC1
l="tcleval($sizes(cascode_l_spice))"
w="tcleval($sizes(cascode_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 -200 360 -200 {lab=VNC}
N 360 -200 360 -260 {lab=VNC}
N 420 -230 420 -340 {lab=VN}
N 420 -170 420 -30 {lab=N1DRAIN}
N 420 -200 520 -200 {lab=VSS}
N 520 -200 520 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2C
l="tcleval($sizes(nmos_l_spice))"
w="tcleval($sizes(nmos_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 0 560 0 {lab=VN}
N 560 0 560 -70 {lab=VN}
N 620 30 620 90 {lab=VRES}
N 620 0 720 0 {lab=VSS}
N 720 0 720 170 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNC2C
l="tcleval($sizes(cascode_l_spice))"
w="tcleval($sizes(cascode_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 -200 560 -200 {lab=VNC}
N 560 -200 560 -260 {lab=VNC}
N 620 -230 620 -300 {lab=VPD}
N 620 -170 620 -130 {lab=N2DRAIN}
N 620 -130 620 -30 {lab=N2DRAIN}
N 620 -200 720 -200 {lab=VSS}
N 720 -200 720 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2D
l="tcleval($sizes(nmos_l_spice))"
w="tcleval($sizes(nmos_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 0 760 0 {lab=VN}
N 760 0 760 -70 {lab=VN}
N 820 30 820 90 {lab=VRES}
N 820 0 920 0 {lab=VSS}
N 920 0 920 170 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNC2D
l="tcleval($sizes(cascode_l_spice))"
w="tcleval($sizes(cascode_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 -200 760 -200 {lab=VNC}
N 760 -200 760 -260 {lab=VNC}
N 820 -230 820 -300 {lab=VPD}
N 820 -170 820 -130 {lab=N2DRAIN}
N 820 -130 820 -30 {lab=N2DRAIN}
N 820 -200 920 -200 {lab=VSS}
N 920 -200 920 0 {lab=VSS}
