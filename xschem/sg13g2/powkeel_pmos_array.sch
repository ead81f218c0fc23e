v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -80 2280 -80 {lab=VDD}
N -120 80 2160 80 {lab=VP}
N -120 130 1220 130 {lab=VPD}
N -120 170 1420 170 {lab=VN}
N -120 210 1620 210 {lab=IOUT1}
N -120 250 1820 250 {lab=IOUT2}
N -120 290 2020 290 {lab=IOUT3}
N -120 330 2220 330 {lab=IOUT4}
C {iopin.sym} -120 -80 2 0 {name=p1 lab=VDD}
C {iopin.sym} -120 80 2 0 {name=p2 lab=VP}
C {iopin.sym} -120 130 2 0 {name=p3 lab=VPD}
C {iopin.sym} -120 170 2 0 {name=p4 lab=VN}
C {iopin.sym} -120 210 2 0 {name=p5 lab=IOUT1}
C {iopin.sym} -120 250 2 0 {name=p6 lab=IOUT2}
C {iopin.sym} -120 290 2 0 {name=p7 lab=IOUT3}
C {iopin.sym} -120 330 2 0 {name=p8 lab=IOUT4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP6A
l="tcleval($sizes(pmos_l_spice))"
w="tcleval($sizes(pmos_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -40 0 {lab=VP}
N -40 0 -40 80 {lab=VP}
N 20 -30 20 -80 {lab=VDD}
N 20 0 80 0 {lab=VDD}
N 80 0 80 -80 {lab=VDD}
N 20 30 20 330 {lab=IOUT4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP5A
l="tcleval($sizes(pmos_l_spice))"
w="tcleval($sizes(pmos_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 180 0 160 0 {lab=VP}
N 160 0 160 80 {lab=VP}
N 220 -30 220 -80 {lab=VDD}
N 220 0 280 0 {lab=VDD}
N 280 0 280 -80 {lab=VDD}
N 220 30 220 290 {lab=IOUT3}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP4A
l="tcleval($sizes(pmos_l_spice))"
w="tcleval($sizes(pmos_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 0 360 0 {lab=VP}
N 360 0 360 80 {lab=VP}
N 420 -30 420 -80 {lab=VDD}
N 420 0 480 0 {lab=VDD}
N 480 0 480 -80 {lab=VDD}
N 420 30 420 250 {lab=IOUT2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3A
l="tcleval($sizes(pmos_l_spice))"
w="tcleval($sizes(pmos_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 0 560 0 {lab=VP}
N 560 0 560 80 {lab=VP}
N 620 -30 620 -80 {lab=VDD}
N 620 0 680 0 {lab=VDD}
N 680 0 680 -80 {lab=VDD}
N 620 30 620 210 {lab=IOUT1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2A
l="tcleval($sizes(pmos_l_spice))"
w="tcleval($sizes(pmos_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 780 0 760 0 {lab=VP}
N 760 0 760 80 {lab=VP}
N 820 -30 820 -80 {lab=VDD}
N 820 0 880 0 {lab=VDD}
N 880 0 880 -80 {lab=VDD}
N 820 30 820 170 {lab=VN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP1A
l="tcleval($sizes(pmos_l_spice))"
w="tcleval($sizes(pmos_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 980 0 960 0 {lab=VP}
N 960 0 960 80 {lab=VP}
N 1020 -30 1020 -80 {lab=VDD}
N 1020 0 1080 0 {lab=VDD}
N 1080 0 1080 -80 {lab=VDD}
N 1020 30 1020 130 {lab=VPD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1B
l="tcleval($sizes(pmos_l_spice))"
w="tcleval($sizes(pmos_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 0 1160 0 {lab=VP}
N 1160 0 1160 80 {lab=VP}
N 1220 -30 1220 -80 {lab=VDD}
N 1220 0 1280 0 {lab=VDD}
N 1280 0 1280 -80 {lab=VDD}
N 1220 30 1220 130 {lab=VPD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP2B
l="tcleval($sizes(pmos_l_spice))"
w="tcleval($sizes(pmos_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1380 0 1360 0 {lab=VP}
N 1360 0 1360 80 {lab=VP}
N 1420 -30 1420 -80 {lab=VDD}
N 1420 0 1480 0 {lab=VDD}
N 1480 0 1480 -80 {lab=VDD}
N 1420 30 1420 170 {lab=VN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP3B
l="tcleval($sizes(pmos_l_spice))"
w="tcleval($sizes(pmos_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 0 1560 0 {lab=VP}
N 1560 0 1560 80 {lab=VP}
N 1620 -30 1620 -80 {lab=VDD}
N 1620 0 1680 0 {lab=VDD}
N 1680 0 1680 -80 {lab=VDD}
N 1620 30 1620 210 {lab=IOUT1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP4B
l="tcleval($sizes(pmos_l_spice))"
w="tcleval($sizes(pmos_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 0 1760 0 {lab=VP}
N 1760 0 1760 80 {lab=VP}
N 1820 -30 1820 -80 {lab=VDD}
N 1820 0 1880 0 {lab=VDD}
N 1880 0 1880 -80 {lab=VDD}
N 1820 30 1820 250 {lab=IOUT2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP5B
l="tcleval($sizes(pmos_l_spice))"
w="tcleval($sizes(pmos_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1980 0 1960 0 {lab=VP}
N 1960 0 1960 80 {lab=VP}
N 2020 -30 2020 -80 {lab=VDD}
N 2020 0 2080 0 {lab=VDD}
N 2080 0 2080 -80 {lab=VDD}
N 2020 30 2020 290 {lab=IOUT3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MP6B
l="tcleval($sizes(pmos_l_spice))"
w="tcleval($sizes(pmos_w_spice))"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 0 2160 0 {lab=VP}
N 2160 0 2160 80 {lab=VP}
N 2220 -30 2220 -80 {lab=VDD}
N 2220 0 2280 0 {lab=VDD}
N 2280 0 2280 -80 {lab=VDD}
N 2220 30 2220 330 {lab=IOUT4}
