v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 920 {}
L 4 100 920 -100 920 {}
L 4 -100 920 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=RWL0 dir=in}
L 4 -120 0 -100 0 {}
T {RWL0} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=RWL1 dir=in}
L 4 -120 20 -100 20 {}
T {RWL1} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=RWL2 dir=in}
L 4 -120 40 -100 40 {}
T {RWL2} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=RWL3 dir=in}
L 4 -120 60 -100 60 {}
T {RWL3} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=RWL4 dir=in}
L 4 -120 80 -100 80 {}
T {RWL4} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=RWL5 dir=in}
L 4 -120 100 -100 100 {}
T {RWL5} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=RWL6 dir=in}
L 4 -120 120 -100 120 {}
T {RWL6} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=RWL7 dir=in}
L 4 -120 140 -100 140 {}
T {RWL7} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=RWL8 dir=in}
L 4 -120 160 -100 160 {}
T {RWL8} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=RWL9 dir=in}
L 4 -120 180 -100 180 {}
T {RWL9} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=RWL10 dir=in}
L 4 -120 200 -100 200 {}
T {RWL10} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=RWL11 dir=in}
L 4 -120 220 -100 220 {}
T {RWL11} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=RWL12 dir=in}
L 4 -120 240 -100 240 {}
T {RWL12} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=RWL13 dir=in}
L 4 -120 260 -100 260 {}
T {RWL13} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=RWL14 dir=in}
L 4 -120 280 -100 280 {}
T {RWL14} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=RWL15 dir=in}
L 4 -120 300 -100 300 {}
T {RWL15} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=WWL0 dir=in}
L 4 -120 320 -100 320 {}
T {WWL0} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=WWL1 dir=in}
L 4 -120 340 -100 340 {}
T {WWL1} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=WWL2 dir=in}
L 4 -120 360 -100 360 {}
T {WWL2} -95 354 0 0 0.2 0.2 {}
B 5 -122.5 377.5 -117.5 382.5 {name=WWL3 dir=in}
L 4 -120 380 -100 380 {}
T {WWL3} -95 374 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=WWL4 dir=in}
L 4 -120 400 -100 400 {}
T {WWL4} -95 394 0 0 0.2 0.2 {}
B 5 -122.5 417.5 -117.5 422.5 {name=WWL5 dir=in}
L 4 -120 420 -100 420 {}
T {WWL5} -95 414 0 0 0.2 0.2 {}
B 5 -122.5 437.5 -117.5 442.5 {name=WWL6 dir=in}
L 4 -120 440 -100 440 {}
T {WWL6} -95 434 0 0 0.2 0.2 {}
B 5 -122.5 457.5 -117.5 462.5 {name=WWL7 dir=in}
L 4 -120 460 -100 460 {}
T {WWL7} -95 454 0 0 0.2 0.2 {}
B 5 -122.5 477.5 -117.5 482.5 {name=WWL8 dir=in}
L 4 -120 480 -100 480 {}
T {WWL8} -95 474 0 0 0.2 0.2 {}
B 5 -122.5 497.5 -117.5 502.5 {name=WWL9 dir=in}
L 4 -120 500 -100 500 {}
T {WWL9} -95 494 0 0 0.2 0.2 {}
B 5 -122.5 517.5 -117.5 522.5 {name=WWL10 dir=in}
L 4 -120 520 -100 520 {}
T {WWL10} -95 514 0 0 0.2 0.2 {}
B 5 -122.5 537.5 -117.5 542.5 {name=WWL11 dir=in}
L 4 -120 540 -100 540 {}
T {WWL11} -95 534 0 0 0.2 0.2 {}
B 5 -122.5 557.5 -117.5 562.5 {name=WWL12 dir=in}
L 4 -120 560 -100 560 {}
T {WWL12} -95 554 0 0 0.2 0.2 {}
B 5 -122.5 577.5 -117.5 582.5 {name=WWL13 dir=in}
L 4 -120 580 -100 580 {}
T {WWL13} -95 574 0 0 0.2 0.2 {}
B 5 -122.5 597.5 -117.5 602.5 {name=WWL14 dir=in}
L 4 -120 600 -100 600 {}
T {WWL14} -95 594 0 0 0.2 0.2 {}
B 5 -122.5 617.5 -117.5 622.5 {name=WWL15 dir=in}
L 4 -120 620 -100 620 {}
T {WWL15} -95 614 0 0 0.2 0.2 {}
B 5 -122.5 637.5 -117.5 642.5 {name=PRE_N dir=in}
L 4 -120 640 -100 640 {}
T {PRE_N} -95 634 0 0 0.2 0.2 {}
B 5 -122.5 657.5 -117.5 662.5 {name=SA_EN dir=in}
L 4 -120 660 -100 660 {}
T {SA_EN} -95 654 0 0 0.2 0.2 {}
B 5 -122.5 677.5 -117.5 682.5 {name=VREF dir=in}
L 4 -120 680 -100 680 {}
T {VREF} -95 674 0 0 0.2 0.2 {}
B 5 -122.5 697.5 -117.5 702.5 {name=VDD dir=inout}
L 4 -120 700 -100 700 {}
T {VDD} -95 694 0 0 0.2 0.2 {}
B 5 -122.5 717.5 -117.5 722.5 {name=VSS dir=inout}
L 4 -120 720 -100 720 {}
T {VSS} -95 714 0 0 0.2 0.2 {}
B 5 -122.5 737.5 -117.5 742.5 {name=VDDA dir=inout}
L 4 -120 740 -100 740 {}
T {VDDA} -95 734 0 0 0.2 0.2 {}
B 5 -122.5 757.5 -117.5 762.5 {name=VSSA dir=inout}
L 4 -120 760 -100 760 {}
T {VSSA} -95 754 0 0 0.2 0.2 {}
B 5 -122.5 777.5 -117.5 782.5 {name=WBL_L dir=inout}
L 4 -120 780 -100 780 {}
T {WBL_L} -95 774 0 0 0.2 0.2 {}
B 5 -122.5 797.5 -117.5 802.5 {name=WBLB_L dir=inout}
L 4 -120 800 -100 800 {}
T {WBLB_L} -95 794 0 0 0.2 0.2 {}
B 5 -122.5 817.5 -117.5 822.5 {name=WBL_R dir=inout}
L 4 -120 820 -100 820 {}
T {WBL_R} -95 814 0 0 0.2 0.2 {}
B 5 -122.5 837.5 -117.5 842.5 {name=WBLB_R dir=inout}
L 4 -120 840 -100 840 {}
T {WBLB_R} -95 834 0 0 0.2 0.2 {}
B 5 -122.5 857.5 -117.5 862.5 {name=SA_OUT_L dir=out}
L 4 -120 860 -100 860 {}
T {SA_OUT_L} -95 854 0 0 0.2 0.2 {}
B 5 -122.5 877.5 -117.5 882.5 {name=SA_OUT_R dir=out}
L 4 -120 880 -100 880 {}
T {SA_OUT_R} -95 874 0 0 0.2 0.2 {}
T {@symname} -95 -45 0 0 0.3 0.3 {}
T {@name} -95 925 0 0 0.2 0.2 {}
