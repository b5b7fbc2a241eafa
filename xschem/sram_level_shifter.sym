v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sram_level_shifter"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=A dir=in}
B 5 87.5 -52.5 92.5 -47.5 {name=Y dir=out}
B 5 87.5 -32.5 92.5 -27.5 {name=YB dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=VDDP dir=inout}
B 5 87.5 7.5 92.5 12.5 {name=VDDAO dir=inout}
B 5 87.5 27.5 92.5 32.5 {name=VSS dir=inout}
L 4 -70 -50 -90 -50 {}
T {A} -65 -55 0 0 0.2 0.2 {}
L 4 70 -50 90 -50 {}
T {Y} 65 -55 0 1 0.2 0.2 {}
L 4 70 -30 90 -30 {}
T {YB} 65 -35 0 1 0.2 0.2 {}
L 4 70 -10 90 -10 {}
T {VDDP} 65 -15 0 1 0.2 0.2 {}
L 4 70 10 90 10 {}
T {VDDAO} 65 5 0 1 0.2 0.2 {}
L 4 70 30 90 30 {}
T {VSS} 65 25 0 1 0.2 0.2 {}
T {@symname} -70 75 0 0 0.25 0.25 {}
T {@name} -70 -90 0 0 0.25 0.25 {}
