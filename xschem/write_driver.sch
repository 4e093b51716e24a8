v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write driver} -300 -400 0 0 0.5 0.5 {}
T {data latch, open while CLK is low} -160 -240 0 0 0.3 0.3 {}
T {true data} 340 120 0 0 0.3 0.3 {}
T {WBL: NAND of WR_PH and DATA_N} 640 -260 0 0 0.3 0.3 {}
T {WBLB: NAND of WR_PH and DATA} 640 240 0 0 0.3 0.3 {}
T {true data for WBLB;
long PMOS for leakage} 520 220 0 0 0.2 0.2 {layer=13}
T {stack of two 2 um NMOS in two fingers:
beats the cell pull-up 10 to 1 and pulls
20 fF to 10% in 0.09 ns at tt} 980 90 0 0 0.2 0.2 {layer=13}
T {restores WBL after a write} 880 -200 0 0 0.2 0.2 {layer=13}
T {holds WBL high for a 1} 540 -200 0 0 0.2 0.2 {layer=13}
T {sized as the WBL driver} 980 590 0 0 0.2 0.2 {layer=13}
C {ipin.sym} -300 -20 0 0 {name=p0 lab=D}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CLKB}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=WR_PH}
C {opin.sym} 1000 0 0 0 {name=p3 lab=WBL}
C {opin.sym} 1000 500 0 0 {name=p4 lab=WBLB}
C {iopin.sym} 1000 780 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1000 800 0 0 {name=p6 lab=VSS}
C {data_latch.sym} 0 0 0 0 {name=xlatch}
N -300 -20 -120 -20 {lab=D}
N -300 0 -120 0 {lab=CLKB}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 20 0 1 {name=l2 lab=VSS}
N 120 -20 240 -20 {lab=DATA_N}
N 240 -20 240 150 {lab=DATA_N}
N 240 150 660 150 {lab=DATA_N}
N 240 150 240 300 {lab=DATA_N}
N 240 300 380 300 {lab=DATA_N}
C {lab_pin.sym} 400 150 0 0 {name=l3 lab=DATA_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MP_L2
l=0.18u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 240 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MN_L2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 360 0 1 {name=l5 lab=VSS}
N 380 240 380 360 {lab=DATA_N}
N 420 270 420 330 {lab=DATA}
N 420 210 420 180 {lab=VDD}
N 420 390 420 420 {lab=VSS}
C {lab_pin.sym} 420 180 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 420 420 0 1 {name=l7 lab=VSS}
N 420 300 520 300 {lab=DATA}
N 520 300 520 650 {lab=DATA}
N 520 650 660 650 {lab=DATA}
C {lab_pin.sym} 470 300 0 0 {name=l8 lab=DATA}
N -300 -160 560 -160 {lab=WR_PH}
N 560 -160 560 0 {lab=WR_PH}
N 560 0 780 0 {lab=WR_PH}
N 560 0 560 500 {lab=WR_PH}
N 560 500 780 500 {lab=WR_PH}
N 640 -120 900 -120 {lab=VDD}
C {lab_pin.sym} 900 -120 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -60 0 0 {name=MP_WBL_D
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 -60 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MP_WBL_PH
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -60 0 1 {name=l11 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MN_WBL_PH
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MN_WBL_D
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 150 0 1 {name=l13 lab=VSS}
N 700 -90 700 -120 {lab=VDD}
N 820 -90 820 -120 {lab=VDD}
N 700 -30 820 -30 {lab=WBL}
N 820 -30 820 30 {lab=WBL}
N 820 90 820 120 {lab=WBL_STACK}
C {lab_pin.sym} 820 105 0 1 {name=l14 lab=WBL_STACK}
N 820 180 820 210 {lab=VSS}
C {lab_pin.sym} 820 210 0 1 {name=l15 lab=VSS}
N 780 -60 780 60 {lab=WR_PH}
N 660 -60 660 150 {lab=DATA_N}
N 660 150 780 150 {lab=DATA_N}
N 820 0 1000 0 {lab=WBL}
N 640 380 900 380 {lab=VDD}
C {lab_pin.sym} 900 380 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 440 0 0 {name=MP_WBLB_D
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 440 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 440 0 0 {name=MP_WBLB_PH
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 440 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=MN_WBLB_PH
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 560 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 650 0 0 {name=MN_WBLB_D
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 650 0 1 {name=l20 lab=VSS}
N 700 410 700 380 {lab=VDD}
N 820 410 820 380 {lab=VDD}
N 700 470 820 470 {lab=WBLB}
N 820 470 820 530 {lab=WBLB}
N 820 590 820 620 {lab=WBLB_STACK}
C {lab_pin.sym} 820 605 0 1 {name=l21 lab=WBLB_STACK}
N 820 680 820 710 {lab=VSS}
C {lab_pin.sym} 820 710 0 1 {name=l22 lab=VSS}
N 780 440 780 560 {lab=WR_PH}
N 660 440 660 650 {lab=DATA}
N 660 650 780 650 {lab=DATA}
N 820 500 1000 500 {lab=WBLB}
