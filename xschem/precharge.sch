v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {read bitline precharge} -140 -220 0 0 0.5 0.5 {}
T {25 fF from 0 V to 90% in 0.29 ns at ss,
inside the 2.5 ns low phase} 120 -60 0 0 0.2 0.2 {layer=13}
N -140 0 -20 0 {lab=PRE_N}
N 20 -30 20 -120 {lab=VDD}
N 20 30 20 80 {lab=RBL}
N 20 80 160 80 {lab=RBL}
C {ipin.sym} -140 0 0 0 {name=p0 lab=PRE_N}
C {iopin.sym} 160 80 0 0 {name=p1 lab=RBL}
C {iopin.sym} 20 -120 3 0 {name=p2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=VDD}
