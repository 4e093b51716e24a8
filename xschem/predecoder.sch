v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predecoder: Y = A and B} -240 -300 0 0 0.5 0.5 {}
T {NAND2, A next to the output} -160 -220 0 0 0.3 0.3 {}
T {line driver} 100 -220 0 0 0.3 0.3 {}
T {drives one inverter} -160 -180 0 0 0.2 0.2 {layer=13}
T {eight NAND3 inputs and
5 fF of line} 180 -100 0 0 0.2 0.2 {layer=13}
T {PMOS at 0.18 um: an output that rests
low leaves its PMOS leaking, and the longer
channel leaks less for its drive} -160 240 0 0 0.2 0.2 {layer=13}
C {ipin.sym} -240 0 0 0 {name=p0 lab=A}
C {ipin.sym} -240 150 0 0 {name=p1 lab=B}
C {opin.sym} 300 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 300 60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 300 80 0 0 {name=p4 lab=VSS}
N -180 -120 180 -120 {lab=VDD}
N -180 210 180 210 {lab=VSS}
C {lab_pin.sym} -180 -120 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -180 210 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -60 0 0 {name=MP_B
l=0.18u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -100 -60 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP_A
l=0.18u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN_A
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 60 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN_B
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=VSS}
N -100 -90 -100 -120 {lab=VDD}
N 20 -90 20 -120 {lab=VDD}
N -100 -30 20 -30 {lab=Y_N}
N 20 -30 20 30 {lab=Y_N}
N 20 90 20 120 {lab=STACK}
C {lab_pin.sym} 20 105 0 1 {name=l7 lab=STACK}
N 20 180 20 210 {lab=VSS}
N -240 0 -20 0 {lab=A}
N -20 -60 -20 60 {lab=A}
N -240 150 -140 150 {lab=B}
N -140 150 -20 150 {lab=B}
N -140 -60 -140 150 {lab=B}
N 20 0 100 0 {lab=Y_N}
C {lab_pin.sym} 60 0 0 0 {name=l8 lab=Y_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -60 0 0 {name=MP_Y
l=0.18u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 -60 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=MN_Y
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 60 0 1 {name=l10 lab=VSS}
N 100 -60 100 60 {lab=Y_N}
N 140 -30 140 30 {lab=Y}
N 140 -90 140 -120 {lab=VDD}
N 140 90 140 210 {lab=VSS}
N 140 0 300 0 {lab=Y}
