v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=CLK dir=in}
L 4 -120 -110 -100 -110 {}
T {CLK} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=CS dir=in}
L 4 -120 -90 -100 -90 {}
T {CS} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=WE dir=in}
L 4 -120 -70 -100 -70 {}
T {WE} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=A0 dir=in}
L 4 -120 -50 -100 -50 {}
T {A0} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=A1 dir=in}
L 4 -120 -30 -100 -30 {}
T {A1} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=A2 dir=in}
L 4 -120 -10 -100 -10 {}
T {A2} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=A3 dir=in}
L 4 -120 10 -100 10 {}
T {A3} -95 4 0 0 0.2 0.2 {}
B 5 117.5 -112.5 122.5 -107.5 {name=A_L0 dir=out}
L 4 120 -110 100 -110 {}
T {A_L0} 95 -116 0 1 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=A_L1 dir=out}
L 4 120 -90 100 -90 {}
T {A_L1} 95 -96 0 1 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=A_L2 dir=out}
L 4 120 -70 100 -70 {}
T {A_L2} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=A_L3 dir=out}
L 4 120 -50 100 -50 {}
T {A_L3} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=CLKB dir=out}
L 4 120 -30 100 -30 {}
T {CLKB} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=RD_PH dir=out}
L 4 120 -10 100 -10 {}
T {RD_PH} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=WR_PH dir=out}
L 4 120 10 100 10 {}
T {WR_PH} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=PRE_N dir=out}
L 4 120 30 100 30 {}
T {PRE_N} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=SA_EN dir=out}
L 4 120 50 100 50 {}
T {SA_EN} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=Q_EN dir=out}
L 4 120 70 100 70 {}
T {Q_EN} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=VDD dir=inout}
L 4 120 90 100 90 {}
T {VDD} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=VSS dir=inout}
L 4 120 110 100 110 {}
T {VSS} 95 104 0 1 0.2 0.2 {}
T {@symname} -95 -155 0 0 0.3 0.3 {}
T {@name} -95 135 0 0 0.2 0.2 {}
