v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write wordline driver} -320 -320 0 0 0.5 0.5 {}
T {NAND3, phase next to the output} -300 -240 0 0 0.3 0.3 {}
T {wordline driver} 100 -240 0 0 0.3 0.3 {}
T {three in series: the wordline
follows WR_PH, the last to arrive} -300 -200 0 0 0.2 0.2 {layer=13}
T {32 access gates of 0.3 um and
5 fF of line; PMOS at 0.3 um, since
WWL rests low and the write has time} 240 -100 0 0 0.2 0.2 {layer=13}
C {ipin.sym} -320 0 0 0 {name=p0 lab=PH}
C {ipin.sym} -320 150 0 0 {name=p1 lab=LO}
C {ipin.sym} -320 240 0 0 {name=p2 lab=HI}
C {opin.sym} 340 0 0 0 {name=p3 lab=WL}
C {iopin.sym} 340 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} 340 80 0 0 {name=p5 lab=VSS}
N -300 -120 200 -120 {lab=VDD}
N -300 300 200 300 {lab=VSS}
C {lab_pin.sym} -300 -120 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -300 300 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -60 0 0 {name=MP_HI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 -60 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -60 0 0 {name=MP_LO
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -100 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP_PH
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 1 {name=l5 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN_PH
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 60 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN_LO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN_HI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 240 0 1 {name=l8 lab=VSS}
N -220 -90 -220 -120 {lab=VDD}
N -100 -90 -100 -120 {lab=VDD}
N 20 -90 20 -120 {lab=VDD}
N -220 -30 -100 -30 {lab=WL_N}
N -100 -30 20 -30 {lab=WL_N}
N 20 -30 20 30 {lab=WL_N}
N 20 90 20 120 {lab=STACK1}
C {lab_pin.sym} 20 105 0 1 {name=l9 lab=STACK1}
N 20 180 20 210 {lab=STACK2}
C {lab_pin.sym} 20 195 0 1 {name=l10 lab=STACK2}
N 20 270 20 300 {lab=VSS}
N -320 0 -20 0 {lab=PH}
N -20 -60 -20 60 {lab=PH}
N -320 150 -140 150 {lab=LO}
N -140 150 -20 150 {lab=LO}
N -140 -60 -140 150 {lab=LO}
N -320 240 -260 240 {lab=HI}
N -260 240 -20 240 {lab=HI}
N -260 -60 -260 240 {lab=HI}
N 20 0 120 0 {lab=WL_N}
C {lab_pin.sym} 70 0 0 0 {name=l11 lab=WL_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -60 0 0 {name=MP_WL
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 160 -60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 60 0 0 {name=MN_WL
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 60 0 1 {name=l13 lab=VSS}
N 120 -60 120 60 {lab=WL_N}
N 160 -30 160 30 {lab=WL}
N 160 -90 160 -120 {lab=VDD}
N 160 90 160 300 {lab=VSS}
N 160 0 340 0 {lab=WL}
