v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -380 100 -380 {}
L 4 100 -380 100 380 {}
L 4 100 380 -100 380 {}
L 4 -100 380 -100 -380 {}
B 5 -122.5 -362.5 -117.5 -357.5 {name=RWL0 dir=in}
L 4 -120 -360 -100 -360 {}
T {RWL0} -95 -366 0 0 0.2 0.2 {}
B 5 -122.5 -342.5 -117.5 -337.5 {name=RWL1 dir=in}
L 4 -120 -340 -100 -340 {}
T {RWL1} -95 -346 0 0 0.2 0.2 {}
B 5 -122.5 -322.5 -117.5 -317.5 {name=RWL2 dir=in}
L 4 -120 -320 -100 -320 {}
T {RWL2} -95 -326 0 0 0.2 0.2 {}
B 5 -122.5 -302.5 -117.5 -297.5 {name=RWL3 dir=in}
L 4 -120 -300 -100 -300 {}
T {RWL3} -95 -306 0 0 0.2 0.2 {}
B 5 -122.5 -282.5 -117.5 -277.5 {name=RWL4 dir=in}
L 4 -120 -280 -100 -280 {}
T {RWL4} -95 -286 0 0 0.2 0.2 {}
B 5 -122.5 -262.5 -117.5 -257.5 {name=RWL5 dir=in}
L 4 -120 -260 -100 -260 {}
T {RWL5} -95 -266 0 0 0.2 0.2 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=RWL6 dir=in}
L 4 -120 -240 -100 -240 {}
T {RWL6} -95 -246 0 0 0.2 0.2 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=RWL7 dir=in}
L 4 -120 -220 -100 -220 {}
T {RWL7} -95 -226 0 0 0.2 0.2 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=RWL8 dir=in}
L 4 -120 -200 -100 -200 {}
T {RWL8} -95 -206 0 0 0.2 0.2 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=RWL9 dir=in}
L 4 -120 -180 -100 -180 {}
T {RWL9} -95 -186 0 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=RWL10 dir=in}
L 4 -120 -160 -100 -160 {}
T {RWL10} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=RWL11 dir=in}
L 4 -120 -140 -100 -140 {}
T {RWL11} -95 -146 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=RWL12 dir=in}
L 4 -120 -120 -100 -120 {}
T {RWL12} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=RWL13 dir=in}
L 4 -120 -100 -100 -100 {}
T {RWL13} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=RWL14 dir=in}
L 4 -120 -80 -100 -80 {}
T {RWL14} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=RWL15 dir=in}
L 4 -120 -60 -100 -60 {}
T {RWL15} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=WWL0 dir=in}
L 4 -120 -40 -100 -40 {}
T {WWL0} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=WWL1 dir=in}
L 4 -120 -20 -100 -20 {}
T {WWL1} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=WWL2 dir=in}
L 4 -120 0 -100 0 {}
T {WWL2} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=WWL3 dir=in}
L 4 -120 20 -100 20 {}
T {WWL3} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=WWL4 dir=in}
L 4 -120 40 -100 40 {}
T {WWL4} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=WWL5 dir=in}
L 4 -120 60 -100 60 {}
T {WWL5} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=WWL6 dir=in}
L 4 -120 80 -100 80 {}
T {WWL6} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=WWL7 dir=in}
L 4 -120 100 -100 100 {}
T {WWL7} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=WWL8 dir=in}
L 4 -120 120 -100 120 {}
T {WWL8} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=WWL9 dir=in}
L 4 -120 140 -100 140 {}
T {WWL9} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=WWL10 dir=in}
L 4 -120 160 -100 160 {}
T {WWL10} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=WWL11 dir=in}
L 4 -120 180 -100 180 {}
T {WWL11} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=WWL12 dir=in}
L 4 -120 200 -100 200 {}
T {WWL12} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=WWL13 dir=in}
L 4 -120 220 -100 220 {}
T {WWL13} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=WWL14 dir=in}
L 4 -120 240 -100 240 {}
T {WWL14} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=WWL15 dir=in}
L 4 -120 260 -100 260 {}
T {WWL15} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=WBL dir=in}
L 4 -120 280 -100 280 {}
T {WBL} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=WBLB dir=in}
L 4 -120 300 -100 300 {}
T {WBLB} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=PRE_N dir=in}
L 4 -120 320 -100 320 {}
T {PRE_N} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=SA_EN dir=in}
L 4 -120 340 -100 340 {}
T {SA_EN} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=VREF dir=in}
L 4 -120 360 -100 360 {}
T {VREF} -95 354 0 0 0.2 0.2 {}
B 5 117.5 -362.5 122.5 -357.5 {name=SA_OUT dir=out}
L 4 120 -360 100 -360 {}
T {SA_OUT} 95 -366 0 1 0.2 0.2 {}
B 5 117.5 -342.5 122.5 -337.5 {name=VDD dir=inout}
L 4 120 -340 100 -340 {}
T {VDD} 95 -346 0 1 0.2 0.2 {}
B 5 117.5 -322.5 122.5 -317.5 {name=VSS dir=inout}
L 4 120 -320 100 -320 {}
T {VSS} 95 -326 0 1 0.2 0.2 {}
B 5 117.5 -302.5 122.5 -297.5 {name=VDDA dir=inout}
L 4 120 -300 100 -300 {}
T {VDDA} 95 -306 0 1 0.2 0.2 {}
B 5 117.5 -282.5 122.5 -277.5 {name=VSSA dir=inout}
L 4 120 -280 100 -280 {}
T {VSSA} 95 -286 0 1 0.2 0.2 {}
T {@symname} -95 -405 0 0 0.3 0.3 {}
T {@name} -95 385 0 0 0.2 0.2 {}
