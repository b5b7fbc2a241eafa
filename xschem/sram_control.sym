v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -170 70 -170 {}
L 4 70 -170 70 170 {}
L 4 70 170 -70 170 {}
L 4 -70 170 -70 -170 {}
B 5 -92.5 -152.5 -87.5 -147.5 {name=CLK dir=in}
B 5 -92.5 -132.5 -87.5 -127.5 {name=A0 dir=in}
B 5 -92.5 -112.5 -87.5 -107.5 {name=A1 dir=in}
B 5 -92.5 -92.5 -87.5 -87.5 {name=A2 dir=in}
B 5 -92.5 -72.5 -87.5 -67.5 {name=A3 dir=in}
B 5 -92.5 -52.5 -87.5 -47.5 {name=WE dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=WL_EN dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=VGND_EN dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=PCH_EN dir=in}
B 5 87.5 -152.5 92.5 -147.5 {name=AL0 dir=out}
B 5 87.5 -132.5 92.5 -127.5 {name=AL1 dir=out}
B 5 87.5 -112.5 92.5 -107.5 {name=AL2 dir=out}
B 5 87.5 -92.5 92.5 -87.5 {name=AL3 dir=out}
B 5 87.5 -72.5 92.5 -67.5 {name=RD dir=out}
B 5 87.5 -52.5 92.5 -47.5 {name=WR dir=out}
B 5 87.5 -32.5 92.5 -27.5 {name=RM dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=LATD dir=out}
B 5 87.5 7.5 92.5 12.5 {name=PCH_N dir=out}
B 5 87.5 27.5 92.5 32.5 {name=WDE dir=out}
B 5 87.5 47.5 92.5 52.5 {name=SCLK dir=out}
B 5 87.5 67.5 92.5 72.5 {name=WLCLAMP dir=out}
B 5 87.5 87.5 92.5 92.5 {name=VGND_EN_N dir=out}
B 5 87.5 107.5 92.5 112.5 {name=VDDP dir=inout}
B 5 87.5 127.5 92.5 132.5 {name=VDDAO dir=inout}
B 5 87.5 147.5 92.5 152.5 {name=VSS dir=inout}
L 4 -70 -150 -90 -150 {}
T {CLK} -65 -155 0 0 0.2 0.2 {}
L 4 -70 -130 -90 -130 {}
T {A0} -65 -135 0 0 0.2 0.2 {}
L 4 -70 -110 -90 -110 {}
T {A1} -65 -115 0 0 0.2 0.2 {}
L 4 -70 -90 -90 -90 {}
T {A2} -65 -95 0 0 0.2 0.2 {}
L 4 -70 -70 -90 -70 {}
T {A3} -65 -75 0 0 0.2 0.2 {}
L 4 -70 -50 -90 -50 {}
T {WE} -65 -55 0 0 0.2 0.2 {}
L 4 -70 -30 -90 -30 {}
T {WL_EN} -65 -35 0 0 0.2 0.2 {}
L 4 -70 -10 -90 -10 {}
T {VGND_EN} -65 -15 0 0 0.2 0.2 {}
L 4 -70 10 -90 10 {}
T {PCH_EN} -65 5 0 0 0.2 0.2 {}
L 4 70 -150 90 -150 {}
T {AL0} 65 -155 0 1 0.2 0.2 {}
L 4 70 -130 90 -130 {}
T {AL1} 65 -135 0 1 0.2 0.2 {}
L 4 70 -110 90 -110 {}
T {AL2} 65 -115 0 1 0.2 0.2 {}
L 4 70 -90 90 -90 {}
T {AL3} 65 -95 0 1 0.2 0.2 {}
L 4 70 -70 90 -70 {}
T {RD} 65 -75 0 1 0.2 0.2 {}
L 4 70 -50 90 -50 {}
T {WR} 65 -55 0 1 0.2 0.2 {}
L 4 70 -30 90 -30 {}
T {RM} 65 -35 0 1 0.2 0.2 {}
L 4 70 -10 90 -10 {}
T {LATD} 65 -15 0 1 0.2 0.2 {}
L 4 70 10 90 10 {}
T {PCH_N} 65 5 0 1 0.2 0.2 {}
L 4 70 30 90 30 {}
T {WDE} 65 25 0 1 0.2 0.2 {}
L 4 70 50 90 50 {}
T {SCLK} 65 45 0 1 0.2 0.2 {}
L 4 70 70 90 70 {}
T {WLCLAMP} 65 65 0 1 0.2 0.2 {}
L 4 70 90 90 90 {}
T {VGND_EN_N} 65 85 0 1 0.2 0.2 {}
L 4 70 110 90 110 {}
T {VDDP} 65 105 0 1 0.2 0.2 {}
L 4 70 130 90 130 {}
T {VDDAO} 65 125 0 1 0.2 0.2 {}
L 4 70 150 90 150 {}
T {VSS} 65 145 0 1 0.2 0.2 {}
T {@symname} -70 175 0 0 0.25 0.25 {}
T {@name} -70 -190 0 0 0.25 0.25 {}
