v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HEADER} -40 -120 0 0 0.3 0.3 {}
T {Two devices, because the lvt model has no bin above W = 1000 um} -40 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MHDRA
L=0.35
W=1000
nf=100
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
T {carries half of the 0.5 mA peaks at ss_cold} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 0 0 0 {name=MHDRB
L=0.35
W=1000
nf=100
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
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=HDR_N}
C {lab_pin.sym} 360 30 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VDD}
T {carries half of the 0.5 mA peaks at ss_cold} 320 45 0 0 0.2 0.2 {}
T {DECAP} -40 140 0 0 0.3 0.3 {}
T {The decap is an lvt gate capacitor, about 6.8 fF/um2 at 0.6 V against 2 fF/um2 for MIM} -40 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MDECAP
L=4
W=735
nf=147
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}
T {gate decap, holds VDDP within 20 mV on 0.5 mA peaks} -20 305 0 0 0.2 0.2 {}
C {iopin.sym} -700 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 20 0 0 {name=p2 lab=VDDP}
C {ipin.sym} -700 40 0 0 {name=p3 lab=HDR_N}
C {iopin.sym} -700 60 0 0 {name=p4 lab=VSS}
