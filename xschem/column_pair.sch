v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column_pair: two abutted columns sharing their word lines, periphery controls and supplies} -300 -480 0 0 0.4 0.4 {}
T {xright and xleft are the right and left columns of the drawn pair} -60 420 0 0 0.2 0.2 {layer=13}
C {column.sym} 0 0 0 0 {name=xright,xleft}
N -300 -360 -120 -360 {lab=RWL0}
C {ipin.sym} -300 -360 0 0 {name=p_RWL0 lab=RWL0}
N -300 -340 -120 -340 {lab=RWL1}
C {ipin.sym} -300 -340 0 0 {name=p_RWL1 lab=RWL1}
N -300 -320 -120 -320 {lab=RWL2}
C {ipin.sym} -300 -320 0 0 {name=p_RWL2 lab=RWL2}
N -300 -300 -120 -300 {lab=RWL3}
C {ipin.sym} -300 -300 0 0 {name=p_RWL3 lab=RWL3}
N -300 -280 -120 -280 {lab=RWL4}
C {ipin.sym} -300 -280 0 0 {name=p_RWL4 lab=RWL4}
N -300 -260 -120 -260 {lab=RWL5}
C {ipin.sym} -300 -260 0 0 {name=p_RWL5 lab=RWL5}
N -300 -240 -120 -240 {lab=RWL6}
C {ipin.sym} -300 -240 0 0 {name=p_RWL6 lab=RWL6}
N -300 -220 -120 -220 {lab=RWL7}
C {ipin.sym} -300 -220 0 0 {name=p_RWL7 lab=RWL7}
N -300 -200 -120 -200 {lab=RWL8}
C {ipin.sym} -300 -200 0 0 {name=p_RWL8 lab=RWL8}
N -300 -180 -120 -180 {lab=RWL9}
C {ipin.sym} -300 -180 0 0 {name=p_RWL9 lab=RWL9}
N -300 -160 -120 -160 {lab=RWL10}
C {ipin.sym} -300 -160 0 0 {name=p_RWL10 lab=RWL10}
N -300 -140 -120 -140 {lab=RWL11}
C {ipin.sym} -300 -140 0 0 {name=p_RWL11 lab=RWL11}
N -300 -120 -120 -120 {lab=RWL12}
C {ipin.sym} -300 -120 0 0 {name=p_RWL12 lab=RWL12}
N -300 -100 -120 -100 {lab=RWL13}
C {ipin.sym} -300 -100 0 0 {name=p_RWL13 lab=RWL13}
N -300 -80 -120 -80 {lab=RWL14}
C {ipin.sym} -300 -80 0 0 {name=p_RWL14 lab=RWL14}
N -300 -60 -120 -60 {lab=RWL15}
C {ipin.sym} -300 -60 0 0 {name=p_RWL15 lab=RWL15}
N -300 -40 -120 -40 {lab=WWL0}
C {ipin.sym} -300 -40 0 0 {name=p_WWL0 lab=WWL0}
N -300 -20 -120 -20 {lab=WWL1}
C {ipin.sym} -300 -20 0 0 {name=p_WWL1 lab=WWL1}
N -300 0 -120 0 {lab=WWL2}
C {ipin.sym} -300 0 0 0 {name=p_WWL2 lab=WWL2}
N -300 20 -120 20 {lab=WWL3}
C {ipin.sym} -300 20 0 0 {name=p_WWL3 lab=WWL3}
N -300 40 -120 40 {lab=WWL4}
C {ipin.sym} -300 40 0 0 {name=p_WWL4 lab=WWL4}
N -300 60 -120 60 {lab=WWL5}
C {ipin.sym} -300 60 0 0 {name=p_WWL5 lab=WWL5}
N -300 80 -120 80 {lab=WWL6}
C {ipin.sym} -300 80 0 0 {name=p_WWL6 lab=WWL6}
N -300 100 -120 100 {lab=WWL7}
C {ipin.sym} -300 100 0 0 {name=p_WWL7 lab=WWL7}
N -300 120 -120 120 {lab=WWL8}
C {ipin.sym} -300 120 0 0 {name=p_WWL8 lab=WWL8}
N -300 140 -120 140 {lab=WWL9}
C {ipin.sym} -300 140 0 0 {name=p_WWL9 lab=WWL9}
N -300 160 -120 160 {lab=WWL10}
C {ipin.sym} -300 160 0 0 {name=p_WWL10 lab=WWL10}
N -300 180 -120 180 {lab=WWL11}
C {ipin.sym} -300 180 0 0 {name=p_WWL11 lab=WWL11}
N -300 200 -120 200 {lab=WWL12}
C {ipin.sym} -300 200 0 0 {name=p_WWL12 lab=WWL12}
N -300 220 -120 220 {lab=WWL13}
C {ipin.sym} -300 220 0 0 {name=p_WWL13 lab=WWL13}
N -300 240 -120 240 {lab=WWL14}
C {ipin.sym} -300 240 0 0 {name=p_WWL14 lab=WWL14}
N -300 260 -120 260 {lab=WWL15}
C {ipin.sym} -300 260 0 0 {name=p_WWL15 lab=WWL15}
C {lab_pin.sym} -120 280 0 0 {name=l_WBL lab=WBL_R,WBL_L}
C {lab_pin.sym} -120 300 0 0 {name=l_WBLB lab=WBLB_R,WBLB_L}
N -300 320 -120 320 {lab=PRE_N}
C {ipin.sym} -300 320 0 0 {name=p_PRE_N lab=PRE_N}
N -300 340 -120 340 {lab=SA_EN}
C {ipin.sym} -300 340 0 0 {name=p_SA_EN lab=SA_EN}
N -300 360 -120 360 {lab=VREF}
C {ipin.sym} -300 360 0 0 {name=p_VREF lab=VREF}
C {lab_pin.sym} 120 -360 0 1 {name=l_SA_OUT lab=SA_OUT_R,SA_OUT_L}
N 120 -340 300 -340 {lab=VDD}
C {iopin.sym} 300 -340 0 0 {name=p_VDD lab=VDD}
N 120 -320 300 -320 {lab=VSS}
C {iopin.sym} 300 -320 0 0 {name=p_VSS lab=VSS}
N 120 -300 300 -300 {lab=VDDA}
C {iopin.sym} 300 -300 0 0 {name=p_VDDA lab=VDDA}
N 120 -280 300 -280 {lab=VSSA}
C {iopin.sym} 300 -280 0 0 {name=p_VSSA lab=VSSA}
C {iopin.sym} 300 -200 0 0 {name=p_WBL_L lab=WBL_L}
C {iopin.sym} 300 -180 0 0 {name=p_WBLB_L lab=WBLB_L}
C {iopin.sym} 300 -160 0 0 {name=p_WBL_R lab=WBL_R}
C {iopin.sym} 300 -140 0 0 {name=p_WBLB_R lab=WBLB_R}
C {opin.sym} 300 -120 0 0 {name=p_SA_OUT_L lab=SA_OUT_L}
C {opin.sym} 300 -100 0 0 {name=p_SA_OUT_R lab=SA_OUT_R}
