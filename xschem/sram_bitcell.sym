v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=WBL dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WBLB dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WWL dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=RWL dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=RBL dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=VGND dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VDDA dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
T {WBL} -55 -65 0 0 0.2 0.2 {}
T {WBLB} -55 -45 0 0 0.2 0.2 {}
T {WWL} -55 -25 0 0 0.2 0.2 {}
T {RWL} -55 -5 0 0 0.2 0.2 {}
T {RBL} 55 -65 0 1 0.2 0.2 {}
T {VGND} 55 -45 0 1 0.2 0.2 {}
T {VDDA} 55 35 0 1 0.2 0.2 {}
T {VSS} 55 55 0 1 0.2 0.2 {}
T {@symname} -40 60 0 0 0.25 0.25 {}
T {@name} -60 -100 0 0 0.25 0.25 {}
