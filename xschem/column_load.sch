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
N 200 100 200 380 {lab=RBL}
N 200 380 280 380 {lab=RBL}
C {lab_pin.sym} 200 0 0 1 {name=l3 lab=RBL}
C {lab_pin.sym} 120 20 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 120 40 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l_vdda lab=VDD}
C {lab_pin.sym} 120 80 0 1 {name=l_vssa lab=VSS}
C {precharge.sym} 400 200 0 0 {name=xprecharge}
N -200 190 280 190 {lab=PRE_N}
C {lab_pin.sym} 520 210 0 1 {name=l6 lab=VDD}
C {pfos_sense_amp.sym} 400 400 0 0 {name=xsense}
N -200 400 280 400 {lab=VREF}
N -200 420 280 420 {lab=SA_EN}
N 520 380 760 380 {lab=SA_OUT}
C {lab_pin.sym} 520 400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 520 420 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 160 0 0 {name=c_rbl
model=cparasitic
C=17.7f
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
(build/extracted/column.spice, tt)} 380 -220 0 0 0.2 0.2 {layer=13}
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
C=0.8f
spiceprefix=X
}
C {lab_pin.sym} 250 670 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} 250 730 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=c_sa_en
model=cparasitic
C=5.4f
spiceprefix=X
}
C {lab_pin.sym} 400 670 0 0 {name=l29 lab=SA_EN}
C {lab_pin.sym} 400 730 0 0 {name=l30 lab=VSS}
