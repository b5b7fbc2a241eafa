* Bench drivers for the 0.6 V inputs. They stand in for the chip's own 0.6 V logic, because the kit's
* sky130_fd_sc_hd cells have hvt pull-ups that need over 100 ns for a rising edge at 0.6 V.
* Both stages use L = 0.35 nfets, which carry about four times the current of L = 0.15 at ss_cold.
.subckt bench_buffer A Y VDD VSS
XMP1 MID A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
XMN1 MID A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
XMP2 Y MID VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
XMN2 Y MID VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
.ends bench_buffer
