v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every nfet on VDDP is drawn at L 0.35, where nfet_01v8_lvt carries 3.8 times the current per um of L 0.15 at ss_cold.} -700 -230 0 0 0.25 0.25 {}
T {The read half decodes the raw address in the setup time, and the row drivers latch it. EN_N holds every read output low while WL_EN is low.} -700 -200 0 0 0.25 0.25 {}
T {The write half runs on VDDAO from the level-shifted address and its complement, so it needs no input inverters.} -700 -170 0 0 0.25 0.25 {}
T {INPUT INVERTERS} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPA0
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=A0B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {four NOR loads} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 0 0 0 {name=MNA0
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
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=A0B}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=A0}
C {lab_pin.sym} 360 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
T {four NOR loads} 320 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 0 0 0 {name=MPA1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 700 30 0 1 {name=l11 lab=A1B}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=VDDP}
T {four NOR loads} 660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 0 0 0 {name=MNA1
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
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=A1B}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=A1}
C {lab_pin.sym} 1040 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1040 0 0 1 {name=l16 lab=VSS}
T {four NOR loads} 1000 45 0 0 0.2 0.2 {}
T {OUTPUT 0} -40 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MPN0A
L=0.35
W=6.0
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
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=EN_N}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=n0_p0}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VDDP}
T {three-high, settles in the setup time} -20 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 260 0 0 {name=MPN0B
L=0.35
W=6.0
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
C {lab_pin.sym} 360 230 0 1 {name=l21 lab=n0_p0}
C {lab_pin.sym} 320 260 0 0 {name=l22 lab=A1}
C {lab_pin.sym} 360 290 0 1 {name=l23 lab=n0_p1}
C {lab_pin.sym} 360 260 0 1 {name=l24 lab=VDDP}
T {three-high} 320 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 260 0 0 {name=MNN0A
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 700 230 0 1 {name=l25 lab=P0}
C {lab_pin.sym} 660 260 0 0 {name=l26 lab=A0}
C {lab_pin.sym} 700 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 700 260 0 1 {name=l28 lab=VSS}
T {deselect} 660 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 260 0 0 {name=MNN0B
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1040 230 0 1 {name=l29 lab=P0}
C {lab_pin.sym} 1000 260 0 0 {name=l30 lab=A1}
C {lab_pin.sym} 1040 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1040 260 0 1 {name=l32 lab=VSS}
T {deselect} 1000 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 260 0 0 {name=MPN0C
L=0.35
W=6.0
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
C {lab_pin.sym} 1380 230 0 1 {name=l33 lab=n0_p1}
C {lab_pin.sym} 1340 260 0 0 {name=l34 lab=A0}
C {lab_pin.sym} 1380 290 0 1 {name=l35 lab=P0}
C {lab_pin.sym} 1380 260 0 1 {name=l36 lab=VDDP}
T {four row-select loads} 1340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 260 0 0 {name=MNN0C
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 230 0 1 {name=l37 lab=P0}
C {lab_pin.sym} 1680 260 0 0 {name=l38 lab=EN_N}
C {lab_pin.sym} 1720 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1720 260 0 1 {name=l40 lab=VSS}
T {read disabled} 1680 305 0 0 0.2 0.2 {}
T {OUTPUT 1} -40 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPN1A
L=0.35
W=6.0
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
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=EN_N}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=n1_p0}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=VDDP}
T {three-high, settles in the setup time} -20 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 520 0 0 {name=MPN1B
L=0.35
W=6.0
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
C {lab_pin.sym} 360 490 0 1 {name=l45 lab=n1_p0}
C {lab_pin.sym} 320 520 0 0 {name=l46 lab=A1}
C {lab_pin.sym} 360 550 0 1 {name=l47 lab=n1_p1}
C {lab_pin.sym} 360 520 0 1 {name=l48 lab=VDDP}
T {three-high} 320 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 520 0 0 {name=MNN1A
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 700 490 0 1 {name=l49 lab=P1}
C {lab_pin.sym} 660 520 0 0 {name=l50 lab=A0B}
C {lab_pin.sym} 700 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 700 520 0 1 {name=l52 lab=VSS}
T {deselect} 660 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 520 0 0 {name=MNN1B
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1040 490 0 1 {name=l53 lab=P1}
C {lab_pin.sym} 1000 520 0 0 {name=l54 lab=A1}
C {lab_pin.sym} 1040 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1040 520 0 1 {name=l56 lab=VSS}
T {deselect} 1000 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 520 0 0 {name=MPN1C
L=0.35
W=6.0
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
C {lab_pin.sym} 1380 490 0 1 {name=l57 lab=n1_p1}
C {lab_pin.sym} 1340 520 0 0 {name=l58 lab=A0B}
C {lab_pin.sym} 1380 550 0 1 {name=l59 lab=P1}
C {lab_pin.sym} 1380 520 0 1 {name=l60 lab=VDDP}
T {four row-select loads} 1340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 520 0 0 {name=MNN1C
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 490 0 1 {name=l61 lab=P1}
C {lab_pin.sym} 1680 520 0 0 {name=l62 lab=EN_N}
C {lab_pin.sym} 1720 550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1720 520 0 1 {name=l64 lab=VSS}
T {read disabled} 1680 565 0 0 0.2 0.2 {}
T {OUTPUT 2} -40 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MPN2A
L=0.35
W=6.0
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
C {lab_pin.sym} 20 750 0 1 {name=l65 lab=VDDP}
C {lab_pin.sym} -20 780 0 0 {name=l66 lab=EN_N}
C {lab_pin.sym} 20 810 0 1 {name=l67 lab=n2_p0}
C {lab_pin.sym} 20 780 0 1 {name=l68 lab=VDDP}
T {three-high, settles in the setup time} -20 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 780 0 0 {name=MPN2B
L=0.35
W=6.0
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
C {lab_pin.sym} 360 750 0 1 {name=l69 lab=n2_p0}
C {lab_pin.sym} 320 780 0 0 {name=l70 lab=A1B}
C {lab_pin.sym} 360 810 0 1 {name=l71 lab=n2_p1}
C {lab_pin.sym} 360 780 0 1 {name=l72 lab=VDDP}
T {three-high} 320 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 780 0 0 {name=MNN2A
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 700 750 0 1 {name=l73 lab=P2}
C {lab_pin.sym} 660 780 0 0 {name=l74 lab=A0}
C {lab_pin.sym} 700 810 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 700 780 0 1 {name=l76 lab=VSS}
T {deselect} 660 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 780 0 0 {name=MNN2B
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1040 750 0 1 {name=l77 lab=P2}
C {lab_pin.sym} 1000 780 0 0 {name=l78 lab=A1B}
C {lab_pin.sym} 1040 810 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1040 780 0 1 {name=l80 lab=VSS}
T {deselect} 1000 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 780 0 0 {name=MPN2C
L=0.35
W=6.0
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
C {lab_pin.sym} 1380 750 0 1 {name=l81 lab=n2_p1}
C {lab_pin.sym} 1340 780 0 0 {name=l82 lab=A0}
C {lab_pin.sym} 1380 810 0 1 {name=l83 lab=P2}
C {lab_pin.sym} 1380 780 0 1 {name=l84 lab=VDDP}
T {four row-select loads} 1340 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 780 0 0 {name=MNN2C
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 750 0 1 {name=l85 lab=P2}
C {lab_pin.sym} 1680 780 0 0 {name=l86 lab=EN_N}
C {lab_pin.sym} 1720 810 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1720 780 0 1 {name=l88 lab=VSS}
T {read disabled} 1680 825 0 0 0.2 0.2 {}
T {OUTPUT 3} -40 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MPN3A
L=0.35
W=6.0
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
C {lab_pin.sym} 20 1010 0 1 {name=l89 lab=VDDP}
C {lab_pin.sym} -20 1040 0 0 {name=l90 lab=EN_N}
C {lab_pin.sym} 20 1070 0 1 {name=l91 lab=n3_p0}
C {lab_pin.sym} 20 1040 0 1 {name=l92 lab=VDDP}
T {three-high, settles in the setup time} -20 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1040 0 0 {name=MPN3B
L=0.35
W=6.0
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
C {lab_pin.sym} 360 1010 0 1 {name=l93 lab=n3_p0}
C {lab_pin.sym} 320 1040 0 0 {name=l94 lab=A1B}
C {lab_pin.sym} 360 1070 0 1 {name=l95 lab=n3_p1}
C {lab_pin.sym} 360 1040 0 1 {name=l96 lab=VDDP}
T {three-high} 320 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1040 0 0 {name=MNN3A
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 700 1010 0 1 {name=l97 lab=P3}
C {lab_pin.sym} 660 1040 0 0 {name=l98 lab=A0B}
C {lab_pin.sym} 700 1070 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 700 1040 0 1 {name=l100 lab=VSS}
T {deselect} 660 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 1040 0 0 {name=MNN3B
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1040 1010 0 1 {name=l101 lab=P3}
C {lab_pin.sym} 1000 1040 0 0 {name=l102 lab=A1B}
C {lab_pin.sym} 1040 1070 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1040 1040 0 1 {name=l104 lab=VSS}
T {deselect} 1000 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1040 0 0 {name=MPN3C
L=0.35
W=6.0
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
C {lab_pin.sym} 1380 1010 0 1 {name=l105 lab=n3_p1}
C {lab_pin.sym} 1340 1040 0 0 {name=l106 lab=A0B}
C {lab_pin.sym} 1380 1070 0 1 {name=l107 lab=P3}
C {lab_pin.sym} 1380 1040 0 1 {name=l108 lab=VDDP}
T {four row-select loads} 1340 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1040 0 0 {name=MNN3C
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 1010 0 1 {name=l109 lab=P3}
C {lab_pin.sym} 1680 1040 0 0 {name=l110 lab=EN_N}
C {lab_pin.sym} 1720 1070 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1720 1040 0 1 {name=l112 lab=VSS}
T {read disabled} 1680 1085 0 0 0.2 0.2 {}
T {WRITE OUTPUT 0 AT VDDAO} -40 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPWN0A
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
C {lab_pin.sym} 20 1270 0 1 {name=l1001 lab=VDDAO}
C {lab_pin.sym} -20 1300 0 0 {name=l1002 lab=WA0_N}
C {lab_pin.sym} 20 1330 0 1 {name=l1003 lab=WPN0}
C {lab_pin.sym} 20 1300 0 1 {name=l1004 lab=VDDAO}
T {static, 1.8 V gate drive} -20 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1300 0 0 {name=MPWN0B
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
C {lab_pin.sym} 360 1270 0 1 {name=l1005 lab=VDDAO}
C {lab_pin.sym} 320 1300 0 0 {name=l1006 lab=WA1_N}
C {lab_pin.sym} 360 1330 0 1 {name=l1007 lab=WPN0}
C {lab_pin.sym} 360 1300 0 1 {name=l1008 lab=VDDAO}
T {static} 320 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1300 0 0 {name=MNWN0A
L=0.15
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
C {lab_pin.sym} 700 1270 0 1 {name=l1009 lab=WPN0}
C {lab_pin.sym} 660 1300 0 0 {name=l1010 lab=WA0_N}
C {lab_pin.sym} 700 1330 0 1 {name=l1011 lab=wn0_n0}
C {lab_pin.sym} 700 1300 0 1 {name=l1012 lab=VSS}
T {static} 660 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1300 0 0 {name=MNWN0B
L=0.15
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
C {lab_pin.sym} 1040 1270 0 1 {name=l1013 lab=wn0_n0}
C {lab_pin.sym} 1000 1300 0 0 {name=l1014 lab=WA1_N}
C {lab_pin.sym} 1040 1330 0 1 {name=l1015 lab=VSS}
C {lab_pin.sym} 1040 1300 0 1 {name=l1016 lab=VSS}
T {static} 1000 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1300 0 0 {name=MPWP0
L=0.15
W=2.0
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
C {lab_pin.sym} 1380 1270 0 1 {name=l1017 lab=VDDAO}
C {lab_pin.sym} 1340 1300 0 0 {name=l1018 lab=WPN0}
C {lab_pin.sym} 1380 1330 0 1 {name=l1019 lab=WP0}
C {lab_pin.sym} 1380 1300 0 1 {name=l1020 lab=VDDAO}
T {four NAND3 inputs, 20 fF} 1340 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1300 0 0 {name=MNWP0
L=0.15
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
C {lab_pin.sym} 1720 1270 0 1 {name=l1021 lab=WP0}
C {lab_pin.sym} 1680 1300 0 0 {name=l1022 lab=WPN0}
C {lab_pin.sym} 1720 1330 0 1 {name=l1023 lab=VSS}
C {lab_pin.sym} 1720 1300 0 1 {name=l1024 lab=VSS}
T {static} 1680 1345 0 0 0.2 0.2 {}
T {WRITE OUTPUT 1 AT VDDAO} -40 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPWN1A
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
C {lab_pin.sym} 20 1530 0 1 {name=l1025 lab=VDDAO}
C {lab_pin.sym} -20 1560 0 0 {name=l1026 lab=WA0}
C {lab_pin.sym} 20 1590 0 1 {name=l1027 lab=WPN1}
C {lab_pin.sym} 20 1560 0 1 {name=l1028 lab=VDDAO}
T {static, 1.8 V gate drive} -20 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1560 0 0 {name=MPWN1B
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
C {lab_pin.sym} 360 1530 0 1 {name=l1029 lab=VDDAO}
C {lab_pin.sym} 320 1560 0 0 {name=l1030 lab=WA1_N}
C {lab_pin.sym} 360 1590 0 1 {name=l1031 lab=WPN1}
C {lab_pin.sym} 360 1560 0 1 {name=l1032 lab=VDDAO}
T {static} 320 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1560 0 0 {name=MNWN1A
L=0.15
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
C {lab_pin.sym} 700 1530 0 1 {name=l1033 lab=WPN1}
C {lab_pin.sym} 660 1560 0 0 {name=l1034 lab=WA0}
C {lab_pin.sym} 700 1590 0 1 {name=l1035 lab=wn1_n0}
C {lab_pin.sym} 700 1560 0 1 {name=l1036 lab=VSS}
T {static} 660 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1560 0 0 {name=MNWN1B
L=0.15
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
C {lab_pin.sym} 1040 1530 0 1 {name=l1037 lab=wn1_n0}
C {lab_pin.sym} 1000 1560 0 0 {name=l1038 lab=WA1_N}
C {lab_pin.sym} 1040 1590 0 1 {name=l1039 lab=VSS}
C {lab_pin.sym} 1040 1560 0 1 {name=l1040 lab=VSS}
T {static} 1000 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1560 0 0 {name=MPWP1
L=0.15
W=2.0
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
C {lab_pin.sym} 1380 1530 0 1 {name=l1041 lab=VDDAO}
C {lab_pin.sym} 1340 1560 0 0 {name=l1042 lab=WPN1}
C {lab_pin.sym} 1380 1590 0 1 {name=l1043 lab=WP1}
C {lab_pin.sym} 1380 1560 0 1 {name=l1044 lab=VDDAO}
T {four NAND3 inputs, 20 fF} 1340 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1560 0 0 {name=MNWP1
L=0.15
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
C {lab_pin.sym} 1720 1530 0 1 {name=l1045 lab=WP1}
C {lab_pin.sym} 1680 1560 0 0 {name=l1046 lab=WPN1}
C {lab_pin.sym} 1720 1590 0 1 {name=l1047 lab=VSS}
C {lab_pin.sym} 1720 1560 0 1 {name=l1048 lab=VSS}
T {static} 1680 1605 0 0 0.2 0.2 {}
T {WRITE OUTPUT 2 AT VDDAO} -40 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MPWN2A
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
C {lab_pin.sym} 20 1790 0 1 {name=l1049 lab=VDDAO}
C {lab_pin.sym} -20 1820 0 0 {name=l1050 lab=WA0_N}
C {lab_pin.sym} 20 1850 0 1 {name=l1051 lab=WPN2}
C {lab_pin.sym} 20 1820 0 1 {name=l1052 lab=VDDAO}
T {static, 1.8 V gate drive} -20 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1820 0 0 {name=MPWN2B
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
C {lab_pin.sym} 360 1790 0 1 {name=l1053 lab=VDDAO}
C {lab_pin.sym} 320 1820 0 0 {name=l1054 lab=WA1}
C {lab_pin.sym} 360 1850 0 1 {name=l1055 lab=WPN2}
C {lab_pin.sym} 360 1820 0 1 {name=l1056 lab=VDDAO}
T {static} 320 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1820 0 0 {name=MNWN2A
L=0.15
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
C {lab_pin.sym} 700 1790 0 1 {name=l1057 lab=WPN2}
C {lab_pin.sym} 660 1820 0 0 {name=l1058 lab=WA0_N}
C {lab_pin.sym} 700 1850 0 1 {name=l1059 lab=wn2_n0}
C {lab_pin.sym} 700 1820 0 1 {name=l1060 lab=VSS}
T {static} 660 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1820 0 0 {name=MNWN2B
L=0.15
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
C {lab_pin.sym} 1040 1790 0 1 {name=l1061 lab=wn2_n0}
C {lab_pin.sym} 1000 1820 0 0 {name=l1062 lab=WA1}
C {lab_pin.sym} 1040 1850 0 1 {name=l1063 lab=VSS}
C {lab_pin.sym} 1040 1820 0 1 {name=l1064 lab=VSS}
T {static} 1000 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1820 0 0 {name=MPWP2
L=0.15
W=2.0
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
C {lab_pin.sym} 1380 1790 0 1 {name=l1065 lab=VDDAO}
C {lab_pin.sym} 1340 1820 0 0 {name=l1066 lab=WPN2}
C {lab_pin.sym} 1380 1850 0 1 {name=l1067 lab=WP2}
C {lab_pin.sym} 1380 1820 0 1 {name=l1068 lab=VDDAO}
T {four NAND3 inputs, 20 fF} 1340 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1820 0 0 {name=MNWP2
L=0.15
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
C {lab_pin.sym} 1720 1790 0 1 {name=l1069 lab=WP2}
C {lab_pin.sym} 1680 1820 0 0 {name=l1070 lab=WPN2}
C {lab_pin.sym} 1720 1850 0 1 {name=l1071 lab=VSS}
C {lab_pin.sym} 1720 1820 0 1 {name=l1072 lab=VSS}
T {static} 1680 1865 0 0 0.2 0.2 {}
T {WRITE OUTPUT 3 AT VDDAO} -40 1960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPWN3A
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
C {lab_pin.sym} 20 2050 0 1 {name=l1073 lab=VDDAO}
C {lab_pin.sym} -20 2080 0 0 {name=l1074 lab=WA0}
C {lab_pin.sym} 20 2110 0 1 {name=l1075 lab=WPN3}
C {lab_pin.sym} 20 2080 0 1 {name=l1076 lab=VDDAO}
T {static, 1.8 V gate drive} -20 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2080 0 0 {name=MPWN3B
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
C {lab_pin.sym} 360 2050 0 1 {name=l1077 lab=VDDAO}
C {lab_pin.sym} 320 2080 0 0 {name=l1078 lab=WA1}
C {lab_pin.sym} 360 2110 0 1 {name=l1079 lab=WPN3}
C {lab_pin.sym} 360 2080 0 1 {name=l1080 lab=VDDAO}
T {static} 320 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 2080 0 0 {name=MNWN3A
L=0.15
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
C {lab_pin.sym} 700 2050 0 1 {name=l1081 lab=WPN3}
C {lab_pin.sym} 660 2080 0 0 {name=l1082 lab=WA0}
C {lab_pin.sym} 700 2110 0 1 {name=l1083 lab=wn3_n0}
C {lab_pin.sym} 700 2080 0 1 {name=l1084 lab=VSS}
T {static} 660 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2080 0 0 {name=MNWN3B
L=0.15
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
C {lab_pin.sym} 1040 2050 0 1 {name=l1085 lab=wn3_n0}
C {lab_pin.sym} 1000 2080 0 0 {name=l1086 lab=WA1}
C {lab_pin.sym} 1040 2110 0 1 {name=l1087 lab=VSS}
C {lab_pin.sym} 1040 2080 0 1 {name=l1088 lab=VSS}
T {static} 1000 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2080 0 0 {name=MPWP3
L=0.15
W=2.0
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
C {lab_pin.sym} 1380 2050 0 1 {name=l1089 lab=VDDAO}
C {lab_pin.sym} 1340 2080 0 0 {name=l1090 lab=WPN3}
C {lab_pin.sym} 1380 2110 0 1 {name=l1091 lab=WP3}
C {lab_pin.sym} 1380 2080 0 1 {name=l1092 lab=VDDAO}
T {four NAND3 inputs, 20 fF} 1340 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2080 0 0 {name=MNWP3
L=0.15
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
C {lab_pin.sym} 1720 2050 0 1 {name=l1093 lab=WP3}
C {lab_pin.sym} 1680 2080 0 0 {name=l1094 lab=WPN3}
C {lab_pin.sym} 1720 2110 0 1 {name=l1095 lab=VSS}
C {lab_pin.sym} 1720 2080 0 1 {name=l1096 lab=VSS}
T {static} 1680 2125 0 0 0.2 0.2 {}
C {ipin.sym} -700 0 0 0 {name=p1 lab=A0}
C {ipin.sym} -700 20 0 0 {name=p2 lab=A1}
C {ipin.sym} -700 340 0 0 {name=p18 lab=EN_N}
C {ipin.sym} -700 40 0 0 {name=p3 lab=WA0}
C {ipin.sym} -700 60 0 0 {name=p4 lab=WA0_N}
C {ipin.sym} -700 80 0 0 {name=p5 lab=WA1}
C {ipin.sym} -700 100 0 0 {name=p6 lab=WA1_N}
C {opin.sym} -700 120 0 0 {name=p7 lab=P0}
C {opin.sym} -700 140 0 0 {name=p8 lab=P1}
C {opin.sym} -700 160 0 0 {name=p9 lab=P2}
C {opin.sym} -700 180 0 0 {name=p10 lab=P3}
C {opin.sym} -700 200 0 0 {name=p11 lab=WP0}
C {opin.sym} -700 220 0 0 {name=p12 lab=WP1}
C {opin.sym} -700 240 0 0 {name=p13 lab=WP2}
C {opin.sym} -700 260 0 0 {name=p14 lab=WP3}
C {iopin.sym} -700 280 0 0 {name=p15 lab=VDDP}
C {iopin.sym} -700 300 0 0 {name=p16 lab=VDDAO}
C {iopin.sym} -700 320 0 0 {name=p17 lab=VSS}
