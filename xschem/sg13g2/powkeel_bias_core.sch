v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {powkeel_pmos_array.sym} 0 -300 0 0 {name=xpmos}
C {powkeel_nmos_array.sym} -100 -20 0 0 {name=xnmos}
N -180 -370 -180 -420 {lab=VDD}
N -260 -420 680 -420 {lab=VDD}
N 680 -420 680 -230 {lab=VDD}
N -260 280 800 280 {lab=VSS}
N 20 -370 20 -470 {lab=IOUT1}
N 80 -370 80 -470 {lab=IOUT2}
N 140 -370 140 -470 {lab=IOUT3}
N 200 -370 200 -470 {lab=IOUT4}
N -140 -230 -140 -100 {lab=VPD}
N -140 -190 -260 -190 {lab=VPD}
N -60 -230 -60 -100 {lab=VNC}
N -60 -190 200 -190 {lab=VNC}
N 200 -130 200 -90 {lab=BMID}
N 200 -30 200 0 {lab=VN}
N 140 0 300 0 {lab=VN}
N 240 -300 580 -300 {lab=VP}
N 500 -300 500 10 {lab=VP}
N -140 60 -140 80 {lab=VRES}
N -140 140 -140 180 {lab=RMID}
N -140 240 -140 280 {lab=VSS}
N 20 60 20 280 {lab=VSS}
N 100 60 100 280 {lab=VSS}
C {sg13g2_pr/rppd.sym} -140 110 0 0 {name=R1
value="tcleval([expr $sizes(r_ohm) / $sizes(resistor_strips)])"
w="tcleval($sizes(resistor_w_spice))"
l="tcleval($sizes(resistor_l_spice))"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -140 210 0 0 {name=R2
value="tcleval([expr $sizes(r_ohm) / $sizes(resistor_strips)])"
w="tcleval($sizes(resistor_w_spice))"
l="tcleval($sizes(resistor_l_spice))"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 -160 0 0 {name=RB1
value="tcleval([expr $sizes(bias_ohm) / $sizes(bias_strips)])"
w="tcleval($sizes(bias_w_spice))"
l="tcleval($sizes(bias_l_spice))"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=RB2
value="tcleval([expr $sizes(bias_ohm) / $sizes(bias_strips)])"
w="tcleval($sizes(bias_w_spice))"
l="tcleval($sizes(bias_l_spice))"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 1 {name=MPU1
l="tcleval($sizes(pullup_l_spice))"
w="tcleval($sizes(pullup_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 1 {name=MPU2
l="tcleval($sizes(pullup_l_spice))"
w="tcleval($sizes(pullup_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 100 0 0 {name=MSENSE
l="tcleval($sizes(startup_l_spice))"
w="tcleval($sizes(startup_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 1 {name=MINJECT
l="tcleval($sizes(startup_l_spice))"
w="tcleval($sizes(startup_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 680 -170 680 -130 {lab=PU}
N 680 -200 560 -200 {lab=VDD}
N 680 -100 560 -100 {lab=VDD}
N 560 -100 560 -250 {lab=VDD}
N 560 -250 680 -250 {lab=VDD}
N 720 -200 800 -200 {lab=VSS}
N 800 -200 800 280 {lab=VSS}
N 720 -100 800 -100 {lab=VSS}
N 680 100 800 100 {lab=VSS}
N 680 -70 680 70 {lab=SU}
N 680 40 540 40 {lab=SU}
N 500 40 360 40 {lab=VSS}
N 360 40 360 280 {lab=VSS}
N 500 70 500 200 {lab=VSSSU}
N 680 130 680 200 {lab=VSSSU}
N 680 200 460 200 {lab=VSSSU}
N 260 0 260 160 {lab=VN}
N 260 160 620 160 {lab=VN}
N 620 160 620 100 {lab=VN}
N 620 100 640 100 {lab=VN}
C {lab_wire.sym} 100 -190 0 0 {name=l1 lab=VNC}
C {lab_wire.sym} 200 -110 0 0 {name=l2 lab=BMID}
C {lab_wire.sym} -140 70 0 0 {name=l3 lab=VRES}
C {lab_wire.sym} -140 160 0 0 {name=l4 lab=RMID}
C {lab_wire.sym} 680 -150 0 1 {name=l5 lab=PU}
C {lab_wire.sym} 620 40 0 0 {name=l6 lab=SU}
C {iopin.sym} -260 -420 2 0 {name=p1 lab=VDD}
C {iopin.sym} -260 280 2 0 {name=p2 lab=VSS}
C {iopin.sym} 460 200 2 0 {name=p3 lab=VSSSU}
C {iopin.sym} -260 -190 2 0 {name=p4 lab=VPD}
C {iopin.sym} 580 -300 0 0 {name=p5 lab=VP}
C {iopin.sym} 300 0 0 0 {name=p6 lab=VN}
C {iopin.sym} 20 -470 3 0 {name=p7 lab=IOUT1}
C {iopin.sym} 80 -470 3 0 {name=p8 lab=IOUT2}
C {iopin.sym} 140 -470 3 0 {name=p9 lab=IOUT3}
C {iopin.sym} 200 -470 3 0 {name=p10 lab=IOUT4}
