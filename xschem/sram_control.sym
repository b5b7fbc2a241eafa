v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -160 70 -160 {}
L 4 70 -160 70 160 {}
L 4 70 160 -70 160 {}
L 4 -70 160 -70 -160 {}
B 5 -92.5 -142.5 -87.5 -137.5 {name=CLK dir=in}
B 5 -92.5 -122.5 -87.5 -117.5 {name=A0 dir=in}
B 5 -92.5 -102.5 -87.5 -97.5 {name=A1 dir=in}
B 5 -92.5 -82.5 -87.5 -77.5 {name=A2 dir=in}
B 5 -92.5 -62.5 -87.5 -57.5 {name=A3 dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=WE dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=WL_EN dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=VGND_EN dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=PCH_EN dir=in}
B 5 87.5 -142.5 92.5 -137.5 {name=AL0 dir=out}
B 5 87.5 -122.5 92.5 -117.5 {name=AL1 dir=out}
B 5 87.5 -102.5 92.5 -97.5 {name=AL2 dir=out}
B 5 87.5 -82.5 92.5 -77.5 {name=AL3 dir=out}
B 5 87.5 -62.5 92.5 -57.5 {name=RD dir=out}
B 5 87.5 -42.5 92.5 -37.5 {name=WR dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=LATD dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=PCH_N dir=out}
B 5 87.5 17.5 92.5 22.5 {name=WDE dir=out}
B 5 87.5 37.5 92.5 42.5 {name=SCLK dir=out}
B 5 87.5 57.5 92.5 62.5 {name=WLCLAMP dir=out}
B 5 87.5 77.5 92.5 82.5 {name=VGND_EN_N dir=out}
B 5 87.5 97.5 92.5 102.5 {name=VDDP dir=inout}
B 5 87.5 117.5 92.5 122.5 {name=VDDAO dir=inout}
B 5 87.5 137.5 92.5 142.5 {name=VSS dir=inout}
L 4 -70 -140 -90 -140 {}
T {CLK} -65 -145 0 0 0.2 0.2 {}
L 4 -70 -120 -90 -120 {}
T {A0} -65 -125 0 0 0.2 0.2 {}
L 4 -70 -100 -90 -100 {}
T {A1} -65 -105 0 0 0.2 0.2 {}
L 4 -70 -80 -90 -80 {}
T {A2} -65 -85 0 0 0.2 0.2 {}
L 4 -70 -60 -90 -60 {}
T {A3} -65 -65 0 0 0.2 0.2 {}
L 4 -70 -40 -90 -40 {}
T {WE} -65 -45 0 0 0.2 0.2 {}
L 4 -70 -20 -90 -20 {}
T {WL_EN} -65 -25 0 0 0.2 0.2 {}
L 4 -70 0 -90 0 {}
T {VGND_EN} -65 -5 0 0 0.2 0.2 {}
L 4 -70 20 -90 20 {}
T {PCH_EN} -65 15 0 0 0.2 0.2 {}
L 4 70 -140 90 -140 {}
T {AL0} 65 -145 0 1 0.2 0.2 {}
L 4 70 -120 90 -120 {}
T {AL1} 65 -125 0 1 0.2 0.2 {}
L 4 70 -100 90 -100 {}
T {AL2} 65 -105 0 1 0.2 0.2 {}
L 4 70 -80 90 -80 {}
T {AL3} 65 -85 0 1 0.2 0.2 {}
L 4 70 -60 90 -60 {}
T {RD} 65 -65 0 1 0.2 0.2 {}
L 4 70 -40 90 -40 {}
T {WR} 65 -45 0 1 0.2 0.2 {}
L 4 70 -20 90 -20 {}
T {LATD} 65 -25 0 1 0.2 0.2 {}
L 4 70 0 90 0 {}
T {PCH_N} 65 -5 0 1 0.2 0.2 {}
L 4 70 20 90 20 {}
T {WDE} 65 15 0 1 0.2 0.2 {}
L 4 70 40 90 40 {}
T {SCLK} 65 35 0 1 0.2 0.2 {}
L 4 70 60 90 60 {}
T {WLCLAMP} 65 55 0 1 0.2 0.2 {}
L 4 70 80 90 80 {}
T {VGND_EN_N} 65 75 0 1 0.2 0.2 {}
L 4 70 100 90 100 {}
T {VDDP} 65 95 0 1 0.2 0.2 {}
L 4 70 120 90 120 {}
T {VDDAO} 65 115 0 1 0.2 0.2 {}
L 4 70 140 90 140 {}
T {VSS} 65 135 0 1 0.2 0.2 {}
T {@symname} -70 165 0 0 0.25 0.25 {}
T {@name} -70 -180 0 0 0.25 0.25 {}
