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
L 4 70 -150 70 150 {}
L 4 70 150 -70 150 {}
L 4 -70 150 -70 -150 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=PH dir=in}
B 5 -92.5 -112.5 -87.5 -107.5 {name=PLA dir=in}
B 5 -92.5 -92.5 -87.5 -87.5 {name=PLB dir=in}
B 5 -92.5 -72.5 -87.5 -67.5 {name=LATN dir=in}
B 5 -92.5 -52.5 -87.5 -47.5 {name=LAT dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=RD dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=RD_N dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=WPH dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=WPLA dir=in}
B 5 -92.5 47.5 -87.5 52.5 {name=WPLB dir=in}
B 5 -92.5 67.5 -87.5 72.5 {name=WR_AO dir=in}
B 5 -92.5 87.5 -87.5 92.5 {name=WLCLAMP dir=in}
B 5 -92.5 107.5 -87.5 112.5 {name=VGND_EN_N dir=in}
B 5 -92.5 127.5 -87.5 132.5 {name=RM_N dir=in}
B 5 87.5 -132.5 92.5 -127.5 {name=RWL0 dir=out}
B 5 87.5 -112.5 92.5 -107.5 {name=WWL0 dir=out}
B 5 87.5 -92.5 92.5 -87.5 {name=RWL1 dir=out}
B 5 87.5 -72.5 92.5 -67.5 {name=WWL1 dir=out}
B 5 87.5 -52.5 92.5 -47.5 {name=VGND dir=inout}
B 5 87.5 -32.5 92.5 -27.5 {name=VDDP dir=inout}
B 5 87.5 -12.5 92.5 -7.5 {name=VDDAO dir=inout}
B 5 87.5 7.5 92.5 12.5 {name=VSS dir=inout}
L 4 -70 -130 -90 -130 {}
T {PH} -65 -135 0 0 0.2 0.2 {}
L 4 -70 -110 -90 -110 {}
T {PLA} -65 -115 0 0 0.2 0.2 {}
L 4 -70 -90 -90 -90 {}
T {PLB} -65 -95 0 0 0.2 0.2 {}
L 4 -70 -70 -90 -70 {}
T {LATN} -65 -75 0 0 0.2 0.2 {}
L 4 -70 -50 -90 -50 {}
T {LAT} -65 -55 0 0 0.2 0.2 {}
L 4 -70 -30 -90 -30 {}
T {RD} -65 -35 0 0 0.2 0.2 {}
L 4 -70 -10 -90 -10 {}
T {RD_N} -65 -15 0 0 0.2 0.2 {}
L 4 -70 10 -90 10 {}
T {WPH} -65 5 0 0 0.2 0.2 {}
L 4 -70 30 -90 30 {}
T {WPLA} -65 25 0 0 0.2 0.2 {}
L 4 -70 50 -90 50 {}
T {WPLB} -65 45 0 0 0.2 0.2 {}
L 4 -70 70 -90 70 {}
T {WR_AO} -65 65 0 0 0.2 0.2 {}
L 4 -70 90 -90 90 {}
T {WLCLAMP} -65 85 0 0 0.2 0.2 {}
L 4 -70 110 -90 110 {}
T {VGND_EN_N} -65 105 0 0 0.2 0.2 {}
L 4 -70 130 -90 130 {}
T {RM_N} -65 125 0 0 0.2 0.2 {}
L 4 70 -130 90 -130 {}
T {RWL0} 65 -135 0 1 0.2 0.2 {}
L 4 70 -110 90 -110 {}
T {WWL0} 65 -115 0 1 0.2 0.2 {}
L 4 70 -90 90 -90 {}
T {RWL1} 65 -95 0 1 0.2 0.2 {}
L 4 70 -70 90 -70 {}
T {WWL1} 65 -75 0 1 0.2 0.2 {}
L 4 70 -50 90 -50 {}
T {VGND} 65 -55 0 1 0.2 0.2 {}
L 4 70 -30 90 -30 {}
T {VDDP} 65 -35 0 1 0.2 0.2 {}
L 4 70 -10 90 -10 {}
T {VDDAO} 65 -15 0 1 0.2 0.2 {}
L 4 70 10 90 10 {}
T {VSS} 65 5 0 1 0.2 0.2 {}
T {@symname} -70 155 0 0 0.25 0.25 {}
T {@name} -70 -170 0 0 0.25 0.25 {}
