v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input latch, open while CLKB is high} -560 -300 0 0 0.5 0.5 {}
T {pass gate} -320 -200 0 0 0.3 0.3 {}
T {output inverter} 20 -200 0 0 0.3 0.3 {}
T {clocked keeper} 120 120 0 0 0.3 0.3 {}
T {X settles within the
low phase of CLK} -320 -160 0 0 0.2 0.2 {layer=13}
T {drives the select logic
or one inverter; long PMOS
for leakage} 170 -110 0 0 0.2 0.2 {layer=13}
T {minimum, weak; off while
the pass gate is open} 320 300 0 0 0.2 0.2 {layer=13}
C {ipin.sym} -560 60 0 0 {name=p0 lab=D}
C {ipin.sym} -560 100 0 0 {name=p1 lab=CLKB}
C {ipin.sym} -560 120 0 0 {name=p2 lab=CLKB_N}
C {opin.sym} 480 0 0 0 {name=p3 lab=Q_N}
C {iopin.sym} 480 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} 480 80 0 0 {name=p5 lab=VSS}
N -560 60 -280 60 {lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MN_PASS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -320 0 0 0 {name=l1 lab=CLKB}
C {lab_pin.sym} -280 0 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 2 0 {name=MP_PASS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -120 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -80 0 0 1 {name=l4 lab=CLKB_N}
N -280 -30 -280 -60 {lab=X}
N -280 -60 -120 -60 {lab=X}
N -120 -60 -120 -30 {lab=X}
N -280 30 -280 60 {lab=D}
N -280 60 -120 60 {lab=D}
N -120 60 -120 30 {lab=D}
N -120 -60 0 -60 {lab=X}
N 0 -60 40 -60 {lab=X}
C {lab_pin.sym} -40 -60 0 0 {name=l5 lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -60 0 0 {name=MP_OUT
l=0.18u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -60 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 60 0 0 {name=MN_OUT
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 60 0 1 {name=l7 lab=VSS}
N 40 -60 40 60 {lab=X}
N 80 -30 80 30 {lab=Q_N}
N 80 -90 80 -120 {lab=VDD}
N 80 90 80 120 {lab=VSS}
C {lab_pin.sym} 80 -120 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 80 120 0 1 {name=l9 lab=VSS}
N 80 0 280 0 {lab=Q_N}
N 280 0 480 0 {lab=Q_N}
N 280 0 280 240 {lab=Q_N}
N 280 240 280 510 {lab=Q_N}
N 220 240 280 240 {lab=Q_N}
N 220 510 280 510 {lab=Q_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 1 {name=MP_KEEP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 240 0 0 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 330 0 1 {name=MP_HOLD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 330 0 1 {name=l12 lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 1 {name=MN_HOLD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 420 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 220 420 0 1 {name=l14 lab=CLKB_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 510 0 1 {name=MN_KEEP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 510 0 0 {name=l15 lab=VSS}
N 180 210 180 180 {lab=VDD}
C {lab_pin.sym} 180 180 0 1 {name=l16 lab=VDD}
N 180 270 180 300 {lab=KP}
C {lab_pin.sym} 180 285 0 0 {name=l18 lab=KP}
N 180 360 180 390 {lab=X}
N 180 450 180 480 {lab=KN}
C {lab_pin.sym} 180 465 0 0 {name=l19 lab=KN}
N 180 540 180 570 {lab=VSS}
C {lab_pin.sym} 180 570 0 1 {name=l17 lab=VSS}
N 180 360 0 360 {lab=X}
N 0 360 0 -60 {lab=X}
