v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSSSU}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VPD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VP}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VN}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=IOUT1}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=IOUT2}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=IOUT3}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=IOUT4}
C {powkeel_pmos_array.sym} 200 -300 0 0 {name=xpmos}
C {lab_pin.sym} 100 -330 0 0 {name=lxpmosVDD lab=VDD}
C {lab_pin.sym} 100 -310 0 0 {name=lxpmosVP lab=VP}
C {lab_pin.sym} 100 -290 0 0 {name=lxpmosVPD lab=VPD}
C {lab_pin.sym} 100 -270 0 0 {name=lxpmosVN lab=VNC}
C {lab_pin.sym} 300 -330 2 0 {name=lxpmosIOUT1 lab=IOUT1}
C {lab_pin.sym} 300 -310 2 0 {name=lxpmosIOUT2 lab=IOUT2}
C {lab_pin.sym} 300 -290 2 0 {name=lxpmosIOUT3 lab=IOUT3}
C {lab_pin.sym} 300 -270 2 0 {name=lxpmosIOUT4 lab=IOUT4}
C {powkeel_nmos_array.sym} 200 0 0 0 {name=xnmos}
C {lab_pin.sym} 100 -50 0 0 {name=lxnmosVN lab=VN}
C {lab_pin.sym} 100 -30 0 0 {name=lxnmosVNC lab=VNC}
C {lab_pin.sym} 100 -10 0 0 {name=lxnmosVPD lab=VPD}
C {lab_pin.sym} 100 10 0 0 {name=lxnmosVRES lab=VRES}
C {lab_pin.sym} 100 30 0 0 {name=lxnmosVSENSE lab=VSS}
C {lab_pin.sym} 100 50 0 0 {name=lxnmosVSS lab=VSS}
C {sg13g2_pr/rppd.sym} 500 -20 0 0 {name=R1
value="tcleval([expr $sizes(r_ohm) / $sizes(resistor_strips)])"
w="tcleval($sizes(resistor_w_spice))"
l="tcleval($sizes(resistor_l_spice))"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -50 0 0 {name=lR1P lab=VRES}
C {lab_pin.sym} 500 10 0 0 {name=lR1M lab=RMID}
C {sg13g2_pr/rppd.sym} 500 80 0 0 {name=R2
value="tcleval([expr $sizes(r_ohm) / $sizes(resistor_strips)])"
w="tcleval($sizes(resistor_w_spice))"
l="tcleval($sizes(resistor_l_spice))"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 50 0 0 {name=lR2P lab=RMID}
C {lab_pin.sym} 500 110 0 0 {name=lR2M lab=VSS}
C {sg13g2_pr/rppd.sym} 500 -220 0 0 {name=RB1
value="tcleval([expr $sizes(bias_ohm) / $sizes(bias_strips)])"
w="tcleval($sizes(bias_w_spice))"
l="tcleval($sizes(bias_l_spice))"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -250 0 0 {name=lRB1P lab=VNC}
C {lab_pin.sym} 500 -190 0 0 {name=lRB1M lab=BMID}
C {sg13g2_pr/rppd.sym} 500 -120 0 0 {name=RB2
value="tcleval([expr $sizes(bias_ohm) / $sizes(bias_strips)])"
w="tcleval($sizes(bias_w_spice))"
l="tcleval($sizes(bias_l_spice))"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -150 0 0 {name=lRB2P lab=BMID}
C {lab_pin.sym} 500 -90 0 0 {name=lRB2M lab=VN}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=MPU1
l="tcleval($sizes(pullup_l_spice))"
w="tcleval($sizes(pullup_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -90 2 0 {name=lMPU1D lab=PU}
C {lab_pin.sym} 680 -120 0 0 {name=lMPU1G lab=VSS}
C {lab_pin.sym} 720 -150 2 0 {name=lMPU1S lab=VDD}
N 720 -120 760 -120 {lab=VDD}
C {lab_pin.sym} 760 -120 2 0 {name=lMPU1B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -20 0 0 {name=MPU2
l="tcleval($sizes(pullup_l_spice))"
w="tcleval($sizes(pullup_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 10 2 0 {name=lMPU2D lab=SU}
C {lab_pin.sym} 680 -20 0 0 {name=lMPU2G lab=VSS}
C {lab_pin.sym} 720 -50 2 0 {name=lMPU2S lab=PU}
N 720 -20 760 -20 {lab=VDD}
C {lab_pin.sym} 760 -20 2 0 {name=lMPU2B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MSENSE
l="tcleval($sizes(startup_l_spice))"
w="tcleval($sizes(startup_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 2 0 {name=lMSENSED lab=SU}
C {lab_pin.sym} 680 100 0 0 {name=lMSENSEG lab=VN}
C {lab_pin.sym} 720 130 2 0 {name=lMSENSES lab=VSSSU}
N 720 100 760 100 {lab=VSS}
C {lab_pin.sym} 760 100 2 0 {name=lMSENSEB lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MINJECT
l="tcleval($sizes(startup_l_spice))"
w="tcleval($sizes(startup_w_spice))"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 70 2 0 {name=lMINJECTD lab=VP}
C {lab_pin.sym} 880 100 0 0 {name=lMINJECTG lab=SU}
C {lab_pin.sym} 920 130 2 0 {name=lMINJECTS lab=VSSSU}
N 920 100 960 100 {lab=VSS}
C {lab_pin.sym} 960 100 2 0 {name=lMINJECTB lab=VSS}
