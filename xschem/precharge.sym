v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -30 100 -30 {}
L 4 100 -30 100 30 {}
L 4 100 30 -100 30 {}
L 4 -100 30 -100 -30 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=PRE_N dir=in}
L 4 -120 -10 -100 -10 {}
T {PRE_N} -95 -16 0 0 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=RBL dir=inout}
L 4 120 -10 100 -10 {}
T {RBL} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=VDD dir=inout}
L 4 120 10 100 10 {}
T {VDD} 95 4 0 1 0.2 0.2 {}
T {@symname} -95 -55 0 0 0.3 0.3 {}
T {@name} -95 35 0 0 0.2 0.2 {}
