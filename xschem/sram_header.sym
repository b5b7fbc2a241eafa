v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 70 40 -70 40 {}
L 4 -70 40 -70 -40 {}
B 5 87.5 -22.5 92.5 -17.5 {name=VDD dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=VDDP dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=HDR_N dir=in}
B 5 87.5 17.5 92.5 22.5 {name=VSS dir=inout}
L 4 70 -20 90 -20 {}
T {VDD} 65 -25 0 1 0.2 0.2 {}
L 4 70 0 90 0 {}
T {VDDP} 65 -5 0 1 0.2 0.2 {}
L 4 -70 -20 -90 -20 {}
T {HDR_N} -65 -25 0 0 0.2 0.2 {}
L 4 70 20 90 20 {}
T {VSS} 65 15 0 1 0.2 0.2 {}
T {@symname} -70 45 0 0 0.25 0.25 {}
T {@name} -70 -60 0 0 0.25 0.25 {}
