v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HEADER} -40 -120 0 0 0.3 0.3 {}
T {Sized to the 10 mV average budget at ss_cold with margin, because its gate loads HDR_N} -40 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MHDRA
L=0.35
W=300
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=HDR_N}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDDP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {3.7 mV average drop at ss_cold, 10 um fingers} -20 45 0 0 0.2 0.2 {}
T {DECAP} -40 140 0 0 0.3 0.3 {}
T {MIM over the periphery, so it costs no device area} -40 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CDECAP
model=cap_mim_m3_1
W=32
L=32
MF=1
spiceprefix=X
}
C {lab_pin.sym} 0 230 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 0 290 0 1 {name=l10 lab=VSS}
T {2 pF, trims the edge peaks} -20 305 0 0 0.2 0.2 {}
C {iopin.sym} -700 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 20 0 0 {name=p2 lab=VDDP}
C {ipin.sym} -700 40 0 0 {name=p3 lab=HDR_N}
C {iopin.sym} -700 60 0 0 {name=p4 lab=VSS}
