v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output latch} -300 -300 0 0 0.5 0.5 {}
T {latch, open while Q_EN is high} -120 -200 0 0 0.3 0.3 {}
T {output driver} 260 -200 0 0 0.3 0.3 {}
T {Q_EN pulses after the decision,
and the latch holds Q until the
next read} -120 80 0 0 0.2 0.2 {layer=13}
T {a flip-flop input and 10 fF
of wire in 60 ps at tt; PMOS
twice the NMOS for equal edges} 360 60 0 0 0.2 0.2 {layer=13}
C {ipin.sym} -300 -20 0 0 {name=p0 lab=SA_OUT}
C {ipin.sym} -300 0 0 0 {name=p1 lab=Q_EN}
C {opin.sym} 480 -20 0 0 {name=p2 lab=Q}
C {iopin.sym} 480 100 0 0 {name=p3 lab=VDD}
C {iopin.sym} 480 120 0 0 {name=p4 lab=VSS}
C {data_latch.sym} 0 0 0 0 {name=xlatch}
N -300 -20 -120 -20 {lab=SA_OUT}
N -300 0 -120 0 {lab=Q_EN}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 20 0 1 {name=l2 lab=VSS}
N 120 -20 280 -20 {lab=LATCH_N}
C {lab_pin.sym} 200 -20 0 0 {name=l3 lab=LATCH_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MP_OUT
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -80 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=MN_OUT
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 40 0 1 {name=l5 lab=VSS}
N 280 -80 280 40 {lab=LATCH_N}
N 320 -50 320 10 {lab=Q}
N 320 -110 320 -140 {lab=VDD}
N 320 70 320 100 {lab=VSS}
C {lab_pin.sym} 320 -140 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 320 100 0 1 {name=l7 lab=VSS}
N 320 -20 480 -20 {lab=Q}
