v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VN}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=VNC}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VPD}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VRES}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VSENSE}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l="tcleval($sizes(nmos_l_spice))"
w="tcleval($sizes(nmos_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=pMN1D lab=N1DRAIN}
C {lab_pin.sym} -20 0 0 0 {name=pMN1G lab=VN}
C {lab_pin.sym} 20 30 2 0 {name=pMN1S lab=VSENSE}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 2 0 {name=pMN1B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNC1
l="tcleval($sizes(cascode_l_spice))"
w="tcleval($sizes(cascode_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 2 0 {name=pMNC1D lab=VN}
C {lab_pin.sym} -20 -200 0 0 {name=pMNC1G lab=VNC}
C {lab_pin.sym} 20 -170 2 0 {name=pMNC1S lab=N1DRAIN}
N 20 -200 60 -200 {lab=VSS}
C {lab_pin.sym} 60 -200 2 0 {name=pMNC1B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2A
l="tcleval($sizes(nmos_l_spice))"
w="tcleval($sizes(nmos_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 2 0 {name=pMN2AD lab=N2DRAIN}
C {lab_pin.sym} 180 0 0 0 {name=pMN2AG lab=VN}
C {lab_pin.sym} 220 30 2 0 {name=pMN2AS lab=VRES}
N 220 0 260 0 {lab=VSS}
C {lab_pin.sym} 260 0 2 0 {name=pMN2AB lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MNC2A
l="tcleval($sizes(cascode_l_spice))"
w="tcleval($sizes(cascode_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 2 0 {name=pMNC2AD lab=VPD}
C {lab_pin.sym} 180 -200 0 0 {name=pMNC2AG lab=VNC}
C {lab_pin.sym} 220 -170 2 0 {name=pMNC2AS lab=N2DRAIN}
N 220 -200 260 -200 {lab=VSS}
C {lab_pin.sym} 260 -200 2 0 {name=pMNC2AB lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2B
l="tcleval($sizes(nmos_l_spice))"
w="tcleval($sizes(nmos_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=pMN2BD lab=N2DRAIN}
C {lab_pin.sym} 380 0 0 0 {name=pMN2BG lab=VN}
C {lab_pin.sym} 420 30 2 0 {name=pMN2BS lab=VRES}
N 420 0 460 0 {lab=VSS}
C {lab_pin.sym} 460 0 2 0 {name=pMN2BB lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MNC2B
l="tcleval($sizes(cascode_l_spice))"
w="tcleval($sizes(cascode_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 2 0 {name=pMNC2BD lab=VPD}
C {lab_pin.sym} 380 -200 0 0 {name=pMNC2BG lab=VNC}
C {lab_pin.sym} 420 -170 2 0 {name=pMNC2BS lab=N2DRAIN}
N 420 -200 460 -200 {lab=VSS}
C {lab_pin.sym} 460 -200 2 0 {name=pMNC2BB lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2C
l="tcleval($sizes(nmos_l_spice))"
w="tcleval($sizes(nmos_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 2 0 {name=pMN2CD lab=N2DRAIN}
C {lab_pin.sym} 580 0 0 0 {name=pMN2CG lab=VN}
C {lab_pin.sym} 620 30 2 0 {name=pMN2CS lab=VRES}
N 620 0 660 0 {lab=VSS}
C {lab_pin.sym} 660 0 2 0 {name=pMN2CB lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNC2C
l="tcleval($sizes(cascode_l_spice))"
w="tcleval($sizes(cascode_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 2 0 {name=pMNC2CD lab=VPD}
C {lab_pin.sym} 580 -200 0 0 {name=pMNC2CG lab=VNC}
C {lab_pin.sym} 620 -170 2 0 {name=pMNC2CS lab=N2DRAIN}
N 620 -200 660 -200 {lab=VSS}
C {lab_pin.sym} 660 -200 2 0 {name=pMNC2CB lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2D
l="tcleval($sizes(nmos_l_spice))"
w="tcleval($sizes(nmos_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 2 0 {name=pMN2DD lab=N2DRAIN}
C {lab_pin.sym} 780 0 0 0 {name=pMN2DG lab=VN}
C {lab_pin.sym} 820 30 2 0 {name=pMN2DS lab=VRES}
N 820 0 860 0 {lab=VSS}
C {lab_pin.sym} 860 0 2 0 {name=pMN2DB lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNC2D
l="tcleval($sizes(cascode_l_spice))"
w="tcleval($sizes(cascode_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -230 2 0 {name=pMNC2DD lab=VPD}
C {lab_pin.sym} 780 -200 0 0 {name=pMNC2DG lab=VNC}
C {lab_pin.sym} 820 -170 2 0 {name=pMNC2DS lab=N2DRAIN}
N 820 -200 860 -200 {lab=VSS}
C {lab_pin.sym} 860 -200 2 0 {name=pMNC2DB lab=VSS}
