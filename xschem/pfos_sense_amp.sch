v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PFOS sense amplifier} -400 -400 0 0 0.5 0.5 {}
T {1.5 to 3 uA at RBL = VREF
over the corners} -230 -60 0 0 0.2 0.2 {layer=13}
T {sized for a nominal trip
within 2 mV of VREF at ss} -230 250 0 0 0.2 0.2 {layer=13}
T {MN_KICK cancels the kickback of the input pair:
the tail falls about 0.7 V as SA_EN rises and pulls
RBL down through the gate of MN_RBL, while VREF is held
by its decoupling. Its channel empties as SA_EN rises
and lifts RBL by about the same charge.} -400 440 0 0 0.2 0.2 {layer=13}
T {1 um x 0.5 um for about
9 mV of pair offset} -10 140 0 0 0.2 0.2 {layer=13}
T {matches MN_RBL} 280 140 0 0 0.2 0.2 {layer=13}
T {sets the bias, about 33 uA
at ss and 63 uA at tt} 130 220 0 0 0.2 0.2 {layer=13}
T {L of 0.2 um keeps load
offset near 3 mV} -30 -180 0 0 0.2 0.2 {layer=13}
T {2.3x the diode load,
so the pair regenerates} 140 -180 0 0 0.2 0.2 {layer=13}
T {minimum, resets OUTA
and OUTB between reads} 440 -180 0 0 0.2 0.2 {layer=13}
T {dummy gate load on OUTA,
matches INV1 on OUTB} 540 200 0 0 0.2 0.2 {layer=13}
T {strong PMOS puts the
trip high in OUTB's swing} 600 -180 0 0 0.2 0.2 {layer=13}
T {minimum, OUTB stays
near 0.3 V after a 0} 600 150 0 0 0.2 0.2 {layer=13}
T {weak pull-up, fast fall
into a latch and 2 fF} 740 220 0 0 0.2 0.2 {layer=13}
T {restore gate: NAND of SA_OUT
and SA_EN, minimum devices} 880 -180 0 0 0.2 0.2 {layer=13}
N -400 100 -240 100 {lab=RBL}
N -240 100 -180 100 {lab=RBL}
N -180 100 -20 100 {lab=RBL}
N -240 -70 -240 100 {lab=RBL}
N -180 230 -180 100 {lab=RBL}
N -400 360 440 360 {lab=VREF}
N 440 360 440 100 {lab=VREF}
N 440 100 420 100 {lab=VREF}
N -400 300 -100 300 {lab=SA_EN}
N -100 300 40 300 {lab=SA_EN}
N 40 300 40 230 {lab=SA_EN}
N 40 230 60 230 {lab=SA_EN}
N -140 200 -100 200 {lab=SA_EN}
N -100 200 -100 260 {lab=SA_EN}
N -140 260 -100 260 {lab=SA_EN}
N -100 260 -100 300 {lab=SA_EN}
N 20 130 20 180 {lab=TAIL}
N 20 180 100 180 {lab=TAIL}
N 100 180 380 180 {lab=TAIL}
N 380 130 380 180 {lab=TAIL}
N 100 180 100 200 {lab=TAIL}
N 20 -70 20 -50 {lab=OUTA}
N 20 -50 20 -40 {lab=OUTA}
N 20 -40 20 20 {lab=OUTA}
N 20 20 20 70 {lab=OUTA}
N -20 -100 -20 -50 {lab=OUTA}
N -20 -50 20 -50 {lab=OUTA}
N -120 -70 -120 -50 {lab=OUTA}
N -120 -50 -20 -50 {lab=OUTA}
N 120 -70 120 -40 {lab=OUTA}
N 120 -40 20 -40 {lab=OUTA}
N 240 -100 240 20 {lab=OUTA}
N 240 20 20 20 {lab=OUTA}
N 380 -70 380 -50 {lab=OUTB}
N 380 -50 380 -40 {lab=OUTB}
N 380 -40 380 0 {lab=OUTB}
N 380 0 380 70 {lab=OUTB}
N 420 -100 420 -50 {lab=OUTB}
N 420 -50 380 -50 {lab=OUTB}
N 520 -70 520 -50 {lab=OUTB}
N 520 -50 420 -50 {lab=OUTB}
N 280 -70 280 -40 {lab=OUTB}
N 280 -40 380 -40 {lab=OUTB}
N 160 -100 160 0 {lab=OUTB}
N 160 0 380 0 {lab=OUTB}
N 380 0 620 0 {lab=OUTB}
N 620 -100 620 0 {lab=OUTB}
N 620 0 620 100 {lab=OUTB}
N 480 150 480 200 {lab=OUTA}
N 480 200 480 260 {lab=OUTA}
N 520 180 520 230 {lab=DECA}
N 660 -70 660 0 {lab=DECN}
N 660 0 660 70 {lab=DECN}
N 660 0 740 0 {lab=DECN}
N 740 -100 740 0 {lab=DECN}
N 740 0 740 100 {lab=DECN}
N 780 -70 780 0 {lab=SA_OUT}
N 780 0 780 70 {lab=SA_OUT}
N 780 0 860 0 {lab=SA_OUT}
N 860 0 1160 0 {lab=SA_OUT}
N 900 -70 900 -40 {lab=RESTORE_N}
N 900 -40 900 30 {lab=RESTORE_N}
N 900 -40 1020 -40 {lab=RESTORE_N}
N 1020 -70 1020 -40 {lab=RESTORE_N}
N 1020 -40 1080 -40 {lab=RESTORE_N}
N 1080 -40 1080 -260 {lab=RESTORE_N}
N 1080 -260 -320 -260 {lab=RESTORE_N}
N -320 -260 -320 -100 {lab=RESTORE_N}
N -320 -100 -280 -100 {lab=RESTORE_N}
N 900 90 900 130 {lab=NAND_MID}
N -280 -200 -240 -200 {lab=VDD}
N -240 -200 -120 -200 {lab=VDD}
N -120 -200 20 -200 {lab=VDD}
N 20 -200 120 -200 {lab=VDD}
N 120 -200 280 -200 {lab=VDD}
N 280 -200 380 -200 {lab=VDD}
N 380 -200 520 -200 {lab=VDD}
N 520 -200 660 -200 {lab=VDD}
N 660 -200 780 -200 {lab=VDD}
N 780 -200 900 -200 {lab=VDD}
N 900 -200 1020 -200 {lab=VDD}
N -240 -130 -240 -200 {lab=VDD}
N -120 -130 -120 -200 {lab=VDD}
N 20 -130 20 -200 {lab=VDD}
N 120 -130 120 -200 {lab=VDD}
N 280 -130 280 -200 {lab=VDD}
N 380 -130 380 -200 {lab=VDD}
N 520 -130 520 -200 {lab=VDD}
N 660 -130 660 -200 {lab=VDD}
N 780 -130 780 -200 {lab=VDD}
N 900 -130 900 -200 {lab=VDD}
N 1020 -130 1020 -200 {lab=VDD}
N 100 260 100 400 {lab=VSS}
N 100 400 660 400 {lab=VSS}
N 660 400 780 400 {lab=VSS}
N 780 400 900 400 {lab=VSS}
N 900 400 1160 400 {lab=VSS}
N 660 130 660 400 {lab=VSS}
N 780 130 780 400 {lab=VSS}
N 900 190 900 400 {lab=VSS}
C {iopin.sym} -400 100 2 0 {name=p0 lab=RBL}
C {ipin.sym} -400 360 0 0 {name=p1 lab=VREF}
C {ipin.sym} -400 300 0 0 {name=p2 lab=SA_EN}
C {opin.sym} 1160 0 0 0 {name=p3 lab=SA_OUT}
C {iopin.sym} -280 -200 2 0 {name=p4 lab=VDD}
C {iopin.sym} 1160 400 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l1 lab=OUTA}
C {lab_pin.sym} 380 -40 0 0 {name=l2 lab=OUTB}
C {lab_pin.sym} 100 180 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 660 0 0 1 {name=l4 lab=DECN}
C {lab_pin.sym} 1080 -40 0 1 {name=l5 lab=RESTORE_N}
C {lab_pin.sym} 900 110 0 1 {name=l6 lab=NAND_MID}
C {lab_pin.sym} 520 205 0 1 {name=l8 lab=DECA}
C {lab_pin.sym} 860 -100 0 0 {name=l9 lab=DECA}
C {lab_pin.sym} 860 60 0 0 {name=l39 lab=DECA}
C {lab_pin.sym} 480 200 0 0 {name=l7 lab=OUTA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN_RBL
l=0.5u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 100 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 1 {name=MN_REF
l=0.5u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 100 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 230 0 0 {name=MN_TAIL
l=0.2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 230 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP_LOADA
l=0.2u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -100 0 1 {name=l13 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 1 {name=MP_LOADB
l=0.2u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -100 0 1 {name=MP_CROSSA
l=0.2u
w=2.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -100 0 0 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=MP_CROSSB
l=0.2u
w=2.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -100 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 1 {name=MP_RESETA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -120 -100 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -80 -100 0 1 {name=l18 lab=SA_EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP_RESETB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -100 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 480 -100 0 0 {name=l20 lab=SA_EN}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 230 0 0 {name=MN_KICK
l=0.35u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 230 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -100 0 0 {name=MP_RESTORE
l=0.8u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -240 -100 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=MP_INVA
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 120 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 520 150 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MN_INVA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 260 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 290 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=MP_INV1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -100 0 1 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=MN_INV1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 100 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -100 0 0 {name=MP_INV2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -100 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=MN_INV2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -100 0 0 {name=MP_NANDA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 -100 0 1 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP_NANDB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -100 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l35 lab=SA_EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 0 {name=MN_NANDA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 60 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 160 0 0 {name=MN_NANDB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 160 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 860 160 0 0 {name=l38 lab=SA_EN}
