v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control} -2600 -1900 0 0 0.6 0.6 {}
T {close the latches} -2200 -1760 0 0 0.3 0.3 {}
T {CLKB is a NOR of CLK and LATE: CLK closes the
latches at once for hold, LATE keeps them closed
until both phases have ended. The PMOS stack drives
sixteen data latches and 20 fF of line.} -2200 -1260 0 0 0.2 0.2 {layer=13}
T {CLKB_N feeds six
pass gates and keepers} -1740 -1260 0 0 0.2 0.2 {layer=13}
T {latch the inputs} -1560 -1060 0 0 0.3 0.3 {}
T {WE_L and A_L drive one inverter
and four NAND2 inputs; long PMOS,
since they rest low} -1000 -600 0 0 0.2 0.2 {layer=13}
T {decode the access} -700 -1220 0 0 0.3 0.3 {}
T {static during the low phase of CLK,
so small devices; long PMOS} -700 -760 0 0 0.2 0.2 {layer=13}
T {open the read phase} -100 -1300 0 0 0.3 0.3 {}
T {SA_EN in the OR holds RD_PH past a falling CLK,
so the wordline falls only after the amplifiers
are off. The wide OAI drives the RD_PH driver,
which reaches sixteen NAND3 inputs and 10 fF
in 0.15 ns from CLK at ss.} -100 -780 0 0 0.2 0.2 {layer=13}
T {open the write phase} -100 -650 0 0 0.3 0.3 {}
T {WR_PH drives sixteen NAND3, sixteen
write drivers and 10 fF} 300 -200 0 0 0.2 0.2 {layer=13}
T {delay the phase ends} 820 -1300 0 0 0.3 0.3 {}
T {three inverters each: PRE_N and CLKB wait for these
copies, so the wordlines are down before precharge
starts and the latches open. Short delay, long PMOS.} 820 -880 0 0 0.2 0.2 {layer=13}
T {LATE drives the CLKB gate} 1500 -480 0 0 0.2 0.2 {layer=13}
T {release and restore precharge} 1500 -1820 0 0 0.3 0.3 {}
T {PRE_N drives sixteen precharge
gates of 1 um and 20 fF} 2100 -1080 0 0 0.2 0.2 {layer=13}
T {time the amplifier and latch enables} -1600 60 0 0 0.3 0.3 {}
T {Every even stage after SD2 is a NOR with RD_C, so the chain clears within
two gate delays of RD_PH falling. RD_D and QS end on NOR stages, QE_N and QE_LATE_N
on inverters, so each tap is already the sense that its gate uses. Minimum stages,
0.3 um before a tap, 0.6 um at a tap.} -1600 100 0 0 0.2 0.2 {layer=13}
T {sense, 4 stages: RD_C, SD2
and x_sense. Set at sf and ss,
where the bitline is slowest: 187 mV
of SA_EN margin at sf (extracted)
and the read at ss inside the 2.0 ns
high phase at 250 MHz.} -1560 560 0 0 0.2 0.2 {layer=13}
T {decide, 14 stages: six pairs in
x_decide[5:0] and x_qs. Set at ff on
the extracted column, whose decision
takes about 1.7 times the schematic's.
Q_EN opens 55 ps after the latest
decision at ff. Each pair is two
stages: to change the count, change
the range of x_decide and the two bus
labels beside it.} -840 560 0 0 0.2 0.2 {layer=13}
T {pulse, 5 stages: x_pulse, SD21,
SD22, SD23. Set at ff, where the
latch pulse is shortest.} 180 560 0 0 0.2 0.2 {layer=13}
T {late, 2 stages: SD24 and SD25.
SA_EN falls two stages after the
latch pulse ends, so the amplifier
tails conduct only until Q is held.} 1360 560 0 0 0.2 0.2 {layer=13}
T {enable the amplifiers} 2100 120 0 0 0.3 0.3 {}
T {Q_EN in the OR keeps SA_EN up past a falling
CLK until the output latches have closed. SA_EN
drives sixteen amplifiers of 3 fF and 20 fF.} 2100 720 0 0 0.2 0.2 {layer=13}
T {pulse the output latches} 1980 900 0 0 0.3 0.3 {}
T {Q_EN drives sixteen output
latches of 3 fF and 20 fF} 2500 1420 0 0 0.2 0.2 {layer=13}
C {ipin.sym} -2400 -1550 0 0 {name=p0 lab=CLK}
C {ipin.sym} -1600 -920 0 0 {name=p1 lab=CS}
C {ipin.sym} -1600 -720 0 0 {name=p2 lab=WE}
C {ipin.sym} -1700 -300 0 0 {name=p3 lab=A0}
C {ipin.sym} -1700 -280 0 0 {name=p4 lab=A1}
C {ipin.sym} -1700 -260 0 0 {name=p5 lab=A2}
C {ipin.sym} -1700 -240 0 0 {name=p6 lab=A3}
C {opin.sym} 3100 -300 0 0 {name=p7 lab=A_L0}
C {opin.sym} 3100 -280 0 0 {name=p8 lab=A_L1}
C {opin.sym} 3100 -260 0 0 {name=p9 lab=A_L2}
C {opin.sym} 3100 -240 0 0 {name=p10 lab=A_L3}
C {opin.sym} 3100 -200 0 0 {name=p11 lab=CLKB}
C {opin.sym} 3100 -180 0 0 {name=p12 lab=RD_PH}
C {opin.sym} 3100 -160 0 0 {name=p13 lab=WR_PH}
C {opin.sym} 3100 -140 0 0 {name=p14 lab=PRE_N}
C {opin.sym} 3100 -120 0 0 {name=p15 lab=SA_EN}
C {opin.sym} 3100 -100 0 0 {name=p16 lab=Q_EN}
C {iopin.sym} 3100 -60 0 0 {name=p17 lab=VDD}
C {iopin.sym} 3100 -40 0 0 {name=p18 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -1550 0 0 {name=MP_CLKB_clk l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -1460 0 0 {name=MP_CLKB_late l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -1340 0 0 {name=MN_CLKB_late l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2120 -1340 0 0 {name=MN_CLKB_clk l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1980 -1580 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -1980 -1550 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -1980 -1460 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -1980 -1340 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -1980 -1310 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -2100 -1340 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -2100 -1310 0 1 {name=l7 lab=VSS}
N -1980 -1520 -1980 -1490 {lab=CLKB_p}
N -1980 -1430 -1980 -1370 {lab=CLKB}
N -2100 -1370 -1980 -1370 {lab=CLKB}
N -2020 -1460 -2020 -1340 {lab=LATE}
N -2200 -1400 -2020 -1400 {lab=LATE}
C {lab_pin.sym} -2200 -1400 0 0 {name=l8 lab=LATE}
N -2140 -1550 -2020 -1550 {lab=CLK}
N -2140 -1550 -2140 -1340 {lab=CLK}
N -2400 -1550 -2140 -1550 {lab=CLK}
N -1980 -1400 -1720 -1400 {lab=CLKB}
C {lab_pin.sym} -1850 -1400 0 0 {name=l9 lab=CLKB}

C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -1460 0 0 {name=MP_CLKB_N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -1340 0 0 {name=MN_CLKB_N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1680 -1490 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -1680 -1460 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -1680 -1340 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -1680 -1310 0 1 {name=l13 lab=VSS}
N -1720 -1460 -1720 -1340 {lab=CLKB}
N -1680 -1430 -1680 -1370 {lab=CLKB_N}
N -1680 -1400 -1620 -1400 {lab=CLKB_N}
C {lab_pin.sym} -1620 -1400 0 1 {name=l14 lab=CLKB_N}

C {input_latch.sym} -1300 -900 0 0 {name=x_cs}
N -1600 -920 -1420 -920 {lab=CS}
N -1460 -900 -1420 -900 {lab=CLKB}
C {lab_pin.sym} -1460 -900 0 0 {name=l15 lab=CLKB}
N -1460 -880 -1420 -880 {lab=CLKB_N}
C {lab_pin.sym} -1460 -880 0 0 {name=l16 lab=CLKB_N}
N -1180 -920 -1100 -920 {lab=CS_LN}
C {lab_pin.sym} -1100 -920 0 1 {name=l17 lab=CS_LN}
C {lab_pin.sym} -1180 -900 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -1180 -880 0 1 {name=l19 lab=VSS}

C {input_latch.sym} -1300 -700 0 0 {name=x_we}
N -1600 -720 -1420 -720 {lab=WE}
N -1460 -700 -1420 -700 {lab=CLKB}
C {lab_pin.sym} -1460 -700 0 0 {name=l20 lab=CLKB}
N -1460 -680 -1420 -680 {lab=CLKB_N}
C {lab_pin.sym} -1460 -680 0 0 {name=l21 lab=CLKB_N}
N -1180 -720 -920 -720 {lab=WE_LN}
C {lab_pin.sym} -1080 -720 0 0 {name=l22 lab=WE_LN}
C {lab_pin.sym} -1180 -700 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -1180 -680 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -780 0 0 {name=MP_WE_q l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -660 0 0 {name=MN_WE_q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -810 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -880 -780 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -880 -660 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -880 -630 0 1 {name=l28 lab=VSS}
N -920 -780 -920 -660 {lab=WE_LN}
N -880 -750 -880 -690 {lab=WE_L}
N -880 -720 -820 -720 {lab=WE_L}
C {lab_pin.sym} -820 -720 0 1 {name=l29 lab=WE_L}

C {input_latch.sym} -1300 -400 0 0 {name=x_a3,x_a2,x_a1,x_a0}
N -1500 -420 -1420 -420 {lab=A3,A2,A1,A0}
C {lab_pin.sym} -1500 -420 0 0 {name=l30 lab=A3,A2,A1,A0}
N -1460 -400 -1420 -400 {lab=CLKB}
C {lab_pin.sym} -1460 -400 0 0 {name=l31 lab=CLKB}
N -1460 -380 -1420 -380 {lab=CLKB_N}
C {lab_pin.sym} -1460 -380 0 0 {name=l32 lab=CLKB_N}
N -1180 -420 -920 -420 {lab=A_LN3,A_LN2,A_LN1,A_LN0}
C {lab_pin.sym} -1080 -420 0 0 {name=l33 lab=A_LN3,A_LN2,A_LN1,A_LN0}
C {lab_pin.sym} -1180 -400 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -1180 -380 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -480 0 0 {name=MP_A_q[3:0] l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -360 0 0 {name=MN_A_q[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -510 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} -880 -480 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -880 -360 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} -880 -330 0 1 {name=l39 lab=VSS}
N -920 -480 -920 -360 {lab=A_LN3,A_LN2,A_LN1,A_LN0}
N -880 -450 -880 -390 {lab=A_L3,A_L2,A_L1,A_L0}
N -880 -420 -820 -420 {lab=A_L3,A_L2,A_L1,A_L0}
C {lab_pin.sym} -820 -420 0 1 {name=l40 lab=A_L3,A_L2,A_L1,A_L0}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 -1050 0 0 {name=MP_RDSEL_1 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -960 0 0 {name=MP_RDSEL_0 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -840 0 0 {name=MN_RDSEL_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -840 0 0 {name=MN_RDSEL_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -1080 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -480 -1050 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -480 -960 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} -480 -840 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} -480 -810 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} -600 -840 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} -600 -810 0 1 {name=l47 lab=VSS}
N -480 -1020 -480 -990 {lab=RDSEL_s0}
N -480 -930 -480 -870 {lab=RDSEL}
N -600 -870 -480 -870 {lab=RDSEL}
N -520 -960 -520 -840 {lab=CS_LN}
N -700 -900 -520 -900 {lab=CS_LN}
C {lab_pin.sym} -700 -900 0 0 {name=l48 lab=CS_LN}
N -640 -1050 -520 -1050 {lab=WE_L}
N -640 -1050 -640 -840 {lab=WE_L}
N -700 -1050 -640 -1050 {lab=WE_L}
C {lab_pin.sym} -700 -1050 0 0 {name=l49 lab=WE_L}
N -480 -900 -400 -900 {lab=RDSEL}
C {lab_pin.sym} -400 -900 0 1 {name=l50 lab=RDSEL}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 -550 0 0 {name=MP_WRSEL_1 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -460 0 0 {name=MP_WRSEL_0 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -340 0 0 {name=MN_WRSEL_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -340 0 0 {name=MN_WRSEL_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -580 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} -480 -550 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} -480 -460 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -480 -340 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} -480 -310 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -600 -340 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} -600 -310 0 1 {name=l57 lab=VSS}
N -480 -520 -480 -490 {lab=WRSEL_s0}
N -480 -430 -480 -370 {lab=WRSEL}
N -600 -370 -480 -370 {lab=WRSEL}
N -520 -460 -520 -340 {lab=CS_LN}
N -700 -400 -520 -400 {lab=CS_LN}
C {lab_pin.sym} -700 -400 0 0 {name=l58 lab=CS_LN}
N -640 -550 -520 -550 {lab=WE_LN}
N -640 -550 -640 -340 {lab=WE_LN}
N -700 -550 -640 -550 {lab=WE_LN}
C {lab_pin.sym} -700 -550 0 0 {name=l59 lab=WE_LN}
N -480 -400 -400 -400 {lab=WRSEL}
C {lab_pin.sym} -400 -400 0 1 {name=l60 lab=WRSEL}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1150 0 0 {name=MP_RD_PH_N_b l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1060 0 0 {name=MP_RD_PH_N_a l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -1060 0 0 {name=MP_RD_PH_N_c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -940 0 0 {name=MN_RD_PH_N_a l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -940 0 0 {name=MN_RD_PH_N_b l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -850 0 0 {name=MN_RD_PH_N_c l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -1180 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 120 -1150 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 120 -1060 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 240 -1090 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 240 -1060 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 120 -940 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 0 -940 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 120 -850 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 120 -820 0 1 {name=l69 lab=VSS}
N 120 -1120 120 -1090 {lab=RD_PH_N_p}
N 120 -1030 240 -1030 {lab=RD_PH_N}
N 120 -1030 120 -970 {lab=RD_PH_N}
N 0 -970 120 -970 {lab=RD_PH_N}
N 0 -910 0 -895 {lab=RD_PH_N_n}
N 0 -895 120 -895 {lab=RD_PH_N_n}
N 120 -910 120 -880 {lab=RD_PH_N_n}
N 80 -1060 80 -940 {lab=SA_EN}
N -100 -1000 80 -1000 {lab=SA_EN}
C {lab_pin.sym} -100 -1000 0 0 {name=l70 lab=SA_EN}
N -40 -1150 80 -1150 {lab=CLK}
N -40 -1150 -40 -940 {lab=CLK}
N -100 -1150 -40 -1150 {lab=CLK}
C {lab_pin.sym} -100 -1150 0 0 {name=l71 lab=CLK}
N -100 -850 80 -850 {lab=RDSEL}
C {lab_pin.sym} -100 -850 0 0 {name=l72 lab=RDSEL}
N 160 -1060 200 -1060 {lab=RDSEL}
C {lab_pin.sym} 160 -1060 0 0 {name=l73 lab=RDSEL}
N 240 -1030 240 -1000 {lab=RD_PH_N}
N 240 -1000 480 -1000 {lab=RD_PH_N}
C {lab_pin.sym} 330 -1000 0 0 {name=l74 lab=RD_PH_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1060 0 0 {name=MP_RD_PH l=0.18u w=10.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -940 0 0 {name=MN_RD_PH l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -1090 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 520 -1060 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 520 -940 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 520 -910 0 1 {name=l78 lab=VSS}
N 480 -1060 480 -940 {lab=RD_PH_N}
N 520 -1030 520 -970 {lab=RD_PH}
N 520 -1000 880 -1000 {lab=RD_PH}
C {lab_pin.sym} 640 -1000 0 0 {name=l79 lab=RD_PH}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1060 0 0 {name=MP_RDT1 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -940 0 0 {name=MN_RDT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -1090 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 920 -1060 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 920 -940 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 920 -910 0 1 {name=l83 lab=VSS}
N 880 -1060 880 -940 {lab=RD_PH}
N 920 -1030 920 -970 {lab=RDT1}
N 920 -1000 1040 -1000 {lab=RDT1}
C {lab_pin.sym} 980 -1000 0 0 {name=l84 lab=RDT1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -1060 0 0 {name=MP_RDT2 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -940 0 0 {name=MN_RDT2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -1090 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1080 -1060 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1080 -940 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1080 -910 0 1 {name=l88 lab=VSS}
N 1040 -1060 1040 -940 {lab=RDT1}
N 1080 -1030 1080 -970 {lab=RDT2}
N 1080 -1000 1200 -1000 {lab=RDT2}
C {lab_pin.sym} 1140 -1000 0 0 {name=l89 lab=RDT2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -1060 0 0 {name=MP_RDT3 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -940 0 0 {name=MN_RDT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -1090 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1240 -1060 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1240 -940 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1240 -910 0 1 {name=l93 lab=VSS}
N 1200 -1060 1200 -940 {lab=RDT2}
N 1240 -1030 1240 -970 {lab=RDL_N}
N 1240 -1000 1320 -1000 {lab=RDL_N}
C {lab_pin.sym} 1320 -1000 0 1 {name=l94 lab=RDL_N}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -460 0 0 {name=MP_WR_PH_N_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -460 0 0 {name=MP_WR_PH_N_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -340 0 0 {name=MN_WR_PH_N_0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -250 0 0 {name=MN_WR_PH_N_1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -490 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 120 -460 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 0 -490 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 0 -460 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 120 -340 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 120 -250 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 120 -220 0 1 {name=l101 lab=VSS}
N 0 -430 120 -430 {lab=WR_PH_N}
N 120 -430 120 -370 {lab=WR_PH_N}
N 120 -310 120 -280 {lab=WR_PH_N_s0}
N 80 -460 80 -340 {lab=CLK}
N -100 -400 80 -400 {lab=CLK}
C {lab_pin.sym} -100 -400 0 0 {name=l102 lab=CLK}
N -40 -460 -40 -250 {lab=WRSEL}
N -40 -250 80 -250 {lab=WRSEL}
N -100 -250 -40 -250 {lab=WRSEL}
C {lab_pin.sym} -100 -250 0 0 {name=l103 lab=WRSEL}
N 120 -400 380 -400 {lab=WR_PH_N}
C {lab_pin.sym} 250 -400 0 0 {name=l104 lab=WR_PH_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -460 0 0 {name=MP_WR_PH l=0.18u w=5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -340 0 0 {name=MN_WR_PH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -490 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 420 -460 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 420 -340 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 420 -310 0 1 {name=l108 lab=VSS}
N 380 -460 380 -340 {lab=WR_PH_N}
N 420 -430 420 -370 {lab=WR_PH}
N 420 -400 880 -400 {lab=WR_PH}
C {lab_pin.sym} 640 -400 0 0 {name=l109 lab=WR_PH}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -460 0 0 {name=MP_WRT1 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -340 0 0 {name=MN_WRT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -490 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 920 -460 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 920 -340 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 920 -310 0 1 {name=l113 lab=VSS}
N 880 -460 880 -340 {lab=WR_PH}
N 920 -430 920 -370 {lab=WRT1}
N 920 -400 1040 -400 {lab=WRT1}
C {lab_pin.sym} 980 -400 0 0 {name=l114 lab=WRT1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -460 0 0 {name=MP_WRT2 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -340 0 0 {name=MN_WRT2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -490 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1080 -460 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 1080 -340 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1080 -310 0 1 {name=l118 lab=VSS}
N 1040 -460 1040 -340 {lab=WRT1}
N 1080 -430 1080 -370 {lab=WRT2}
N 1080 -400 1200 -400 {lab=WRT2}
C {lab_pin.sym} 1140 -400 0 0 {name=l119 lab=WRT2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -460 0 0 {name=MP_WRT3 l=0.18u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -340 0 0 {name=MN_WRT3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -490 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 1240 -460 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1240 -340 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1240 -310 0 1 {name=l123 lab=VSS}
N 1200 -460 1200 -340 {lab=WRT2}
N 1240 -430 1240 -370 {lab=WRL_N}
N 1240 -400 1320 -400 {lab=WRL_N}
C {lab_pin.sym} 1320 -400 0 1 {name=l124 lab=WRL_N}

C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -760 0 0 {name=MP_LATE_0 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -760 0 0 {name=MP_LATE_1 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -640 0 0 {name=MN_LATE_0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -550 0 0 {name=MN_LATE_1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -790 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1720 -760 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 1600 -790 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1600 -760 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1720 -640 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1720 -550 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1720 -520 0 1 {name=l131 lab=VSS}
N 1600 -730 1720 -730 {lab=LATE}
N 1720 -730 1720 -670 {lab=LATE}
N 1720 -610 1720 -580 {lab=LATE_s0}
N 1680 -760 1680 -640 {lab=RDL_N}
N 1500 -700 1680 -700 {lab=RDL_N}
C {lab_pin.sym} 1500 -700 0 0 {name=l132 lab=RDL_N}
N 1560 -760 1560 -550 {lab=WRL_N}
N 1560 -550 1680 -550 {lab=WRL_N}
N 1500 -550 1560 -550 {lab=WRL_N}
C {lab_pin.sym} 1500 -550 0 0 {name=l133 lab=WRL_N}
N 1720 -700 1820 -700 {lab=LATE}
C {lab_pin.sym} 1820 -700 0 1 {name=l134 lab=LATE}

C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1650 0 0 {name=MP_RDP_N_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1560 0 0 {name=MP_RDP_N_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -1560 0 0 {name=MP_RDP_N_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -1440 0 0 {name=MN_RDP_N_a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -1440 0 0 {name=MN_RDP_N_b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -1350 0 0 {name=MN_RDP_N_c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -1680 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1720 -1650 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1720 -1560 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1840 -1590 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 1840 -1560 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1720 -1440 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1600 -1440 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1720 -1350 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1720 -1320 0 1 {name=l143 lab=VSS}
N 1720 -1620 1720 -1590 {lab=RDP_N_p}
N 1720 -1530 1840 -1530 {lab=RDP_N}
N 1720 -1530 1720 -1470 {lab=RDP_N}
N 1600 -1470 1720 -1470 {lab=RDP_N}
N 1600 -1410 1600 -1395 {lab=RDP_N_n}
N 1600 -1395 1720 -1395 {lab=RDP_N_n}
N 1720 -1410 1720 -1380 {lab=RDP_N_n}
N 1680 -1560 1680 -1440 {lab=SA_EN}
N 1500 -1500 1680 -1500 {lab=SA_EN}
C {lab_pin.sym} 1500 -1500 0 0 {name=l144 lab=SA_EN}
N 1560 -1650 1680 -1650 {lab=CLK}
N 1560 -1650 1560 -1440 {lab=CLK}
N 1500 -1650 1560 -1650 {lab=CLK}
C {lab_pin.sym} 1500 -1650 0 0 {name=l145 lab=CLK}
N 1500 -1350 1680 -1350 {lab=RDSEL}
C {lab_pin.sym} 1500 -1350 0 0 {name=l146 lab=RDSEL}
N 1760 -1560 1800 -1560 {lab=RDSEL}
C {lab_pin.sym} 1760 -1560 0 0 {name=l147 lab=RDSEL}
N 1840 -1530 1840 -1500 {lab=RDP_N}
N 1840 -1500 2160 -1500 {lab=RDP_N}
C {lab_pin.sym} 1960 -1500 0 0 {name=l148 lab=RDP_N}

C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -1360 0 0 {name=MP_PRE_N_0 l=0.18u w=3.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -1360 0 0 {name=MP_PRE_N_1 l=0.18u w=3.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -1240 0 0 {name=MN_PRE_N_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -1150 0 0 {name=MN_PRE_N_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -1390 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 2320 -1360 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 2200 -1390 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 2200 -1360 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 2320 -1240 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 2320 -1150 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 2320 -1120 0 1 {name=l155 lab=VSS}
N 2200 -1330 2320 -1330 {lab=PRE_N}
N 2320 -1330 2320 -1270 {lab=PRE_N}
N 2320 -1210 2320 -1180 {lab=PRE_N_s0}
N 2280 -1360 2280 -1240 {lab=RDL_N}
N 2100 -1300 2280 -1300 {lab=RDL_N}
C {lab_pin.sym} 2100 -1300 0 0 {name=l156 lab=RDL_N}
N 2160 -1500 2160 -1360 {lab=RDP_N}
N 2160 -1360 2160 -1150 {lab=RDP_N}
N 2160 -1150 2280 -1150 {lab=RDP_N}
N 2320 -1300 2420 -1300 {lab=PRE_N}
C {lab_pin.sym} 2420 -1300 0 1 {name=l157 lab=PRE_N}

C {sg13g2_pr/sg13_lv_pmos.sym} -1500 340 0 0 {name=MP_RD_C l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 460 0 0 {name=MN_RD_C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1480 310 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} -1480 340 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} -1480 460 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} -1480 490 0 1 {name=l161 lab=VSS}
N -1520 340 -1520 460 {lab=RD_PH}
N -1580 400 -1520 400 {lab=RD_PH}
C {lab_pin.sym} -1580 400 0 0 {name=l162 lab=RD_PH}
N -1480 370 -1480 430 {lab=RD_C}
N -1480 400 -1360 400 {lab=RD_C}
C {lab_pin.sym} -1420 400 0 0 {name=l163 lab=RD_C}
C {sg13g2_pr/sg13_lv_pmos.sym} -1340 340 0 0 {name=MP_SD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1340 460 0 0 {name=MN_SD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1320 310 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} -1320 340 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} -1320 460 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} -1320 490 0 1 {name=l167 lab=VSS}
N -1360 340 -1360 460 {lab=RD_C}
N -1320 370 -1320 430 {lab=SD2}
N -1320 400 -1220 400 {lab=SD2}
C {lab_pin.sym} -1270 400 0 0 {name=l168 lab=SD2}

C {delay_tap.sym} -1100 420 0 0 {name=x_sense}
C {lab_pin.sym} -1220 420 0 0 {name=l169 lab=RD_C}
N -980 400 -900 400 {lab=RD_D}
C {lab_pin.sym} -900 400 0 1 {name=l170 lab=RD_D}
C {lab_pin.sym} -980 420 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} -980 440 0 1 {name=l172 lab=VSS}

C {delay_pair.sym} -600 420 0 0 {name=x_decide[5:0]}
N -800 400 -720 400 {lab=DEC5,DEC4,DEC3,DEC2,DEC1,RD_D}
C {lab_pin.sym} -800 400 0 0 {name=l173 lab=DEC5,DEC4,DEC3,DEC2,DEC1,RD_D}
C {lab_pin.sym} -720 420 0 0 {name=l174 lab=RD_C}
N -480 400 -400 400 {lab=DECIDE,DEC5,DEC4,DEC3,DEC2,DEC1}
C {lab_pin.sym} -400 400 0 1 {name=l175 lab=DECIDE,DEC5,DEC4,DEC3,DEC2,DEC1}
C {lab_pin.sym} -480 420 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} -480 440 0 1 {name=l177 lab=VSS}

C {delay_tap.sym} -100 420 0 0 {name=x_qs}
N -300 400 -220 400 {lab=DECIDE}
C {lab_pin.sym} -300 400 0 0 {name=l178 lab=DECIDE}
C {lab_pin.sym} -220 420 0 0 {name=l179 lab=RD_C}
N 20 400 180 400 {lab=QS}
C {lab_pin.sym} 100 400 0 0 {name=l180 lab=QS}
C {lab_pin.sym} 20 420 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l182 lab=VSS}

C {delay_pair.sym} 300 420 0 0 {name=x_pulse}
C {lab_pin.sym} 180 420 0 0 {name=l183 lab=RD_C}
C {lab_pin.sym} 420 420 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 420 440 0 1 {name=l185 lab=VSS}
N 420 400 560 400 {lab=SD20}
C {lab_pin.sym} 490 400 0 0 {name=l186 lab=SD20}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 340 0 0 {name=MP_SD21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 460 0 0 {name=MN_SD21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 310 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 600 340 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 600 460 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 600 490 0 1 {name=l190 lab=VSS}
N 560 340 560 460 {lab=SD20}
N 600 370 600 430 {lab=SD21}
N 600 400 880 400 {lab=SD21}
C {lab_pin.sym} 660 400 0 0 {name=l191 lab=SD21}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=MP_SD22_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 340 0 0 {name=MP_SD22_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 460 0 0 {name=MN_SD22_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 460 0 0 {name=MN_SD22_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 920 250 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 920 340 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 920 460 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 920 490 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 800 460 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 800 490 0 1 {name=l198 lab=VSS}
N 920 280 920 310 {lab=SD22_s0}
N 920 370 920 430 {lab=SD22}
N 800 430 920 430 {lab=SD22}
N 880 340 880 460 {lab=SD21}
N 760 250 880 250 {lab=RD_C}
N 760 250 760 460 {lab=RD_C}
N 700 250 760 250 {lab=RD_C}
C {lab_pin.sym} 700 250 0 0 {name=l199 lab=RD_C}
N 920 400 1140 400 {lab=SD22}
C {lab_pin.sym} 1030 400 0 0 {name=l200 lab=SD22}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 340 0 0 {name=MP_SD23 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 460 0 0 {name=MN_SD23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 310 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1180 340 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 1180 460 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1180 490 0 1 {name=l204 lab=VSS}
N 1140 340 1140 460 {lab=SD22}
N 1180 370 1180 430 {lab=QE_N}
N 1180 400 1540 400 {lab=QE_N}
C {lab_pin.sym} 1300 400 0 0 {name=l205 lab=QE_N}

C {sg13g2_pr/sg13_lv_pmos.sym} 1560 250 0 0 {name=MP_SD24_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 340 0 0 {name=MP_SD24_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 460 0 0 {name=MN_SD24_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 460 0 0 {name=MN_SD24_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 220 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 1580 250 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1580 340 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 1580 460 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1580 490 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1460 460 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1460 490 0 1 {name=l212 lab=VSS}
N 1580 280 1580 310 {lab=SD24_s0}
N 1580 370 1580 430 {lab=SD24}
N 1460 430 1580 430 {lab=SD24}
N 1540 340 1540 460 {lab=QE_N}
N 1420 250 1540 250 {lab=RD_C}
N 1420 250 1420 460 {lab=RD_C}
N 1360 250 1420 250 {lab=RD_C}
C {lab_pin.sym} 1360 250 0 0 {name=l213 lab=RD_C}
N 1580 400 1800 400 {lab=SD24}
C {lab_pin.sym} 1690 400 0 0 {name=l214 lab=SD24}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 340 0 0 {name=MP_SD25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 460 0 0 {name=MN_SD25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 310 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 1840 340 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 1840 460 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 1840 490 0 1 {name=l218 lab=VSS}
N 1800 340 1800 460 {lab=SD24}
N 1840 370 1840 430 {lab=QE_LATE_N}
N 1840 400 1920 400 {lab=QE_LATE_N}
C {lab_pin.sym} 1920 400 0 1 {name=l219 lab=QE_LATE_N}

C {sg13g2_pr/sg13_lv_pmos.sym} 2300 250 0 0 {name=MP_SA_EN_N_b l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 340 0 0 {name=MP_SA_EN_N_a l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 340 0 0 {name=MP_SA_EN_N_c l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 340 0 0 {name=MP_SA_EN_N_d l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 460 0 0 {name=MN_SA_EN_N_c l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 550 0 0 {name=MN_SA_EN_N_a l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 550 0 0 {name=MN_SA_EN_N_b l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 640 0 0 {name=MN_SA_EN_N_d l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 220 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 2320 250 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 2320 340 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 2440 310 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 2440 340 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} 2560 310 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 2560 340 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} 2320 460 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 2320 550 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 2200 550 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 2320 640 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 2320 670 0 1 {name=l231 lab=VSS}
N 2320 280 2320 310 {lab=SA_EN_N_p}
N 2320 370 2440 370 {lab=SA_EN_N}
N 2440 370 2560 370 {lab=SA_EN_N}
N 2320 370 2320 430 {lab=SA_EN_N}
N 2320 490 2320 520 {lab=SA_EN_N_n1}
N 2200 520 2200 505 {lab=SA_EN_N_n1}
N 2200 505 2320 505 {lab=SA_EN_N_n1}
N 2320 580 2320 610 {lab=SA_EN_N_n2}
N 2200 580 2200 595 {lab=SA_EN_N_n2}
N 2200 595 2320 595 {lab=SA_EN_N_n2}
N 2100 460 2280 460 {lab=RD_D}
C {lab_pin.sym} 2100 460 0 0 {name=l232 lab=RD_D}
N 2360 340 2400 340 {lab=RD_D}
C {lab_pin.sym} 2360 340 0 0 {name=l233 lab=RD_D}
N 2240 340 2280 340 {lab=Q_EN}
C {lab_pin.sym} 2240 340 0 0 {name=l234 lab=Q_EN}
N 2240 550 2280 550 {lab=Q_EN}
C {lab_pin.sym} 2240 550 0 0 {name=l235 lab=Q_EN}
N 2240 250 2280 250 {lab=CLK}
C {lab_pin.sym} 2240 250 0 0 {name=l236 lab=CLK}
N 2100 550 2160 550 {lab=CLK}
C {lab_pin.sym} 2100 550 0 0 {name=l237 lab=CLK}
N 2480 340 2520 340 {lab=QE_LATE_N}
C {lab_pin.sym} 2480 340 0 0 {name=l238 lab=QE_LATE_N}
N 2100 640 2280 640 {lab=QE_LATE_N}
C {lab_pin.sym} 2100 640 0 0 {name=l239 lab=QE_LATE_N}
N 2560 370 2560 400 {lab=SA_EN_N}
N 2560 400 2760 400 {lab=SA_EN_N}
C {lab_pin.sym} 2660 400 0 0 {name=l240 lab=SA_EN_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 340 0 0 {name=MP_SA_EN l=0.18u w=9u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 460 0 0 {name=MN_SA_EN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 310 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 2800 340 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 2800 460 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 2800 490 0 1 {name=l244 lab=VSS}
N 2760 340 2760 460 {lab=SA_EN_N}
N 2800 370 2800 430 {lab=SA_EN}
N 2800 400 2900 400 {lab=SA_EN}
C {lab_pin.sym} 2900 400 0 1 {name=l245 lab=SA_EN}

C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1040 0 0 {name=MP_Q_EN_N_0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 1040 0 0 {name=MP_Q_EN_N_1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1040 0 0 {name=MP_Q_EN_N_2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1160 0 0 {name=MN_Q_EN_N_0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1250 0 0 {name=MN_Q_EN_N_1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1340 0 0 {name=MN_Q_EN_N_2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1010 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 2320 1040 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 2200 1010 0 1 {name=l248 lab=VDD}
C {lab_pin.sym} 2200 1040 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 2080 1010 0 1 {name=l250 lab=VDD}
C {lab_pin.sym} 2080 1040 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 2320 1160 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 2320 1250 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 2320 1340 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 2320 1370 0 1 {name=l255 lab=VSS}
N 2080 1070 2200 1070 {lab=Q_EN_N}
N 2200 1070 2320 1070 {lab=Q_EN_N}
N 2320 1070 2320 1130 {lab=Q_EN_N}
N 2320 1190 2320 1220 {lab=Q_EN_N_s0}
N 2320 1280 2320 1310 {lab=Q_EN_N_s1}
N 2280 1040 2280 1160 {lab=QS}
N 1980 1100 2280 1100 {lab=QS}
C {lab_pin.sym} 1980 1100 0 0 {name=l256 lab=QS}
N 2160 1040 2160 1250 {lab=QE_N}
N 2160 1250 2280 1250 {lab=QE_N}
N 1980 1250 2160 1250 {lab=QE_N}
C {lab_pin.sym} 1980 1250 0 0 {name=l257 lab=QE_N}
N 2040 1040 2040 1340 {lab=CLK}
N 2040 1340 2280 1340 {lab=CLK}
N 1980 1340 2040 1340 {lab=CLK}
C {lab_pin.sym} 1980 1340 0 0 {name=l258 lab=CLK}
N 2320 1100 2760 1100 {lab=Q_EN_N}
C {lab_pin.sym} 2540 1100 0 0 {name=l259 lab=Q_EN_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 1040 0 0 {name=MP_Q_EN l=0.18u w=9u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 1160 0 0 {name=MN_Q_EN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 1010 0 1 {name=l260 lab=VDD}
C {lab_pin.sym} 2800 1040 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 2800 1160 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} 2800 1190 0 1 {name=l263 lab=VSS}
N 2760 1040 2760 1160 {lab=Q_EN_N}
N 2800 1070 2800 1130 {lab=Q_EN}
N 2800 1100 2900 1100 {lab=Q_EN}
C {lab_pin.sym} 2900 1100 0 1 {name=l264 lab=Q_EN}
