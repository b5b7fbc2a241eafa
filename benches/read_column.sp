read of one sram_column with mismatch: worst-pattern separation, data, access and precharge
.include $ROOT/benches/bench_cells.spice

* SUPPLIES
vsupply vddp 0 {vdd}
varray vdda 0 {vdd}
valways vddao 0 {vdd_ao}
vreference vref 0 {vdd}

* STIMULUS
* Three reads at 10 MHz with 50 ns of CLK high: row 2 (holds, sets Q low), row 3 (discharges), then
* row 2 again with its partner row 3 leaking. The row strobes come from bench buffers in place of
* sram_control, and pair 1 (rows 2 and 3) stays selected. PCH_N is held high 4 ns past the falling
* CLK, as WLOFF holds it in the macro, so precharge gets 46 ns of the low phase.
vin_clk clk_in 0 PWL(0 0 100n 0 101n {vdd} 150n {vdd} 151n 0 200n 0 201n {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd} 350n {vdd} 351n 0)
vin_wde wde_in 0 0
vin_pch pch_in 0 PWL(0 0 100n 0 101n {vdd} 154n {vdd} 155n 0 200n 0 201n {vdd} 254n {vdd} 255n 0 300n 0 301n {vdd} 354n {vdd} 355n 0)
vin_latd latd_in 0 PWL(0 {vdd} 99n {vdd} 100n 0 155n 0 156n {vdd} 199n {vdd} 200n 0 255n 0 256n {vdd} 299n {vdd} 300n 0 355n 0 356n {vdd})
vin_d d_in 0 0

xdrive_clk clk_in sclk vddp 0 bench_buffer
xdrive_wde wde_in wde vddp 0 bench_buffer
xdrive_pch pch_in pch_n vddp 0 bench_buffer
xdrive_latd latd_in latd vddp 0 bench_buffer
xdrive_d d_in d vddp 0 bench_buffer

* ROW DRIVERS
* The last stages of the read word-line path as in sram_control and sram_row_driver: the RD rail driver,
* and for each row of pair 1 its pass pfet, pull-down and hold device, with the VGND pull-down. The row
* selects and RD_N come from bench buffers in place of the decode and the CLK buffer.
.subckt row_stage SELN RD RD_N RWL VDDP VSS
XMPR RD SELN RWL VDDP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XMNR RWL RD_N VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMNRS RWL SELN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends row_stage
vin_rd_n rd_n_in 0 PWL(0 {vdd} 100n {vdd} 101n 0 150n 0 151n {vdd} 200n {vdd} 201n 0 250n 0 251n {vdd} 300n {vdd} 301n 0 350n 0 351n {vdd})
vin_seln2 seln2_in 0 PWL(0 0 155n 0 156n {vdd} 255n {vdd} 256n 0)
vin_seln3 seln3_in 0 PWL(0 {vdd} 155n {vdd} 156n 0 255n 0 256n {vdd})
xdrive_rd_n rd_n_in rd_n vddp 0 bench_buffer
xdrive_seln2 seln2_in seln2 vddp 0 bench_buffer
xdrive_seln3 seln3_in seln3 vddp 0 bench_buffer
xmprd rd rd_n vddp vddp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0.00242 nrs=0.00242 sa=0 sb=0 sd=0
xmnrd rd rd_n 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0
* The fourteen other rows' pass devices load the RD rail with about 40 fF of junction
crd rd 0 40f
xrow2 seln2 rd rd_n rwl2 vddp 0 row_stage
xrow3 seln3 rd rd_n rwl3 vddp 0 row_stage
xvgnd1 vgnd1 vddp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=130 nf=26 ad=18.85 as=20.3 pd=137.54 ps=148.12 nrd=0.00223 nrs=0.00223 sa=0 sb=0 sd=0
xlow0 0 wl_low vddp 0 bench_buffer
xhigh0 vddp vgnd_high vddp 0 bench_buffer
vwwl_low wwl_low 0 0
* The other fifteen columns load the selected word lines: per column, the extracted 1.85 fF of RWL wire
* and about 3.2 fF of read access gate
crwl2 rwl2 0 75f
crwl3 rwl3 0 75f

* COLUMN
xcolumn d q
+ wl_low wl_low rwl2 rwl3 wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low
+ wl_low wl_low wwl_low wwl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low
+ vgnd_high vgnd1 vgnd_high vgnd_high vgnd_high vgnd_high vgnd_high vgnd_high
+ latd pch_n wde sclk vddao 0 vddp vdda 0 sram_column

* OUTPUT LOAD
* An inv_1 of the receiving logic and 7 fF of wire to it
xload q 0 0 vddp vddp q_out sky130_fd_sc_hd__inv_1
cq_wire q 0 7f

* STORED DATA
* Row 2 holds 0 and row 3 holds 1. The rest hold ones, the worst leakage for the column.
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0 v(xcolumn.xcell1.q)={vdd} v(xcolumn.xcell1.qb)=0
.ic v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd} v(xcolumn.xcell3.q)={vdd} v(xcolumn.xcell3.qb)=0
.ic v(xcolumn.xcell4.q)={vdd} v(xcolumn.xcell4.qb)=0 v(xcolumn.xcell5.q)={vdd} v(xcolumn.xcell5.qb)=0
.ic v(xcolumn.xcell6.q)={vdd} v(xcolumn.xcell6.qb)=0 v(xcolumn.xcell7.q)={vdd} v(xcolumn.xcell7.qb)=0
.ic v(xcolumn.xcell8.q)={vdd} v(xcolumn.xcell8.qb)=0 v(xcolumn.xcell9.q)={vdd} v(xcolumn.xcell9.qb)=0
.ic v(xcolumn.xcell10.q)={vdd} v(xcolumn.xcell10.qb)=0 v(xcolumn.xcell11.q)={vdd} v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.q)={vdd} v(xcolumn.xcell12.qb)=0 v(xcolumn.xcell13.q)={vdd} v(xcolumn.xcell13.qb)=0
.ic v(xcolumn.xcell14.q)={vdd} v(xcolumn.xcell14.qb)=0 v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0

.save v(q) v(xcolumn.rbl) v(xcolumn.xsense.so) v(clk_in) v(rwl3) v(vddp)
.options klu
.tran 0.1n 345n 0 0.5n

.control
set num_threads=1
run
let vth = 0.5*@vreference[dc]

* SEPARATION
* Both reads are sensed 40 ns after their rising CLK.
meas tran rbl_fall find v(xcolumn.rbl) at=240n
meas tran rbl_keep find v(xcolumn.rbl) at=340n
let separation_mv = 1000*(rbl_keep - rbl_fall)

* DATA
meas tran read_zero_first find v(q) at=140n
meas tran read_one find v(q) at=240n
meas tran read_zero find v(q) at=340n
let read_errors = (read_zero_first gt vth) + (read_one lt vth) + (read_zero gt vth)

* ACCESS
* From the rising CLK to Q, on the discharging read, with the word line split out
* A read that never comes leaves its edge at zero time, so the access figure turns negative and fails
let wl_rise = 0
let so_rise = 0
let q_rise = 0
let q_fall = 0
meas tran clk_rise when v(clk_in)=vth rise=1 from=199n
meas tran wl_rise when v(rwl3)=vth rise=1 from=199n
meas tran so_rise when v(xcolumn.xsense.so)=vth rise=1 from=199n
meas tran q_rise when v(q)=vth rise=1 from=199n
let access_ns = 1e9*(q_rise - clk_rise)
let word_line_ns = 1e9*(wl_rise - clk_rise)
let bitline_ns = 1e9*(so_rise - wl_rise)
let output_ns = 1e9*(q_rise - so_rise)
meas tran clk_zero when v(clk_in)=vth rise=1 from=299n
meas tran q_fall when v(q)=vth fall=1 from=299n
let zero_access_ns = 1e9*(q_fall - clk_zero)

* PRECHARGE
* The read bitline short of VDDP at the rising CLK that follows the discharge
meas tran rbl_restored find v(xcolumn.rbl) at=300n
meas tran vddp_restored find v(vddp) at=300n
let pch_error_mv = 1000*(vddp_restored - rbl_restored)

print separation_mv read_errors access_ns zero_access_ns word_line_ns bitline_ns output_ns pch_error_mv
.endc
.end
