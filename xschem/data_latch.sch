v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data latch, open while EN is high} -760 -300 0 0 0.5 0.5 {}
T {pass gate} -360 -200 0 0 0.3 0.3 {}
T {forward inverter} 20 -200 0 0 0.3 0.3 {}
T {enable complement} -720 190 0 0 0.3 0.3 {}
T {loop closed while EN is low} -400 190 0 0 0.3 0.3 {}
T {keeper} 160 190 0 0 0.3 0.3 {}
T {follows D within 0.1 ns;
the PMOS passes a full 1} -360 -160 0 0 0.2 0.2 {layer=13}
T {long PMOS for
leakage} 110 -100 0 0 0.2 0.2 {layer=13}
T {EN_N drives two gates; the
long PMOS leaks a third as much} -760 500 0 0 0.2 0.2 {layer=13}
T {minimum, only restores
LATCH against leakage} -360 500 0 0 0.2 0.2 {layer=13}
T {minimum, weak} 240 460 0 0 0.2 0.2 {layer=13}
C {ipin.sym} -500 60 0 0 {name=p0 lab=D}
C {ipin.sym} -760 360 0 0 {name=p1 lab=EN}
C {opin.sym} 480 0 0 0 {name=p2 lab=Q_N}
C {iopin.sym} 480 60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 480 80 0 0 {name=p4 lab=VSS}
N -500 60 -280 60 {lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MN_IN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -320 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} -280 0 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 0 2 0 {name=MP_IN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -120 0 0 1 {name=l4 lab=EN_N}
N -280 -30 -280 -60 {lab=LATCH}
N -280 -60 -160 -60 {lab=LATCH}
N -160 -60 -160 -30 {lab=LATCH}
N -280 30 -280 60 {lab=D}
N -280 60 -160 60 {lab=D}
N -160 60 -160 30 {lab=D}
N -160 -60 0 -60 {lab=LATCH}
N 0 -60 40 -60 {lab=LATCH}
C {lab_pin.sym} -60 -60 0 0 {name=l5 lab=LATCH}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -60 0 0 {name=MP_L1
l=0.18u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -60 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 60 0 0 {name=MN_L1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 60 0 1 {name=l7 lab=VSS}
N 40 -60 40 60 {lab=LATCH}
N 80 -30 80 30 {lab=Q_N}
N 80 -90 80 -120 {lab=VDD}
N 80 90 80 120 {lab=VSS}
C {lab_pin.sym} 80 -120 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 80 120 0 1 {name=l9 lab=VSS}
N 80 0 280 0 {lab=Q_N}
N 280 0 480 0 {lab=Q_N}
N 280 0 280 360 {lab=Q_N}
N 280 360 220 360 {lab=Q_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 1 {name=MP_FB
l=0.18u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 1 {name=MN_FB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 420 0 0 {name=l11 lab=VSS}
N 220 300 220 420 {lab=Q_N}
N 180 330 180 390 {lab=FEEDBACK}
N 180 270 180 240 {lab=VDD}
N 180 450 180 480 {lab=VSS}
C {lab_pin.sym} 180 240 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 180 480 0 1 {name=l13 lab=VSS}
N 180 360 100 360 {lab=FEEDBACK}
N 100 360 100 420 {lab=FEEDBACK}
N 100 420 -160 420 {lab=FEEDBACK}
C {lab_pin.sym} 20 420 0 0 {name=l14 lab=FEEDBACK}
N 0 -60 0 300 {lab=LATCH}
N 0 300 -160 300 {lab=LATCH}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 360 0 0 {name=MN_HOLD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 360 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 360 2 0 {name=MP_HOLD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 360 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} -120 360 0 1 {name=l17 lab=EN}
N -280 330 -280 300 {lab=LATCH}
N -280 300 -160 300 {lab=LATCH}
N -160 300 -160 330 {lab=LATCH}
N -280 390 -280 420 {lab=FEEDBACK}
N -280 420 -160 420 {lab=FEEDBACK}
N -160 420 -160 390 {lab=FEEDBACK}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 300 0 0 {name=MP_EN
l=0.18u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 300 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 420 0 0 {name=MN_EN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 420 0 1 {name=l19 lab=VSS}
N -760 360 -620 360 {lab=EN}
N -620 300 -620 420 {lab=EN}
N -580 330 -580 390 {lab=EN_N}
N -580 360 -320 360 {lab=EN_N}
C {lab_pin.sym} -460 360 0 0 {name=l20 lab=EN_N}
N -580 270 -580 240 {lab=VDD}
N -580 450 -580 480 {lab=VSS}
C {lab_pin.sym} -580 240 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -580 480 0 1 {name=l22 lab=VSS}
