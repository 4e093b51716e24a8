v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=D dir=in}
L 4 -120 -30 -100 -30 {}
T {D} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=CLKB dir=in}
L 4 -120 -10 -100 -10 {}
T {CLKB} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=WR_PH dir=in}
L 4 -120 10 -100 10 {}
T {WR_PH} -95 4 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=WBL dir=out}
L 4 120 -30 100 -30 {}
T {WBL} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=WBLB dir=out}
L 4 120 -10 100 -10 {}
T {WBLB} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=VDD dir=inout}
L 4 120 10 100 10 {}
T {VDD} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=VSS dir=inout}
L 4 120 30 100 30 {}
T {VSS} 95 24 0 1 0.2 0.2 {}
T {@symname} -95 -75 0 0 0.3 0.3 {}
T {@name} -95 55 0 0 0.2 0.2 {}
