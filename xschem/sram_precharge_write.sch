v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge is sized for 10 mV in 40 ns at sf_cold.} -700 -230 0 0 0.25 0.25 {}
T {The write driver drives only while WDE is high.} -700 -200 0 0 0.25 0.25 {}
T {PRECHARGE} -40 -120 0 0 0.3 0.3 {}
T {The write bitlines precharge from VDDA, not VDDP. From VDDP, a write bitline held at VDDA in power-down would feed the collapsed VDDP through the precharge device (3.9 uA a column at ff_hot) and sag to 0.27 V.} -40 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPRER
L=0.35
W=1.5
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
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PCH_N}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=RBL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {extracted RBL within 10 mV 20 ns after PCH_N at sf_cold} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 0 0 0 {name=MPREW
L=0.35
W=1.5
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
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=PCH_N}
C {lab_pin.sym} 360 30 0 1 {name=l7 lab=WBL}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VDDA}
T {15 fF load at sf_cold} 320 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 0 0 0 {name=MPREWB
L=0.35
W=1.5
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
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=PCH_N}
C {lab_pin.sym} 700 30 0 1 {name=l11 lab=WBLB}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=VDDA}
T {15 fF load at sf_cold} 660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 0 0 0 {name=MHOLDW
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
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=PCH_EN}
C {lab_pin.sym} 1040 30 0 1 {name=l15 lab=WBL}
C {lab_pin.sym} 1040 0 0 1 {name=l16 lab=VDDA}
T {nA-range hold at 0.45 V} 1000 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=MHOLDWB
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
C {lab_pin.sym} 1380 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=PCH_EN}
C {lab_pin.sym} 1380 30 0 1 {name=l19 lab=WBLB}
C {lab_pin.sym} 1380 0 0 1 {name=l20 lab=VDDA}
T {nA-range hold at 0.45 V} 1340 45 0 0 0.2 0.2 {}
T {DATA LATCH} -40 140 0 0 0.3 0.3 {}
T {While the latch holds a 1, two pfets that are off face DB. At L = 0.35 an lvt pfet with its gate at its source leaks 240 nA at fs_hot, as much as the two stacked nfets that hold DB low carry, so those two are longer.} -40 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MPLATI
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
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=VDDP}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=LATD}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=LATDB}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=VDDP}
T {minimum} -20 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 260 0 0 {name=MNLATI
L=0.5
W=1.5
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
C {lab_pin.sym} 360 230 0 1 {name=l25 lab=LATDB}
C {lab_pin.sym} 320 260 0 0 {name=l26 lab=LATD}
C {lab_pin.sym} 360 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 360 260 0 1 {name=l28 lab=VSS}
T {W 1.5 holds LATDB low while DB rises through MPDIN2 at fs_cold} 320 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 260 0 0 {name=MPDIN1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 700 230 0 1 {name=l29 lab=VDDP}
C {lab_pin.sym} 660 260 0 0 {name=l30 lab=D}
C {lab_pin.sym} 700 290 0 1 {name=l31 lab=pdin}
C {lab_pin.sym} 700 260 0 1 {name=l32 lab=VDDP}
T {W 2.0 as MPDIN2} 660 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 260 0 0 {name=MPDIN2
L=0.5
W=2.0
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
C {lab_pin.sym} 1040 230 0 1 {name=l33 lab=pdin}
C {lab_pin.sym} 1000 260 0 0 {name=l34 lab=LATDB}
C {lab_pin.sym} 1040 290 0 1 {name=l35 lab=DB}
C {lab_pin.sym} 1040 260 0 1 {name=l36 lab=VDDP}
T {L 0.5 for 58 nA off at fs_hot; W 2.0 lifts DB at sf_cold against MNDIN2} 1000 305 0 0 0.2 0.2 {}
T {W 1.5 pulls DB down inside the LATD window at fs_cold} 1340 305 0 0 0.2 0.2 {}
T {W 1.5 as MNDIN2} 1680 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 260 0 0 {name=MNDIN2
L=0.5
W=1.5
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
C {lab_pin.sym} 1380 230 0 1 {name=l37 lab=DB}
C {lab_pin.sym} 1340 260 0 0 {name=l38 lab=LATD}
C {lab_pin.sym} 1380 290 0 1 {name=l39 lab=ndin}
C {lab_pin.sym} 1380 260 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 260 0 0 {name=MNDIN1
L=0.5
W=1.5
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
C {lab_pin.sym} 1720 230 0 1 {name=l41 lab=ndin}
C {lab_pin.sym} 1680 260 0 0 {name=l42 lab=D}
C {lab_pin.sym} 1720 290 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1720 260 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPDL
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
C {lab_pin.sym} 20 490 0 1 {name=l45 lab=VDDP}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=DB}
C {lab_pin.sym} 20 550 0 1 {name=l47 lab=DL}
C {lab_pin.sym} 20 520 0 1 {name=l48 lab=VDDP}
T {drives a driver gate} -20 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 520 0 0 {name=MNDL
L=0.5
W=0.65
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
C {lab_pin.sym} 360 490 0 1 {name=l49 lab=DL}
C {lab_pin.sym} 320 520 0 0 {name=l50 lab=DB}
C {lab_pin.sym} 360 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 360 520 0 1 {name=l52 lab=VSS}
T {drives a driver gate} 320 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 520 0 0 {name=MPDN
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
C {lab_pin.sym} 700 490 0 1 {name=l53 lab=VDDP}
C {lab_pin.sym} 660 520 0 0 {name=l54 lab=DL}
C {lab_pin.sym} 700 550 0 1 {name=l55 lab=DN}
C {lab_pin.sym} 700 520 0 1 {name=l56 lab=VDDP}
T {drives a driver gate} 660 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 520 0 0 {name=MNDN
L=0.5
W=0.65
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
C {lab_pin.sym} 1040 490 0 1 {name=l57 lab=DN}
C {lab_pin.sym} 1000 520 0 0 {name=l58 lab=DL}
C {lab_pin.sym} 1040 550 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1040 520 0 1 {name=l60 lab=VSS}
T {drives a driver gate} 1000 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 520 0 0 {name=MPDFB1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1380 490 0 1 {name=l61 lab=VDDP}
C {lab_pin.sym} 1340 520 0 0 {name=l62 lab=DL}
C {lab_pin.sym} 1380 550 0 1 {name=l63 lab=pdfb}
C {lab_pin.sym} 1380 520 0 1 {name=l64 lab=VDDP}
T {L 1.0 for 3 nA off at fs_hot} 1340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 520 0 0 {name=MPDFB2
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
C {lab_pin.sym} 1720 490 0 1 {name=l65 lab=pdfb}
C {lab_pin.sym} 1680 520 0 0 {name=l66 lab=LATD}
C {lab_pin.sym} 1720 550 0 1 {name=l67 lab=DB}
C {lab_pin.sym} 1720 520 0 1 {name=l68 lab=VDDP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MNDFB2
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
C {lab_pin.sym} 20 750 0 1 {name=l69 lab=DB}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=LATDB}
C {lab_pin.sym} 20 810 0 1 {name=l71 lab=ndfb}
C {lab_pin.sym} 20 780 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 780 0 0 {name=MNDFB1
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
C {lab_pin.sym} 360 750 0 1 {name=l73 lab=ndfb}
C {lab_pin.sym} 320 780 0 0 {name=l74 lab=DL}
C {lab_pin.sym} 360 810 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 360 780 0 1 {name=l76 lab=VSS}
T {WRITE DRIVER} -40 920 0 0 0.3 0.3 {}
T {The drivers are lvt at L = 0.5, which carries eight times the current of L = 0.15 at fs_hot.} -40 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MWD
L=0.5
W=5.0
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
C {lab_pin.sym} 20 1010 0 1 {name=l77 lab=WBL}
C {lab_pin.sym} -20 1040 0 0 {name=l78 lab=DN}
C {lab_pin.sym} 20 1070 0 1 {name=l79 lab=nfoot}
C {lab_pin.sym} 20 1040 0 1 {name=l80 lab=VSS}
T {15 fF in 5 ns at fs_hot} -20 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 1040 0 0 {name=MWDB
L=0.5
W=5.0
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
C {lab_pin.sym} 360 1010 0 1 {name=l81 lab=WBLB}
C {lab_pin.sym} 320 1040 0 0 {name=l82 lab=DL}
C {lab_pin.sym} 360 1070 0 1 {name=l83 lab=nfoot}
C {lab_pin.sym} 360 1040 0 1 {name=l84 lab=VSS}
T {15 fF in 5 ns at fs_hot} 320 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1040 0 0 {name=MWE
L=0.5
W=8.0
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
C {lab_pin.sym} 700 1010 0 1 {name=l85 lab=nfoot}
C {lab_pin.sym} 660 1040 0 0 {name=l86 lab=WDE}
C {lab_pin.sym} 700 1070 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 700 1040 0 1 {name=l88 lab=VSS}
T {shared foot halves the WDE load} 660 1085 0 0 0.2 0.2 {}
T {The high side is driven too. A 1.8 V word line on a floating high bitline lets the cell discharge it, so the written 1 would start far below VDDA.} -40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1040 0 0 {name=MWU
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1040 1010 0 1 {name=l401 lab=VDDA}
C {lab_pin.sym} 1000 1040 0 0 {name=l402 lab=DN}
C {lab_pin.sym} 1040 1070 0 1 {name=l403 lab=WBL}
C {lab_pin.sym} 1040 1040 0 1 {name=l404 lab=VDDA}
T {holds WBL while WBLB is pulled low} 1000 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1040 0 0 {name=MWUB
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1380 1010 0 1 {name=l405 lab=VDDA}
C {lab_pin.sym} 1340 1040 0 0 {name=l406 lab=DL}
C {lab_pin.sym} 1380 1070 0 1 {name=l407 lab=WBLB}
C {lab_pin.sym} 1380 1040 0 1 {name=l408 lab=VDDA}
T {holds WBLB while WBL is pulled low} 1340 1085 0 0 0.2 0.2 {}
C {iopin.sym} -700 0 0 0 {name=p1 lab=RBL}
C {iopin.sym} -700 20 0 0 {name=p2 lab=WBL}
C {iopin.sym} -700 40 0 0 {name=p3 lab=WBLB}
C {ipin.sym} -700 60 0 0 {name=p4 lab=D}
C {ipin.sym} -700 80 0 0 {name=p5 lab=LATD}
C {ipin.sym} -700 100 0 0 {name=p6 lab=PCH_N}
C {ipin.sym} -700 120 0 0 {name=p7 lab=WDE}
C {ipin.sym} -700 140 0 0 {name=p8 lab=PCH_EN}
C {iopin.sym} -700 160 0 0 {name=p9 lab=VDDP}
C {iopin.sym} -700 180 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -700 200 0 0 {name=p11 lab=VSS}
