v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Skewed inverter with a long-channel half-keeper, Q latch, output buffer and Q clamp} -700 -200 0 0 0.25 0.25 {}
T {SENSE INVERTER} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MSP
L=0.35
W=3.2
nf=1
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SO}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {SO rise at sf_cold, where L 0.35 carries twice the current of L 0.45 and fs_hot gains only 1.5x} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 0 0 0 {name=MSN
L=0.5
W=2.8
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
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=SO}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} 360 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
T {holds the fs_hot trip 81 mV below VDDP against MSP} 320 45 0 0 0.2 0.2 {}
T {KEEPER} -40 140 0 0 0.3 0.3 {}
T {The keeper is a pfet_01v8, so its gate load on SO stays small. An lvt keeper weak enough for fs_hot would need tens of um of length.} -40 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MKEEP1
L=0.45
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
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=SO}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=RBL}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VDDP}
T {L 0.45 centres the window between sf_hot leakage and fs_hot read} -20 305 0 0 0.2 0.2 {}
T {Q LATCH} -40 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPSCI
L=0.35
W=0.42
nf=1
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
C {lab_pin.sym} 20 490 0 1 {name=l13 lab=VDDP}
C {lab_pin.sym} -20 520 0 0 {name=l14 lab=SCLK}
C {lab_pin.sym} 20 550 0 1 {name=l15 lab=SCLKB}
C {lab_pin.sym} 20 520 0 1 {name=l16 lab=VDDP}
T {minimum} -20 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 520 0 0 {name=MNSCI
L=0.5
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
C {lab_pin.sym} 360 490 0 1 {name=l17 lab=SCLKB}
C {lab_pin.sym} 320 520 0 0 {name=l18 lab=SCLK}
C {lab_pin.sym} 360 550 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 360 520 0 1 {name=l20 lab=VSS}
T {minimum} 320 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 520 0 0 {name=MPLIN1
L=0.35
W=2.5
nf=1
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
C {lab_pin.sym} 700 490 0 1 {name=l21 lab=VDDP}
C {lab_pin.sym} 660 520 0 0 {name=l22 lab=SO}
C {lab_pin.sym} 700 550 0 1 {name=l23 lab=plin}
C {lab_pin.sym} 700 520 0 1 {name=l24 lab=VDDP}
T {QB rise on a read of 0 at sf_cold, against mismatch in the stack} 660 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 520 0 0 {name=MPLIN2
L=0.35
W=2.5
nf=1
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
C {lab_pin.sym} 1040 490 0 1 {name=l25 lab=plin}
C {lab_pin.sym} 1000 520 0 0 {name=l26 lab=SCLKB}
C {lab_pin.sym} 1040 550 0 1 {name=l27 lab=QB}
C {lab_pin.sym} 1040 520 0 1 {name=l28 lab=VDDP}
T {in series with MPLIN1} 1000 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 520 0 0 {name=MNLIN2
L=0.5
W=2.5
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
C {lab_pin.sym} 1380 490 0 1 {name=l29 lab=QB}
C {lab_pin.sym} 1340 520 0 0 {name=l30 lab=SO}
C {lab_pin.sym} 1380 550 0 1 {name=l31 lab=nlin}
C {lab_pin.sym} 1380 520 0 1 {name=l32 lab=VSS}
T {gate on SO next to QB, so the late input sees no charged nlin} 1340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 520 0 0 {name=MNLIN1
L=0.5
W=2.5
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
C {lab_pin.sym} 1720 490 0 1 {name=l33 lab=nlin}
C {lab_pin.sym} 1680 520 0 0 {name=l34 lab=SCLK}
C {lab_pin.sym} 1720 550 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1720 520 0 1 {name=l36 lab=VSS}
T {QB fall at ss_cold against the QB wire, shares MNLIN2 diffusion} 1680 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MPQL
L=0.35
W=0.42
nf=1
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
C {lab_pin.sym} 20 750 0 1 {name=l37 lab=VDDP}
C {lab_pin.sym} -20 780 0 0 {name=l38 lab=QB}
C {lab_pin.sym} 20 810 0 1 {name=l39 lab=QL}
C {lab_pin.sym} 20 780 0 1 {name=l40 lab=VDDP}
T {minimum} -20 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 780 0 0 {name=MNQL
L=0.5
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
C {lab_pin.sym} 360 750 0 1 {name=l41 lab=QL}
C {lab_pin.sym} 320 780 0 0 {name=l42 lab=QB}
C {lab_pin.sym} 360 810 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 360 780 0 1 {name=l44 lab=VSS}
T {minimum} 320 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 780 0 0 {name=MPLFB1
L=0.35
W=0.42
nf=1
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
C {lab_pin.sym} 700 750 0 1 {name=l45 lab=VDDP}
C {lab_pin.sym} 660 780 0 0 {name=l46 lab=QL}
C {lab_pin.sym} 700 810 0 1 {name=l47 lab=plfb}
C {lab_pin.sym} 700 780 0 1 {name=l48 lab=VDDP}
T {minimum} 660 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 780 0 0 {name=MPLFB2
L=0.35
W=0.42
nf=1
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
C {lab_pin.sym} 1040 750 0 1 {name=l49 lab=plfb}
C {lab_pin.sym} 1000 780 0 0 {name=l50 lab=SCLK}
C {lab_pin.sym} 1040 810 0 1 {name=l51 lab=QB}
C {lab_pin.sym} 1040 780 0 1 {name=l52 lab=VDDP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 780 0 0 {name=MNLFB2
L=0.5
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
C {lab_pin.sym} 1380 750 0 1 {name=l53 lab=QB}
C {lab_pin.sym} 1340 780 0 0 {name=l54 lab=SCLKB}
C {lab_pin.sym} 1380 810 0 1 {name=l55 lab=nlfb}
C {lab_pin.sym} 1380 780 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 780 0 0 {name=MNLFB1
L=0.5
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
C {lab_pin.sym} 1720 750 0 1 {name=l57 lab=nlfb}
C {lab_pin.sym} 1680 780 0 0 {name=l58 lab=QL}
C {lab_pin.sym} 1720 810 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1720 780 0 1 {name=l60 lab=VSS}
T {OUTPUT} -40 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MPBUF
L=0.35
W=3.0
nf=1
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
C {lab_pin.sym} 20 1010 0 1 {name=l61 lab=VDDP}
C {lab_pin.sym} -20 1040 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 20 1070 0 1 {name=l63 lab=Q}
C {lab_pin.sym} 20 1040 0 1 {name=l64 lab=VDDP}
T {Q rise at sf_cold into an inv_1, 7 fF and the Q wire} -20 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 1040 0 0 {name=MNBUF
L=0.5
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
C {lab_pin.sym} 360 1010 0 1 {name=l65 lab=Q}
C {lab_pin.sym} 320 1040 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 360 1070 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 360 1040 0 1 {name=l68 lab=VSS}
T {drives an inv_1 plus 7 fF} 320 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1040 0 0 {name=MCLAMP
L=0.5
W=0.84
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
C {lab_pin.sym} 700 1010 0 1 {name=l69 lab=Q}
C {lab_pin.sym} 660 1040 0 0 {name=l70 lab=HDR_N}
C {lab_pin.sym} 700 1070 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 700 1040 0 1 {name=l72 lab=VSS}
T {beats the buffer while VDDP decays, small drain on Q} 660 1085 0 0 0.2 0.2 {}
C {iopin.sym} -700 0 0 0 {name=p1 lab=RBL}
C {ipin.sym} -700 20 0 0 {name=p2 lab=SCLK}
C {ipin.sym} -700 40 0 0 {name=p3 lab=HDR_N}
C {opin.sym} -700 60 0 0 {name=p4 lab=Q}
C {iopin.sym} -700 80 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -700 100 0 0 {name=p6 lab=VSS}
