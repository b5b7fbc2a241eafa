v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pull-ups: pfet_01v8 at minimum width and L = 0.25. The written high node loses about 170 mV to the falling word line and the VGND select, and L = 0.3 did not restore it before the next read at tt. A longer pull-up writes better at fs_hot but restores and holds worse at sf_cold} -600 -460 0 0 0.25 0.25 {}
T {Pull-downs: nfet_01v8 at L = 0.25, the best worst-corner hold SNM of the pair sweep, W = 1.0 in the inverse narrow-width current dip} -600 -430 0 0 0.25 0.25 {}
T {Write access: nfet_01v8_lvt at minimum width, L = 0.7 at its current peak at fs_hot with a 0.5 V word line, where writing is hardest. The reverse short-channel effect makes L = 0.15 the weakest length} -600 -400 0 0 0.25 0.25 {}
T {Read stack: nfet_01v8_lvt, lengthened to L = 0.35 for read current at ss_cold and low leakage into VGND. The access device MAB is W = 1.0 in one finger, for one small junction on RBL. The foot MNB is W = 2.0, out of the inverse narrow-width dip, for 1.5 times the stack current of W = 1.0 at fs_cold} -600 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 1 {name=MPUL
L=0.25
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -220 -230 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} -180 -200 0 1 {name=l3 lab=QB}
C {lab_pin.sym} -220 -170 0 0 {name=l4 lab=Q}
T {restores the written high} -330 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -80 0 1 {name=MPDL
L=0.25
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -220 -110 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -180 -80 0 1 {name=l6 lab=QB}
C {lab_pin.sym} -220 -50 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -220 -80 0 0 {name=l8 lab=VSS}
T {narrow-width minimum} -330 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPUR
L=0.25
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 220 -200 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 180 -200 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 220 -170 0 1 {name=l12 lab=QB}
T {restores the written high} 240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MPDR
L=0.25
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -110 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 180 -80 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 220 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -80 0 1 {name=l16 lab=VSS}
T {narrow-width minimum} 240 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -140 0 0 {name=MAL
L=0.7
W=0.42
nf=1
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
C {lab_pin.sym} -380 -170 0 1 {name=l17 lab=WBL}
C {lab_pin.sym} -420 -140 0 0 {name=l18 lab=WWL}
C {lab_pin.sym} -380 -110 0 1 {name=l19 lab=Q}
C {lab_pin.sym} -380 -140 0 1 {name=l20 lab=VSS}
T {lvt, minimum width, current peak in L} -460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -140 0 1 {name=MAR
L=0.7
W=0.42
nf=1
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
C {lab_pin.sym} 380 -170 0 0 {name=l21 lab=WBLB}
C {lab_pin.sym} 420 -140 0 1 {name=l22 lab=WWL}
C {lab_pin.sym} 380 -110 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 380 -140 0 0 {name=l24 lab=VSS}
T {lvt, minimum width, current peak in L} 360 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MAB
L=0.35
W=1.0
nf=1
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
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=RBL}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=RWL}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=NR}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=VSS}
T {lvt, lengthened, one junction on RBL} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -80 0 0 {name=MNB
L=0.35
W=2.0
nf=1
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
C {lab_pin.sym} 620 -110 0 1 {name=l29 lab=NR}
C {lab_pin.sym} 580 -80 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 620 -50 0 1 {name=l31 lab=VGND}
C {lab_pin.sym} 620 -80 0 1 {name=l32 lab=VSS}
T {lvt, lengthened, W 2 for read current, gate on Q} 640 -100 0 0 0.2 0.2 {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=WBL}
C {iopin.sym} -700 -280 0 0 {name=p2 lab=WBLB}
C {ipin.sym} -700 -260 0 0 {name=p3 lab=WWL}
C {ipin.sym} -700 -240 0 0 {name=p4 lab=RWL}
C {iopin.sym} -700 -220 0 0 {name=p5 lab=RBL}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=VGND}
C {iopin.sym} -700 -180 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -700 -160 0 0 {name=p8 lab=VSS}
