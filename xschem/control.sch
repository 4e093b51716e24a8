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
pass gates and keepers} -1600 -1260 0 0 0.2 0.2 {layer=13}
T {latch the inputs} -1420 -1060 0 0 0.3 0.3 {}
T {WE_LATCHED and A_L drive one inverter
and four NAND2 inputs; long PMOS,
since they rest low} -640 -600 0 0 0.2 0.2 {layer=13}
T {decode the access} -340 -1220 0 0 0.3 0.3 {}
T {static during the low phase of CLK,
so small devices; long PMOS} -340 -760 0 0 0.2 0.2 {layer=13}
T {open the read phase} 400 -1300 0 0 0.3 0.3 {}
T {SA_EN in the OR holds RD_PH past a falling CLK,
so the wordline falls only after the amplifiers
are off. The wide OAI drives the RD_PH driver,
which reaches sixteen NAND3 inputs and 10 fF
in 0.15 ns from CLK at ss.} 400 -780 0 0 0.2 0.2 {layer=13}
T {open the write phase} 400 -650 0 0 0.3 0.3 {}
T {WR_PH drives sixteen NAND3, sixteen
write drivers and 10 fF} 1200 -200 0 0 0.2 0.2 {layer=13}
T {delay the phase ends} 1920 -1300 0 0 0.3 0.3 {}
T {three inverters each: PRE_N and CLKB wait for these
copies, so the wordlines are down before precharge
starts and the latches open. Short delay, long PMOS.} 1920 -850 0 0 0.2 0.2 {layer=13}
T {LATE drives the CLKB gate} 2940 -480 0 0 0.2 0.2 {layer=13}
T {release and restore precharge} 2940 -1820 0 0 0.3 0.3 {}
T {PRE_N drives sixteen precharge
gates of 1 um and 20 fF} 4080 -1080 0 0 0.2 0.2 {layer=13}
T {time the amplifier and latch enables} -1460 60 0 0 0.3 0.3 {}
T {Every even stage after SENSE_STAGE2 is a NOR with CHAIN_CLEAR, so the chain clears within
two gate delays of RD_PH falling. SENSE_START and LATCH_OPEN end on NOR stages, PULSE_END_N and SENSE_END_N
on inverters, so each tap is already the sense that its gate uses. Minimum stages,
0.3 um before a tap, 0.6 um at a tap.} -1460 100 0 0 0.2 0.2 {layer=13}
T {sense, 4 stages: CHAIN_CLEAR, SENSE_STAGE2
and x_sense. Set at sf and ss,
where the bitline is slowest: 187 mV
of SA_EN margin at sf (extracted)
and the read at ss inside the 2.0 ns
high phase at 250 MHz.} -1420 560 0 0 0.2 0.2 {layer=13}
T {decide, 14 stages: six pairs in
x_decide[5:0] and x_open. Set at ff on
the extracted column, whose decision
takes about 1.7 times the schematic's.
Q_EN opens 55 ps after the latest
decision at ff. Each pair is two
stages: to change the count, change
the range of x_decide and the two bus
labels beside it.} -480 560 0 0 0.2 0.2 {layer=13}
T {pulse, 5 stages: x_pulse, PULSE_STAGE3,
PULSE_STAGE4, PULSE_END_N. Set at ff, where the
latch pulse is shortest.} 1080 560 0 0 0.2 0.2 {layer=13}
T {late, 2 stages: SENSE_END_STAGE and SENSE_END_N.
SA_EN falls two stages after the
latch pulse ends, so the amplifier
tails conduct only until Q is held.} 2660 560 0 0 0.2 0.2 {layer=13}
T {enable the amplifiers} 4080 120 0 0 0.3 0.3 {}
T {Q_EN in the OR keeps SA_EN up past a falling
CLK until the output latches have closed. SA_EN
drives sixteen amplifiers of 3 fF and 20 fF.} 4080 720 0 0 0.2 0.2 {layer=13}
T {pulse the output latches} 3820 900 0 0 0.3 0.3 {}
T {Q_EN drives sixteen output
latches of 3 fF and 20 fF} 5140 1420 0 0 0.2 0.2 {layer=13}
C {ipin.sym} -2400 -1550 0 0 {name=p0 lab=CLK}
C {ipin.sym} -1460 -920 0 0 {name=p1 lab=CS}
C {ipin.sym} -1460 -720 0 0 {name=p2 lab=WE}
C {ipin.sym} -1560 -300 0 0 {name=p3 lab=A0}
C {ipin.sym} -1560 -280 0 0 {name=p4 lab=A1}
C {ipin.sym} -1560 -260 0 0 {name=p5 lab=A2}
C {ipin.sym} -1560 -240 0 0 {name=p6 lab=A3}
C {opin.sym} 5760 -300 0 0 {name=p7 lab=A_L0}
C {opin.sym} 5760 -280 0 0 {name=p8 lab=A_L1}
C {opin.sym} 5760 -260 0 0 {name=p9 lab=A_L2}
C {opin.sym} 5760 -240 0 0 {name=p10 lab=A_L3}
C {opin.sym} 5760 -200 0 0 {name=p11 lab=CLKB}
C {opin.sym} 5760 -180 0 0 {name=p12 lab=RD_PH}
C {opin.sym} 5760 -160 0 0 {name=p13 lab=WR_PH}
C {opin.sym} 5760 -140 0 0 {name=p14 lab=PRE_N}
C {opin.sym} 5760 -120 0 0 {name=p15 lab=SA_EN}
C {opin.sym} 5760 -100 0 0 {name=p16 lab=Q_EN}
C {iopin.sym} 5760 -60 0 0 {name=p17 lab=VDD}
C {iopin.sym} 5760 -40 0 0 {name=p18 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -1860 -1550 0 0 {name=MP_CLKB_clk l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1860 -1460 0 0 {name=MP_CLKB_late l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1860 -1340 0 0 {name=MN_CLKB_late l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2120 -1340 0 0 {name=MN_CLKB_clk l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1840 -1580 -1840 -1610 {lab=VDD}
C {lab_pin.sym} -1840 -1610 0 1 {name=l1 lab=VDD}
N -1840 -1550 -1770 -1550 {lab=VDD}
C {lab_pin.sym} -1770 -1550 0 1 {name=l2 lab=VDD}
N -1840 -1460 -1770 -1460 {lab=VDD}
C {lab_pin.sym} -1770 -1460 0 1 {name=l3 lab=VDD}
N -1840 -1340 -1770 -1340 {lab=VSS}
C {lab_pin.sym} -1770 -1340 0 1 {name=l4 lab=VSS}
N -1840 -1310 -1840 -1280 {lab=VSS}
C {lab_pin.sym} -1840 -1280 0 1 {name=l5 lab=VSS}
N -2100 -1340 -2030 -1340 {lab=VSS}
C {lab_pin.sym} -2030 -1340 0 1 {name=l6 lab=VSS}
N -2100 -1310 -2100 -1280 {lab=VSS}
C {lab_pin.sym} -2100 -1280 0 1 {name=l7 lab=VSS}
N -1840 -1520 -1840 -1490 {lab=CLKB_PSTACK}
N -1840 -1430 -1840 -1370 {lab=CLKB}
N -2100 -1370 -1840 -1370 {lab=CLKB}
N -1880 -1460 -1880 -1340 {lab=LATE}
N -2200 -1400 -1880 -1400 {lab=LATE}
C {lab_pin.sym} -2200 -1400 0 0 {name=l8 lab=LATE}
N -2140 -1550 -1880 -1550 {lab=CLK}
N -2140 -1550 -2140 -1340 {lab=CLK}
N -2400 -1550 -2140 -1550 {lab=CLK}
N -1840 -1400 -1580 -1400 {lab=CLKB}
C {lab_pin.sym} -1710 -1400 0 0 {name=l9 lab=CLKB}

C {sg13g2_pr/sg13_lv_pmos.sym} -1560 -1460 0 0 {name=MP_CLKB_N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1560 -1340 0 0 {name=MN_CLKB_N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1540 -1490 -1540 -1520 {lab=VDD}
C {lab_pin.sym} -1540 -1520 0 1 {name=l10 lab=VDD}
N -1540 -1460 -1470 -1460 {lab=VDD}
C {lab_pin.sym} -1470 -1460 0 1 {name=l11 lab=VDD}
N -1540 -1340 -1470 -1340 {lab=VSS}
C {lab_pin.sym} -1470 -1340 0 1 {name=l12 lab=VSS}
N -1540 -1310 -1540 -1280 {lab=VSS}
C {lab_pin.sym} -1540 -1280 0 1 {name=l13 lab=VSS}
N -1580 -1460 -1580 -1340 {lab=CLKB}
N -1540 -1430 -1540 -1370 {lab=CLKB_N}
N -1540 -1400 -1480 -1400 {lab=CLKB_N}
C {lab_pin.sym} -1480 -1400 0 1 {name=l14 lab=CLKB_N}

C {input_latch.sym} -940 -900 0 0 {name=x_cs}
N -1460 -920 -1060 -920 {lab=CS}
N -1220 -900 -1060 -900 {lab=CLKB}
C {lab_pin.sym} -1220 -900 0 0 {name=l15 lab=CLKB}
N -1220 -880 -1060 -880 {lab=CLKB_N}
C {lab_pin.sym} -1220 -880 0 0 {name=l16 lab=CLKB_N}
N -820 -920 -740 -920 {lab=CS_LATCHED_N}
C {lab_pin.sym} -740 -920 0 1 {name=l17 lab=CS_LATCHED_N}
C {lab_pin.sym} -820 -900 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -820 -880 0 1 {name=l19 lab=VSS}

C {input_latch.sym} -940 -700 0 0 {name=x_we}
N -1460 -720 -1060 -720 {lab=WE}
N -1220 -700 -1060 -700 {lab=CLKB}
C {lab_pin.sym} -1220 -700 0 0 {name=l20 lab=CLKB}
N -1220 -680 -1060 -680 {lab=CLKB_N}
C {lab_pin.sym} -1220 -680 0 0 {name=l21 lab=CLKB_N}
N -820 -720 -560 -720 {lab=WE_LATCHED_N}
N -720 -720 -720 -790 {lab=WE_LATCHED_N}
C {lab_pin.sym} -720 -790 0 0 {name=l22 lab=WE_LATCHED_N}
C {lab_pin.sym} -820 -700 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -820 -680 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -780 0 0 {name=MP_WE_q l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -660 0 0 {name=MN_WE_q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -520 -810 -520 -840 {lab=VDD}
C {lab_pin.sym} -520 -840 0 1 {name=l25 lab=VDD}
N -520 -780 -450 -780 {lab=VDD}
C {lab_pin.sym} -450 -780 0 1 {name=l26 lab=VDD}
N -520 -660 -450 -660 {lab=VSS}
C {lab_pin.sym} -450 -660 0 1 {name=l27 lab=VSS}
N -520 -630 -520 -600 {lab=VSS}
C {lab_pin.sym} -520 -600 0 1 {name=l28 lab=VSS}
N -560 -780 -560 -660 {lab=WE_LATCHED_N}
N -520 -750 -520 -690 {lab=WE_LATCHED}
N -520 -720 -460 -720 {lab=WE_LATCHED}
C {lab_pin.sym} -460 -720 0 1 {name=l29 lab=WE_LATCHED}

C {input_latch.sym} -940 -400 0 0 {name=x_a3,x_a2,x_a1,x_a0}
N -1360 -420 -1060 -420 {lab=A3,A2,A1,A0}
C {lab_pin.sym} -1360 -420 0 0 {name=l30 lab=A3,A2,A1,A0}
N -1220 -400 -1060 -400 {lab=CLKB}
C {lab_pin.sym} -1220 -400 0 0 {name=l31 lab=CLKB}
N -1220 -380 -1060 -380 {lab=CLKB_N}
C {lab_pin.sym} -1220 -380 0 0 {name=l32 lab=CLKB_N}
N -820 -420 -560 -420 {lab=A_LATCHED_N3,A_LATCHED_N2,A_LATCHED_N1,A_LATCHED_N0}
N -720 -420 -720 -490 {lab=A_LATCHED_N3,A_LATCHED_N2,A_LATCHED_N1,A_LATCHED_N0}
C {lab_pin.sym} -720 -490 0 0 {name=l33 lab=A_LATCHED_N3,A_LATCHED_N2,A_LATCHED_N1,A_LATCHED_N0}
C {lab_pin.sym} -820 -400 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -820 -380 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -480 0 0 {name=MP_A_q[3:0] l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -360 0 0 {name=MN_A_q[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -520 -510 -520 -540 {lab=VDD}
C {lab_pin.sym} -520 -540 0 1 {name=l36 lab=VDD}
N -520 -480 -450 -480 {lab=VDD}
C {lab_pin.sym} -450 -480 0 1 {name=l37 lab=VDD}
N -520 -360 -450 -360 {lab=VSS}
C {lab_pin.sym} -450 -360 0 1 {name=l38 lab=VSS}
N -520 -330 -520 -300 {lab=VSS}
C {lab_pin.sym} -520 -300 0 1 {name=l39 lab=VSS}
N -560 -480 -560 -360 {lab=A_LATCHED_N3,A_LATCHED_N2,A_LATCHED_N1,A_LATCHED_N0}
N -520 -450 -520 -390 {lab=A_L3,A_L2,A_L1,A_L0}
N -520 -420 -460 -420 {lab=A_L3,A_L2,A_L1,A_L0}
C {lab_pin.sym} -460 -420 0 1 {name=l40 lab=A_L3,A_L2,A_L1,A_L0}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1050 0 0 {name=MP_READ_SELECT_1 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -960 0 0 {name=MP_READ_SELECT_0 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -840 0 0 {name=MN_READ_SELECT_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -840 0 0 {name=MN_READ_SELECT_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -1080 20 -1110 {lab=VDD}
C {lab_pin.sym} 20 -1110 0 1 {name=l41 lab=VDD}
N 20 -1050 90 -1050 {lab=VDD}
C {lab_pin.sym} 90 -1050 0 1 {name=l42 lab=VDD}
N 20 -960 90 -960 {lab=VDD}
C {lab_pin.sym} 90 -960 0 1 {name=l43 lab=VDD}
N 20 -840 90 -840 {lab=VSS}
C {lab_pin.sym} 90 -840 0 1 {name=l44 lab=VSS}
N 20 -810 20 -780 {lab=VSS}
C {lab_pin.sym} 20 -780 0 1 {name=l45 lab=VSS}
N -240 -840 -170 -840 {lab=VSS}
C {lab_pin.sym} -170 -840 0 1 {name=l46 lab=VSS}
N -240 -810 -240 -780 {lab=VSS}
C {lab_pin.sym} -240 -780 0 1 {name=l47 lab=VSS}
N 20 -1020 20 -990 {lab=READ_SELECT_STACK1}
N 20 -930 20 -870 {lab=READ_SELECT}
N -240 -870 20 -870 {lab=READ_SELECT}
N -20 -960 -20 -840 {lab=CS_LATCHED_N}
N -340 -900 -20 -900 {lab=CS_LATCHED_N}
C {lab_pin.sym} -340 -900 0 0 {name=l48 lab=CS_LATCHED_N}
N -280 -1050 -20 -1050 {lab=WE_LATCHED}
N -280 -1050 -280 -840 {lab=WE_LATCHED}
N -340 -1050 -280 -1050 {lab=WE_LATCHED}
C {lab_pin.sym} -340 -1050 0 0 {name=l49 lab=WE_LATCHED}
N 20 -900 100 -900 {lab=READ_SELECT}
C {lab_pin.sym} 100 -900 0 1 {name=l50 lab=READ_SELECT}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 0 0 {name=MP_WRITE_SELECT_1 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MP_WRITE_SELECT_0 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=MN_WRITE_SELECT_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -340 0 0 {name=MN_WRITE_SELECT_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -580 20 -610 {lab=VDD}
C {lab_pin.sym} 20 -610 0 1 {name=l51 lab=VDD}
N 20 -550 90 -550 {lab=VDD}
C {lab_pin.sym} 90 -550 0 1 {name=l52 lab=VDD}
N 20 -460 90 -460 {lab=VDD}
C {lab_pin.sym} 90 -460 0 1 {name=l53 lab=VDD}
N 20 -340 90 -340 {lab=VSS}
C {lab_pin.sym} 90 -340 0 1 {name=l54 lab=VSS}
N 20 -310 20 -280 {lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l55 lab=VSS}
N -240 -340 -170 -340 {lab=VSS}
C {lab_pin.sym} -170 -340 0 1 {name=l56 lab=VSS}
N -240 -310 -240 -280 {lab=VSS}
C {lab_pin.sym} -240 -280 0 1 {name=l57 lab=VSS}
N 20 -520 20 -490 {lab=WRITE_SELECT_STACK1}
N 20 -430 20 -370 {lab=WRITE_SELECT}
N -240 -370 20 -370 {lab=WRITE_SELECT}
N -20 -460 -20 -340 {lab=CS_LATCHED_N}
N -340 -400 -20 -400 {lab=CS_LATCHED_N}
C {lab_pin.sym} -340 -400 0 0 {name=l58 lab=CS_LATCHED_N}
N -280 -550 -20 -550 {lab=WE_LATCHED_N}
N -280 -550 -280 -340 {lab=WE_LATCHED_N}
N -340 -550 -280 -550 {lab=WE_LATCHED_N}
C {lab_pin.sym} -340 -550 0 0 {name=l59 lab=WE_LATCHED_N}
N 20 -400 100 -400 {lab=WRITE_SELECT}
C {lab_pin.sym} 100 -400 0 1 {name=l60 lab=WRITE_SELECT}

C {sg13g2_pr/sg13_lv_pmos.sym} 740 -1150 0 0 {name=MP_RD_PH_N_b l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -1060 0 0 {name=MP_RD_PH_N_a l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -1060 0 0 {name=MP_RD_PH_N_c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -940 0 0 {name=MN_RD_PH_N_a l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -940 0 0 {name=MN_RD_PH_N_b l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -850 0 0 {name=MN_RD_PH_N_c l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 -1180 760 -1210 {lab=VDD}
C {lab_pin.sym} 760 -1210 0 1 {name=l61 lab=VDD}
N 760 -1150 830 -1150 {lab=VDD}
C {lab_pin.sym} 830 -1150 0 1 {name=l62 lab=VDD}
N 760 -1060 830 -1060 {lab=VDD}
C {lab_pin.sym} 830 -1060 0 1 {name=l63 lab=VDD}
N 1140 -1090 1140 -1120 {lab=VDD}
C {lab_pin.sym} 1140 -1120 0 1 {name=l64 lab=VDD}
N 1140 -1060 1210 -1060 {lab=VDD}
C {lab_pin.sym} 1210 -1060 0 1 {name=l65 lab=VDD}
N 760 -940 830 -940 {lab=VSS}
C {lab_pin.sym} 830 -940 0 1 {name=l66 lab=VSS}
N 500 -940 570 -940 {lab=VSS}
C {lab_pin.sym} 570 -940 0 1 {name=l67 lab=VSS}
N 760 -850 830 -850 {lab=VSS}
C {lab_pin.sym} 830 -850 0 1 {name=l68 lab=VSS}
N 760 -820 760 -790 {lab=VSS}
C {lab_pin.sym} 760 -790 0 1 {name=l69 lab=VSS}
N 760 -1120 760 -1090 {lab=RD_PH_N_PSTACK}
N 760 -1030 1140 -1030 {lab=RD_PH_N}
N 760 -1030 760 -970 {lab=RD_PH_N}
N 500 -970 760 -970 {lab=RD_PH_N}
N 500 -910 500 -895 {lab=RD_PH_N_NSTACK}
N 500 -895 760 -895 {lab=RD_PH_N_NSTACK}
N 760 -910 760 -880 {lab=RD_PH_N_NSTACK}
N 720 -1060 720 -940 {lab=SA_EN}
N 400 -1000 720 -1000 {lab=SA_EN}
C {lab_pin.sym} 400 -1000 0 0 {name=l70 lab=SA_EN}
N 460 -1150 720 -1150 {lab=CLK}
N 460 -1150 460 -940 {lab=CLK}
N 400 -1150 460 -1150 {lab=CLK}
C {lab_pin.sym} 400 -1150 0 0 {name=l71 lab=CLK}
N 400 -850 720 -850 {lab=READ_SELECT}
C {lab_pin.sym} 400 -850 0 0 {name=l72 lab=READ_SELECT}
N 1060 -1060 1100 -1060 {lab=READ_SELECT}
C {lab_pin.sym} 1060 -1060 0 0 {name=l73 lab=READ_SELECT}
N 1140 -1030 1140 -1000 {lab=RD_PH_N}
N 1140 -1000 1380 -1000 {lab=RD_PH_N}
C {lab_pin.sym} 1230 -1000 0 0 {name=l74 lab=RD_PH_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1060 0 0 {name=MP_RD_PH l=0.18u w=10.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -940 0 0 {name=MN_RD_PH l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -1090 1420 -1120 {lab=VDD}
C {lab_pin.sym} 1420 -1120 0 1 {name=l75 lab=VDD}
N 1420 -1060 1490 -1060 {lab=VDD}
C {lab_pin.sym} 1490 -1060 0 1 {name=l76 lab=VDD}
N 1420 -940 1490 -940 {lab=VSS}
C {lab_pin.sym} 1490 -940 0 1 {name=l77 lab=VSS}
N 1420 -910 1420 -880 {lab=VSS}
C {lab_pin.sym} 1420 -880 0 1 {name=l78 lab=VSS}
N 1380 -1060 1380 -940 {lab=RD_PH_N}
N 1420 -1030 1420 -970 {lab=RD_PH}
N 1420 -1000 1980 -1000 {lab=RD_PH}
C {lab_pin.sym} 1600 -1000 0 0 {name=l79 lab=RD_PH}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1060 0 0 {name=MP_READ_LATE1 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -940 0 0 {name=MN_READ_LATE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -1090 2020 -1120 {lab=VDD}
C {lab_pin.sym} 2020 -1120 0 1 {name=l80 lab=VDD}
N 2020 -1060 2090 -1060 {lab=VDD}
C {lab_pin.sym} 2090 -1060 0 1 {name=l81 lab=VDD}
N 2020 -940 2090 -940 {lab=VSS}
C {lab_pin.sym} 2090 -940 0 1 {name=l82 lab=VSS}
N 2020 -910 2020 -880 {lab=VSS}
C {lab_pin.sym} 2020 -880 0 1 {name=l83 lab=VSS}
N 1980 -1060 1980 -940 {lab=RD_PH}
N 2020 -1030 2020 -970 {lab=READ_LATE1}
N 2020 -1000 2240 -1000 {lab=READ_LATE1}
C {lab_pin.sym} 2180 -1000 0 0 {name=l84 lab=READ_LATE1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -1060 0 0 {name=MP_READ_LATE2 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -940 0 0 {name=MN_READ_LATE2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2280 -1090 2280 -1120 {lab=VDD}
C {lab_pin.sym} 2280 -1120 0 1 {name=l85 lab=VDD}
N 2280 -1060 2350 -1060 {lab=VDD}
C {lab_pin.sym} 2350 -1060 0 1 {name=l86 lab=VDD}
N 2280 -940 2350 -940 {lab=VSS}
C {lab_pin.sym} 2350 -940 0 1 {name=l87 lab=VSS}
N 2280 -910 2280 -880 {lab=VSS}
C {lab_pin.sym} 2280 -880 0 1 {name=l88 lab=VSS}
N 2240 -1060 2240 -940 {lab=READ_LATE1}
N 2280 -1030 2280 -970 {lab=READ_LATE2}
N 2280 -1000 2500 -1000 {lab=READ_LATE2}
C {lab_pin.sym} 2440 -1000 0 0 {name=l89 lab=READ_LATE2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -1060 0 0 {name=MP_READ_LATE_N l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -940 0 0 {name=MN_READ_LATE_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2540 -1090 2540 -1120 {lab=VDD}
C {lab_pin.sym} 2540 -1120 0 1 {name=l90 lab=VDD}
N 2540 -1060 2610 -1060 {lab=VDD}
C {lab_pin.sym} 2610 -1060 0 1 {name=l91 lab=VDD}
N 2540 -940 2610 -940 {lab=VSS}
C {lab_pin.sym} 2610 -940 0 1 {name=l92 lab=VSS}
N 2540 -910 2540 -880 {lab=VSS}
C {lab_pin.sym} 2540 -880 0 1 {name=l93 lab=VSS}
N 2500 -1060 2500 -940 {lab=READ_LATE2}
N 2540 -1030 2540 -970 {lab=READ_LATE_N}
N 2540 -1000 2620 -1000 {lab=READ_LATE_N}
C {lab_pin.sym} 2620 -1000 0 1 {name=l94 lab=READ_LATE_N}

C {sg13g2_pr/sg13_lv_pmos.sym} 740 -460 0 0 {name=MP_WR_PH_N_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -460 0 0 {name=MP_WR_PH_N_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -340 0 0 {name=MN_WR_PH_N_0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -250 0 0 {name=MN_WR_PH_N_1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 -490 760 -520 {lab=VDD}
C {lab_pin.sym} 760 -520 0 1 {name=l95 lab=VDD}
N 760 -460 830 -460 {lab=VDD}
C {lab_pin.sym} 830 -460 0 1 {name=l96 lab=VDD}
N 500 -490 500 -520 {lab=VDD}
C {lab_pin.sym} 500 -520 0 1 {name=l97 lab=VDD}
N 500 -460 570 -460 {lab=VDD}
C {lab_pin.sym} 570 -460 0 1 {name=l98 lab=VDD}
N 760 -340 830 -340 {lab=VSS}
C {lab_pin.sym} 830 -340 0 1 {name=l99 lab=VSS}
N 760 -250 830 -250 {lab=VSS}
C {lab_pin.sym} 830 -250 0 1 {name=l100 lab=VSS}
N 760 -220 760 -190 {lab=VSS}
C {lab_pin.sym} 760 -190 0 1 {name=l101 lab=VSS}
N 500 -430 760 -430 {lab=WR_PH_N}
N 760 -430 760 -370 {lab=WR_PH_N}
N 760 -310 760 -280 {lab=WR_PH_N_STACK1}
N 720 -460 720 -340 {lab=CLK}
N 400 -400 720 -400 {lab=CLK}
C {lab_pin.sym} 400 -400 0 0 {name=l102 lab=CLK}
N 460 -460 460 -250 {lab=WRITE_SELECT}
N 460 -250 720 -250 {lab=WRITE_SELECT}
N 400 -250 460 -250 {lab=WRITE_SELECT}
C {lab_pin.sym} 400 -250 0 0 {name=l103 lab=WRITE_SELECT}
N 760 -400 1280 -400 {lab=WR_PH_N}
C {lab_pin.sym} 1150 -400 0 0 {name=l104 lab=WR_PH_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -460 0 0 {name=MP_WR_PH l=0.18u w=5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -340 0 0 {name=MN_WR_PH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 -490 1320 -520 {lab=VDD}
C {lab_pin.sym} 1320 -520 0 1 {name=l105 lab=VDD}
N 1320 -460 1390 -460 {lab=VDD}
C {lab_pin.sym} 1390 -460 0 1 {name=l106 lab=VDD}
N 1320 -340 1390 -340 {lab=VSS}
C {lab_pin.sym} 1390 -340 0 1 {name=l107 lab=VSS}
N 1320 -310 1320 -280 {lab=VSS}
C {lab_pin.sym} 1320 -280 0 1 {name=l108 lab=VSS}
N 1280 -460 1280 -340 {lab=WR_PH_N}
N 1320 -430 1320 -370 {lab=WR_PH}
N 1320 -400 1980 -400 {lab=WR_PH}
C {lab_pin.sym} 1600 -400 0 0 {name=l109 lab=WR_PH}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -460 0 0 {name=MP_WRITE_LATE1 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -340 0 0 {name=MN_WRITE_LATE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -490 2020 -520 {lab=VDD}
C {lab_pin.sym} 2020 -520 0 1 {name=l110 lab=VDD}
N 2020 -460 2090 -460 {lab=VDD}
C {lab_pin.sym} 2090 -460 0 1 {name=l111 lab=VDD}
N 2020 -340 2090 -340 {lab=VSS}
C {lab_pin.sym} 2090 -340 0 1 {name=l112 lab=VSS}
N 2020 -310 2020 -280 {lab=VSS}
C {lab_pin.sym} 2020 -280 0 1 {name=l113 lab=VSS}
N 1980 -460 1980 -340 {lab=WR_PH}
N 2020 -430 2020 -370 {lab=WRITE_LATE1}
N 2020 -400 2240 -400 {lab=WRITE_LATE1}
C {lab_pin.sym} 2180 -400 0 0 {name=l114 lab=WRITE_LATE1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -460 0 0 {name=MP_WRITE_LATE2 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -340 0 0 {name=MN_WRITE_LATE2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2280 -490 2280 -520 {lab=VDD}
C {lab_pin.sym} 2280 -520 0 1 {name=l115 lab=VDD}
N 2280 -460 2350 -460 {lab=VDD}
C {lab_pin.sym} 2350 -460 0 1 {name=l116 lab=VDD}
N 2280 -340 2350 -340 {lab=VSS}
C {lab_pin.sym} 2350 -340 0 1 {name=l117 lab=VSS}
N 2280 -310 2280 -280 {lab=VSS}
C {lab_pin.sym} 2280 -280 0 1 {name=l118 lab=VSS}
N 2240 -460 2240 -340 {lab=WRITE_LATE1}
N 2280 -430 2280 -370 {lab=WRITE_LATE2}
N 2280 -400 2500 -400 {lab=WRITE_LATE2}
C {lab_pin.sym} 2440 -400 0 0 {name=l119 lab=WRITE_LATE2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -460 0 0 {name=MP_WRITE_LATE_N l=0.18u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -340 0 0 {name=MN_WRITE_LATE_N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2540 -490 2540 -520 {lab=VDD}
C {lab_pin.sym} 2540 -520 0 1 {name=l120 lab=VDD}
N 2540 -460 2610 -460 {lab=VDD}
C {lab_pin.sym} 2610 -460 0 1 {name=l121 lab=VDD}
N 2540 -340 2610 -340 {lab=VSS}
C {lab_pin.sym} 2610 -340 0 1 {name=l122 lab=VSS}
N 2540 -310 2540 -280 {lab=VSS}
C {lab_pin.sym} 2540 -280 0 1 {name=l123 lab=VSS}
N 2500 -460 2500 -340 {lab=WRITE_LATE2}
N 2540 -430 2540 -370 {lab=WRITE_LATE_N}
N 2540 -400 2620 -400 {lab=WRITE_LATE_N}
C {lab_pin.sym} 2620 -400 0 1 {name=l124 lab=WRITE_LATE_N}

C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -760 0 0 {name=MP_LATE_0 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -760 0 0 {name=MP_LATE_1 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -640 0 0 {name=MN_LATE_0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -550 0 0 {name=MN_LATE_1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3300 -790 3300 -820 {lab=VDD}
C {lab_pin.sym} 3300 -820 0 1 {name=l125 lab=VDD}
N 3300 -760 3370 -760 {lab=VDD}
C {lab_pin.sym} 3370 -760 0 1 {name=l126 lab=VDD}
N 3040 -790 3040 -820 {lab=VDD}
C {lab_pin.sym} 3040 -820 0 1 {name=l127 lab=VDD}
N 3040 -760 3110 -760 {lab=VDD}
C {lab_pin.sym} 3110 -760 0 1 {name=l128 lab=VDD}
N 3300 -640 3370 -640 {lab=VSS}
C {lab_pin.sym} 3370 -640 0 1 {name=l129 lab=VSS}
N 3300 -550 3370 -550 {lab=VSS}
C {lab_pin.sym} 3370 -550 0 1 {name=l130 lab=VSS}
N 3300 -520 3300 -490 {lab=VSS}
C {lab_pin.sym} 3300 -490 0 1 {name=l131 lab=VSS}
N 3040 -730 3300 -730 {lab=LATE}
N 3300 -730 3300 -670 {lab=LATE}
N 3300 -610 3300 -580 {lab=LATE_STACK1}
N 3260 -760 3260 -640 {lab=READ_LATE_N}
N 2940 -700 3260 -700 {lab=READ_LATE_N}
C {lab_pin.sym} 2940 -700 0 0 {name=l132 lab=READ_LATE_N}
N 3000 -760 3000 -550 {lab=WRITE_LATE_N}
N 3000 -550 3260 -550 {lab=WRITE_LATE_N}
N 2940 -550 3000 -550 {lab=WRITE_LATE_N}
C {lab_pin.sym} 2940 -550 0 0 {name=l133 lab=WRITE_LATE_N}
N 3300 -700 3660 -700 {lab=LATE}
C {lab_pin.sym} 3660 -700 0 1 {name=l134 lab=LATE}

C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -1650 0 0 {name=MP_READ_ACTIVE_N_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -1560 0 0 {name=MP_READ_ACTIVE_N_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 -1560 0 0 {name=MP_READ_ACTIVE_N_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -1440 0 0 {name=MN_READ_ACTIVE_N_a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 -1440 0 0 {name=MN_READ_ACTIVE_N_b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -1350 0 0 {name=MN_READ_ACTIVE_N_c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3300 -1680 3300 -1710 {lab=VDD}
C {lab_pin.sym} 3300 -1710 0 1 {name=l135 lab=VDD}
N 3300 -1650 3370 -1650 {lab=VDD}
C {lab_pin.sym} 3370 -1650 0 1 {name=l136 lab=VDD}
N 3300 -1560 3370 -1560 {lab=VDD}
C {lab_pin.sym} 3370 -1560 0 1 {name=l137 lab=VDD}
N 3680 -1590 3680 -1620 {lab=VDD}
C {lab_pin.sym} 3680 -1620 0 1 {name=l138 lab=VDD}
N 3680 -1560 3750 -1560 {lab=VDD}
C {lab_pin.sym} 3750 -1560 0 1 {name=l139 lab=VDD}
N 3300 -1440 3370 -1440 {lab=VSS}
C {lab_pin.sym} 3370 -1440 0 1 {name=l140 lab=VSS}
N 3040 -1440 3110 -1440 {lab=VSS}
C {lab_pin.sym} 3110 -1440 0 1 {name=l141 lab=VSS}
N 3300 -1350 3370 -1350 {lab=VSS}
C {lab_pin.sym} 3370 -1350 0 1 {name=l142 lab=VSS}
N 3300 -1320 3300 -1290 {lab=VSS}
C {lab_pin.sym} 3300 -1290 0 1 {name=l143 lab=VSS}
N 3300 -1620 3300 -1590 {lab=READ_ACTIVE_N_PSTACK}
N 3300 -1530 3680 -1530 {lab=READ_ACTIVE_N}
N 3300 -1530 3300 -1470 {lab=READ_ACTIVE_N}
N 3040 -1470 3300 -1470 {lab=READ_ACTIVE_N}
N 3040 -1410 3040 -1395 {lab=READ_ACTIVE_N_NSTACK}
N 3040 -1395 3300 -1395 {lab=READ_ACTIVE_N_NSTACK}
N 3300 -1410 3300 -1380 {lab=READ_ACTIVE_N_NSTACK}
N 3260 -1560 3260 -1440 {lab=SA_EN}
N 2940 -1500 3260 -1500 {lab=SA_EN}
C {lab_pin.sym} 2940 -1500 0 0 {name=l144 lab=SA_EN}
N 3000 -1650 3260 -1650 {lab=CLK}
N 3000 -1650 3000 -1440 {lab=CLK}
N 2940 -1650 3000 -1650 {lab=CLK}
C {lab_pin.sym} 2940 -1650 0 0 {name=l145 lab=CLK}
N 2940 -1350 3260 -1350 {lab=READ_SELECT}
C {lab_pin.sym} 2940 -1350 0 0 {name=l146 lab=READ_SELECT}
N 3600 -1560 3640 -1560 {lab=READ_SELECT}
C {lab_pin.sym} 3600 -1560 0 0 {name=l147 lab=READ_SELECT}
N 3680 -1530 3680 -1500 {lab=READ_ACTIVE_N}
N 3680 -1500 4140 -1500 {lab=READ_ACTIVE_N}
C {lab_pin.sym} 3800 -1500 0 0 {name=l148 lab=READ_ACTIVE_N}

C {sg13g2_pr/sg13_lv_pmos.sym} 4420 -1360 0 0 {name=MP_PRE_N_0 l=0.18u w=3.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 -1360 0 0 {name=MP_PRE_N_1 l=0.18u w=3.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 -1240 0 0 {name=MN_PRE_N_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 -1150 0 0 {name=MN_PRE_N_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4440 -1390 4440 -1420 {lab=VDD}
C {lab_pin.sym} 4440 -1420 0 1 {name=l149 lab=VDD}
N 4440 -1360 4510 -1360 {lab=VDD}
C {lab_pin.sym} 4510 -1360 0 1 {name=l150 lab=VDD}
N 4180 -1390 4180 -1420 {lab=VDD}
C {lab_pin.sym} 4180 -1420 0 1 {name=l151 lab=VDD}
N 4180 -1360 4250 -1360 {lab=VDD}
C {lab_pin.sym} 4250 -1360 0 1 {name=l152 lab=VDD}
N 4440 -1240 4510 -1240 {lab=VSS}
C {lab_pin.sym} 4510 -1240 0 1 {name=l153 lab=VSS}
N 4440 -1150 4510 -1150 {lab=VSS}
C {lab_pin.sym} 4510 -1150 0 1 {name=l154 lab=VSS}
N 4440 -1120 4440 -1090 {lab=VSS}
C {lab_pin.sym} 4440 -1090 0 1 {name=l155 lab=VSS}
N 4180 -1330 4440 -1330 {lab=PRE_N}
N 4440 -1330 4440 -1270 {lab=PRE_N}
N 4440 -1210 4440 -1180 {lab=PRE_N_STACK1}
N 4400 -1360 4400 -1240 {lab=READ_LATE_N}
N 4080 -1300 4400 -1300 {lab=READ_LATE_N}
C {lab_pin.sym} 4080 -1300 0 0 {name=l156 lab=READ_LATE_N}
N 4140 -1500 4140 -1360 {lab=READ_ACTIVE_N}
N 4140 -1360 4140 -1150 {lab=READ_ACTIVE_N}
N 4140 -1150 4400 -1150 {lab=READ_ACTIVE_N}
N 4440 -1300 4800 -1300 {lab=PRE_N}
C {lab_pin.sym} 4800 -1300 0 1 {name=l157 lab=PRE_N}

C {sg13g2_pr/sg13_lv_pmos.sym} -1360 340 0 0 {name=MP_CHAIN_CLEAR l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1360 460 0 0 {name=MN_CHAIN_CLEAR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1340 310 -1340 280 {lab=VDD}
C {lab_pin.sym} -1340 280 0 1 {name=l158 lab=VDD}
N -1340 340 -1270 340 {lab=VDD}
C {lab_pin.sym} -1270 340 0 1 {name=l159 lab=VDD}
N -1340 460 -1270 460 {lab=VSS}
C {lab_pin.sym} -1270 460 0 1 {name=l160 lab=VSS}
N -1340 490 -1340 520 {lab=VSS}
C {lab_pin.sym} -1340 520 0 1 {name=l161 lab=VSS}
N -1380 340 -1380 460 {lab=RD_PH}
N -1440 400 -1380 400 {lab=RD_PH}
C {lab_pin.sym} -1440 400 0 0 {name=l162 lab=RD_PH}
N -1340 370 -1340 430 {lab=CHAIN_CLEAR}
N -1340 400 -1120 400 {lab=CHAIN_CLEAR}
C {lab_pin.sym} -1180 400 0 0 {name=l163 lab=CHAIN_CLEAR}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 340 0 0 {name=MP_SENSE_STAGE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 460 0 0 {name=MN_SENSE_STAGE2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1080 310 -1080 280 {lab=VDD}
C {lab_pin.sym} -1080 280 0 1 {name=l164 lab=VDD}
N -1080 340 -1010 340 {lab=VDD}
C {lab_pin.sym} -1010 340 0 1 {name=l165 lab=VDD}
N -1080 460 -1010 460 {lab=VSS}
C {lab_pin.sym} -1010 460 0 1 {name=l166 lab=VSS}
N -1080 490 -1080 520 {lab=VSS}
C {lab_pin.sym} -1080 520 0 1 {name=l167 lab=VSS}
N -1120 340 -1120 460 {lab=CHAIN_CLEAR}
N -1080 370 -1080 430 {lab=SENSE_STAGE2}
N -1080 400 -860 400 {lab=SENSE_STAGE2}
C {lab_pin.sym} -910 400 0 0 {name=l168 lab=SENSE_STAGE2}

C {delay_tap.sym} -740 420 0 0 {name=x_sense}
C {lab_pin.sym} -860 420 0 0 {name=l169 lab=CHAIN_CLEAR}
N -620 400 -540 400 {lab=SENSE_START}
C {lab_pin.sym} -540 400 0 1 {name=l170 lab=SENSE_START}
C {lab_pin.sym} -620 420 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} -620 440 0 1 {name=l172 lab=VSS}

C {delay_pair.sym} -240 420 0 0 {name=x_decide[5:0]}
N -400 400 -360 400 {lab=DECIDE5,DECIDE4,DECIDE3,DECIDE2,DECIDE1,SENSE_START}
N -400 260 -400 400 {lab=DECIDE5,DECIDE4,DECIDE3,DECIDE2,DECIDE1,SENSE_START}
C {lab_pin.sym} -400 260 0 1 {name=l173 lab=DECIDE5,DECIDE4,DECIDE3,DECIDE2,DECIDE1,SENSE_START}
C {lab_pin.sym} -360 420 0 0 {name=l174 lab=CHAIN_CLEAR}
N -120 400 -30 400 {lab=DECIDE,DECIDE5,DECIDE4,DECIDE3,DECIDE2,DECIDE1}
N -30 400 -30 520 {lab=DECIDE,DECIDE5,DECIDE4,DECIDE3,DECIDE2,DECIDE1}
C {lab_pin.sym} -30 520 0 0 {name=l175 lab=DECIDE,DECIDE5,DECIDE4,DECIDE3,DECIDE2,DECIDE1}
C {lab_pin.sym} -120 420 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} -120 440 0 1 {name=l177 lab=VSS}

C {delay_tap.sym} 400 420 0 0 {name=x_open}
N 200 400 280 400 {lab=DECIDE}
C {lab_pin.sym} 200 400 0 0 {name=l178 lab=DECIDE}
C {lab_pin.sym} 280 420 0 0 {name=l179 lab=CHAIN_CLEAR}
N 520 400 1080 400 {lab=LATCH_OPEN}
C {lab_pin.sym} 740 400 0 0 {name=l180 lab=LATCH_OPEN}
C {lab_pin.sym} 520 420 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 520 440 0 1 {name=l182 lab=VSS}

C {delay_pair.sym} 1200 420 0 0 {name=x_pulse}
C {lab_pin.sym} 1080 420 0 0 {name=l183 lab=CHAIN_CLEAR}
C {lab_pin.sym} 1320 420 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 1320 440 0 1 {name=l185 lab=VSS}
N 1320 400 1460 400 {lab=PULSE_STAGE2}
C {lab_pin.sym} 1390 400 0 0 {name=l186 lab=PULSE_STAGE2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 340 0 0 {name=MP_PULSE_STAGE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 460 0 0 {name=MN_PULSE_STAGE3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 310 1500 280 {lab=VDD}
C {lab_pin.sym} 1500 280 0 1 {name=l187 lab=VDD}
N 1500 340 1570 340 {lab=VDD}
C {lab_pin.sym} 1570 340 0 1 {name=l188 lab=VDD}
N 1500 460 1570 460 {lab=VSS}
C {lab_pin.sym} 1570 460 0 1 {name=l189 lab=VSS}
N 1500 490 1500 520 {lab=VSS}
C {lab_pin.sym} 1500 520 0 1 {name=l190 lab=VSS}
N 1460 340 1460 460 {lab=PULSE_STAGE2}
N 1500 370 1500 430 {lab=PULSE_STAGE3}
N 1500 400 1980 400 {lab=PULSE_STAGE3}
C {lab_pin.sym} 1620 400 0 0 {name=l191 lab=PULSE_STAGE3}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=MP_PULSE_STAGE4_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 340 0 0 {name=MP_PULSE_STAGE4_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 460 0 0 {name=MN_PULSE_STAGE4_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 460 0 0 {name=MN_PULSE_STAGE4_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 220 2020 190 {lab=VDD}
C {lab_pin.sym} 2020 190 0 1 {name=l192 lab=VDD}
N 2020 250 2090 250 {lab=VDD}
C {lab_pin.sym} 2090 250 0 1 {name=l193 lab=VDD}
N 2020 340 2090 340 {lab=VDD}
C {lab_pin.sym} 2090 340 0 1 {name=l194 lab=VDD}
N 2020 460 2090 460 {lab=VSS}
C {lab_pin.sym} 2090 460 0 1 {name=l195 lab=VSS}
N 2020 490 2020 520 {lab=VSS}
C {lab_pin.sym} 2020 520 0 1 {name=l196 lab=VSS}
N 1760 460 1830 460 {lab=VSS}
C {lab_pin.sym} 1830 460 0 1 {name=l197 lab=VSS}
N 1760 490 1760 520 {lab=VSS}
C {lab_pin.sym} 1760 520 0 1 {name=l198 lab=VSS}
N 2020 280 2020 310 {lab=PULSE_STAGE4_STACK1}
N 2020 370 2020 430 {lab=PULSE_STAGE4}
N 1760 430 2020 430 {lab=PULSE_STAGE4}
N 1980 340 1980 460 {lab=PULSE_STAGE3}
N 1720 250 1980 250 {lab=CHAIN_CLEAR}
N 1720 250 1720 460 {lab=CHAIN_CLEAR}
N 1660 250 1720 250 {lab=CHAIN_CLEAR}
C {lab_pin.sym} 1660 250 0 0 {name=l199 lab=CHAIN_CLEAR}
N 2020 400 2440 400 {lab=PULSE_STAGE4}
C {lab_pin.sym} 2230 400 0 0 {name=l200 lab=PULSE_STAGE4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 340 0 0 {name=MP_PULSE_END_N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 460 0 0 {name=MN_PULSE_END_N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2480 310 2480 280 {lab=VDD}
C {lab_pin.sym} 2480 280 0 1 {name=l201 lab=VDD}
N 2480 340 2550 340 {lab=VDD}
C {lab_pin.sym} 2550 340 0 1 {name=l202 lab=VDD}
N 2480 460 2550 460 {lab=VSS}
C {lab_pin.sym} 2550 460 0 1 {name=l203 lab=VSS}
N 2480 490 2480 520 {lab=VSS}
C {lab_pin.sym} 2480 520 0 1 {name=l204 lab=VSS}
N 2440 340 2440 460 {lab=PULSE_STAGE4}
N 2480 370 2480 430 {lab=PULSE_END_N}
N 2480 400 2980 400 {lab=PULSE_END_N}
C {lab_pin.sym} 2600 400 0 0 {name=l205 lab=PULSE_END_N}

C {sg13g2_pr/sg13_lv_pmos.sym} 3000 250 0 0 {name=MP_SENSE_END_STAGE_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 340 0 0 {name=MP_SENSE_END_STAGE_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 460 0 0 {name=MN_SENSE_END_STAGE_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 460 0 0 {name=MN_SENSE_END_STAGE_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 220 3020 190 {lab=VDD}
C {lab_pin.sym} 3020 190 0 1 {name=l206 lab=VDD}
N 3020 250 3090 250 {lab=VDD}
C {lab_pin.sym} 3090 250 0 1 {name=l207 lab=VDD}
N 3020 340 3090 340 {lab=VDD}
C {lab_pin.sym} 3090 340 0 1 {name=l208 lab=VDD}
N 3020 460 3090 460 {lab=VSS}
C {lab_pin.sym} 3090 460 0 1 {name=l209 lab=VSS}
N 3020 490 3020 520 {lab=VSS}
C {lab_pin.sym} 3020 520 0 1 {name=l210 lab=VSS}
N 2760 460 2830 460 {lab=VSS}
C {lab_pin.sym} 2830 460 0 1 {name=l211 lab=VSS}
N 2760 490 2760 520 {lab=VSS}
C {lab_pin.sym} 2760 520 0 1 {name=l212 lab=VSS}
N 3020 280 3020 310 {lab=SENSE_END_STAGE_STACK1}
N 3020 370 3020 430 {lab=SENSE_END_STAGE}
N 2760 430 3020 430 {lab=SENSE_END_STAGE}
N 2980 340 2980 460 {lab=PULSE_END_N}
N 2720 250 2980 250 {lab=CHAIN_CLEAR}
N 2720 250 2720 460 {lab=CHAIN_CLEAR}
N 2660 250 2720 250 {lab=CHAIN_CLEAR}
C {lab_pin.sym} 2660 250 0 0 {name=l213 lab=CHAIN_CLEAR}
N 3020 400 3640 400 {lab=SENSE_END_STAGE}
C {lab_pin.sym} 3270 400 0 0 {name=l214 lab=SENSE_END_STAGE}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 340 0 0 {name=MP_SENSE_END_N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 460 0 0 {name=MN_SENSE_END_N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3680 310 3680 280 {lab=VDD}
C {lab_pin.sym} 3680 280 0 1 {name=l215 lab=VDD}
N 3680 340 3750 340 {lab=VDD}
C {lab_pin.sym} 3750 340 0 1 {name=l216 lab=VDD}
N 3680 460 3750 460 {lab=VSS}
C {lab_pin.sym} 3750 460 0 1 {name=l217 lab=VSS}
N 3680 490 3680 520 {lab=VSS}
C {lab_pin.sym} 3680 520 0 1 {name=l218 lab=VSS}
N 3640 340 3640 460 {lab=SENSE_END_STAGE}
N 3680 370 3680 430 {lab=SENSE_END_N}
N 3680 400 3760 400 {lab=SENSE_END_N}
C {lab_pin.sym} 3760 400 0 1 {name=l219 lab=SENSE_END_N}

C {sg13g2_pr/sg13_lv_pmos.sym} 4420 250 0 0 {name=MP_SA_EN_N_b l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 340 0 0 {name=MP_SA_EN_N_a l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 340 0 0 {name=MP_SA_EN_N_c l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 340 0 0 {name=MP_SA_EN_N_d l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 460 0 0 {name=MN_SA_EN_N_c l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 550 0 0 {name=MN_SA_EN_N_a l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 550 0 0 {name=MN_SA_EN_N_b l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 640 0 0 {name=MN_SA_EN_N_d l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4440 220 4440 190 {lab=VDD}
C {lab_pin.sym} 4440 190 0 1 {name=l220 lab=VDD}
N 4440 250 4510 250 {lab=VDD}
C {lab_pin.sym} 4510 250 0 1 {name=l221 lab=VDD}
N 4440 340 4510 340 {lab=VDD}
C {lab_pin.sym} 4510 340 0 1 {name=l222 lab=VDD}
N 4820 310 4820 280 {lab=VDD}
C {lab_pin.sym} 4820 280 0 1 {name=l223 lab=VDD}
N 4820 340 4890 340 {lab=VDD}
C {lab_pin.sym} 4890 340 0 1 {name=l224 lab=VDD}
N 5200 310 5200 280 {lab=VDD}
C {lab_pin.sym} 5200 280 0 1 {name=l225 lab=VDD}
N 5200 340 5270 340 {lab=VDD}
C {lab_pin.sym} 5270 340 0 1 {name=l226 lab=VDD}
N 4440 460 4510 460 {lab=VSS}
C {lab_pin.sym} 4510 460 0 1 {name=l227 lab=VSS}
N 4440 550 4510 550 {lab=VSS}
C {lab_pin.sym} 4510 550 0 1 {name=l228 lab=VSS}
N 4180 550 4250 550 {lab=VSS}
C {lab_pin.sym} 4250 550 0 1 {name=l229 lab=VSS}
N 4440 640 4510 640 {lab=VSS}
C {lab_pin.sym} 4510 640 0 1 {name=l230 lab=VSS}
N 4440 670 4440 700 {lab=VSS}
C {lab_pin.sym} 4440 700 0 1 {name=l231 lab=VSS}
N 4440 280 4440 310 {lab=SA_EN_N_PSTACK}
N 4440 370 4820 370 {lab=SA_EN_N}
N 4820 370 5200 370 {lab=SA_EN_N}
N 4440 370 4440 430 {lab=SA_EN_N}
N 4440 490 4440 520 {lab=SA_EN_N_NSTACK1}
N 4180 520 4180 505 {lab=SA_EN_N_NSTACK1}
N 4180 505 4440 505 {lab=SA_EN_N_NSTACK1}
N 4440 580 4440 610 {lab=SA_EN_N_NSTACK2}
N 4180 580 4180 595 {lab=SA_EN_N_NSTACK2}
N 4180 595 4440 595 {lab=SA_EN_N_NSTACK2}
N 4080 460 4400 460 {lab=SENSE_START}
C {lab_pin.sym} 4080 460 0 0 {name=l232 lab=SENSE_START}
N 4740 340 4780 340 {lab=SENSE_START}
C {lab_pin.sym} 4740 340 0 0 {name=l233 lab=SENSE_START}
N 4360 340 4400 340 {lab=Q_EN}
C {lab_pin.sym} 4360 340 0 0 {name=l234 lab=Q_EN}
N 4360 550 4400 550 {lab=Q_EN}
C {lab_pin.sym} 4360 550 0 0 {name=l235 lab=Q_EN}
N 4360 250 4400 250 {lab=CLK}
C {lab_pin.sym} 4360 250 0 0 {name=l236 lab=CLK}
N 4080 550 4140 550 {lab=CLK}
C {lab_pin.sym} 4080 550 0 0 {name=l237 lab=CLK}
N 5120 340 5160 340 {lab=SENSE_END_N}
C {lab_pin.sym} 5120 340 0 0 {name=l238 lab=SENSE_END_N}
N 4080 640 4400 640 {lab=SENSE_END_N}
C {lab_pin.sym} 4080 640 0 0 {name=l239 lab=SENSE_END_N}
N 5200 370 5200 400 {lab=SA_EN_N}
N 5200 400 5420 400 {lab=SA_EN_N}
C {lab_pin.sym} 5320 400 0 0 {name=l240 lab=SA_EN_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 340 0 0 {name=MP_SA_EN l=0.18u w=9u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 460 0 0 {name=MN_SA_EN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5460 310 5460 280 {lab=VDD}
C {lab_pin.sym} 5460 280 0 1 {name=l241 lab=VDD}
N 5460 340 5530 340 {lab=VDD}
C {lab_pin.sym} 5530 340 0 1 {name=l242 lab=VDD}
N 5460 460 5530 460 {lab=VSS}
C {lab_pin.sym} 5530 460 0 1 {name=l243 lab=VSS}
N 5460 490 5460 520 {lab=VSS}
C {lab_pin.sym} 5460 520 0 1 {name=l244 lab=VSS}
N 5420 340 5420 460 {lab=SA_EN_N}
N 5460 370 5460 430 {lab=SA_EN}
N 5460 400 5560 400 {lab=SA_EN}
C {lab_pin.sym} 5560 400 0 1 {name=l245 lab=SA_EN}

C {sg13g2_pr/sg13_lv_pmos.sym} 4420 1040 0 0 {name=MP_Q_EN_N_0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 1040 0 0 {name=MP_Q_EN_N_1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1040 0 0 {name=MP_Q_EN_N_2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 1160 0 0 {name=MN_Q_EN_N_0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 1250 0 0 {name=MN_Q_EN_N_1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 1340 0 0 {name=MN_Q_EN_N_2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4440 1010 4440 980 {lab=VDD}
C {lab_pin.sym} 4440 980 0 1 {name=l246 lab=VDD}
N 4440 1040 4510 1040 {lab=VDD}
C {lab_pin.sym} 4510 1040 0 1 {name=l247 lab=VDD}
N 4180 1010 4180 980 {lab=VDD}
C {lab_pin.sym} 4180 980 0 1 {name=l248 lab=VDD}
N 4180 1040 4250 1040 {lab=VDD}
C {lab_pin.sym} 4250 1040 0 1 {name=l249 lab=VDD}
N 3920 1010 3920 980 {lab=VDD}
C {lab_pin.sym} 3920 980 0 1 {name=l250 lab=VDD}
N 3920 1040 3990 1040 {lab=VDD}
C {lab_pin.sym} 3990 1040 0 1 {name=l251 lab=VDD}
N 4440 1160 4510 1160 {lab=VSS}
C {lab_pin.sym} 4510 1160 0 1 {name=l252 lab=VSS}
N 4440 1250 4510 1250 {lab=VSS}
C {lab_pin.sym} 4510 1250 0 1 {name=l253 lab=VSS}
N 4440 1340 4510 1340 {lab=VSS}
C {lab_pin.sym} 4510 1340 0 1 {name=l254 lab=VSS}
N 4440 1370 4440 1400 {lab=VSS}
C {lab_pin.sym} 4440 1400 0 1 {name=l255 lab=VSS}
N 3920 1070 4180 1070 {lab=Q_EN_N}
N 4180 1070 4440 1070 {lab=Q_EN_N}
N 4440 1070 4440 1130 {lab=Q_EN_N}
N 4440 1190 4440 1220 {lab=Q_EN_N_STACK1}
N 4440 1280 4440 1310 {lab=Q_EN_N_STACK2}
N 4400 1040 4400 1160 {lab=LATCH_OPEN}
N 3820 1100 4400 1100 {lab=LATCH_OPEN}
C {lab_pin.sym} 3820 1100 0 0 {name=l256 lab=LATCH_OPEN}
N 4140 1040 4140 1250 {lab=PULSE_END_N}
N 4140 1250 4400 1250 {lab=PULSE_END_N}
N 3820 1250 4140 1250 {lab=PULSE_END_N}
C {lab_pin.sym} 3820 1250 0 0 {name=l257 lab=PULSE_END_N}
N 3880 1040 3880 1340 {lab=CLK}
N 3880 1340 4400 1340 {lab=CLK}
N 3820 1340 3880 1340 {lab=CLK}
C {lab_pin.sym} 3820 1340 0 0 {name=l258 lab=CLK}
N 4440 1100 5420 1100 {lab=Q_EN_N}
C {lab_pin.sym} 5180 1100 0 0 {name=l259 lab=Q_EN_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 1040 0 0 {name=MP_Q_EN l=0.18u w=9u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 1160 0 0 {name=MN_Q_EN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5460 1010 5460 980 {lab=VDD}
C {lab_pin.sym} 5460 980 0 1 {name=l260 lab=VDD}
N 5460 1040 5530 1040 {lab=VDD}
C {lab_pin.sym} 5530 1040 0 1 {name=l261 lab=VDD}
N 5460 1160 5530 1160 {lab=VSS}
C {lab_pin.sym} 5530 1160 0 1 {name=l262 lab=VSS}
N 5460 1190 5460 1220 {lab=VSS}
C {lab_pin.sym} 5460 1220 0 1 {name=l263 lab=VSS}
N 5420 1040 5420 1160 {lab=Q_EN_N}
N 5460 1070 5460 1130 {lab=Q_EN}
N 5460 1100 5560 1100 {lab=Q_EN}
C {lab_pin.sym} 5560 1100 0 1 {name=l264 lab=Q_EN}
