v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=WWL dir=in}
L 4 -120 -40 -100 -40 {}
T {WWL} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=RWL dir=in}
L 4 -120 -20 -100 -20 {}
T {RWL} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=WBL dir=inout}
L 4 120 -40 100 -40 {}
T {WBL} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=WBLB dir=inout}
L 4 120 -20 100 -20 {}
T {WBLB} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=RBL dir=inout}
L 4 120 0 100 0 {}
T {RBL} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout}
L 4 120 20 100 20 {}
T {VDD} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 4 120 40 100 40 {}
T {VSS} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VDDA dir=inout}
L 4 120 60 100 60 {}
T {VDDA} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=VSSA dir=inout}
L 4 120 80 100 80 {}
T {VSSA} 95 74 0 1 0.2 0.2 {}
T {@symname} -95 -85 0 0 0.3 0.3 {}
T {@name} -95 105 0 0 0.2 0.2 {}
