v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input latch, open while CLKB is high} -560 -300 0 0 0.5 0.5 {}
T {pass gate} -320 -200 0 0 0.3 0.3 {}
T {output inverter} 220 -200 0 0 0.3 0.3 {}
T {clocked keeper} 400 140 0 0 0.3 0.3 {}
T {STORE settles within the
low phase of CLK} -320 -160 0 0 0.2 0.2 {layer=13}
T {drives the select logic
or one inverter; long PMOS
for leakage} 370 -110 0 0 0.2 0.2 {layer=13}
T {minimum, weak; off while
the pass gate is open} 520 300 0 0 0.2 0.2 {layer=13}
C {ipin.sym} -560 60 0 0 {name=p0 lab=D}
C {ipin.sym} -560 100 0 0 {name=p1 lab=CLKB}
C {ipin.sym} -560 120 0 0 {name=p2 lab=CLKB_N}
C {opin.sym} 680 0 0 0 {name=p3 lab=Q_N}
C {iopin.sym} 680 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} 680 80 0 0 {name=p5 lab=VSS}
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
N -280 0 -210 0 {lab=VSS}
C {lab_pin.sym} -210 0 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 2 0 {name=MP_PASS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 0 10 0 {lab=VDD}
C {lab_pin.sym} 10 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=CLKB_N}
N -280 -30 -280 -60 {lab=STORE}
N -280 -60 80 -60 {lab=STORE}
N 80 -60 80 -30 {lab=STORE}
N -280 30 -280 60 {lab=D}
N -280 60 80 60 {lab=D}
N 80 60 80 30 {lab=D}
N 80 -60 200 -60 {lab=STORE}
N 200 -60 240 -60 {lab=STORE}
C {lab_pin.sym} 160 -60 0 0 {name=l5 lab=STORE}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -60 0 0 {name=MP_OUT
l=0.18u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 -60 350 -60 {lab=VDD}
C {lab_pin.sym} 350 -60 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=MN_OUT
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 60 350 60 {lab=VSS}
C {lab_pin.sym} 350 60 0 1 {name=l7 lab=VSS}
N 240 -60 240 60 {lab=STORE}
N 280 -30 280 30 {lab=Q_N}
N 280 -90 280 -120 {lab=VDD}
N 280 90 280 120 {lab=VSS}
C {lab_pin.sym} 280 -120 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 280 120 0 1 {name=l9 lab=VSS}
N 280 0 480 0 {lab=Q_N}
N 480 0 680 0 {lab=Q_N}
N 480 0 480 240 {lab=Q_N}
N 480 240 480 510 {lab=Q_N}
N 420 240 480 240 {lab=Q_N}
N 420 510 480 510 {lab=Q_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 1 {name=MP_KEEP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 240 310 240 {lab=VDD}
C {lab_pin.sym} 310 240 0 0 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 330 0 1 {name=MP_HOLD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 330 310 330 {lab=VDD}
C {lab_pin.sym} 310 330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 330 0 1 {name=l12 lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 1 {name=MN_HOLD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 420 310 420 {lab=VSS}
C {lab_pin.sym} 310 420 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 420 420 0 1 {name=l14 lab=CLKB_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 510 0 1 {name=MN_KEEP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 510 310 510 {lab=VSS}
C {lab_pin.sym} 310 510 0 0 {name=l15 lab=VSS}
N 380 210 380 180 {lab=VDD}
C {lab_pin.sym} 380 180 0 1 {name=l16 lab=VDD}
N 380 270 380 300 {lab=KEEP_P}
C {lab_pin.sym} 380 285 0 0 {name=l18 lab=KEEP_P}
N 380 360 380 390 {lab=STORE}
N 380 450 380 480 {lab=KEEP_N}
C {lab_pin.sym} 380 465 0 0 {name=l19 lab=KEEP_N}
N 380 540 380 570 {lab=VSS}
C {lab_pin.sym} 380 570 0 1 {name=l17 lab=VSS}
N 380 360 200 360 {lab=STORE}
N 200 360 200 -60 {lab=STORE}
