v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IN dir=in}
L 4 -120 -20 -100 -20 {}
T {IN} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CLEAR dir=in}
L 4 -120 0 -100 0 {}
T {CLEAR} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=OUT dir=out}
L 4 120 -20 100 -20 {}
T {OUT} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VDD dir=inout}
L 4 120 0 100 0 {}
T {VDD} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout}
L 4 120 20 100 20 {}
T {VSS} 95 14 0 1 0.2 0.2 {}
T {@symname} -95 -65 0 0 0.3 0.3 {}
T {@name} -95 45 0 0 0.2 0.2 {}
