v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PFOS sense amplifier} -1000 -800 0 0 0.6 0.6 {}
T {weak and long: holds an
undischarged RBL at VDD,
2.0 to 3.2 uA at RBL = VREF} -840 -620 0 0 0.2 0.2 {layer=13}
T {minimum: resets OUTA
while SA_EN is low} -540 -620 0 0 0.2 0.2 {layer=13}
T {1.0 um: carries the
fs tail current with
both outputs high enough
to regenerate} -260 -620 0 0 0.2 0.2 {layer=13}
T {2.3x the diode load,
so the pair regenerates} 40 -620 0 0 0.2 0.2 {layer=13}
T {mirror of MP_CROSSA} 290 -620 0 0 0.2 0.2 {layer=13}
T {mirror of MP_LOADA} 570 -620 0 0 0.2 0.2 {layer=13}
T {mirror of MP_RESETA} 850 -620 0 0 0.2 0.2 {layer=13}
T {INVA: copy of INV1, so
OUTA and OUTB carry equal
loads. DECA rises only
after a decision of 1.} 1140 -620 0 0 0.2 0.2 {layer=13}
T {INV1: strong PMOS puts
the trip high in OUTB's
swing, so a 0 is seen
early} 1420 -620 0 0 0.2 0.2 {layer=13}
T {INV2: weak pull-up,
fast fall into a latch
and 2 fF} 1700 -620 0 0 0.2 0.2 {layer=13}
T {restore gate: NAND3 of DECA,
SA_OUT and SA_EN, minimum devices.
The restore turns on only when
OUTA has fallen and OUTB has not,
so it never fights a discharging
cell and never holds the pair at
its common level.} 2100 -680 0 0 0.2 0.2 {layer=13}
T {1 um x 0.5 um, two fingers,
for about 9 mV of pair offset} -280 480 0 0 0.2 0.2 {layer=13}
T {switch on SA_EN: about
46 uA at ss and 90 uA at tt} 140 480 0 0 0.2 0.2 {layer=13}
T {mirror of MN_RBL} 560 480 0 0 0.2 0.2 {layer=13}
T {MN_KICK cancels the kickback of the input pair.
The tail falls about 0.7 V as SA_EN rises and pulls
RBL down through the gate of MN_RBL, while VREF is
held by its decoupling. The channel of MN_KICK
empties as SA_EN rises and lifts RBL by about the
same charge.} -1000 480 0 0 0.2 0.2 {layer=13}
N -1000 -420 -740 -420 {lab=VDD}
N -740 -420 -670 -420 {lab=VDD}
N -670 -420 -460 -420 {lab=VDD}
N -460 -420 -390 -420 {lab=VDD}
N -390 -420 -180 -420 {lab=VDD}
N -180 -420 -110 -420 {lab=VDD}
N -110 -420 100 -420 {lab=VDD}
N 100 -420 170 -420 {lab=VDD}
N 170 -420 270 -420 {lab=VDD}
N 270 -420 340 -420 {lab=VDD}
N 340 -420 550 -420 {lab=VDD}
N 550 -420 620 -420 {lab=VDD}
N 620 -420 830 -420 {lab=VDD}
N 830 -420 900 -420 {lab=VDD}
N 900 -420 1220 -420 {lab=VDD}
N 1220 -420 1290 -420 {lab=VDD}
N 1290 -420 1500 -420 {lab=VDD}
N 1500 -420 1570 -420 {lab=VDD}
N 1570 -420 1780 -420 {lab=VDD}
N 1780 -420 1850 -420 {lab=VDD}
N 1850 -420 2100 -420 {lab=VDD}
N 2100 -420 2170 -420 {lab=VDD}
N 2170 -420 2380 -420 {lab=VDD}
N 2380 -420 2450 -420 {lab=VDD}
N 2450 -420 2460 -420 {lab=VDD}
N 2460 -420 2660 -420 {lab=VDD}
N 2660 -420 2730 -420 {lab=VDD}
N -1000 420 220 420 {lab=VSS}
N 220 420 1220 420 {lab=VSS}
N 1220 420 1500 420 {lab=VSS}
N 1500 420 1780 420 {lab=VSS}
N 1780 420 2100 420 {lab=VSS}
N 2100 420 2460 420 {lab=VSS}
N 2460 420 2740 420 {lab=VSS}
N -740 -420 -740 -330 {lab=VDD}
N -740 -300 -670 -300 {lab=VDD}
N -670 -300 -670 -420 {lab=VDD}
N -740 -270 -740 0 {lab=RBL}
N -1000 0 -740 0 {lab=RBL}
N -740 0 -500 0 {lab=RBL}
N -500 0 -220 0 {lab=RBL}
N -500 0 -500 200 {lab=RBL}
N -460 -420 -460 -330 {lab=VDD}
N -460 -300 -390 -300 {lab=VDD}
N -390 -300 -390 -420 {lab=VDD}
N -460 -270 -460 -200 {lab=OUTA}
N -180 -420 -180 -330 {lab=VDD}
N -180 -300 -110 -300 {lab=VDD}
N -110 -300 -110 -420 {lab=VDD}
N -180 -270 -180 -200 {lab=OUTA}
N -180 -200 -180 -30 {lab=OUTA}
N 100 -420 100 -330 {lab=VDD}
N 100 -300 170 -300 {lab=VDD}
N 170 -300 170 -420 {lab=VDD}
N 100 -270 100 -200 {lab=OUTA}
N -460 -200 -180 -200 {lab=OUTA}
N -180 -200 100 -200 {lab=OUTA}
N 340 -420 340 -330 {lab=VDD}
N 340 -300 270 -300 {lab=VDD}
N 270 -300 270 -420 {lab=VDD}
N 340 -270 340 -200 {lab=OUTB}
N 620 -420 620 -330 {lab=VDD}
N 620 -300 550 -300 {lab=VDD}
N 550 -300 550 -420 {lab=VDD}
N 620 -270 620 -200 {lab=OUTB}
N 620 -200 620 -30 {lab=OUTB}
N 900 -420 900 -330 {lab=VDD}
N 900 -300 830 -300 {lab=VDD}
N 830 -300 830 -420 {lab=VDD}
N 900 -270 900 -200 {lab=OUTB}
N 340 -200 620 -200 {lab=OUTB}
N 620 -200 900 -200 {lab=OUTB}
N -180 30 -180 100 {lab=TAIL}
N 620 30 620 100 {lab=TAIL}
N -180 100 220 100 {lab=TAIL}
N 220 100 620 100 {lab=TAIL}
N 220 170 220 100 {lab=TAIL}
N 220 230 220 420 {lab=VSS}
N 1220 -420 1220 -330 {lab=VDD}
N 1220 -300 1290 -300 {lab=VDD}
N 1290 -300 1290 -420 {lab=VDD}
N 1220 -270 1220 -150 {lab=DECA}
N 1220 -150 1220 -30 {lab=DECA}
N 1220 30 1220 420 {lab=VSS}
N 1500 -420 1500 -330 {lab=VDD}
N 1500 -300 1570 -300 {lab=VDD}
N 1570 -300 1570 -420 {lab=VDD}
N 1500 -270 1500 -150 {lab=DECN}
N 1500 -150 1500 -30 {lab=DECN}
N 1500 30 1500 420 {lab=VSS}
N 1780 -420 1780 -330 {lab=VDD}
N 1780 -300 1850 -300 {lab=VDD}
N 1850 -300 1850 -420 {lab=VDD}
N 1780 -270 1780 -150 {lab=SA_OUT}
N 1780 -150 1780 -30 {lab=SA_OUT}
N 1780 -150 1900 -150 {lab=SA_OUT}
N 1780 30 1780 420 {lab=VSS}
N 2100 -420 2100 -330 {lab=VDD}
N 2100 -300 2170 -300 {lab=VDD}
N 2170 -300 2170 -420 {lab=VDD}
N 2380 -420 2380 -330 {lab=VDD}
N 2380 -300 2450 -300 {lab=VDD}
N 2450 -300 2450 -420 {lab=VDD}
N 2100 -270 2100 -200 {lab=RESTORE_N}
N 2380 -270 2380 -200 {lab=RESTORE_N}
N 2100 -200 2380 -200 {lab=RESTORE_N}
N 2100 -200 2100 -30 {lab=RESTORE_N}
N 2100 30 2100 75 {lab=NAND_MID}
N 2100 75 2100 120 {lab=NAND_MID}
N 2100 180 2100 225 {lab=NAND_LOW}
N 2100 225 2100 270 {lab=NAND_LOW}
N 2100 330 2100 420 {lab=VSS}
N 2100 300 2170 300 {lab=VSS}
N 2660 -420 2660 -330 {lab=VDD}
N 2660 -300 2730 -300 {lab=VDD}
N 2730 -300 2730 -420 {lab=VDD}
N 2660 -270 2660 -200 {lab=RESTORE_N}
N 2380 -200 2660 -200 {lab=RESTORE_N}
N -180 0 -110 0 {lab=VSS}
N 620 0 550 0 {lab=VSS}
N 220 200 290 200 {lab=VSS}
N -460 200 -390 200 {lab=VSS}
N 1220 0 1290 0 {lab=VSS}
N 1500 0 1570 0 {lab=VSS}
N 1780 0 1850 0 {lab=VSS}
N 2100 0 2170 0 {lab=VSS}
N 2100 150 2170 150 {lab=VSS}
N -460 170 -460 130 {lab=SA_EN}
N -460 230 -460 270 {lab=SA_EN}
C {iopin.sym} -1000 -420 2 0 {name=p4 lab=VDD}
C {iopin.sym} 2740 420 0 0 {name=p5 lab=VSS}
C {iopin.sym} -1000 0 2 0 {name=p0 lab=RBL}
C {ipin.sym} -1000 300 0 0 {name=p1 lab=VREF}
C {ipin.sym} -1000 360 0 0 {name=p2 lab=SA_EN}
C {opin.sym} 1900 -150 0 0 {name=p3 lab=SA_OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -300 0 0 {name=MP_RESTORE
l=0.8u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -780 -300 0 0 {name=l1 lab=RESTORE_N}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -300 0 0 {name=MP_RESETA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -500 -300 0 0 {name=l2 lab=SA_EN}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MP_LOADA
l=0.2u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 -300 0 0 {name=l3 lab=OUTA}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -300 0 0 {name=MP_CROSSA
l=0.2u
w=2.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 -300 0 0 {name=l4 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -300 0 1 {name=MP_CROSSB
l=0.2u
w=2.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -300 0 1 {name=l5 lab=OUTA}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 1 {name=MP_LOADB
l=0.2u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -300 0 1 {name=l6 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 1 {name=MP_RESETB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -300 0 1 {name=l7 lab=SA_EN}
C {lab_pin.sym} -460 -200 0 0 {name=l8 lab=OUTA}
C {lab_pin.sym} 900 -200 0 1 {name=l9 lab=OUTB}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MN_RBL
l=0.5u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -110 0 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 1 {name=MN_REF
l=0.5u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 0 0 1 {name=l11 lab=VREF}
C {lab_pin.sym} 550 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN_TAIL
l=0.2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 200 0 0 {name=l13 lab=SA_EN}
C {lab_pin.sym} 290 200 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l15 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 200 0 0 {name=MN_KICK
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -460 130 0 1 {name=l16 lab=SA_EN}
C {lab_pin.sym} -460 270 0 1 {name=l17 lab=SA_EN}
C {lab_pin.sym} -390 200 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP_INVA
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -300 0 0 {name=l19 lab=OUTA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN_INVA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=OUTA}
C {lab_pin.sym} 1290 0 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1220 -150 0 1 {name=l22 lab=DECA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -300 0 0 {name=MP_INV1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -300 0 0 {name=l23 lab=OUTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MN_INV1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 0 0 0 {name=l24 lab=OUTB}
C {lab_pin.sym} 1570 0 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1500 -150 0 1 {name=l26 lab=DECN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -300 0 0 {name=MP_INV2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 -300 0 0 {name=l27 lab=DECN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MN_INV2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 0 0 0 {name=l28 lab=DECN}
C {lab_pin.sym} 1850 0 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -300 0 0 {name=MP_NANDA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 -300 0 0 {name=l30 lab=DECA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -300 0 0 {name=MP_NANDB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2340 -300 0 0 {name=l31 lab=SA_EN}
C {lab_pin.sym} 2660 -200 0 1 {name=l32 lab=RESTORE_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MN_NANDA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 0 0 0 {name=l33 lab=DECA}
C {lab_pin.sym} 2170 0 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 2100 75 0 1 {name=l35 lab=NAND_MID}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 150 0 0 {name=MN_NANDC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 150 0 0 {name=l36 lab=SA_OUT}
C {lab_pin.sym} 2100 225 0 1 {name=l38 lab=NAND_LOW}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 300 0 0 {name=MN_NANDB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 300 0 0 {name=l40 lab=SA_EN}
C {lab_pin.sym} 2170 300 0 1 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -300 0 0 {name=MP_NANDC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -300 0 0 {name=l42 lab=SA_OUT}
C {lab_pin.sym} 2170 150 0 1 {name=l37 lab=VSS}
