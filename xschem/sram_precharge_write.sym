v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
B 5 87.5 -52.5 92.5 -47.5 {name=RBL dir=inout}
B 5 87.5 -32.5 92.5 -27.5 {name=WBL dir=inout}
B 5 87.5 -12.5 92.5 -7.5 {name=WBLB dir=inout}
B 5 -92.5 -52.5 -87.5 -47.5 {name=D dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=LATD dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=PCH_N dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=WDE dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=PCH_EN dir=in}
B 5 87.5 7.5 92.5 12.5 {name=VDDP dir=inout}
B 5 87.5 27.5 92.5 32.5 {name=VDDA dir=inout}
B 5 87.5 47.5 92.5 52.5 {name=VSS dir=inout}
L 4 70 -50 90 -50 {}
T {RBL} 65 -55 0 1 0.2 0.2 {}
L 4 70 -30 90 -30 {}
T {WBL} 65 -35 0 1 0.2 0.2 {}
L 4 70 -10 90 -10 {}
T {WBLB} 65 -15 0 1 0.2 0.2 {}
L 4 -70 -50 -90 -50 {}
T {D} -65 -55 0 0 0.2 0.2 {}
L 4 -70 -30 -90 -30 {}
T {LATD} -65 -35 0 0 0.2 0.2 {}
L 4 -70 -10 -90 -10 {}
T {PCH_N} -65 -15 0 0 0.2 0.2 {}
L 4 -70 10 -90 10 {}
T {WDE} -65 5 0 0 0.2 0.2 {}
L 4 -70 30 -90 30 {}
T {PCH_EN} -65 25 0 0 0.2 0.2 {}
L 4 70 10 90 10 {}
T {VDDP} 65 5 0 1 0.2 0.2 {}
L 4 70 30 90 30 {}
T {VDDA} 65 25 0 1 0.2 0.2 {}
L 4 70 50 90 50 {}
T {VSS} 65 45 0 1 0.2 0.2 {}
T {@symname} -70 75 0 0 0.25 0.25 {}
T {@name} -70 -90 0 0 0.25 0.25 {}
