* Bench drivers for the 0.6 V inputs. They stand in for the chip's own 0.6 V logic, because the kit's
* sky130_fd_sc_hd cells have hvt pull-ups that need over 100 ns for a rising edge at 0.6 V.
.subckt bench_buffer A Y VDD VSS
XMP1 MID A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMN1 MID A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMP2 Y MID VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
XMN2 Y MID VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
.ends bench_buffer
