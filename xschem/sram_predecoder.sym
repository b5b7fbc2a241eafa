v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -150 70 -150 {}
L 4 70 -150 70 130 {}
L 4 70 130 -70 130 {}
L 4 -70 130 -70 -150 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=A0 dir=in}
B 5 -92.5 -92.5 -87.5 -87.5 {name=A1 dir=in}
B 5 -92.5 -132.5 -87.5 -127.5 {name=EN_N dir=in}
B 5 -92.5 -72.5 -87.5 -67.5 {name=WA0 dir=in}
B 5 -92.5 -52.5 -87.5 -47.5 {name=WA0_N dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=WA1 dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=WA1_N dir=in}
B 5 87.5 -112.5 92.5 -107.5 {name=P0 dir=out}
B 5 87.5 -92.5 92.5 -87.5 {name=P1 dir=out}
B 5 87.5 -72.5 92.5 -67.5 {name=P2 dir=out}
B 5 87.5 -52.5 92.5 -47.5 {name=P3 dir=out}
B 5 87.5 -32.5 92.5 -27.5 {name=WP0 dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=WP1 dir=out}
B 5 87.5 7.5 92.5 12.5 {name=WP2 dir=out}
B 5 87.5 27.5 92.5 32.5 {name=WP3 dir=out}
B 5 87.5 47.5 92.5 52.5 {name=VDDP dir=inout}
B 5 87.5 67.5 92.5 72.5 {name=VDDAO dir=inout}
B 5 87.5 87.5 92.5 92.5 {name=VSS dir=inout}
L 4 -70 -130 -90 -130 {}
T {EN_N} -65 -135 0 0 0.2 0.2 {}
L 4 -70 -110 -90 -110 {}
T {A0} -65 -115 0 0 0.2 0.2 {}
L 4 -70 -90 -90 -90 {}
T {A1} -65 -95 0 0 0.2 0.2 {}
L 4 -70 -70 -90 -70 {}
T {WA0} -65 -75 0 0 0.2 0.2 {}
L 4 -70 -50 -90 -50 {}
T {WA0_N} -65 -55 0 0 0.2 0.2 {}
L 4 -70 -30 -90 -30 {}
T {WA1} -65 -35 0 0 0.2 0.2 {}
L 4 -70 -10 -90 -10 {}
T {WA1_N} -65 -15 0 0 0.2 0.2 {}
L 4 70 -110 90 -110 {}
T {P0} 65 -115 0 1 0.2 0.2 {}
L 4 70 -90 90 -90 {}
T {P1} 65 -95 0 1 0.2 0.2 {}
L 4 70 -70 90 -70 {}
T {P2} 65 -75 0 1 0.2 0.2 {}
L 4 70 -50 90 -50 {}
T {P3} 65 -55 0 1 0.2 0.2 {}
L 4 70 -30 90 -30 {}
T {WP0} 65 -35 0 1 0.2 0.2 {}
L 4 70 -10 90 -10 {}
T {WP1} 65 -15 0 1 0.2 0.2 {}
L 4 70 10 90 10 {}
T {WP2} 65 5 0 1 0.2 0.2 {}
L 4 70 30 90 30 {}
T {WP3} 65 25 0 1 0.2 0.2 {}
L 4 70 50 90 50 {}
T {VDDP} 65 45 0 1 0.2 0.2 {}
L 4 70 70 90 70 {}
T {VDDAO} 65 65 0 1 0.2 0.2 {}
L 4 70 90 90 90 {}
T {VSS} 65 85 0 1 0.2 0.2 {}
T {@symname} -70 135 0 0 0.25 0.25 {}
T {@name} -70 -150 0 0 0.25 0.25 {}
