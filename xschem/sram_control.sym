v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -260 70 -260 {}
L 4 70 -260 70 260 {}
L 4 70 260 -70 260 {}
L 4 -70 260 -70 -260 {}
B 5 -92.5 -242.5 -87.5 -237.5 {name=CLK dir=in}
B 5 -92.5 -222.5 -87.5 -217.5 {name=A0 dir=in}
B 5 -92.5 -202.5 -87.5 -197.5 {name=A1 dir=in}
B 5 -92.5 -182.5 -87.5 -177.5 {name=A2 dir=in}
B 5 -92.5 -162.5 -87.5 -157.5 {name=A3 dir=in}
B 5 -92.5 -142.5 -87.5 -137.5 {name=WE dir=in}
B 5 -92.5 -122.5 -87.5 -117.5 {name=WL_EN dir=in}
B 5 -92.5 -102.5 -87.5 -97.5 {name=VGND_EN dir=in}
B 5 -92.5 -82.5 -87.5 -77.5 {name=PCH_EN dir=in}
B 5 87.5 -242.5 92.5 -237.5 {name=AW0 dir=out}
B 5 87.5 -222.5 92.5 -217.5 {name=AW0_N dir=out}
B 5 87.5 -202.5 92.5 -197.5 {name=AW1 dir=out}
B 5 87.5 -182.5 92.5 -177.5 {name=AW1_N dir=out}
B 5 87.5 -162.5 92.5 -157.5 {name=AW2 dir=out}
B 5 87.5 -142.5 92.5 -137.5 {name=AW2_N dir=out}
B 5 87.5 -122.5 92.5 -117.5 {name=AW3 dir=out}
B 5 87.5 -102.5 92.5 -97.5 {name=AW3_N dir=out}
B 5 87.5 -82.5 92.5 -77.5 {name=RD dir=out}
B 5 87.5 -62.5 92.5 -57.5 {name=RD_N dir=out}
B 5 87.5 -42.5 92.5 -37.5 {name=RDEN_N dir=out}
B 5 87.5 217.5 92.5 222.5 {name=RM_N dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=LATN dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=LAT dir=out}
B 5 87.5 17.5 92.5 22.5 {name=WR_AO dir=out}
B 5 87.5 37.5 92.5 42.5 {name=LATD dir=out}
B 5 87.5 57.5 92.5 62.5 {name=PCH_N dir=out}
B 5 87.5 77.5 92.5 82.5 {name=WDE dir=out}
B 5 87.5 97.5 92.5 102.5 {name=SCLK dir=out}
B 5 87.5 117.5 92.5 122.5 {name=WLCLAMP dir=out}
B 5 87.5 137.5 92.5 142.5 {name=VGND_EN_N dir=out}
B 5 87.5 157.5 92.5 162.5 {name=VDDP dir=inout}
B 5 87.5 177.5 92.5 182.5 {name=VDDAO dir=inout}
B 5 87.5 197.5 92.5 202.5 {name=VSS dir=inout}
L 4 -90 -240 -70 -240 {}
T {CLK} -65 -245 0 0 0.2 0.2 {}
L 4 -90 -220 -70 -220 {}
T {A0} -65 -225 0 0 0.2 0.2 {}
L 4 -90 -200 -70 -200 {}
T {A1} -65 -205 0 0 0.2 0.2 {}
L 4 -90 -180 -70 -180 {}
T {A2} -65 -185 0 0 0.2 0.2 {}
L 4 -90 -160 -70 -160 {}
T {A3} -65 -165 0 0 0.2 0.2 {}
L 4 -90 -140 -70 -140 {}
T {WE} -65 -145 0 0 0.2 0.2 {}
L 4 -90 -120 -70 -120 {}
T {WL_EN} -65 -125 0 0 0.2 0.2 {}
L 4 -90 -100 -70 -100 {}
T {VGND_EN} -65 -105 0 0 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
T {PCH_EN} -65 -85 0 0 0.2 0.2 {}
L 4 70 -240 90 -240 {}
T {AW0} 65 -245 0 1 0.2 0.2 {}
L 4 70 -220 90 -220 {}
T {AW0_N} 65 -225 0 1 0.2 0.2 {}
L 4 70 -200 90 -200 {}
T {AW1} 65 -205 0 1 0.2 0.2 {}
L 4 70 -180 90 -180 {}
T {AW1_N} 65 -185 0 1 0.2 0.2 {}
L 4 70 -160 90 -160 {}
T {AW2} 65 -165 0 1 0.2 0.2 {}
L 4 70 -140 90 -140 {}
T {AW2_N} 65 -145 0 1 0.2 0.2 {}
L 4 70 -120 90 -120 {}
T {AW3} 65 -125 0 1 0.2 0.2 {}
L 4 70 -100 90 -100 {}
T {AW3_N} 65 -105 0 1 0.2 0.2 {}
L 4 70 -80 90 -80 {}
T {RD} 65 -85 0 1 0.2 0.2 {}
L 4 70 -60 90 -60 {}
T {RD_N} 65 -65 0 1 0.2 0.2 {}
L 4 70 -40 90 -40 {}
T {RDEN_N} 65 -45 0 1 0.2 0.2 {}
L 4 70 220 90 220 {}
T {RM_N} 65 215 0 1 0.2 0.2 {}
L 4 70 -20 90 -20 {}
T {LATN} 65 -25 0 1 0.2 0.2 {}
L 4 70 0 90 0 {}
T {LAT} 65 -5 0 1 0.2 0.2 {}
L 4 70 20 90 20 {}
T {WR_AO} 65 15 0 1 0.2 0.2 {}
L 4 70 40 90 40 {}
T {LATD} 65 35 0 1 0.2 0.2 {}
L 4 70 60 90 60 {}
T {PCH_N} 65 55 0 1 0.2 0.2 {}
L 4 70 80 90 80 {}
T {WDE} 65 75 0 1 0.2 0.2 {}
L 4 70 100 90 100 {}
T {SCLK} 65 95 0 1 0.2 0.2 {}
L 4 70 120 90 120 {}
T {WLCLAMP} 65 115 0 1 0.2 0.2 {}
L 4 70 140 90 140 {}
T {VGND_EN_N} 65 135 0 1 0.2 0.2 {}
L 4 70 160 90 160 {}
T {VDDP} 65 155 0 1 0.2 0.2 {}
L 4 70 180 90 180 {}
T {VDDAO} 65 175 0 1 0.2 0.2 {}
L 4 70 200 90 200 {}
T {VSS} 65 195 0 1 0.2 0.2 {}
T {@symname} -70 265 0 0 0.25 0.25 {}
T {@name} -70 -280 0 0 0.25 0.25 {}
