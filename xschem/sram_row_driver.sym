v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 70 -80 70 80 {}
L 4 70 80 -70 80 {}
L 4 -70 80 -70 -80 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=PH dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=PLA dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=PLB dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=RD dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=WR dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=WLCLAMP dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=VGND_EN_N dir=in}
B 5 87.5 -62.5 92.5 -57.5 {name=RWL0 dir=out}
B 5 87.5 -42.5 92.5 -37.5 {name=WWL0 dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=RWL1 dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=WWL1 dir=out}
B 5 87.5 17.5 92.5 22.5 {name=VGND dir=inout}
B 5 87.5 37.5 92.5 42.5 {name=VDDP dir=inout}
B 5 87.5 57.5 92.5 62.5 {name=VSS dir=inout}
L 4 -70 -60 -90 -60 {}
T {PH} -65 -65 0 0 0.2 0.2 {}
L 4 -70 -40 -90 -40 {}
T {PLA} -65 -45 0 0 0.2 0.2 {}
L 4 -70 -20 -90 -20 {}
T {PLB} -65 -25 0 0 0.2 0.2 {}
L 4 -70 0 -90 0 {}
T {RD} -65 -5 0 0 0.2 0.2 {}
L 4 -70 20 -90 20 {}
T {WR} -65 15 0 0 0.2 0.2 {}
L 4 -70 40 -90 40 {}
T {WLCLAMP} -65 35 0 0 0.2 0.2 {}
L 4 -70 60 -90 60 {}
T {VGND_EN_N} -65 55 0 0 0.2 0.2 {}
L 4 70 -60 90 -60 {}
T {RWL0} 65 -65 0 1 0.2 0.2 {}
L 4 70 -40 90 -40 {}
T {WWL0} 65 -45 0 1 0.2 0.2 {}
L 4 70 -20 90 -20 {}
T {RWL1} 65 -25 0 1 0.2 0.2 {}
L 4 70 0 90 0 {}
T {WWL1} 65 -5 0 1 0.2 0.2 {}
L 4 70 20 90 20 {}
T {VGND} 65 15 0 1 0.2 0.2 {}
L 4 70 40 90 40 {}
T {VDDP} 65 35 0 1 0.2 0.2 {}
L 4 70 60 90 60 {}
T {VSS} 65 55 0 1 0.2 0.2 {}
T {@symname} -70 85 0 0 0.25 0.25 {}
T {@name} -70 -100 0 0 0.25 0.25 {}
