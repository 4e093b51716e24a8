v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8T bit cell} -300 -400 0 0 0.5 0.5 {}
T {VDDA and VSSA feed the cell, VDD and VSS are its well and substrate} -260 -330 0 0 0.2 0.2 {layer=13}
T {weak, long: write margin, leakage} 30 -120 0 0 0.2 0.2 {layer=13}
T {2x pull-up: trip near VDD/2} 30 110 0 0 0.2 0.2 {layer=13}
T {wins over pull-up at sf, -20 C} -230 -20 0 0 0.2 0.2 {layer=13}
T {wins over pull-up at sf, -20 C} 380 -20 0 0 0.2 0.2 {layer=13}
T {read current margin at sf, -20 C} 650 100 0 0 0.2 0.2 {layer=13}
T {as MRD, small drain on RBL} 650 -60 0 0 0.2 0.2 {layer=13}
N -300 -240 500 -240 {lab=RWL}
N 500 -240 500 -40 {lab=RWL}
N 500 -40 520 -40 {lab=RWL}
N -300 -220 -200 -220 {lab=WWL}
N -200 -220 280 -220 {lab=WWL}
N -200 -220 -200 -60 {lab=WWL}
N -200 -60 -160 -60 {lab=WWL}
N 280 -220 280 -60 {lab=WWL}
N 280 -60 320 -60 {lab=WWL}
N -240 -260 -240 -120 {lab=WBL}
N -240 -120 -120 -120 {lab=WBL}
N -120 -120 -120 -90 {lab=WBL}
N 440 -260 440 -120 {lab=WBLB}
N 440 -120 360 -120 {lab=WBLB}
N 360 -120 360 -90 {lab=WBLB}
N -120 -30 -120 0 {lab=Q}
N -120 0 -20 0 {lab=Q}
N -20 -50 -20 0 {lab=Q}
N -20 0 -20 50 {lab=Q}
N -20 0 180 0 {lab=Q}
N 180 -80 180 0 {lab=Q}
N 180 0 180 80 {lab=Q}
N 220 -50 220 20 {lab=QB}
N 220 20 220 50 {lab=QB}
N 220 20 20 20 {lab=QB}
N 20 -80 20 20 {lab=QB}
N 20 20 20 80 {lab=QB}
N 360 -30 360 20 {lab=QB}
N 360 20 220 20 {lab=QB}
N 480 20 360 20 {lab=QB}
N 480 20 480 60 {lab=QB}
N 480 60 520 60 {lab=QB}
N 560 -10 560 30 {lab=STACK}
N 560 -260 560 -70 {lab=RBL}
N -80 -180 -20 -180 {lab=VDDA}
N -20 -180 220 -180 {lab=VDDA}
N -20 -180 -20 -110 {lab=VDDA}
N 220 -180 220 -110 {lab=VDDA}
N -20 110 -20 180 {lab=VSSA}
N -20 180 220 180 {lab=VSSA}
N 220 110 220 180 {lab=VSSA}
N 220 180 560 180 {lab=VSSA}
N 560 90 560 180 {lab=VSSA}
N 560 180 620 180 {lab=VSSA}
C {ipin.sym} -300 -220 0 0 {name=p0 lab=WWL}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=RWL}
C {iopin.sym} -240 -260 3 0 {name=p2 lab=WBL}
C {iopin.sym} 440 -260 3 0 {name=p3 lab=WBLB}
C {iopin.sym} 560 -260 3 0 {name=p4 lab=RBL}
C {iopin.sym} -80 -180 2 0 {name=p5 lab=VDDA}
C {iopin.sym} 620 180 0 0 {name=p6 lab=VSSA}
C {iopin.sym} -300 -300 2 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -320 2 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -60 0 0 {name=MPG_Q
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -120 -60 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 1 {name=MPU_Q
l=0.18u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 1 {name=MPD_Q
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 80 0 0 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=MPU_QB
l=0.18u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -80 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MPD_QB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 80 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -60 0 0 {name=MPG_QB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -60 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -40 0 0 {name=MRA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 560 -40 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 60 0 0 {name=MRD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 560 60 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -120 0 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 360 20 0 1 {name=l10 lab=QB}
C {lab_pin.sym} 560 -10 0 1 {name=l11 lab=STACK}
