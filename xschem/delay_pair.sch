v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay pair: inverter and clearing NOR} -200 -400 0 0 0.5 0.5 {}
T {inverter} -60 -300 0 0 0.3 0.3 {}
T {NOR with CLEAR} 180 -300 0 0 0.3 0.3 {}
T {minimum devices: two gate delays of
the rising edge. CLEAR high forces OUT low,
so the chain clears within two gate
delays of RD_PH falling.} -200 180 0 0 0.2 0.2 {layer=13}
C {ipin.sym} -200 0 0 0 {name=p0 lab=IN}
C {ipin.sym} -200 -150 0 0 {name=p1 lab=CLEAR}
C {opin.sym} 600 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} 600 60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 600 80 0 0 {name=p4 lab=VSS}
N -100 -210 540 -210 {lab=VDD}
N -100 120 540 120 {lab=VSS}
C {lab_pin.sym} -100 -210 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -100 120 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP_INV
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -60 90 -60 {lab=VDD}
C {lab_pin.sym} 90 -60 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN_INV
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 60 90 60 {lab=VSS}
C {lab_pin.sym} 90 60 0 1 {name=l4 lab=VSS}
N -200 0 -20 0 {lab=IN}
N -20 -60 -20 60 {lab=IN}
N 20 -30 20 30 {lab=MID}
N 20 -90 20 -210 {lab=VDD}
N 20 90 20 120 {lab=VSS}
N 20 0 440 0 {lab=MID}
C {lab_pin.sym} 80 0 0 0 {name=l5 lab=MID}
N -200 -150 160 -150 {lab=CLEAR}
N 160 -150 440 -150 {lab=CLEAR}
N 160 -150 160 60 {lab=CLEAR}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -150 0 0 {name=MP_CLEAR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 -150 550 -150 {lab=VDD}
C {lab_pin.sym} 550 -150 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -60 0 0 {name=MP_MID
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 -60 550 -60 {lab=VDD}
C {lab_pin.sym} 550 -60 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 60 0 0 {name=MN_MID
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 60 550 60 {lab=VSS}
C {lab_pin.sym} 550 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=MN_CLEAR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 60 270 60 {lab=VSS}
C {lab_pin.sym} 270 60 0 1 {name=l9 lab=VSS}
N 480 -180 480 -210 {lab=VDD}
N 480 -120 480 -90 {lab=STACK}
C {lab_pin.sym} 480 -105 0 1 {name=l10 lab=STACK}
N 480 -30 480 30 {lab=OUT}
N 200 30 480 30 {lab=OUT}
N 440 -60 440 60 {lab=MID}
N 200 90 200 120 {lab=VSS}
N 480 90 480 120 {lab=VSS}
N 480 0 600 0 {lab=OUT}
