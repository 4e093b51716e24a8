v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column_load: the critical row's cell, the periphery, and the load of the fifteen cells left out} -800 -560 0 0 0.5 0.5 {}
T {word line ports} -800 -440 0 0 0.3 0.3 {}
C {ipin.sym} -800 -380 0 0 {name=p0 lab=RWL0}
C {ipin.sym} -800 -360 0 0 {name=p1 lab=RWL1}
C {ipin.sym} -800 -340 0 0 {name=p2 lab=RWL2}
C {ipin.sym} -800 -320 0 0 {name=p3 lab=RWL3}
C {ipin.sym} -800 -300 0 0 {name=p4 lab=RWL4}
C {ipin.sym} -800 -280 0 0 {name=p5 lab=RWL5}
C {ipin.sym} -800 -260 0 0 {name=p6 lab=RWL6}
C {ipin.sym} -800 -240 0 0 {name=p7 lab=RWL7}
C {ipin.sym} -800 -220 0 0 {name=p8 lab=RWL8}
C {ipin.sym} -800 -200 0 0 {name=p9 lab=RWL9}
C {ipin.sym} -800 -180 0 0 {name=p10 lab=RWL10}
C {ipin.sym} -800 -160 0 0 {name=p11 lab=RWL11}
C {ipin.sym} -800 -140 0 0 {name=p12 lab=RWL12}
C {ipin.sym} -800 -120 0 0 {name=p13 lab=RWL13}
C {ipin.sym} -800 -100 0 0 {name=p14 lab=RWL14}
C {ipin.sym} -800 -80 0 0 {name=p15 lab=RWL15}
C {ipin.sym} -650 -380 0 0 {name=p16 lab=WWL0}
C {ipin.sym} -650 -360 0 0 {name=p17 lab=WWL1}
C {ipin.sym} -650 -340 0 0 {name=p18 lab=WWL2}
C {ipin.sym} -650 -320 0 0 {name=p19 lab=WWL3}
C {ipin.sym} -650 -300 0 0 {name=p20 lab=WWL4}
C {ipin.sym} -650 -280 0 0 {name=p21 lab=WWL5}
C {ipin.sym} -650 -260 0 0 {name=p22 lab=WWL6}
C {ipin.sym} -650 -240 0 0 {name=p23 lab=WWL7}
C {ipin.sym} -650 -220 0 0 {name=p24 lab=WWL8}
C {ipin.sym} -650 -200 0 0 {name=p25 lab=WWL9}
C {ipin.sym} -650 -180 0 0 {name=p26 lab=WWL10}
C {ipin.sym} -650 -160 0 0 {name=p27 lab=WWL11}
C {ipin.sym} -650 -140 0 0 {name=p28 lab=WWL12}
C {ipin.sym} -650 -120 0 0 {name=p29 lab=WWL13}
C {ipin.sym} -650 -100 0 0 {name=p30 lab=WWL14}
C {ipin.sym} -650 -80 0 0 {name=p31 lab=WWL15}
C {ipin.sym} 760 -40 2 0 {name=p32 lab=WBL}
C {ipin.sym} 760 -20 2 0 {name=p33 lab=WBLB}
C {ipin.sym} -200 190 0 0 {name=p34 lab=PRE_N}
C {ipin.sym} -200 420 0 0 {name=p35 lab=SA_EN}
C {ipin.sym} -200 400 0 0 {name=p36 lab=VREF}
C {opin.sym} 760 380 0 0 {name=p37 lab=SA_OUT}
C {iopin.sym} 760 500 0 0 {name=p38 lab=VDD}
C {iopin.sym} 760 540 0 0 {name=p39 lab=VSS}
C {bitcell.sym} 0 0 0 0 {name=xcell15}
N -120 -40 -200 -40 {lab=WWL15}
N -120 -20 -160 -20 {lab=RWL15}
C {lab_pin.sym} -200 -40 0 0 {name=l1 lab=WWL15}
C {lab_pin.sym} -160 -20 2 1 {name=l2 lab=RWL15}
N 120 -40 760 -40 {lab=WBL}
N 120 -20 760 -20 {lab=WBLB}
N 120 0 200 0 {lab=RBL}
N 200 0 200 100 {lab=RBL}
N 200 100 600 100 {lab=RBL}
N 600 100 600 190 {lab=RBL}
N 600 190 520 190 {lab=RBL}
C {lab_pin.sym} 200 0 0 1 {name=l3 lab=RBL}
C {lab_pin.sym} 120 20 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 120 40 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l_vdda lab=VDD}
C {lab_pin.sym} 120 80 0 1 {name=l_vssa lab=VSS}
C {precharge.sym} 400 200 0 0 {name=xprecharge}
N -200 190 280 190 {lab=PRE_N}
C {lab_pin.sym} 520 210 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 680 160 0 0 {name=c_rbl
model=cparasitic
C=14.8f
spiceprefix=X
}
N 680 130 680 100 {lab=RBL}
N 600 100 680 100 {lab=RBL}
C {lab_pin.sym} 680 190 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 -120 0 0 {name=c_wbl
model=cparasitic
C=7.8f
spiceprefix=X
}
C {lab_pin.sym} 400 -150 0 0 {name=l10 lab=WBL}
C {lab_pin.sym} 400 -90 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -120 0 0 {name=c_wblb
model=cparasitic
C=6.9f
spiceprefix=X
}
C {lab_pin.sym} 500 -150 0 0 {name=l12 lab=WBLB}
C {lab_pin.sym} 500 -90 0 0 {name=l13 lab=VSS}
T {bitline junctions and leakage of the fifteen cells left out:
one off device of 15 x the read port or access width} -460 80 0 0 0.2 0.2 {layer=13}
T {wire loads: each net's wiring in the extracted column
(build/extracted/column.spice, tt). RBL, SA_EN and SA_OUT leave out
their couplings to the amplifier's nets, drawn with the amplifier} 380 -240 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=MN_RBL_LOAD
l=0.13u
w=4.5u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 130 800 100 {lab=RBL}
N 680 100 800 100 {lab=RBL}
C {lab_pin.sym} 760 160 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 800 160 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 800 190 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MN_WBL_LOAD
l=0.13u
w=4.5u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -150 0 1 {name=l17 lab=WBL}
C {lab_pin.sym} 580 -120 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 620 -120 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 -90 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -120 0 0 {name=MN_WBLB_LOAD
l=0.13u
w=4.5u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -150 0 1 {name=l21 lab=WBLB}
C {lab_pin.sym} 720 -120 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 760 -120 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 760 -90 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 700 0 0 {name=c_pre_n
model=cparasitic
C=0.6f
spiceprefix=X
}
C {lab_pin.sym} 100 670 0 0 {name=l25 lab=PRE_N}
C {lab_pin.sym} 100 730 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 250 700 0 0 {name=c_vref
model=cparasitic
C=1.1f
spiceprefix=X
}
C {lab_pin.sym} 250 670 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} 250 730 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=c_sa_en
model=cparasitic
C=3.1f
spiceprefix=X
}
C {lab_pin.sym} 400 670 0 0 {name=l29 lab=SA_EN}
C {lab_pin.sym} 400 730 0 0 {name=l30 lab=VSS}
T {amplifier of the column, drawn flat so that its inner nets carry the drawn column's wiring} -1000 700 0 0 0.4 0.4 {}
T {weak and long: holds an
undischarged RBL at VDD,
2.0 to 3.2 uA at RBL = VREF} -840 880 0 0 0.2 0.2 {layer=13}
T {minimum: resets OUTA
while SA_EN is low} -540 880 0 0 0.2 0.2 {layer=13}
T {1.0 um: carries the
fs tail current with
both outputs high enough
to regenerate} -260 880 0 0 0.2 0.2 {layer=13}
T {2.3x the diode load,
so the pair regenerates} 40 880 0 0 0.2 0.2 {layer=13}
T {mirror of MP_CROSSA} 290 880 0 0 0.2 0.2 {layer=13}
T {mirror of MP_LOADA} 570 880 0 0 0.2 0.2 {layer=13}
T {mirror of MP_RESETA} 850 880 0 0 0.2 0.2 {layer=13}
T {INVA: copy of INV1, so
OUTA and OUTB carry equal
loads. DECA rises only
after a decision of 1.} 1140 880 0 0 0.2 0.2 {layer=13}
T {INV1: strong PMOS puts
the trip high in OUTB's
swing, so a 0 is seen
early} 1420 880 0 0 0.2 0.2 {layer=13}
T {INV2: weak pull-up,
fast fall into a latch
and 2 fF} 1700 880 0 0 0.2 0.2 {layer=13}
T {restore gate: NAND3 of DECA,
SA_OUT and SA_EN, minimum devices.
The restore turns on only when
OUTA has fallen and OUTB has not,
so it never fights a discharging
cell and never holds the pair at
its common level.} 2100 820 0 0 0.2 0.2 {layer=13}
T {1 um x 0.5 um, two fingers,
for about 9 mV of pair offset} -280 1980 0 0 0.2 0.2 {layer=13}
T {switch on SA_EN: about
46 uA at ss and 90 uA at tt} 140 1980 0 0 0.2 0.2 {layer=13}
T {mirror of MN_RBL} 560 1980 0 0 0.2 0.2 {layer=13}
T {MN_KICK cancels the kickback of the input pair.
The tail falls about 0.7 V as SA_EN rises and pulls
RBL down through the gate of MN_RBL, while VREF is
held by its decoupling. The channel of MN_KICK
empties as SA_EN rises and lifts RBL by about the
same charge.} -1000 1980 0 0 0.2 0.2 {layer=13}
N -1000 1080 -740 1080 {lab=VDD}
N -740 1080 -670 1080 {lab=VDD}
N -670 1080 -460 1080 {lab=VDD}
N -460 1080 -390 1080 {lab=VDD}
N -390 1080 -180 1080 {lab=VDD}
N -180 1080 -110 1080 {lab=VDD}
N -110 1080 100 1080 {lab=VDD}
N 100 1080 170 1080 {lab=VDD}
N 170 1080 270 1080 {lab=VDD}
N 270 1080 340 1080 {lab=VDD}
N 340 1080 550 1080 {lab=VDD}
N 550 1080 620 1080 {lab=VDD}
N 620 1080 830 1080 {lab=VDD}
N 830 1080 900 1080 {lab=VDD}
N 900 1080 1220 1080 {lab=VDD}
N 1220 1080 1290 1080 {lab=VDD}
N 1290 1080 1500 1080 {lab=VDD}
N 1500 1080 1570 1080 {lab=VDD}
N 1570 1080 1780 1080 {lab=VDD}
N 1780 1080 1850 1080 {lab=VDD}
N 1850 1080 2100 1080 {lab=VDD}
N 2100 1080 2170 1080 {lab=VDD}
N 2170 1080 2380 1080 {lab=VDD}
N 2380 1080 2450 1080 {lab=VDD}
N 2450 1080 2460 1080 {lab=VDD}
N 2460 1080 2660 1080 {lab=VDD}
N 2660 1080 2730 1080 {lab=VDD}
N -1000 1920 220 1920 {lab=VSS}
N 220 1920 1220 1920 {lab=VSS}
N 1220 1920 1500 1920 {lab=VSS}
N 1500 1920 1780 1920 {lab=VSS}
N 1780 1920 2100 1920 {lab=VSS}
N 2100 1920 2460 1920 {lab=VSS}
N 2460 1920 2740 1920 {lab=VSS}
N -740 1080 -740 1170 {lab=VDD}
N -740 1200 -670 1200 {lab=VDD}
N -670 1200 -670 1080 {lab=VDD}
N -740 1230 -740 1500 {lab=RBL}
N -1000 1500 -740 1500 {lab=RBL}
N -740 1500 -500 1500 {lab=RBL}
N -500 1500 -220 1500 {lab=RBL}
N -500 1500 -500 1700 {lab=RBL}
N -460 1080 -460 1170 {lab=VDD}
N -460 1200 -390 1200 {lab=VDD}
N -390 1200 -390 1080 {lab=VDD}
N -460 1230 -460 1300 {lab=OUTA}
N -180 1080 -180 1170 {lab=VDD}
N -180 1200 -110 1200 {lab=VDD}
N -110 1200 -110 1080 {lab=VDD}
N -180 1230 -180 1300 {lab=OUTA}
N -180 1300 -180 1470 {lab=OUTA}
N 100 1080 100 1170 {lab=VDD}
N 100 1200 170 1200 {lab=VDD}
N 170 1200 170 1080 {lab=VDD}
N 100 1230 100 1300 {lab=OUTA}
N -460 1300 -180 1300 {lab=OUTA}
N -180 1300 100 1300 {lab=OUTA}
N 340 1080 340 1170 {lab=VDD}
N 340 1200 270 1200 {lab=VDD}
N 270 1200 270 1080 {lab=VDD}
N 340 1230 340 1300 {lab=OUTB}
N 620 1080 620 1170 {lab=VDD}
N 620 1200 550 1200 {lab=VDD}
N 550 1200 550 1080 {lab=VDD}
N 620 1230 620 1300 {lab=OUTB}
N 620 1300 620 1470 {lab=OUTB}
N 900 1080 900 1170 {lab=VDD}
N 900 1200 830 1200 {lab=VDD}
N 830 1200 830 1080 {lab=VDD}
N 900 1230 900 1300 {lab=OUTB}
N 340 1300 620 1300 {lab=OUTB}
N 620 1300 900 1300 {lab=OUTB}
N -180 1530 -180 1600 {lab=TAIL}
N 620 1530 620 1600 {lab=TAIL}
N -180 1600 220 1600 {lab=TAIL}
N 220 1600 620 1600 {lab=TAIL}
N 220 1670 220 1600 {lab=TAIL}
N 220 1730 220 1920 {lab=VSS}
N 1220 1080 1220 1170 {lab=VDD}
N 1220 1200 1290 1200 {lab=VDD}
N 1290 1200 1290 1080 {lab=VDD}
N 1220 1230 1220 1350 {lab=DECA}
N 1220 1350 1220 1470 {lab=DECA}
N 1220 1530 1220 1920 {lab=VSS}
N 1500 1080 1500 1170 {lab=VDD}
N 1500 1200 1570 1200 {lab=VDD}
N 1570 1200 1570 1080 {lab=VDD}
N 1500 1230 1500 1350 {lab=DECN}
N 1500 1350 1500 1470 {lab=DECN}
N 1500 1530 1500 1920 {lab=VSS}
N 1780 1080 1780 1170 {lab=VDD}
N 1780 1200 1850 1200 {lab=VDD}
N 1850 1200 1850 1080 {lab=VDD}
N 1780 1230 1780 1350 {lab=SA_OUT}
N 1780 1350 1780 1470 {lab=SA_OUT}
N 1780 1350 1900 1350 {lab=SA_OUT}
N 1780 1530 1780 1920 {lab=VSS}
N 2100 1080 2100 1170 {lab=VDD}
N 2100 1200 2170 1200 {lab=VDD}
N 2170 1200 2170 1080 {lab=VDD}
N 2380 1080 2380 1170 {lab=VDD}
N 2380 1200 2450 1200 {lab=VDD}
N 2450 1200 2450 1080 {lab=VDD}
N 2100 1230 2100 1300 {lab=RESTORE_N}
N 2380 1230 2380 1300 {lab=RESTORE_N}
N 2100 1300 2380 1300 {lab=RESTORE_N}
N 2100 1300 2100 1470 {lab=RESTORE_N}
N 2100 1530 2100 1575 {lab=NAND_MID}
N 2100 1575 2100 1620 {lab=NAND_MID}
N 2100 1680 2100 1725 {lab=NAND_LOW}
N 2100 1725 2100 1770 {lab=NAND_LOW}
N 2100 1830 2100 1920 {lab=VSS}
N 2100 1800 2170 1800 {lab=VSS}
N 2660 1080 2660 1170 {lab=VDD}
N 2660 1200 2730 1200 {lab=VDD}
N 2730 1200 2730 1080 {lab=VDD}
N 2660 1230 2660 1300 {lab=RESTORE_N}
N 2380 1300 2660 1300 {lab=RESTORE_N}
N -180 1500 -110 1500 {lab=VSS}
N 620 1500 550 1500 {lab=VSS}
N 220 1700 290 1700 {lab=VSS}
N -460 1700 -390 1700 {lab=VSS}
N 1220 1500 1290 1500 {lab=VSS}
N 1500 1500 1570 1500 {lab=VSS}
N 1780 1500 1850 1500 {lab=VSS}
N 2100 1500 2170 1500 {lab=VSS}
N 2100 1650 2170 1650 {lab=VSS}
N -460 1670 -460 1630 {lab=SA_EN}
N -460 1730 -460 1770 {lab=SA_EN}
C {lab_pin.sym} -1000 1080 0 0 {name=lamp_vdd lab=VDD}
C {lab_pin.sym} 2740 1920 0 1 {name=lamp_vss lab=VSS}
C {lab_pin.sym} -1000 1500 0 0 {name=lamp_rbl lab=RBL}
C {lab_pin.sym} -1000 1800 0 0 {name=lamp_vref lab=VREF}
C {lab_pin.sym} -1000 1860 0 0 {name=lamp_sa_en lab=SA_EN}
C {lab_pin.sym} 1900 1350 0 1 {name=lamp_sa_out lab=SA_OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 1200 0 0 {name=MP_RESTORE
l=0.8u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -780 1200 0 0 {name=lamp1 lab=RESTORE_N}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 1200 0 0 {name=MP_RESETA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -500 1200 0 0 {name=lamp2 lab=SA_EN}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1200 0 0 {name=MP_LOADA
l=0.2u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 1200 0 0 {name=lamp3 lab=OUTA}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1200 0 0 {name=MP_CROSSA
l=0.2u
w=2.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 1200 0 0 {name=lamp4 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1200 0 1 {name=MP_CROSSB
l=0.2u
w=2.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1200 0 1 {name=lamp5 lab=OUTA}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 1 {name=MP_LOADB
l=0.2u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 1200 0 1 {name=lamp6 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1200 0 1 {name=MP_RESETB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 1200 0 1 {name=lamp7 lab=SA_EN}
C {lab_pin.sym} -460 1300 0 0 {name=lamp8 lab=OUTA}
C {lab_pin.sym} 900 1300 0 1 {name=lamp9 lab=OUTB}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1500 0 0 {name=MN_RBL
l=0.5u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -110 1500 0 1 {name=lamp10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1500 0 1 {name=MN_REF
l=0.5u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1500 0 1 {name=lamp11 lab=VREF}
C {lab_pin.sym} 550 1500 0 0 {name=lamp12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=MN_TAIL
l=0.2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1700 0 0 {name=lamp13 lab=SA_EN}
C {lab_pin.sym} 290 1700 0 1 {name=lamp14 lab=VSS}
C {lab_pin.sym} 220 1600 0 1 {name=lamp15 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 1700 0 0 {name=MN_KICK
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -460 1630 0 1 {name=lamp16 lab=SA_EN}
C {lab_pin.sym} -460 1770 0 1 {name=lamp17 lab=SA_EN}
C {lab_pin.sym} -390 1700 0 1 {name=lamp18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP_INVA
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1200 0 0 {name=lamp19 lab=OUTA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MN_INVA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1500 0 0 {name=lamp20 lab=OUTA}
C {lab_pin.sym} 1290 1500 0 1 {name=lamp21 lab=VSS}
C {lab_pin.sym} 1220 1350 0 1 {name=lamp22 lab=DECA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1200 0 0 {name=MP_INV1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 1200 0 0 {name=lamp23 lab=OUTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1500 0 0 {name=MN_INV1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 1500 0 0 {name=lamp24 lab=OUTB}
C {lab_pin.sym} 1570 1500 0 1 {name=lamp25 lab=VSS}
C {lab_pin.sym} 1500 1350 0 1 {name=lamp26 lab=DECN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1200 0 0 {name=MP_INV2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 1200 0 0 {name=lamp27 lab=DECN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1500 0 0 {name=MN_INV2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 1500 0 0 {name=lamp28 lab=DECN}
C {lab_pin.sym} 1850 1500 0 1 {name=lamp29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1200 0 0 {name=MP_NANDA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1200 0 0 {name=lamp30 lab=DECA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 1200 0 0 {name=MP_NANDB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2340 1200 0 0 {name=lamp31 lab=SA_EN}
C {lab_pin.sym} 2660 1300 0 1 {name=lamp32 lab=RESTORE_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1500 0 0 {name=MN_NANDA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1500 0 0 {name=lamp33 lab=DECA}
C {lab_pin.sym} 2170 1500 0 1 {name=lamp34 lab=VSS}
C {lab_pin.sym} 2100 1575 0 1 {name=lamp35 lab=NAND_MID}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1650 0 0 {name=MN_NANDC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1650 0 0 {name=lamp36 lab=SA_OUT}
C {lab_pin.sym} 2100 1725 0 1 {name=lamp38 lab=NAND_LOW}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1800 0 0 {name=MN_NANDB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1800 0 0 {name=lamp40 lab=SA_EN}
C {lab_pin.sym} 2170 1800 0 1 {name=lamp41 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 1200 0 0 {name=MP_NANDC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 1200 0 0 {name=lamp42 lab=SA_OUT}
C {lab_pin.sym} 2170 1650 0 1 {name=lamp37 lab=VSS}
T {wire loads of the drawn amplifier: each inner net's capacitance in build/extracted/column.spice (signoff extract
signoff/column.toml column on the tiled column of commit 234836f, whose amplifier has the NAND restore gate), tt. Couplings
above 0.3 fF are drawn as such and the rest goes to VSS. NAND_LOW had no wire there.} -1000 2500 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/cap_cpara.sym} -1000 2700 0 0 {name=c_outa_outb
model=cparasitic
C=1.67f
spiceprefix=X
}
N -1000 2670 -1000 2630 {lab=OUTA}
N -1000 2730 -1000 2770 {lab=OUTB}
C {lab_pin.sym} -1000 2630 0 1 {name=lcap0 lab=OUTA}
C {lab_pin.sym} -1000 2770 0 1 {name=lcap1 lab=OUTB}
C {sg13g2_pr/cap_cpara.sym} -800 2700 0 0 {name=c_outa_deca
model=cparasitic
C=1.46f
spiceprefix=X
}
N -800 2670 -800 2630 {lab=OUTA}
N -800 2730 -800 2770 {lab=DECA}
C {lab_pin.sym} -800 2630 0 1 {name=lcap2 lab=OUTA}
C {lab_pin.sym} -800 2770 0 1 {name=lcap3 lab=DECA}
C {sg13g2_pr/cap_cpara.sym} -600 2700 0 0 {name=c_outb_decn
model=cparasitic
C=1.53f
spiceprefix=X
}
N -600 2670 -600 2630 {lab=OUTB}
N -600 2730 -600 2770 {lab=DECN}
C {lab_pin.sym} -600 2630 0 1 {name=lcap4 lab=OUTB}
C {lab_pin.sym} -600 2770 0 1 {name=lcap5 lab=DECN}
C {sg13g2_pr/cap_cpara.sym} -400 2700 0 0 {name=c_outa_tail
model=cparasitic
C=0.51f
spiceprefix=X
}
N -400 2670 -400 2630 {lab=OUTA}
N -400 2730 -400 2770 {lab=TAIL}
C {lab_pin.sym} -400 2630 0 1 {name=lcap6 lab=OUTA}
C {lab_pin.sym} -400 2770 0 1 {name=lcap7 lab=TAIL}
C {sg13g2_pr/cap_cpara.sym} -200 2700 0 0 {name=c_outb_tail
model=cparasitic
C=0.31f
spiceprefix=X
}
N -200 2670 -200 2630 {lab=OUTB}
N -200 2730 -200 2770 {lab=TAIL}
C {lab_pin.sym} -200 2630 0 1 {name=lcap8 lab=OUTB}
C {lab_pin.sym} -200 2770 0 1 {name=lcap9 lab=TAIL}
C {sg13g2_pr/cap_cpara.sym} 0 2700 0 0 {name=c_outa_sa_en
model=cparasitic
C=0.48f
spiceprefix=X
}
N 0 2670 0 2630 {lab=OUTA}
N 0 2730 0 2770 {lab=SA_EN}
C {lab_pin.sym} 0 2630 0 1 {name=lcap10 lab=OUTA}
C {lab_pin.sym} 0 2770 0 1 {name=lcap11 lab=SA_EN}
C {sg13g2_pr/cap_cpara.sym} 200 2700 0 0 {name=c_outb_sa_en
model=cparasitic
C=0.41f
spiceprefix=X
}
N 200 2670 200 2630 {lab=OUTB}
N 200 2730 200 2770 {lab=SA_EN}
C {lab_pin.sym} 200 2630 0 1 {name=lcap12 lab=OUTB}
C {lab_pin.sym} 200 2770 0 1 {name=lcap13 lab=SA_EN}
C {sg13g2_pr/cap_cpara.sym} 400 2700 0 0 {name=c_tail_rbl
model=cparasitic
C=0.53f
spiceprefix=X
}
N 400 2670 400 2630 {lab=TAIL}
N 400 2730 400 2770 {lab=RBL}
C {lab_pin.sym} 400 2630 0 1 {name=lcap14 lab=TAIL}
C {lab_pin.sym} 400 2770 0 1 {name=lcap15 lab=RBL}
C {sg13g2_pr/cap_cpara.sym} 600 2700 0 0 {name=c_deca_sa_en
model=cparasitic
C=1.01f
spiceprefix=X
}
N 600 2670 600 2630 {lab=DECA}
N 600 2730 600 2770 {lab=SA_EN}
C {lab_pin.sym} 600 2630 0 1 {name=lcap16 lab=DECA}
C {lab_pin.sym} 600 2770 0 1 {name=lcap17 lab=SA_EN}
C {sg13g2_pr/cap_cpara.sym} 800 2700 0 0 {name=c_deca_sa_out
model=cparasitic
C=0.73f
spiceprefix=X
}
N 800 2670 800 2630 {lab=DECA}
N 800 2730 800 2770 {lab=SA_OUT}
C {lab_pin.sym} 800 2630 0 1 {name=lcap18 lab=DECA}
C {lab_pin.sym} 800 2770 0 1 {name=lcap19 lab=SA_OUT}
C {sg13g2_pr/cap_cpara.sym} 1000 2700 0 0 {name=c_deca_rbl
model=cparasitic
C=0.48f
spiceprefix=X
}
N 1000 2670 1000 2630 {lab=DECA}
N 1000 2730 1000 2770 {lab=RBL}
C {lab_pin.sym} 1000 2630 0 1 {name=lcap20 lab=DECA}
C {lab_pin.sym} 1000 2770 0 1 {name=lcap21 lab=RBL}
C {sg13g2_pr/cap_cpara.sym} 1200 2700 0 0 {name=c_decn_sa_out
model=cparasitic
C=0.82f
spiceprefix=X
}
N 1200 2670 1200 2630 {lab=DECN}
N 1200 2730 1200 2770 {lab=SA_OUT}
C {lab_pin.sym} 1200 2630 0 1 {name=lcap22 lab=DECN}
C {lab_pin.sym} 1200 2770 0 1 {name=lcap23 lab=SA_OUT}
C {sg13g2_pr/cap_cpara.sym} 1400 2700 0 0 {name=c_restore_sa_en
model=cparasitic
C=0.80f
spiceprefix=X
}
N 1400 2670 1400 2630 {lab=RESTORE_N}
N 1400 2730 1400 2770 {lab=SA_EN}
C {lab_pin.sym} 1400 2630 0 1 {name=lcap24 lab=RESTORE_N}
C {lab_pin.sym} 1400 2770 0 1 {name=lcap25 lab=SA_EN}
C {sg13g2_pr/cap_cpara.sym} 1600 2700 0 0 {name=c_restore_rbl
model=cparasitic
C=0.39f
spiceprefix=X
}
N 1600 2670 1600 2630 {lab=RESTORE_N}
N 1600 2730 1600 2770 {lab=RBL}
C {lab_pin.sym} 1600 2630 0 1 {name=lcap26 lab=RESTORE_N}
C {lab_pin.sym} 1600 2770 0 1 {name=lcap27 lab=RBL}
C {sg13g2_pr/cap_cpara.sym} 1800 2700 0 0 {name=c_sa_out_sa_en
model=cparasitic
C=0.35f
spiceprefix=X
}
N 1800 2670 1800 2630 {lab=SA_OUT}
N 1800 2730 1800 2770 {lab=SA_EN}
C {lab_pin.sym} 1800 2630 0 1 {name=lcap28 lab=SA_OUT}
C {lab_pin.sym} 1800 2770 0 1 {name=lcap29 lab=SA_EN}
C {sg13g2_pr/cap_cpara.sym} 2000 2700 0 0 {name=c_outa
model=cparasitic
C=3.64f
spiceprefix=X
}
N 2000 2670 2000 2630 {lab=OUTA}
N 2000 2730 2000 2770 {lab=VSS}
C {lab_pin.sym} 2000 2630 0 1 {name=lcap30 lab=OUTA}
C {lab_pin.sym} 2000 2770 0 1 {name=lcap31 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 2700 0 0 {name=c_outb
model=cparasitic
C=3.91f
spiceprefix=X
}
N 2200 2670 2200 2630 {lab=OUTB}
N 2200 2730 2200 2770 {lab=VSS}
C {lab_pin.sym} 2200 2630 0 1 {name=lcap32 lab=OUTB}
C {lab_pin.sym} 2200 2770 0 1 {name=lcap33 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 2700 0 0 {name=c_tail
model=cparasitic
C=1.18f
spiceprefix=X
}
N 2400 2670 2400 2630 {lab=TAIL}
N 2400 2730 2400 2770 {lab=VSS}
C {lab_pin.sym} 2400 2630 0 1 {name=lcap34 lab=TAIL}
C {lab_pin.sym} 2400 2770 0 1 {name=lcap35 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 2700 0 0 {name=c_deca
model=cparasitic
C=3.29f
spiceprefix=X
}
N 2600 2670 2600 2630 {lab=DECA}
N 2600 2730 2600 2770 {lab=VSS}
C {lab_pin.sym} 2600 2630 0 1 {name=lcap36 lab=DECA}
C {lab_pin.sym} 2600 2770 0 1 {name=lcap37 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 2700 0 0 {name=c_decn
model=cparasitic
C=1.70f
spiceprefix=X
}
N 2800 2670 2800 2630 {lab=DECN}
N 2800 2730 2800 2770 {lab=VSS}
C {lab_pin.sym} 2800 2630 0 1 {name=lcap38 lab=DECN}
C {lab_pin.sym} 2800 2770 0 1 {name=lcap39 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 2700 0 0 {name=c_restore_n
model=cparasitic
C=1.08f
spiceprefix=X
}
N 3000 2670 3000 2630 {lab=RESTORE_N}
N 3000 2730 3000 2770 {lab=VSS}
C {lab_pin.sym} 3000 2630 0 1 {name=lcap40 lab=RESTORE_N}
C {lab_pin.sym} 3000 2770 0 1 {name=lcap41 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 2700 0 0 {name=c_nand_mid
model=cparasitic
C=0.14f
spiceprefix=X
}
N 3200 2670 3200 2630 {lab=NAND_MID}
N 3200 2730 3200 2770 {lab=VSS}
C {lab_pin.sym} 3200 2630 0 1 {name=lcap42 lab=NAND_MID}
C {lab_pin.sym} 3200 2770 0 1 {name=lcap43 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 2700 0 0 {name=c_sa_out
model=cparasitic
C=1.48f
spiceprefix=X
}
N 3400 2670 3400 2630 {lab=SA_OUT}
N 3400 2730 3400 2770 {lab=VSS}
C {lab_pin.sym} 3400 2630 0 1 {name=lcap44 lab=SA_OUT}
C {lab_pin.sym} 3400 2770 0 1 {name=lcap45 lab=VSS}
