v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -250 100 -250 {}
L 4 100 -250 100 250 {}
L 4 100 250 -100 250 {}
L 4 -100 250 -100 -250 {}
B 5 -122.5 -232.5 -117.5 -227.5 {name=CLK dir=in}
L 4 -120 -230 -100 -230 {}
T {CLK} -95 -236 0 0 0.2 0.2 {}
B 5 -122.5 -212.5 -117.5 -207.5 {name=CS dir=in}
L 4 -120 -210 -100 -210 {}
T {CS} -95 -216 0 0 0.2 0.2 {}
B 5 -122.5 -192.5 -117.5 -187.5 {name=WE dir=in}
L 4 -120 -190 -100 -190 {}
T {WE} -95 -196 0 0 0.2 0.2 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=A0 dir=in}
L 4 -120 -170 -100 -170 {}
T {A0} -95 -176 0 0 0.2 0.2 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=A1 dir=in}
L 4 -120 -150 -100 -150 {}
T {A1} -95 -156 0 0 0.2 0.2 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=A2 dir=in}
L 4 -120 -130 -100 -130 {}
T {A2} -95 -136 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=A3 dir=in}
L 4 -120 -110 -100 -110 {}
T {A3} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=D0 dir=in}
L 4 -120 -90 -100 -90 {}
T {D0} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=D1 dir=in}
L 4 -120 -70 -100 -70 {}
T {D1} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=D2 dir=in}
L 4 -120 -50 -100 -50 {}
T {D2} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=D3 dir=in}
L 4 -120 -30 -100 -30 {}
T {D3} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=D4 dir=in}
L 4 -120 -10 -100 -10 {}
T {D4} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=D5 dir=in}
L 4 -120 10 -100 10 {}
T {D5} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=D6 dir=in}
L 4 -120 30 -100 30 {}
T {D6} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=D7 dir=in}
L 4 -120 50 -100 50 {}
T {D7} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=D8 dir=in}
L 4 -120 70 -100 70 {}
T {D8} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=D9 dir=in}
L 4 -120 90 -100 90 {}
T {D9} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=D10 dir=in}
L 4 -120 110 -100 110 {}
T {D10} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=D11 dir=in}
L 4 -120 130 -100 130 {}
T {D11} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=D12 dir=in}
L 4 -120 150 -100 150 {}
T {D12} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=D13 dir=in}
L 4 -120 170 -100 170 {}
T {D13} -95 164 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=D14 dir=in}
L 4 -120 190 -100 190 {}
T {D14} -95 184 0 0 0.2 0.2 {}
B 5 -122.5 207.5 -117.5 212.5 {name=D15 dir=in}
L 4 -120 210 -100 210 {}
T {D15} -95 204 0 0 0.2 0.2 {}
B 5 -122.5 227.5 -117.5 232.5 {name=VREF dir=in}
L 4 -120 230 -100 230 {}
T {VREF} -95 224 0 0 0.2 0.2 {}
B 5 117.5 -232.5 122.5 -227.5 {name=Q0 dir=out}
L 4 120 -230 100 -230 {}
T {Q0} 95 -236 0 1 0.2 0.2 {}
B 5 117.5 -212.5 122.5 -207.5 {name=Q1 dir=out}
L 4 120 -210 100 -210 {}
T {Q1} 95 -216 0 1 0.2 0.2 {}
B 5 117.5 -192.5 122.5 -187.5 {name=Q2 dir=out}
L 4 120 -190 100 -190 {}
T {Q2} 95 -196 0 1 0.2 0.2 {}
B 5 117.5 -172.5 122.5 -167.5 {name=Q3 dir=out}
L 4 120 -170 100 -170 {}
T {Q3} 95 -176 0 1 0.2 0.2 {}
B 5 117.5 -152.5 122.5 -147.5 {name=Q4 dir=out}
L 4 120 -150 100 -150 {}
T {Q4} 95 -156 0 1 0.2 0.2 {}
B 5 117.5 -132.5 122.5 -127.5 {name=Q5 dir=out}
L 4 120 -130 100 -130 {}
T {Q5} 95 -136 0 1 0.2 0.2 {}
B 5 117.5 -112.5 122.5 -107.5 {name=Q6 dir=out}
L 4 120 -110 100 -110 {}
T {Q6} 95 -116 0 1 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=Q7 dir=out}
L 4 120 -90 100 -90 {}
T {Q7} 95 -96 0 1 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=Q8 dir=out}
L 4 120 -70 100 -70 {}
T {Q8} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=Q9 dir=out}
L 4 120 -50 100 -50 {}
T {Q9} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=Q10 dir=out}
L 4 120 -30 100 -30 {}
T {Q10} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=Q11 dir=out}
L 4 120 -10 100 -10 {}
T {Q11} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=Q12 dir=out}
L 4 120 10 100 10 {}
T {Q12} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=Q13 dir=out}
L 4 120 30 100 30 {}
T {Q13} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=Q14 dir=out}
L 4 120 50 100 50 {}
T {Q14} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=Q15 dir=out}
L 4 120 70 100 70 {}
T {Q15} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=VDD dir=inout}
L 4 120 90 100 90 {}
T {VDD} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=VSS dir=inout}
L 4 120 110 100 110 {}
T {VSS} 95 104 0 1 0.2 0.2 {}
T {@symname} -95 -275 0 0 0.3 0.3 {}
T {@name} -95 255 0 0 0.2 0.2 {}
