v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nerve_store: 16 x 16 SRAM} -300 -400 0 0 0.5 0.5 {}
C {ipin.sym} -300 -110 0 0 {name=p_CLK lab=CLK}
N -300 -110 -120 -110 {lab=CLK}
C {ipin.sym} -300 -90 0 0 {name=p_CS lab=CS}
N -300 -90 -120 -90 {lab=CS}
C {ipin.sym} -300 -70 0 0 {name=p_WE lab=WE}
N -300 -70 -120 -70 {lab=WE}
C {ipin.sym} -300 -50 0 0 {name=p_A0 lab=A0}
N -300 -50 -120 -50 {lab=A0}
C {ipin.sym} -300 -30 0 0 {name=p_A1 lab=A1}
N -300 -30 -120 -30 {lab=A1}
C {ipin.sym} -300 -10 0 0 {name=p_A2 lab=A2}
N -300 -10 -120 -10 {lab=A2}
C {ipin.sym} -300 10 0 0 {name=p_A3 lab=A3}
N -300 10 -120 10 {lab=A3}
C {ipin.sym} -300 300 0 0 {name=p_D0 lab=D0}
C {ipin.sym} -300 320 0 0 {name=p_D1 lab=D1}
C {ipin.sym} -300 340 0 0 {name=p_D2 lab=D2}
C {ipin.sym} -300 360 0 0 {name=p_D3 lab=D3}
C {ipin.sym} -300 380 0 0 {name=p_D4 lab=D4}
C {ipin.sym} -300 400 0 0 {name=p_D5 lab=D5}
C {ipin.sym} -300 420 0 0 {name=p_D6 lab=D6}
C {ipin.sym} -300 440 0 0 {name=p_D7 lab=D7}
C {ipin.sym} -300 460 0 0 {name=p_D8 lab=D8}
C {ipin.sym} -300 480 0 0 {name=p_D9 lab=D9}
C {ipin.sym} -300 500 0 0 {name=p_D10 lab=D10}
C {ipin.sym} -300 520 0 0 {name=p_D11 lab=D11}
C {ipin.sym} -300 540 0 0 {name=p_D12 lab=D12}
C {ipin.sym} -300 560 0 0 {name=p_D13 lab=D13}
C {ipin.sym} -300 580 0 0 {name=p_D14 lab=D14}
C {ipin.sym} -300 600 0 0 {name=p_D15 lab=D15}
C {ipin.sym} -300 660 0 0 {name=p_VREF lab=VREF}
C {opin.sym} 3500 -110 0 0 {name=p_Q0 lab=Q0}
C {opin.sym} 3500 -90 0 0 {name=p_Q1 lab=Q1}
C {opin.sym} 3500 -70 0 0 {name=p_Q2 lab=Q2}
C {opin.sym} 3500 -50 0 0 {name=p_Q3 lab=Q3}
C {opin.sym} 3500 -30 0 0 {name=p_Q4 lab=Q4}
C {opin.sym} 3500 -10 0 0 {name=p_Q5 lab=Q5}
C {opin.sym} 3500 10 0 0 {name=p_Q6 lab=Q6}
C {opin.sym} 3500 30 0 0 {name=p_Q7 lab=Q7}
C {opin.sym} 3500 50 0 0 {name=p_Q8 lab=Q8}
C {opin.sym} 3500 70 0 0 {name=p_Q9 lab=Q9}
C {opin.sym} 3500 90 0 0 {name=p_Q10 lab=Q10}
C {opin.sym} 3500 110 0 0 {name=p_Q11 lab=Q11}
C {opin.sym} 3500 130 0 0 {name=p_Q12 lab=Q12}
C {opin.sym} 3500 150 0 0 {name=p_Q13 lab=Q13}
C {opin.sym} 3500 170 0 0 {name=p_Q14 lab=Q14}
C {opin.sym} 3500 190 0 0 {name=p_Q15 lab=Q15}
C {iopin.sym} 3500 260 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 3500 280 0 0 {name=p_VSS lab=VSS}
C {control.sym} 0 0 0 0 {name=xcontrol}
C {lab_pin.sym} 120 -30 0 1 {name=l_c1 lab=CLKB}
C {lab_pin.sym} 120 30 0 1 {name=l_c2 lab=PRE_N}
C {lab_pin.sym} 120 50 0 1 {name=l_c3 lab=SA_EN}
C {lab_pin.sym} 120 70 0 1 {name=l_c4 lab=Q_EN}
C {lab_pin.sym} 120 90 0 1 {name=l_c5 lab=VDD}
C {lab_pin.sym} 120 110 0 1 {name=l_c6 lab=VSS}
N 120 -110 380 -110 {lab=A_L0}
N 120 -90 380 -90 {lab=A_L1}
N 120 -70 380 -70 {lab=A_L2}
N 120 -50 380 -50 {lab=A_L3}
C {lab_pin.sym} 300 -110 0 0 {name=l_a0 lab=A_L0}
C {lab_pin.sym} 300 -90 0 0 {name=l_a1 lab=A_L1}
C {lab_pin.sym} 300 -70 0 0 {name=l_a2 lab=A_L2}
C {lab_pin.sym} 300 -50 0 0 {name=l_a3 lab=A_L3}
N 120 -10 240 -10 {lab=RD_PH}
N 240 -10 240 -30 {lab=RD_PH}
N 240 -30 380 -30 {lab=RD_PH}
N 120 10 280 10 {lab=WR_PH}
N 280 10 280 -10 {lab=WR_PH}
N 280 -10 380 -10 {lab=WR_PH}
C {lab_pin.sym} 240 -30 0 0 {name=l_r1 lab=RD_PH}
C {lab_pin.sym} 280 10 0 1 {name=l_r2 lab=WR_PH}
C {row_decoder.sym} 500 220 0 0 {name=xdecoder}
C {lab_pin.sym} 620 530 0 1 {name=l_d1 lab=VDD}
C {lab_pin.sym} 620 550 0 1 {name=l_d2 lab=VSS}
N 620 -110 1280 -110 {lab=RWL0}
N 620 -90 1280 -90 {lab=RWL1}
N 620 -70 1280 -70 {lab=RWL2}
N 620 -50 1280 -50 {lab=RWL3}
N 620 -30 1280 -30 {lab=RWL4}
N 620 -10 1280 -10 {lab=RWL5}
N 620 10 1280 10 {lab=RWL6}
N 620 30 1280 30 {lab=RWL7}
N 620 50 1280 50 {lab=RWL8}
N 620 70 1280 70 {lab=RWL9}
N 620 90 1280 90 {lab=RWL10}
N 620 110 1280 110 {lab=RWL11}
N 620 130 1280 130 {lab=RWL12}
N 620 150 1280 150 {lab=RWL13}
N 620 170 1280 170 {lab=RWL14}
N 620 190 1280 190 {lab=RWL15}
N 620 210 1280 210 {lab=WWL0}
N 620 230 1280 230 {lab=WWL1}
N 620 250 1280 250 {lab=WWL2}
N 620 270 1280 270 {lab=WWL3}
N 620 290 1280 290 {lab=WWL4}
N 620 310 1280 310 {lab=WWL5}
N 620 330 1280 330 {lab=WWL6}
N 620 350 1280 350 {lab=WWL7}
N 620 370 1280 370 {lab=WWL8}
N 620 390 1280 390 {lab=WWL9}
N 620 410 1280 410 {lab=WWL10}
N 620 430 1280 430 {lab=WWL11}
N 620 450 1280 450 {lab=WWL12}
N 620 470 1280 470 {lab=WWL13}
N 620 490 1280 490 {lab=WWL14}
N 620 510 1280 510 {lab=WWL15}
C {column.sym} 1400 250 0 0 {name=xcolumn15,xcolumn14,xcolumn13,xcolumn12,xcolumn11,xcolumn10,xcolumn9,xcolumn8,xcolumn7,xcolumn6,xcolumn5,xcolumn4,xcolumn3,xcolumn2,xcolumn1,xcolumn0}
C {lab_pin.sym} 1280 530 0 0 {name=l_k1 lab=WBL15,WBL14,WBL13,WBL12,WBL11,WBL10,WBL9,WBL8,WBL7,WBL6,WBL5,WBL4,WBL3,WBL2,WBL1,WBL0}
C {lab_pin.sym} 1280 550 0 0 {name=l_k2 lab=WBLB15,WBLB14,WBLB13,WBLB12,WBLB11,WBLB10,WBLB9,WBLB8,WBLB7,WBLB6,WBLB5,WBLB4,WBLB3,WBLB2,WBLB1,WBLB0}
C {lab_pin.sym} 1280 570 0 0 {name=l_k3 lab=PRE_N}
C {lab_pin.sym} 1280 590 0 0 {name=l_k4 lab=SA_EN}
C {lab_pin.sym} 1280 610 0 0 {name=l_k5 lab=VREF}
C {lab_pin.sym} 1520 -110 0 1 {name=l_k6 lab=SA_OUT15,SA_OUT14,SA_OUT13,SA_OUT12,SA_OUT11,SA_OUT10,SA_OUT9,SA_OUT8,SA_OUT7,SA_OUT6,SA_OUT5,SA_OUT4,SA_OUT3,SA_OUT2,SA_OUT1,SA_OUT0}
C {lab_pin.sym} 1520 -90 0 1 {name=l_k7 lab=VDD}
C {lab_pin.sym} 1520 -70 0 1 {name=l_k8 lab=VSS}
C {lab_pin.sym} 1520 -50 0 1 {name=l_k_vdda lab=VDD}
C {lab_pin.sym} 1520 -30 0 1 {name=l_k_vssa lab=VSS}
T {the cells' own supply and ground join VDD and VSS here} 1560 -40 0 0 0.2 0.2 {layer=13}
C {write_driver.sym} 1400 900 0 0 {name=xwrite15,xwrite14,xwrite13,xwrite12,xwrite11,xwrite10,xwrite9,xwrite8,xwrite7,xwrite6,xwrite5,xwrite4,xwrite3,xwrite2,xwrite1,xwrite0}
C {lab_pin.sym} 1280 870 0 0 {name=l_v1 lab=D15,D14,D13,D12,D11,D10,D9,D8,D7,D6,D5,D4,D3,D2,D1,D0}
C {lab_pin.sym} 1280 890 0 0 {name=l_v2 lab=CLKB}
C {lab_pin.sym} 1280 910 0 0 {name=l_v3 lab=WR_PH}
C {lab_pin.sym} 1520 870 0 1 {name=l_v4 lab=WBL15,WBL14,WBL13,WBL12,WBL11,WBL10,WBL9,WBL8,WBL7,WBL6,WBL5,WBL4,WBL3,WBL2,WBL1,WBL0}
C {lab_pin.sym} 1520 890 0 1 {name=l_v5 lab=WBLB15,WBLB14,WBLB13,WBLB12,WBLB11,WBLB10,WBLB9,WBLB8,WBLB7,WBLB6,WBLB5,WBLB4,WBLB3,WBLB2,WBLB1,WBLB0}
C {lab_pin.sym} 1520 910 0 1 {name=l_v6 lab=VDD}
C {lab_pin.sym} 1520 930 0 1 {name=l_v7 lab=VSS}
C {dout_latch.sym} 3000 900 0 0 {name=xdout15,xdout14,xdout13,xdout12,xdout11,xdout10,xdout9,xdout8,xdout7,xdout6,xdout5,xdout4,xdout3,xdout2,xdout1,xdout0}
C {lab_pin.sym} 2880 880 0 0 {name=l_u1 lab=SA_OUT15,SA_OUT14,SA_OUT13,SA_OUT12,SA_OUT11,SA_OUT10,SA_OUT9,SA_OUT8,SA_OUT7,SA_OUT6,SA_OUT5,SA_OUT4,SA_OUT3,SA_OUT2,SA_OUT1,SA_OUT0}
C {lab_pin.sym} 2880 900 0 0 {name=l_u2 lab=Q_EN}
C {lab_pin.sym} 3120 880 0 1 {name=l_u3 lab=Q15,Q14,Q13,Q12,Q11,Q10,Q9,Q8,Q7,Q6,Q5,Q4,Q3,Q2,Q1,Q0}
C {lab_pin.sym} 3120 900 0 1 {name=l_u4 lab=VDD}
C {lab_pin.sym} 3120 920 0 1 {name=l_u5 lab=VSS}
T {estimated wire loads along the write drivers and output latches;
the word lines and the column nets are in the extracted columns} 0 1250 0 0 0.25 0.25 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1000 1400 0 0 {name=c_q_en
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1000 1370 0 0 {name=l_s4 lab=Q_EN}
C {lab_pin.sym} 1000 1430 0 0 {name=l_s5 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=c_clkb
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1200 1370 0 0 {name=l_s6 lab=CLKB}
C {lab_pin.sym} 1200 1430 0 0 {name=l_s7 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1400 0 0 {name=c_wr_ph
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1400 1370 0 0 {name=l_s8 lab=WR_PH}
C {lab_pin.sym} 1400 1430 0 0 {name=l_s9 lab=VSS}
C {lab_pin.sym} 620 -110 0 1 {name=l_w0 lab=RWL0}
C {lab_pin.sym} 620 210 0 1 {name=l_ww0 lab=WWL0}
C {lab_pin.sym} 620 -90 0 1 {name=l_w1 lab=RWL1}
C {lab_pin.sym} 620 230 0 1 {name=l_ww1 lab=WWL1}
C {lab_pin.sym} 620 -70 0 1 {name=l_w2 lab=RWL2}
C {lab_pin.sym} 620 250 0 1 {name=l_ww2 lab=WWL2}
C {lab_pin.sym} 620 -50 0 1 {name=l_w3 lab=RWL3}
C {lab_pin.sym} 620 270 0 1 {name=l_ww3 lab=WWL3}
C {lab_pin.sym} 620 -30 0 1 {name=l_w4 lab=RWL4}
C {lab_pin.sym} 620 290 0 1 {name=l_ww4 lab=WWL4}
C {lab_pin.sym} 620 -10 0 1 {name=l_w5 lab=RWL5}
C {lab_pin.sym} 620 310 0 1 {name=l_ww5 lab=WWL5}
C {lab_pin.sym} 620 10 0 1 {name=l_w6 lab=RWL6}
C {lab_pin.sym} 620 330 0 1 {name=l_ww6 lab=WWL6}
C {lab_pin.sym} 620 30 0 1 {name=l_w7 lab=RWL7}
C {lab_pin.sym} 620 350 0 1 {name=l_ww7 lab=WWL7}
C {lab_pin.sym} 620 50 0 1 {name=l_w8 lab=RWL8}
C {lab_pin.sym} 620 370 0 1 {name=l_ww8 lab=WWL8}
C {lab_pin.sym} 620 70 0 1 {name=l_w9 lab=RWL9}
C {lab_pin.sym} 620 390 0 1 {name=l_ww9 lab=WWL9}
C {lab_pin.sym} 620 90 0 1 {name=l_w10 lab=RWL10}
C {lab_pin.sym} 620 410 0 1 {name=l_ww10 lab=WWL10}
C {lab_pin.sym} 620 110 0 1 {name=l_w11 lab=RWL11}
C {lab_pin.sym} 620 430 0 1 {name=l_ww11 lab=WWL11}
C {lab_pin.sym} 620 130 0 1 {name=l_w12 lab=RWL12}
C {lab_pin.sym} 620 450 0 1 {name=l_ww12 lab=WWL12}
C {lab_pin.sym} 620 150 0 1 {name=l_w13 lab=RWL13}
C {lab_pin.sym} 620 470 0 1 {name=l_ww13 lab=WWL13}
C {lab_pin.sym} 620 170 0 1 {name=l_w14 lab=RWL14}
C {lab_pin.sym} 620 490 0 1 {name=l_ww14 lab=WWL14}
C {lab_pin.sym} 620 190 0 1 {name=l_w15 lab=RWL15}
C {lab_pin.sym} 620 510 0 1 {name=l_ww15 lab=WWL15}
