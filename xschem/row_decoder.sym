v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -350 100 -350 {}
L 4 100 -350 100 350 {}
L 4 100 350 -100 350 {}
L 4 -100 350 -100 -350 {}
B 5 -122.5 -332.5 -117.5 -327.5 {name=A_L0 dir=in}
L 4 -120 -330 -100 -330 {}
T {A_L0} -95 -336 0 0 0.2 0.2 {}
B 5 -122.5 -312.5 -117.5 -307.5 {name=A_L1 dir=in}
L 4 -120 -310 -100 -310 {}
T {A_L1} -95 -316 0 0 0.2 0.2 {}
B 5 -122.5 -292.5 -117.5 -287.5 {name=A_L2 dir=in}
L 4 -120 -290 -100 -290 {}
T {A_L2} -95 -296 0 0 0.2 0.2 {}
B 5 -122.5 -272.5 -117.5 -267.5 {name=A_L3 dir=in}
L 4 -120 -270 -100 -270 {}
T {A_L3} -95 -276 0 0 0.2 0.2 {}
B 5 -122.5 -252.5 -117.5 -247.5 {name=RD_PH dir=in}
L 4 -120 -250 -100 -250 {}
T {RD_PH} -95 -256 0 0 0.2 0.2 {}
B 5 -122.5 -232.5 -117.5 -227.5 {name=WR_PH dir=in}
L 4 -120 -230 -100 -230 {}
T {WR_PH} -95 -236 0 0 0.2 0.2 {}
B 5 117.5 -332.5 122.5 -327.5 {name=RWL0 dir=out}
L 4 120 -330 100 -330 {}
T {RWL0} 95 -336 0 1 0.2 0.2 {}
B 5 117.5 -312.5 122.5 -307.5 {name=RWL1 dir=out}
L 4 120 -310 100 -310 {}
T {RWL1} 95 -316 0 1 0.2 0.2 {}
B 5 117.5 -292.5 122.5 -287.5 {name=RWL2 dir=out}
L 4 120 -290 100 -290 {}
T {RWL2} 95 -296 0 1 0.2 0.2 {}
B 5 117.5 -272.5 122.5 -267.5 {name=RWL3 dir=out}
L 4 120 -270 100 -270 {}
T {RWL3} 95 -276 0 1 0.2 0.2 {}
B 5 117.5 -252.5 122.5 -247.5 {name=RWL4 dir=out}
L 4 120 -250 100 -250 {}
T {RWL4} 95 -256 0 1 0.2 0.2 {}
B 5 117.5 -232.5 122.5 -227.5 {name=RWL5 dir=out}
L 4 120 -230 100 -230 {}
T {RWL5} 95 -236 0 1 0.2 0.2 {}
B 5 117.5 -212.5 122.5 -207.5 {name=RWL6 dir=out}
L 4 120 -210 100 -210 {}
T {RWL6} 95 -216 0 1 0.2 0.2 {}
B 5 117.5 -192.5 122.5 -187.5 {name=RWL7 dir=out}
L 4 120 -190 100 -190 {}
T {RWL7} 95 -196 0 1 0.2 0.2 {}
B 5 117.5 -172.5 122.5 -167.5 {name=RWL8 dir=out}
L 4 120 -170 100 -170 {}
T {RWL8} 95 -176 0 1 0.2 0.2 {}
B 5 117.5 -152.5 122.5 -147.5 {name=RWL9 dir=out}
L 4 120 -150 100 -150 {}
T {RWL9} 95 -156 0 1 0.2 0.2 {}
B 5 117.5 -132.5 122.5 -127.5 {name=RWL10 dir=out}
L 4 120 -130 100 -130 {}
T {RWL10} 95 -136 0 1 0.2 0.2 {}
B 5 117.5 -112.5 122.5 -107.5 {name=RWL11 dir=out}
L 4 120 -110 100 -110 {}
T {RWL11} 95 -116 0 1 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=RWL12 dir=out}
L 4 120 -90 100 -90 {}
T {RWL12} 95 -96 0 1 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=RWL13 dir=out}
L 4 120 -70 100 -70 {}
T {RWL13} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=RWL14 dir=out}
L 4 120 -50 100 -50 {}
T {RWL14} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=RWL15 dir=out}
L 4 120 -30 100 -30 {}
T {RWL15} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=WWL0 dir=out}
L 4 120 -10 100 -10 {}
T {WWL0} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=WWL1 dir=out}
L 4 120 10 100 10 {}
T {WWL1} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=WWL2 dir=out}
L 4 120 30 100 30 {}
T {WWL2} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=WWL3 dir=out}
L 4 120 50 100 50 {}
T {WWL3} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=WWL4 dir=out}
L 4 120 70 100 70 {}
T {WWL4} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=WWL5 dir=out}
L 4 120 90 100 90 {}
T {WWL5} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=WWL6 dir=out}
L 4 120 110 100 110 {}
T {WWL6} 95 104 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=WWL7 dir=out}
L 4 120 130 100 130 {}
T {WWL7} 95 124 0 1 0.2 0.2 {}
B 5 117.5 147.5 122.5 152.5 {name=WWL8 dir=out}
L 4 120 150 100 150 {}
T {WWL8} 95 144 0 1 0.2 0.2 {}
B 5 117.5 167.5 122.5 172.5 {name=WWL9 dir=out}
L 4 120 170 100 170 {}
T {WWL9} 95 164 0 1 0.2 0.2 {}
B 5 117.5 187.5 122.5 192.5 {name=WWL10 dir=out}
L 4 120 190 100 190 {}
T {WWL10} 95 184 0 1 0.2 0.2 {}
B 5 117.5 207.5 122.5 212.5 {name=WWL11 dir=out}
L 4 120 210 100 210 {}
T {WWL11} 95 204 0 1 0.2 0.2 {}
B 5 117.5 227.5 122.5 232.5 {name=WWL12 dir=out}
L 4 120 230 100 230 {}
T {WWL12} 95 224 0 1 0.2 0.2 {}
B 5 117.5 247.5 122.5 252.5 {name=WWL13 dir=out}
L 4 120 250 100 250 {}
T {WWL13} 95 244 0 1 0.2 0.2 {}
B 5 117.5 267.5 122.5 272.5 {name=WWL14 dir=out}
L 4 120 270 100 270 {}
T {WWL14} 95 264 0 1 0.2 0.2 {}
B 5 117.5 287.5 122.5 292.5 {name=WWL15 dir=out}
L 4 120 290 100 290 {}
T {WWL15} 95 284 0 1 0.2 0.2 {}
B 5 117.5 307.5 122.5 312.5 {name=VDD dir=inout}
L 4 120 310 100 310 {}
T {VDD} 95 304 0 1 0.2 0.2 {}
B 5 117.5 327.5 122.5 332.5 {name=VSS dir=inout}
L 4 120 330 100 330 {}
T {VSS} 95 324 0 1 0.2 0.2 {}
T {@symname} -95 -375 0 0 0.3 0.3 {}
T {@name} -95 355 0 0 0.2 0.2 {}
