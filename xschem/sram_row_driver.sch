v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every nfet on VDDP is drawn at L 0.35, where nfet_01v8_lvt carries 3.8 times the current per um of L 0.15 at ss_cold.} -700 -320 0 0 0.25 0.25 {}
T {The row select is decoded in the setup time and latched here while LATN is low, so the rising CLK meets only the pass device on RD.} -700 -290 0 0 0.25 0.25 {}
T {The clamps are fed from VDDAO through WLCLAMP and hold every word line while VDDP is collapsed.} -700 -320 0 0 0.25 0.25 {}
T {Each write word line is a NOR of its NAND and WLCLAMP on VDDAO, so its clamp is the NOR pull-down and never fights a pull-up.} -700 -260 0 0 0.25 0.25 {}
T {VGND is pulled down whenever either latched select is high, which happens only in read mode, so it is low before the} -700 -230 0 0 0.25 0.25 {}
T {read word line rises, and restored through the enabled pull-up otherwise.} -700 -200 0 0 0.25 0.25 {}
T {Each write word line still falls through the slow MNW. Once it is below the hold sense trip, about 0.15 V, a W 2 stack holds it low, so the rising read word line of the same row cannot lift it.} -700 -170 0 0 0.25 0.25 {}
T {ROW SELECT} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPD0A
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
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PH}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SD0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {static, settles in the setup time} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 0 0 0 {name=MPD0B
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
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=PLA}
C {lab_pin.sym} 360 30 0 1 {name=l7 lab=SD0}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VDDP}
T {static, settles in the setup time} 320 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 0 0 0 {name=MND0A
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
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=SD0}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=PH}
C {lab_pin.sym} 700 30 0 1 {name=l11 lab=d0_n0}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=VSS}
T {static, settles in the setup time} 660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 0 0 0 {name=MND0B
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
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=d0_n0}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=PLA}
C {lab_pin.sym} 1040 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1040 0 0 1 {name=l16 lab=VSS}
T {static, settles in the setup time} 1000 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=MPL0Q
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
C {lab_pin.sym} 1380 -30 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=SEL0}
C {lab_pin.sym} 1380 30 0 1 {name=l19 lab=SELN0}
C {lab_pin.sym} 1380 0 0 1 {name=l20 lab=VDDP}
T {deselect edge into the MPR gate} 1340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=MNL0Q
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 lab=SELN0}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=SEL0}
C {lab_pin.sym} 1720 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=VSS}
T {pass-device gate low before the rising CLK} 1680 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MPD1A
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
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=PH}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=SD1}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDDP}
T {static, settles in the setup time} -20 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 260 0 0 {name=MPD1B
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
C {lab_pin.sym} 360 230 0 1 {name=l29 lab=VDDP}
C {lab_pin.sym} 320 260 0 0 {name=l30 lab=PLB}
C {lab_pin.sym} 360 290 0 1 {name=l31 lab=SD1}
C {lab_pin.sym} 360 260 0 1 {name=l32 lab=VDDP}
T {static, settles in the setup time} 320 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 260 0 0 {name=MND1A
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
C {lab_pin.sym} 700 230 0 1 {name=l33 lab=SD1}
C {lab_pin.sym} 660 260 0 0 {name=l34 lab=PH}
C {lab_pin.sym} 700 290 0 1 {name=l35 lab=d1_n0}
C {lab_pin.sym} 700 260 0 1 {name=l36 lab=VSS}
T {static, settles in the setup time} 660 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 260 0 0 {name=MND1B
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
C {lab_pin.sym} 1040 230 0 1 {name=l37 lab=d1_n0}
C {lab_pin.sym} 1000 260 0 0 {name=l38 lab=PLB}
C {lab_pin.sym} 1040 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1040 260 0 1 {name=l40 lab=VSS}
T {static, settles in the setup time} 1000 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 260 0 0 {name=MPL1Q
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
C {lab_pin.sym} 1380 230 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 1340 260 0 0 {name=l42 lab=SEL1}
C {lab_pin.sym} 1380 290 0 1 {name=l43 lab=SELN1}
C {lab_pin.sym} 1380 260 0 1 {name=l44 lab=VDDP}
T {deselect edge into the MPR gate} 1340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 260 0 0 {name=MNL1Q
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 230 0 1 {name=l45 lab=SELN1}
C {lab_pin.sym} 1680 260 0 0 {name=l46 lab=SEL1}
C {lab_pin.sym} 1720 290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1720 260 0 1 {name=l48 lab=VSS}
T {pass-device gate low before the rising CLK} 1680 305 0 0 0.2 0.2 {}
T {READ WORD LINE 0} -40 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPL0IA
L=0.35
W=12.0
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
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=VDDP}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=SD0}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=l0i_p}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VDDP}
T {select edge, SEL and XN in 5 ns at ss_cold} -20 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 520 0 0 {name=MPL0IB
L=0.35
W=8.0
nf=2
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
C {lab_pin.sym} 360 490 0 1 {name=l53 lab=l0i_p}
C {lab_pin.sym} 320 520 0 0 {name=l54 lab=LATN}
C {lab_pin.sym} 360 550 0 1 {name=l55 lab=SEL0}
C {lab_pin.sym} 360 520 0 1 {name=l56 lab=VDDP}
T {open while LATN is low; narrow to keep LATN light} 320 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 520 0 0 {name=MNL0IB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 700 490 0 1 {name=l57 lab=SEL0}
C {lab_pin.sym} 660 520 0 0 {name=l58 lab=LAT}
C {lab_pin.sym} 700 550 0 1 {name=l59 lab=l0i_n}
C {lab_pin.sym} 700 520 0 1 {name=l60 lab=VSS}
T {deselect edge} 660 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 520 0 0 {name=MNL0IA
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1040 490 0 1 {name=l61 lab=l0i_n}
C {lab_pin.sym} 1000 520 0 0 {name=l62 lab=SD0}
C {lab_pin.sym} 1040 550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1040 520 0 1 {name=l64 lab=VSS}
T {deselect edge} 1000 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 520 0 0 {name=MPR0
L=0.35
W=20.0
nf=2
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
C {lab_pin.sym} 1380 490 0 1 {name=l65 lab=RWL0}
C {lab_pin.sym} 1340 520 0 0 {name=l66 lab=SELN0}
C {lab_pin.sym} 1380 550 0 1 {name=l67 lab=RD}
C {lab_pin.sym} 1380 520 0 1 {name=l68 lab=VDDP}
T {passes RD, the only row device on the rising edge; two fingers with the shared drain on RD halve the rail junction} 1340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 520 0 0 {name=MNR0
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 490 0 1 {name=l69 lab=RWL0}
C {lab_pin.sym} 1680 520 0 0 {name=l70 lab=RD_N}
C {lab_pin.sym} 1720 550 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1720 520 0 1 {name=l72 lab=VSS}
T {off edge, tracked by the replica} 1680 565 0 0 0.2 0.2 {}
T {WRITE WORD LINE 0 AT VDDAO} -40 660 0 0 0.3 0.3 {}
T {READ WORD LINE 1} -40 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MPL1IA
L=0.35
W=12.0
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
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=VDDP}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=SD1}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=l1i_p}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=VDDP}
T {select edge, SEL and XN in 5 ns at ss_cold} -20 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1040 0 0 {name=MPL1IB
L=0.35
W=8.0
nf=2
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
C {lab_pin.sym} 360 1010 0 1 {name=l101 lab=l1i_p}
C {lab_pin.sym} 320 1040 0 0 {name=l102 lab=LATN}
C {lab_pin.sym} 360 1070 0 1 {name=l103 lab=SEL1}
C {lab_pin.sym} 360 1040 0 1 {name=l104 lab=VDDP}
T {open while LATN is low; narrow to keep LATN light} 320 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1040 0 0 {name=MNL1IB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 700 1010 0 1 {name=l105 lab=SEL1}
C {lab_pin.sym} 660 1040 0 0 {name=l106 lab=LAT}
C {lab_pin.sym} 700 1070 0 1 {name=l107 lab=l1i_n}
C {lab_pin.sym} 700 1040 0 1 {name=l108 lab=VSS}
T {deselect edge} 660 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 1040 0 0 {name=MNL1IA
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1040 1010 0 1 {name=l109 lab=l1i_n}
C {lab_pin.sym} 1000 1040 0 0 {name=l110 lab=SD1}
C {lab_pin.sym} 1040 1070 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1040 1040 0 1 {name=l112 lab=VSS}
T {deselect edge} 1000 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1040 0 0 {name=MPR1
L=0.35
W=20.0
nf=2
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
C {lab_pin.sym} 1380 1010 0 1 {name=l113 lab=RWL1}
C {lab_pin.sym} 1340 1040 0 0 {name=l114 lab=SELN1}
C {lab_pin.sym} 1380 1070 0 1 {name=l115 lab=RD}
C {lab_pin.sym} 1380 1040 0 1 {name=l116 lab=VDDP}
T {passes RD, the only row device on the rising edge; two fingers with the shared drain on RD halve the rail junction} 1340 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1040 0 0 {name=MNR1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 1010 0 1 {name=l117 lab=RWL1}
C {lab_pin.sym} 1680 1040 0 0 {name=l118 lab=RD_N}
C {lab_pin.sym} 1720 1070 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1720 1040 0 1 {name=l120 lab=VSS}
T {off edge, tracked by the replica} 1680 1085 0 0 0.2 0.2 {}
T {WRITE WORD LINE 1 AT VDDAO} -40 1180 0 0 0.3 0.3 {}
T {WORD LINE CLAMPS} -40 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MCRWL0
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
C {lab_pin.sym} 20 1530 0 1 {name=l145 lab=RWL0}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=WLCLAMP}
C {lab_pin.sym} 20 1590 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=VSS}
T {1.8 V gate, minimum is ample} -20 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1560 0 0 {name=MCRWL1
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
C {lab_pin.sym} 700 1530 0 1 {name=l153 lab=RWL1}
C {lab_pin.sym} 660 1560 0 0 {name=l154 lab=WLCLAMP}
C {lab_pin.sym} 700 1590 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 700 1560 0 1 {name=l156 lab=VSS}
T {1.8 V gate, minimum is ample} 660 1605 0 0 0.2 0.2 {}
T {VGND SELECT} -40 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1820 0 0 {name=MPXA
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
C {lab_pin.sym} 360 1790 0 1 {name=l165 lab=VDDP}
C {lab_pin.sym} 320 1820 0 0 {name=l166 lab=SEL0}
C {lab_pin.sym} 360 1850 0 1 {name=l167 lab=xn_p}
C {lab_pin.sym} 360 1820 0 1 {name=l168 lab=VDDP}
T {series pair, deselect} 320 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1820 0 0 {name=MPXB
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
C {lab_pin.sym} 700 1790 0 1 {name=l169 lab=xn_p}
C {lab_pin.sym} 660 1820 0 0 {name=l170 lab=SEL1}
C {lab_pin.sym} 700 1850 0 1 {name=l171 lab=XN}
C {lab_pin.sym} 700 1820 0 1 {name=l172 lab=VDDP}
T {series pair, deselect} 660 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1820 0 0 {name=MNXA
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1380 1790 0 1 {name=l177 lab=XN}
C {lab_pin.sym} 1340 1820 0 0 {name=l178 lab=SEL0}
C {lab_pin.sym} 1380 1850 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1380 1820 0 1 {name=l180 lab=VSS}
T {select edge} 1340 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1820 0 0 {name=MNXB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 1790 0 1 {name=l181 lab=XN}
C {lab_pin.sym} 1680 1820 0 0 {name=l182 lab=SEL1}
C {lab_pin.sym} 1720 1850 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1720 1820 0 1 {name=l184 lab=VSS}
T {select edge} 1680 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2080 0 0 {name=MPX3
L=0.35
W=40.0
nf=4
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
C {lab_pin.sym} 1380 2050 0 1 {name=l201 lab=VDDP}
C {lab_pin.sym} 1340 2080 0 0 {name=l202 lab=XN}
C {lab_pin.sym} 1380 2110 0 1 {name=l203 lab=X}
C {lab_pin.sym} 1380 2080 0 1 {name=l204 lab=VDDP}
T {drives the 130 um VGND pull-down} 1340 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 2080 0 0 {name=MNX3
L=0.35
W=12.0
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
C {lab_pin.sym} 1720 2050 0 1 {name=l205 lab=X}
C {lab_pin.sym} 1680 2080 0 0 {name=l206 lab=XN}
C {lab_pin.sym} 1720 2110 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1720 2080 0 1 {name=l208 lab=VSS}
T {deselect before the rising CLK} 1680 2125 0 0 0.2 0.2 {}
T {VGND DRIVER} -40 2220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2340 0 0 {name=MNVG
L=0.35
W=130.0
nf=26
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
C {lab_pin.sym} 20 2310 0 1 {name=l209 lab=VGND}
C {lab_pin.sym} -20 2340 0 0 {name=l210 lab=X}
C {lab_pin.sym} 20 2370 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 20 2340 0 1 {name=l212 lab=VSS}
T {16 discharging cells, VGND rise under 4.4 mV at sf_hot} -20 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 2340 0 0 {name=MPVE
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
C {lab_pin.sym} 360 2310 0 1 {name=l213 lab=VDDP}
C {lab_pin.sym} 320 2340 0 0 {name=l214 lab=VGND_EN_N}
C {lab_pin.sym} 360 2370 0 1 {name=l215 lab=vgnd_up}
C {lab_pin.sym} 360 2340 0 1 {name=l216 lab=VDDP}
T {enable, deep off at 1.8 V} 320 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 2340 0 0 {name=MPVG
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
C {lab_pin.sym} 700 2310 0 1 {name=l217 lab=vgnd_up}
C {lab_pin.sym} 660 2340 0 0 {name=l218 lab=X}
C {lab_pin.sym} 700 2370 0 1 {name=l219 lab=VGND}
C {lab_pin.sym} 700 2340 0 1 {name=l220 lab=VDDP}
T {restores VGND in 15 ns at sf_cold} 660 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPW0A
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l2001 lab=VDDAO}
C {lab_pin.sym} -20 780 0 0 {name=l2002 lab=WR_AO}
C {lab_pin.sym} 20 810 0 1 {name=l2003 lab=wwln0}
C {lab_pin.sym} 20 780 0 1 {name=l2004 lab=VDDAO}
T {release edge} -20 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 780 0 0 {name=MPW0B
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 750 0 1 {name=l2005 lab=VDDAO}
C {lab_pin.sym} 320 780 0 0 {name=l2006 lab=WPLA}
C {lab_pin.sym} 360 810 0 1 {name=l2007 lab=wwln0}
C {lab_pin.sym} 360 780 0 1 {name=l2008 lab=VDDAO}
T {static} 320 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 780 0 0 {name=MPW0C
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 750 0 1 {name=l2009 lab=VDDAO}
C {lab_pin.sym} 660 780 0 0 {name=l2010 lab=WPH}
C {lab_pin.sym} 700 810 0 1 {name=l2011 lab=wwln0}
C {lab_pin.sym} 700 780 0 1 {name=l2012 lab=VDDAO}
T {static} 660 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 780 0 0 {name=MNW0A
L=0.15
W=3.0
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
C {lab_pin.sym} 1040 750 0 1 {name=l2013 lab=wwln0}
C {lab_pin.sym} 1000 780 0 0 {name=l2014 lab=WR_AO}
C {lab_pin.sym} 1040 810 0 1 {name=l2015 lab=w0_n0}
C {lab_pin.sym} 1040 780 0 1 {name=l2016 lab=VSS}
T {WR_AO on top, three-high at 1.62 V} 1000 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 780 0 0 {name=MNW0B
L=0.15
W=3.0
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
C {lab_pin.sym} 1380 750 0 1 {name=l2017 lab=w0_n0}
C {lab_pin.sym} 1340 780 0 0 {name=l2018 lab=WPLA}
C {lab_pin.sym} 1380 810 0 1 {name=l2019 lab=w0_n1}
C {lab_pin.sym} 1380 780 0 1 {name=l2020 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 780 0 0 {name=MNW0C
L=0.15
W=3.0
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
C {lab_pin.sym} 1720 750 0 1 {name=l2021 lab=w0_n1}
C {lab_pin.sym} 1680 780 0 0 {name=l2022 lab=WPH}
C {lab_pin.sym} 1720 810 0 1 {name=l2023 lab=VSS}
C {lab_pin.sym} 1720 780 0 1 {name=l2024 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2040 780 0 0 {name=MPW0E
L=0.15
W=4.0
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
C {lab_pin.sym} 2060 750 0 1 {name=l2025 lab=VDDAO}
C {lab_pin.sym} 2020 780 0 0 {name=l2026 lab=WLCLAMP}
C {lab_pin.sym} 2060 810 0 1 {name=l2027 lab=w0_p0}
C {lab_pin.sym} 2060 780 0 1 {name=l2028 lab=VDDAO}
T {enable, on while WL_EN is high} 2020 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 780 0 0 {name=MPW0
L=0.15
W=4.0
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
C {lab_pin.sym} 2400 750 0 1 {name=l2029 lab=w0_p0}
C {lab_pin.sym} 2360 780 0 0 {name=l2030 lab=wwln0}
C {lab_pin.sym} 2400 810 0 1 {name=l2031 lab=WWL0}
C {lab_pin.sym} 2400 780 0 1 {name=l2032 lab=VDDAO}
T {60 fF to VDDAO in 1 ns at ss_cold} 2360 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 780 0 0 {name=MNW0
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2740 750 0 1 {name=l2033 lab=WWL0}
C {lab_pin.sym} 2700 780 0 0 {name=l2034 lab=wwln0}
C {lab_pin.sym} 2740 810 0 1 {name=l2035 lab=VSS}
C {lab_pin.sym} 2740 780 0 1 {name=l2036 lab=VSS}
T {slow off edge, so the access devices' channel charge drains to the driven bitlines and not into the cell} 2700 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 780 0 0 {name=MCWWL0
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
C {lab_pin.sym} 3080 750 0 1 {name=l2037 lab=WWL0}
C {lab_pin.sym} 3040 780 0 0 {name=l2038 lab=WLCLAMP}
C {lab_pin.sym} 3080 810 0 1 {name=l2039 lab=VSS}
C {lab_pin.sym} 3080 780 0 1 {name=l2040 lab=VSS}
T {clamp, 1.8 V gate} 3040 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPW1A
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 1 {name=l2041 lab=VDDAO}
C {lab_pin.sym} -20 1300 0 0 {name=l2042 lab=WR_AO}
C {lab_pin.sym} 20 1330 0 1 {name=l2043 lab=wwln1}
C {lab_pin.sym} 20 1300 0 1 {name=l2044 lab=VDDAO}
T {release edge} -20 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1300 0 0 {name=MPW1B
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 1270 0 1 {name=l2045 lab=VDDAO}
C {lab_pin.sym} 320 1300 0 0 {name=l2046 lab=WPLB}
C {lab_pin.sym} 360 1330 0 1 {name=l2047 lab=wwln1}
C {lab_pin.sym} 360 1300 0 1 {name=l2048 lab=VDDAO}
T {static} 320 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1300 0 0 {name=MPW1C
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 1270 0 1 {name=l2049 lab=VDDAO}
C {lab_pin.sym} 660 1300 0 0 {name=l2050 lab=WPH}
C {lab_pin.sym} 700 1330 0 1 {name=l2051 lab=wwln1}
C {lab_pin.sym} 700 1300 0 1 {name=l2052 lab=VDDAO}
T {static} 660 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1300 0 0 {name=MNW1A
L=0.15
W=3.0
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
C {lab_pin.sym} 1040 1270 0 1 {name=l2053 lab=wwln1}
C {lab_pin.sym} 1000 1300 0 0 {name=l2054 lab=WR_AO}
C {lab_pin.sym} 1040 1330 0 1 {name=l2055 lab=w1_n0}
C {lab_pin.sym} 1040 1300 0 1 {name=l2056 lab=VSS}
T {WR_AO on top, three-high at 1.62 V} 1000 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1300 0 0 {name=MNW1B
L=0.15
W=3.0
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
C {lab_pin.sym} 1380 1270 0 1 {name=l2057 lab=w1_n0}
C {lab_pin.sym} 1340 1300 0 0 {name=l2058 lab=WPLB}
C {lab_pin.sym} 1380 1330 0 1 {name=l2059 lab=w1_n1}
C {lab_pin.sym} 1380 1300 0 1 {name=l2060 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1300 0 0 {name=MNW1C
L=0.15
W=3.0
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
C {lab_pin.sym} 1720 1270 0 1 {name=l2061 lab=w1_n1}
C {lab_pin.sym} 1680 1300 0 0 {name=l2062 lab=WPH}
C {lab_pin.sym} 1720 1330 0 1 {name=l2063 lab=VSS}
C {lab_pin.sym} 1720 1300 0 1 {name=l2064 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2040 1300 0 0 {name=MPW1E
L=0.15
W=4.0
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
C {lab_pin.sym} 2060 1270 0 1 {name=l2065 lab=VDDAO}
C {lab_pin.sym} 2020 1300 0 0 {name=l2066 lab=WLCLAMP}
C {lab_pin.sym} 2060 1330 0 1 {name=l2067 lab=w1_p0}
C {lab_pin.sym} 2060 1300 0 1 {name=l2068 lab=VDDAO}
T {enable, on while WL_EN is high} 2020 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 1300 0 0 {name=MPW1
L=0.15
W=4.0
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
C {lab_pin.sym} 2400 1270 0 1 {name=l2069 lab=w1_p0}
C {lab_pin.sym} 2360 1300 0 0 {name=l2070 lab=wwln1}
C {lab_pin.sym} 2400 1330 0 1 {name=l2071 lab=WWL1}
C {lab_pin.sym} 2400 1300 0 1 {name=l2072 lab=VDDAO}
T {60 fF to VDDAO in 1 ns at ss_cold} 2360 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1300 0 0 {name=MNW1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2740 1270 0 1 {name=l2073 lab=WWL1}
C {lab_pin.sym} 2700 1300 0 0 {name=l2074 lab=wwln1}
C {lab_pin.sym} 2740 1330 0 1 {name=l2075 lab=VSS}
C {lab_pin.sym} 2740 1300 0 1 {name=l2076 lab=VSS}
T {slow off edge, as WWL0} 2700 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 1300 0 0 {name=MCWWL1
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
C {lab_pin.sym} 3080 1270 0 1 {name=l2077 lab=WWL1}
C {lab_pin.sym} 3040 1300 0 0 {name=l2078 lab=WLCLAMP}
C {lab_pin.sym} 3080 1330 0 1 {name=l2079 lab=VSS}
C {lab_pin.sym} 3080 1300 0 1 {name=l2080 lab=VSS}
T {clamp, 1.8 V gate} 3040 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 780 0 0 {name=MPWK0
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
C {lab_pin.sym} 3420 750 0 1 {name=l3001 lab=VDDAO}
C {lab_pin.sym} 3380 780 0 0 {name=l3002 lab=WWL0}
C {lab_pin.sym} 3420 810 0 1 {name=l3003 lab=wk0}
C {lab_pin.sym} 3420 780 0 1 {name=l3004 lab=VDDAO}
T {hold sense, long so it trips low} 3380 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3740 780 0 0 {name=MNWK0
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
C {lab_pin.sym} 3760 750 0 1 {name=l3005 lab=wk0}
C {lab_pin.sym} 3720 780 0 0 {name=l3006 lab=WWL0}
C {lab_pin.sym} 3760 810 0 1 {name=l3007 lab=VSS}
C {lab_pin.sym} 3760 780 0 1 {name=l3008 lab=VSS}
T {hold sense} 3720 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4080 780 0 0 {name=MNWH0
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4100 750 0 1 {name=l3009 lab=WWL0}
C {lab_pin.sym} 4060 780 0 0 {name=l3010 lab=wk0}
C {lab_pin.sym} 4100 810 0 1 {name=l3011 lab=wh0}
C {lab_pin.sym} 4100 780 0 1 {name=l3012 lab=VSS}
T {hold, on once the slow fall is past the access devices} 4060 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4420 780 0 0 {name=MNWG0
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4440 750 0 1 {name=l3013 lab=wh0}
C {lab_pin.sym} 4400 780 0 0 {name=l3014 lab=wwln0}
C {lab_pin.sym} 4440 810 0 1 {name=l3015 lab=VSS}
C {lab_pin.sym} 4440 780 0 1 {name=l3016 lab=VSS}
T {hold cut off while the line is driven high} 4400 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1300 0 0 {name=MPWK1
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
C {lab_pin.sym} 3420 1270 0 1 {name=l3017 lab=VDDAO}
C {lab_pin.sym} 3380 1300 0 0 {name=l3018 lab=WWL1}
C {lab_pin.sym} 3420 1330 0 1 {name=l3019 lab=wk1}
C {lab_pin.sym} 3420 1300 0 1 {name=l3020 lab=VDDAO}
T {hold sense, as WWL0} 3380 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3740 1300 0 0 {name=MNWK1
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
C {lab_pin.sym} 3760 1270 0 1 {name=l3021 lab=wk1}
C {lab_pin.sym} 3720 1300 0 0 {name=l3022 lab=WWL1}
C {lab_pin.sym} 3760 1330 0 1 {name=l3023 lab=VSS}
C {lab_pin.sym} 3760 1300 0 1 {name=l3024 lab=VSS}
T {hold sense} 3720 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4080 1300 0 0 {name=MNWH1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4100 1270 0 1 {name=l3025 lab=WWL1}
C {lab_pin.sym} 4060 1300 0 0 {name=l3026 lab=wk1}
C {lab_pin.sym} 4100 1330 0 1 {name=l3027 lab=wh1}
C {lab_pin.sym} 4100 1300 0 1 {name=l3028 lab=VSS}
T {hold, as WWL0} 4060 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4420 1300 0 0 {name=MNWG1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4440 1270 0 1 {name=l3029 lab=wh1}
C {lab_pin.sym} 4400 1300 0 0 {name=l3030 lab=wwln1}
C {lab_pin.sym} 4440 1330 0 1 {name=l3031 lab=VSS}
C {lab_pin.sym} 4440 1300 0 1 {name=l3032 lab=VSS}
T {hold cut off while the line is driven high} 4400 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 520 0 0 {name=MNR0S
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2060 490 0 1 {name=l1244 lab=RWL0}
C {lab_pin.sym} 2020 520 0 0 {name=l1245 lab=SELN0}
C {lab_pin.sym} 2060 550 0 1 {name=l1246 lab=VSS}
C {lab_pin.sym} 2060 520 0 1 {name=l1247 lab=VSS}
T {holds an unselected line while RD is high} 2020 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 520 0 0 {name=MPL0FA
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
C {lab_pin.sym} 2400 490 0 1 {name=l1248 lab=VDDP}
C {lab_pin.sym} 2360 520 0 0 {name=l1249 lab=SELN0}
C {lab_pin.sym} 2400 550 0 1 {name=l1250 lab=l0f_p}
C {lab_pin.sym} 2400 520 0 1 {name=l1251 lab=VDDP}
T {keeper, minimum} 2360 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 520 0 0 {name=MPL0FB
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
C {lab_pin.sym} 2740 490 0 1 {name=l1252 lab=l0f_p}
C {lab_pin.sym} 2700 520 0 0 {name=l1253 lab=LAT}
C {lab_pin.sym} 2740 550 0 1 {name=l1254 lab=SEL0}
C {lab_pin.sym} 2740 520 0 1 {name=l1255 lab=VDDP}
T {keeper, minimum} 2700 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 520 0 0 {name=MNL0FB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3080 490 0 1 {name=l1256 lab=SEL0}
C {lab_pin.sym} 3040 520 0 0 {name=l1257 lab=LATN}
C {lab_pin.sym} 3080 550 0 1 {name=l1258 lab=l0f_n}
C {lab_pin.sym} 3080 520 0 1 {name=l1259 lab=VSS}
T {keeper, minimum} 3040 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 520 0 0 {name=MNL0FA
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3420 490 0 1 {name=l1260 lab=l0f_n}
C {lab_pin.sym} 3380 520 0 0 {name=l1261 lab=SELN0}
C {lab_pin.sym} 3420 550 0 1 {name=l1262 lab=VSS}
C {lab_pin.sym} 3420 520 0 1 {name=l1263 lab=VSS}
T {keeper, minimum} 3380 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 1040 0 0 {name=MNR1S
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2060 1010 0 1 {name=l1264 lab=RWL1}
C {lab_pin.sym} 2020 1040 0 0 {name=l1265 lab=SELN1}
C {lab_pin.sym} 2060 1070 0 1 {name=l1266 lab=VSS}
C {lab_pin.sym} 2060 1040 0 1 {name=l1267 lab=VSS}
T {holds an unselected line while RD is high} 2020 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 1040 0 0 {name=MPL1FA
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
C {lab_pin.sym} 2400 1010 0 1 {name=l1268 lab=VDDP}
C {lab_pin.sym} 2360 1040 0 0 {name=l1269 lab=SELN1}
C {lab_pin.sym} 2400 1070 0 1 {name=l1270 lab=l1f_p}
C {lab_pin.sym} 2400 1040 0 1 {name=l1271 lab=VDDP}
T {keeper, minimum} 2360 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 1040 0 0 {name=MPL1FB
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
C {lab_pin.sym} 2740 1010 0 1 {name=l1272 lab=l1f_p}
C {lab_pin.sym} 2700 1040 0 0 {name=l1273 lab=LAT}
C {lab_pin.sym} 2740 1070 0 1 {name=l1274 lab=SEL1}
C {lab_pin.sym} 2740 1040 0 1 {name=l1275 lab=VDDP}
T {keeper, minimum} 2700 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 1040 0 0 {name=MNL1FB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3080 1010 0 1 {name=l1276 lab=SEL1}
C {lab_pin.sym} 3040 1040 0 0 {name=l1277 lab=LATN}
C {lab_pin.sym} 3080 1070 0 1 {name=l1278 lab=l1f_n}
C {lab_pin.sym} 3080 1040 0 1 {name=l1279 lab=VSS}
T {keeper, minimum} 3040 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 1040 0 0 {name=MNL1FA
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3420 1010 0 1 {name=l1280 lab=l1f_n}
C {lab_pin.sym} 3380 1040 0 0 {name=l1281 lab=SELN1}
C {lab_pin.sym} 3420 1070 0 1 {name=l1282 lab=VSS}
C {lab_pin.sym} 3420 1040 0 1 {name=l1283 lab=VSS}
T {keeper, minimum} 3380 1085 0 0 0.2 0.2 {}
C {ipin.sym} -700 0 0 0 {name=p1 lab=PH}
C {ipin.sym} -700 20 0 0 {name=p2 lab=PLA}
C {ipin.sym} -700 40 0 0 {name=p3 lab=PLB}
C {ipin.sym} -700 380 0 0 {name=p20 lab=LATN}
C {ipin.sym} -700 400 0 0 {name=p21 lab=LAT}
C {ipin.sym} -700 60 0 0 {name=p4 lab=RD}
C {ipin.sym} -700 80 0 0 {name=p5 lab=RD_N}
C {ipin.sym} -700 100 0 0 {name=p6 lab=WPH}
C {ipin.sym} -700 120 0 0 {name=p7 lab=WPLA}
C {ipin.sym} -700 140 0 0 {name=p8 lab=WPLB}
C {ipin.sym} -700 160 0 0 {name=p9 lab=WR_AO}
C {ipin.sym} -700 180 0 0 {name=p10 lab=WLCLAMP}
C {ipin.sym} -700 200 0 0 {name=p11 lab=VGND_EN_N}
C {opin.sym} -700 220 0 0 {name=p12 lab=RWL0}
C {opin.sym} -700 240 0 0 {name=p13 lab=WWL0}
C {opin.sym} -700 260 0 0 {name=p14 lab=RWL1}
C {opin.sym} -700 280 0 0 {name=p15 lab=WWL1}
C {iopin.sym} -700 300 0 0 {name=p16 lab=VGND}
C {iopin.sym} -700 320 0 0 {name=p17 lab=VDDP}
C {iopin.sym} -700 340 0 0 {name=p18 lab=VDDAO}
C {iopin.sym} -700 360 0 0 {name=p19 lab=VSS}
