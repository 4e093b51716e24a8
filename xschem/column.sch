v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column: sixteen cells, precharge and PFOS sense amplifier} -800 -560 0 0 0.5 0.5 {}
T {xcell15 (row 15) is the cell farthest from the amplifier
in the drawn column, and the benches' critical cell} -460 80 0 0 0.2 0.2 {layer=13}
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
C {iopin.sym} 760 580 0 0 {name=p40 lab=VDDA}
C {iopin.sym} 760 620 0 0 {name=p41 lab=VSSA}
T {the cells' own supply and ground, apart from the periphery and the ties} 560 650 0 0 0.2 0.2 {layer=13}
C {bitcell.sym} 0 0 0 0 {name=xcell15,xcell14,xcell13,xcell12,xcell11,xcell10,xcell9,xcell8,xcell7,xcell6,xcell5,xcell4,xcell3,xcell2,xcell1,xcell0}
N -120 -40 -200 -40 {lab=WWL15,WWL14,WWL13,WWL12,WWL11,WWL10,WWL9,WWL8,WWL7,WWL6,WWL5,WWL4,WWL3,WWL2,WWL1,WWL0}
N -120 -20 -160 -20 {lab=RWL15,RWL14,RWL13,RWL12,RWL11,RWL10,RWL9,RWL8,RWL7,RWL6,RWL5,RWL4,RWL3,RWL2,RWL1,RWL0}
C {lab_pin.sym} -200 -40 0 0 {name=l1 lab=WWL15,WWL14,WWL13,WWL12,WWL11,WWL10,WWL9,WWL8,WWL7,WWL6,WWL5,WWL4,WWL3,WWL2,WWL1,WWL0}
C {lab_pin.sym} -160 -20 2 1 {name=l2 lab=RWL15,RWL14,RWL13,RWL12,RWL11,RWL10,RWL9,RWL8,RWL7,RWL6,RWL5,RWL4,RWL3,RWL2,RWL1,RWL0}
N 120 -40 760 -40 {lab=WBL}
N 120 -20 760 -20 {lab=WBLB}
N 120 0 200 0 {lab=RBL}
N 200 0 200 100 {lab=RBL}
N 200 100 600 100 {lab=RBL}
N 600 100 600 190 {lab=RBL}
N 600 190 520 190 {lab=RBL}
N 200 100 200 380 {lab=RBL}
N 200 380 280 380 {lab=RBL}
C {lab_pin.sym} 200 0 0 1 {name=l3 lab=RBL}
C {lab_pin.sym} 120 20 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 120 40 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 120 80 0 1 {name=l10 lab=VSSA}
C {precharge.sym} 400 200 0 0 {name=xprecharge}
N -200 190 280 190 {lab=PRE_N}
C {lab_pin.sym} 520 210 0 1 {name=l6 lab=VDD}
C {pfos_sense_amp.sym} 400 400 0 0 {name=xsense}
N -200 400 280 400 {lab=VREF}
N -200 420 280 420 {lab=SA_EN}
N 520 380 760 380 {lab=SA_OUT}
C {lab_pin.sym} 520 400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 520 420 0 1 {name=l8 lab=VSS}
