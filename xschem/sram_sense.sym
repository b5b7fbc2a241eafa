v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
B 5 87.5 -32.5 92.5 -27.5 {name=RBL dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=SCLK dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=HDR_N dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=Q dir=out}
B 5 87.5 7.5 92.5 12.5 {name=VDDP dir=inout}
B 5 87.5 27.5 92.5 32.5 {name=VSS dir=inout}
L 4 70 -30 90 -30 {}
T {RBL} 65 -35 0 1 0.2 0.2 {}
L 4 -70 -30 -90 -30 {}
T {SCLK} -65 -35 0 0 0.2 0.2 {}
L 4 -70 -10 -90 -10 {}
T {HDR_N} -65 -15 0 0 0.2 0.2 {}
L 4 70 -10 90 -10 {}
T {Q} 65 -15 0 1 0.2 0.2 {}
L 4 70 10 90 10 {}
T {VDDP} 65 5 0 1 0.2 0.2 {}
L 4 70 30 90 30 {}
T {VSS} 65 25 0 1 0.2 0.2 {}
T {@symname} -70 55 0 0 0.25 0.25 {}
T {@name} -70 -70 0 0 0.25 0.25 {}
