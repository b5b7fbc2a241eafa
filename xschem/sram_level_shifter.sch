v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The 0.6 V pull-downs win against series pull-ups whose upper device is gated by the same input, so it is nearly off.} -700 -260 0 0 0.25 0.25 {}
T {The nfet keepers make the pair a full latch, so both nodes stay driven from VDDAO while VDDP is collapsed.} -700 -230 0 0 0.25 0.25 {}
T {The held state is unknown after power-down, so WL_EN gates the word-line stage that follows.} -700 -200 0 0 0.25 0.25 {}
T {INPUT COMPLEMENT} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPI
L=0.35
W=4.0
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
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=AB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {AB rises into MNB in 1 ns at ss_cold} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 0 0 0 {name=MNI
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
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=AB}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 360 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
T {L 0.35 for ss_cold} 320 45 0 0 0.2 0.2 {}
T {PULL-DOWNS} -40 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MNA
L=0.35
W=6.0
nf=2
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
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=NB}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}
T {wins at fs_hot and 1.98 V} -20 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 260 0 0 {name=MNB
L=0.35
W=6.0
nf=2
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
C {lab_pin.sym} 360 230 0 1 {name=l13 lab=N}
C {lab_pin.sym} 320 260 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 360 290 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 360 260 0 1 {name=l16 lab=VSS}
T {as MNA} 320 305 0 0 0.2 0.2 {}
T {CURRENT-LIMITED PULL-UPS} -40 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPSA
L=1.0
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
C {lab_pin.sym} 20 490 0 1 {name=l17 lab=VDDAO}
C {lab_pin.sym} -20 520 0 0 {name=l18 lab=A}
C {lab_pin.sym} 20 550 0 1 {name=l19 lab=sa}
C {lab_pin.sym} 20 520 0 1 {name=l20 lab=VDDAO}
T {gate at VDDP while MNA pulls} -20 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 520 0 0 {name=MPXA
L=0.15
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
C {lab_pin.sym} 360 490 0 1 {name=l21 lab=sa}
C {lab_pin.sym} 320 520 0 0 {name=l22 lab=N}
C {lab_pin.sym} 360 550 0 1 {name=l23 lab=NB}
C {lab_pin.sym} 360 520 0 1 {name=l24 lab=VDDAO}
T {cross-coupled, minimum} 320 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 520 0 0 {name=MPSB
L=1.0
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
C {lab_pin.sym} 700 490 0 1 {name=l25 lab=VDDAO}
C {lab_pin.sym} 660 520 0 0 {name=l26 lab=AB}
C {lab_pin.sym} 700 550 0 1 {name=l27 lab=sb}
C {lab_pin.sym} 700 520 0 1 {name=l28 lab=VDDAO}
T {as MPSA} 660 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 520 0 0 {name=MPXB
L=0.15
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
C {lab_pin.sym} 1040 490 0 1 {name=l29 lab=sb}
C {lab_pin.sym} 1000 520 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1040 550 0 1 {name=l31 lab=N}
C {lab_pin.sym} 1040 520 0 1 {name=l32 lab=VDDAO}
T {cross-coupled, minimum} 1000 565 0 0 0.2 0.2 {}
T {KEEPERS} -40 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNKA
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l33 lab=NB}
C {lab_pin.sym} -20 780 0 0 {name=l34 lab=N}
C {lab_pin.sym} 20 810 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l36 lab=VSS}
T {holds NB low, long} -20 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 780 0 0 {name=MNKB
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 750 0 1 {name=l37 lab=N}
C {lab_pin.sym} 320 780 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 360 810 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 360 780 0 1 {name=l40 lab=VSS}
T {holds N low, long} 320 825 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} -40 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPY
L=0.15
W=0.84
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
C {lab_pin.sym} 20 1010 0 1 {name=l41 lab=VDDAO}
C {lab_pin.sym} -20 1040 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 20 1070 0 1 {name=l43 lab=Y}
C {lab_pin.sym} 20 1040 0 1 {name=l44 lab=VDDAO}
T {minimum, a light load and less crowbar on the slow N and NB} -20 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1040 0 0 {name=MNY
L=0.15
W=0.42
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
C {lab_pin.sym} 360 1010 0 1 {name=l45 lab=Y}
C {lab_pin.sym} 320 1040 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 360 1070 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 360 1040 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 1040 0 0 {name=MPYB
L=0.15
W=0.84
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
C {lab_pin.sym} 700 1010 0 1 {name=l49 lab=VDDAO}
C {lab_pin.sym} 660 1040 0 0 {name=l50 lab=N}
C {lab_pin.sym} 700 1070 0 1 {name=l51 lab=YB}
C {lab_pin.sym} 700 1040 0 1 {name=l52 lab=VDDAO}
T {loads N like NB} 660 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1040 0 0 {name=MNYB
L=0.15
W=0.42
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
C {lab_pin.sym} 1040 1010 0 1 {name=l53 lab=YB}
C {lab_pin.sym} 1000 1040 0 0 {name=l54 lab=N}
C {lab_pin.sym} 1040 1070 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1040 1040 0 1 {name=l56 lab=VSS}
C {ipin.sym} -700 0 0 0 {name=p1 lab=A}
C {opin.sym} -700 20 0 0 {name=p2 lab=Y}
C {opin.sym} -700 40 0 0 {name=p3 lab=YB}
C {iopin.sym} -700 60 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -700 80 0 0 {name=p5 lab=VDDAO}
C {iopin.sym} -700 100 0 0 {name=p6 lab=VSS}
