v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row decoder: 2-to-4 predecode, one NAND3 a wordline} -900 -640 0 0 0.5 0.5 {}
T {address complement} -680 -540 0 0 0.3 0.3 {}
T {predecode} -320 -540 0 0 0.3 0.3 {}
T {read wordlines} 280 -20 0 0 0.3 0.3 {}
T {write wordlines} 280 280 0 0 0.3 0.3 {}
T {each drives two
predecoder NAND2} -540 -500 0 0 0.2 0.2 {layer=13}
T {A_L1:A_L0 into LO3..LO0} -320 -380 0 0 0.2 0.2 {layer=13}
T {A_L3:A_L2 into HI3..HI0} -320 -180 0 0 0.2 0.2 {layer=13}
T {5 fF each: the predecode
line along sixteen rows} 60 -230 0 0 0.2 0.2 {layer=13}
T {row k takes LO(k mod 4) and HI(k / 4);
driver sizes are in rwl_driver and wwl_driver} 280 160 0 0 0.2 0.2 {layer=13}
C {ipin.sym} -900 -400 0 0 {name=p0 lab=A_L0}
C {ipin.sym} -900 -380 0 0 {name=p1 lab=A_L1}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=A_L2}
C {ipin.sym} -900 -340 0 0 {name=p3 lab=A_L3}
C {ipin.sym} -900 80 0 0 {name=p4 lab=RD_PH}
C {ipin.sym} -900 380 0 0 {name=p5 lab=WR_PH}
C {opin.sym} 1400 -400 0 0 {name=p6 lab=RWL0}
C {opin.sym} 1400 -380 0 0 {name=p7 lab=RWL1}
C {opin.sym} 1400 -360 0 0 {name=p8 lab=RWL2}
C {opin.sym} 1400 -340 0 0 {name=p9 lab=RWL3}
C {opin.sym} 1400 -320 0 0 {name=p10 lab=RWL4}
C {opin.sym} 1400 -300 0 0 {name=p11 lab=RWL5}
C {opin.sym} 1400 -280 0 0 {name=p12 lab=RWL6}
C {opin.sym} 1400 -260 0 0 {name=p13 lab=RWL7}
C {opin.sym} 1400 -240 0 0 {name=p14 lab=RWL8}
C {opin.sym} 1400 -220 0 0 {name=p15 lab=RWL9}
C {opin.sym} 1400 -200 0 0 {name=p16 lab=RWL10}
C {opin.sym} 1400 -180 0 0 {name=p17 lab=RWL11}
C {opin.sym} 1400 -160 0 0 {name=p18 lab=RWL12}
C {opin.sym} 1400 -140 0 0 {name=p19 lab=RWL13}
C {opin.sym} 1400 -120 0 0 {name=p20 lab=RWL14}
C {opin.sym} 1400 -100 0 0 {name=p21 lab=RWL15}
C {opin.sym} 1560 -400 0 0 {name=p22 lab=WWL0}
C {opin.sym} 1560 -380 0 0 {name=p23 lab=WWL1}
C {opin.sym} 1560 -360 0 0 {name=p24 lab=WWL2}
C {opin.sym} 1560 -340 0 0 {name=p25 lab=WWL3}
C {opin.sym} 1560 -320 0 0 {name=p26 lab=WWL4}
C {opin.sym} 1560 -300 0 0 {name=p27 lab=WWL5}
C {opin.sym} 1560 -280 0 0 {name=p28 lab=WWL6}
C {opin.sym} 1560 -260 0 0 {name=p29 lab=WWL7}
C {opin.sym} 1560 -240 0 0 {name=p30 lab=WWL8}
C {opin.sym} 1560 -220 0 0 {name=p31 lab=WWL9}
C {opin.sym} 1560 -200 0 0 {name=p32 lab=WWL10}
C {opin.sym} 1560 -180 0 0 {name=p33 lab=WWL11}
C {opin.sym} 1560 -160 0 0 {name=p34 lab=WWL12}
C {opin.sym} 1560 -140 0 0 {name=p35 lab=WWL13}
C {opin.sym} 1560 -120 0 0 {name=p36 lab=WWL14}
C {opin.sym} 1560 -100 0 0 {name=p37 lab=WWL15}
C {iopin.sym} 1400 -20 0 0 {name=p38 lab=VDD}
C {iopin.sym} 1400 0 0 0 {name=p39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -360 0 0 {name=MP_A[3:0]
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 -360 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -240 0 0 {name=MN_A[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 -240 0 1 {name=l2 lab=VSS}
N -720 -300 -620 -300 {lab=A_L3,A_L2,A_L1,A_L0}
C {lab_pin.sym} -720 -300 0 0 {name=l3 lab=A_L3,A_L2,A_L1,A_L0}
N -620 -360 -620 -240 {lab=A_L3,A_L2,A_L1,A_L0}
N -580 -330 -580 -270 {lab=A_N3,A_N2,A_N1,A_N0}
N -580 -300 -460 -300 {lab=A_N3,A_N2,A_N1,A_N0}
C {lab_pin.sym} -460 -300 0 1 {name=l4 lab=A_N3,A_N2,A_N1,A_N0}
N -580 -390 -580 -420 {lab=VDD}
C {lab_pin.sym} -580 -420 0 1 {name=l5 lab=VDD}
N -580 -210 -580 -180 {lab=VSS}
C {lab_pin.sym} -580 -180 0 1 {name=l6 lab=VSS}
C {predecoder.sym} -200 -300 0 0 {name=xlo[3:0]}
N -320 -320 -360 -320 {lab=A_L1,A_L1,A_N1,A_N1}
C {lab_pin.sym} -360 -320 0 0 {name=l7 lab=A_L1,A_L1,A_N1,A_N1}
N -320 -300 -360 -300 {lab=A_L0,A_N0,A_L0,A_N0}
C {lab_pin.sym} -360 -300 0 0 {name=l8 lab=A_L0,A_N0,A_L0,A_N0}
C {lab_pin.sym} -80 -300 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -80 -280 0 1 {name=l10 lab=VSS}
N -80 -320 20 -320 {lab=LO3,LO2,LO1,LO0}
N 20 -320 140 -320 {lab=LO3,LO2,LO1,LO0}
C {lab_pin.sym} 140 -320 0 1 {name=l11 lab=LO3,LO2,LO1,LO0}
C {sg13g2_pr/cap_cpara.sym} 20 -260 0 0 {name=C_LO[3:0]
model=cparasitic
C=5f
spiceprefix=X
}
N 20 -320 20 -290 {lab=LO3,LO2,LO1,LO0}
C {lab_pin.sym} 20 -230 0 1 {name=l12 lab=VSS}
C {predecoder.sym} -200 -100 0 0 {name=xhi[3:0]}
N -320 -120 -360 -120 {lab=A_L3,A_L3,A_N3,A_N3}
C {lab_pin.sym} -360 -120 0 0 {name=l13 lab=A_L3,A_L3,A_N3,A_N3}
N -320 -100 -360 -100 {lab=A_L2,A_N2,A_L2,A_N2}
C {lab_pin.sym} -360 -100 0 0 {name=l14 lab=A_L2,A_N2,A_L2,A_N2}
C {lab_pin.sym} -80 -100 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -80 -80 0 1 {name=l16 lab=VSS}
N -80 -120 20 -120 {lab=HI3,HI2,HI1,HI0}
N 20 -120 140 -120 {lab=HI3,HI2,HI1,HI0}
C {lab_pin.sym} 140 -120 0 1 {name=l17 lab=HI3,HI2,HI1,HI0}
C {sg13g2_pr/cap_cpara.sym} 20 -60 0 0 {name=C_HI[3:0]
model=cparasitic
C=5f
spiceprefix=X
}
N 20 -120 20 -90 {lab=HI3,HI2,HI1,HI0}
C {lab_pin.sym} 20 -30 0 1 {name=l18 lab=VSS}
C {rwl_driver.sym} 400 100 0 0 {name=xrwl[15:0]}
N -900 80 280 80 {lab=RD_PH}
N 280 100 240 100 {lab=LO3,LO2,LO1,LO0,LO3,LO2,LO1,LO0,LO3,LO2,LO1,LO0,LO3,LO2,LO1,LO0}
C {lab_pin.sym} 240 100 0 0 {name=l19 lab=LO3,LO2,LO1,LO0,LO3,LO2,LO1,LO0,LO3,LO2,LO1,LO0,LO3,LO2,LO1,LO0}
N 280 120 240 120 {lab=HI3,HI3,HI3,HI3,HI2,HI2,HI2,HI2,HI1,HI1,HI1,HI1,HI0,HI0,HI0,HI0}
C {lab_pin.sym} 240 120 0 0 {name=l20 lab=HI3,HI3,HI3,HI3,HI2,HI2,HI2,HI2,HI1,HI1,HI1,HI1,HI0,HI0,HI0,HI0}
N 520 80 600 80 {lab=RWL15,RWL14,RWL13,RWL12,RWL11,RWL10,RWL9,RWL8,RWL7,RWL6,RWL5,RWL4,RWL3,RWL2,RWL1,RWL0}
C {lab_pin.sym} 600 80 0 1 {name=l21 lab=RWL15,RWL14,RWL13,RWL12,RWL11,RWL10,RWL9,RWL8,RWL7,RWL6,RWL5,RWL4,RWL3,RWL2,RWL1,RWL0}
C {lab_pin.sym} 520 100 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 520 120 0 1 {name=l23 lab=VSS}
C {wwl_driver.sym} 400 400 0 0 {name=xwwl[15:0]}
N -900 380 280 380 {lab=WR_PH}
N 280 400 240 400 {lab=LO3,LO2,LO1,LO0,LO3,LO2,LO1,LO0,LO3,LO2,LO1,LO0,LO3,LO2,LO1,LO0}
C {lab_pin.sym} 240 400 0 0 {name=l24 lab=LO3,LO2,LO1,LO0,LO3,LO2,LO1,LO0,LO3,LO2,LO1,LO0,LO3,LO2,LO1,LO0}
N 280 420 240 420 {lab=HI3,HI3,HI3,HI3,HI2,HI2,HI2,HI2,HI1,HI1,HI1,HI1,HI0,HI0,HI0,HI0}
C {lab_pin.sym} 240 420 0 0 {name=l25 lab=HI3,HI3,HI3,HI3,HI2,HI2,HI2,HI2,HI1,HI1,HI1,HI1,HI0,HI0,HI0,HI0}
N 520 380 600 380 {lab=WWL15,WWL14,WWL13,WWL12,WWL11,WWL10,WWL9,WWL8,WWL7,WWL6,WWL5,WWL4,WWL3,WWL2,WWL1,WWL0}
C {lab_pin.sym} 600 380 0 1 {name=l26 lab=WWL15,WWL14,WWL13,WWL12,WWL11,WWL10,WWL9,WWL8,WWL7,WWL6,WWL5,WWL4,WWL3,WWL2,WWL1,WWL0}
C {lab_pin.sym} 520 400 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 520 420 0 1 {name=l28 lab=VSS}
