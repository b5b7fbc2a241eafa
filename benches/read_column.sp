read of one sram_column with mismatch: worst-pattern separation, data, access, precharge and a fresh write
.include $ROOT/benches/bench_cells.spice
* The row driver stands in for the macro's word-line drivers; the column is the block under test.
.include $ROOT/build/xschem/sram_row_driver.spice

* SUPPLIES
vsupply vddp 0 {vdd}
varray vdda 0 {vdd}
valways vddao 0 {vdd_ao}
vreference vref 0 {vdd}

* STIMULUS
* Three reads at 10 MHz with 50 ns of CLK high: row 2 (holds 0), row 3 (discharges), then
* row 2 again with its partner row 3 leaking. Row 2 is then written with 1 through its 1.8 V write word
* line and read in the next cycle. A, WE and D change 30 ns after the rising CLK, as in the macro.
* LATN, PCH_N, WDE, WR_AO and LATD cross half their swing when the macro's do at tt, against its CLK
* input in a write and the read after it, so each PWL leads by its bench driver's delay. PCH_N rises with
* RD_N, as in sram_control. The bench's own RD and SCLK come 2 to 9 ns before the macro's, so its Q
* latch closes about 9 ns sooner after the falling CLK.
* LATD opens only in the low phase before the write. It is also open before the first CLK, so the D
* latch starts from a known state. D falls again 30 ns after the write's rising CLK, so the latch holds
* the written 1 against it through the write.
vin_clk clk_in 0 PWL(0 0 100n 0 101n {vdd} 150n {vdd} 151n 0 200n 0 201n {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd} 350n {vdd} 351n 0 400n 0 401n {vdd} 450n {vdd} 451n 0 500n 0 501n {vdd} 550n {vdd} 551n 0)
vin_pch pch_in 0 PWL(0 0 100n 0 101n {vdd} 164.7n {vdd} 165.7n 0 200n 0 201n {vdd} 264.7n {vdd} 265.7n 0 300n 0 301n {vdd}
+ 364.7n {vdd} 365.7n 0 400n 0 401n {vdd} 479.6n {vdd} 480.6n 0 500n 0 501n {vdd} 564.7n {vdd} 565.7n 0)
vin_wde wde_in 0 PWL(0 0 413.9n 0 414.9n {vdd} 472.7n {vdd} 473.7n 0)
vin_latd latd_in 0 PWL(0 {vdd} 110.8n {vdd} 111.8n 0 365.8n 0 366.8n {vdd} 410.8n {vdd} 411.8n 0)
vin_d d_in 0 PWL(0 0 330n 0 331n {vdd} 430n {vdd} 431n 0)

xdrive_clk clk_in sclk vddp 0 bench_buffer
xdrive_wde wde_in wde vddp 0 bench_buffer
xdrive_pch pch_in pch_n vddp 0 bench_buffer
xdrive_latd latd_in latd vddp 0 bench_buffer
xdrive_d d_in d vddp 0 bench_buffer

* ROW DRIVER
* Pair 1 (rows 2 and 3) through sram_row_driver. Its inputs stand in for sram_control and the two
* predecoders: PH and the write predecode of A3 A2 stay high, PLA and PLB follow A, RM_N follows WE,
* and the row latches are open while LAT is high.
vin_ph ph_in 0 {vdd}
vin_pla pla_in 0 PWL(0 {vdd} 130n {vdd} 131n 0 230n 0 231n {vdd})
vin_plb plb_in 0 PWL(0 0 130n 0 131n {vdd} 230n {vdd} 231n 0)
vin_rm_n rm_n_in 0 PWL(0 0 330n 0 331n {vdd} 430n {vdd} 431n 0)
vin_lat lat_in 0 PWL(0 {vdd} 107.5n {vdd} 108.5n 0 162.7n 0 163.7n {vdd} 207.5n {vdd} 208.5n 0 262.7n 0 263.7n {vdd}
+ 307.5n {vdd} 308.5n 0 362.7n 0 363.7n {vdd} 407.4n {vdd} 408.4n 0 465.3n 0 466.3n {vdd} 507.5n {vdd} 508.5n 0
+ 562.7n 0 563.7n {vdd})
vin_latn latn_in 0 PWL(0 0 106.8n 0 107.8n {vdd} 163.4n {vdd} 164.4n 0 206.8n 0 207.8n {vdd} 263.4n {vdd} 264.4n 0
+ 306.8n 0 307.8n {vdd} 363.4n {vdd} 364.4n 0 406.7n 0 407.7n {vdd} 466n {vdd} 467n 0 506.8n 0 507.8n {vdd}
+ 563.4n {vdd} 564.4n 0)
vin_rd_n rd_n_in 0 PWL(0 {vdd} 100n {vdd} 101n 0 150n 0 151n {vdd} 200n {vdd} 201n 0 250n 0 251n {vdd} 300n {vdd} 301n 0
+ 350n 0 351n {vdd} 400n {vdd} 401n 0 450n 0 451n {vdd} 500n {vdd} 501n 0 550n 0 551n {vdd})
xdrive_ph ph_in ph vddp 0 bench_buffer
xdrive_pla pla_in pla vddp 0 bench_buffer
xdrive_plb plb_in plb vddp 0 bench_buffer
xdrive_rm_n rm_n_in rm_n vddp 0 bench_buffer
xdrive_lat lat_in lat vddp 0 bench_buffer
xdrive_latn latn_in latn vddp 0 bench_buffer
xdrive_rd_n rd_n_in rd_n vddp 0 bench_buffer
xmprd rd rd_n vddp vddp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0.00242 nrs=0.00242 sa=0 sb=0 sd=0
xmnrd rd rd_n 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0
* The fourteen other rows' pass devices load the RD rail with about 40 fF of junction
crd rd 0 40f

* 1.8 V row inputs
* The write predecode of row 2 rises about 4 ns after the write address latches open before the write
* (estimated), and holds.
vin_wph wph_in 0 {vdd_ao}
vin_wpla wpla_in 0 PWL(0 0 369n 0 370n {vdd_ao})
vin_wr wr_in 0 PWL(0 0 421.7n 0 422.7n {vdd_ao} 458.8n {vdd_ao} 459.8n 0)
xdrive_wph wph_in 0 0 vddao vddao wph sky130_fd_sc_hd__buf_2
xdrive_wpla wpla_in 0 0 vddao vddao wpla sky130_fd_sc_hd__buf_2
xdrive_wplb 0 0 0 vddao vddao wplb sky130_fd_sc_hd__buf_2
xdrive_wr wr_in 0 0 vddao vddao wr_ao sky130_fd_sc_hd__buf_2
xdrive_clamp 0 0 0 vddao vddao wlclamp sky130_fd_sc_hd__buf_2
xdrive_vgnd_en_n 0 0 0 vddao vddao vgnd_en_n sky130_fd_sc_hd__buf_2
* WR_AO also reaches the seven other row drivers and the write replica, about 100 fF of gate and wire
* (estimated)
cwr_ao wr_ao 0 100f

xrow1 ph pla plb latn lat rd rd_n wph wpla wplb wr_ao wlclamp vgnd_en_n rm_n rwl2 wwl2 rwl3 wwl3 vgnd1 vddp vddao 0
+ sram_row_driver

* Other rows and pairs
xlow0 0 wl_low vddp 0 bench_buffer
xhigh0 vddp vgnd_high vddp 0 bench_buffer
vwwl_low wwl_low 0 0

* WORD-LINE LOADS
* The other fifteen columns load the selected word lines. A read word line carries per column the
* extracted 2.05 fF of wire and about 3.2 fF of read access gate. A write word line carries the
* extracted 2.44 fF of wire and two write access gates (W 0.42 L 0.7, about 5 fF), estimated.
crwl2 rwl2 0 79f
crwl3 rwl3 0 79f
cwwl2 wwl2 0 112f
cwwl3 wwl3 0 112f
* The other fifteen columns' VGND1 wire and read-foot junctions, about 2.7 fF a column (estimated)
cvgnd1 vgnd1 0 41f

* COLUMN
xcolumn d q
+ wl_low wl_low rwl2 rwl3 wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low
+ wwl_low wwl_low wwl2 wwl3 wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low
+ vgnd_high vgnd1 vgnd_high vgnd_high vgnd_high vgnd_high vgnd_high vgnd_high
+ latd pch_n wde sclk vddao 0 vddp vdda 0 sram_column

* OUTPUT LOAD
* An inv_1 of the receiving logic and 7 fF of wire to it
xload q 0 0 vddp vddp q_out sky130_fd_sc_hd__inv_1
cq_wire q 0 7f

* STORED DATA
* Row 2 holds 0 and row 3 holds 1. The rest hold ones, the worst leakage for the column. Row 2 is
* written only through its word line, so its written high is where the write leaves it.
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0 v(xcolumn.xcell1.q)={vdd} v(xcolumn.xcell1.qb)=0
.ic v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd} v(xcolumn.xcell3.q)={vdd} v(xcolumn.xcell3.qb)=0
.ic v(xcolumn.xcell4.q)={vdd} v(xcolumn.xcell4.qb)=0 v(xcolumn.xcell5.q)={vdd} v(xcolumn.xcell5.qb)=0
.ic v(xcolumn.xcell6.q)={vdd} v(xcolumn.xcell6.qb)=0 v(xcolumn.xcell7.q)={vdd} v(xcolumn.xcell7.qb)=0
.ic v(xcolumn.xcell8.q)={vdd} v(xcolumn.xcell8.qb)=0 v(xcolumn.xcell9.q)={vdd} v(xcolumn.xcell9.qb)=0
.ic v(xcolumn.xcell10.q)={vdd} v(xcolumn.xcell10.qb)=0 v(xcolumn.xcell11.q)={vdd} v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.q)={vdd} v(xcolumn.xcell12.qb)=0 v(xcolumn.xcell13.q)={vdd} v(xcolumn.xcell13.qb)=0
.ic v(xcolumn.xcell14.q)={vdd} v(xcolumn.xcell14.qb)=0 v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0

.save v(q) v(xcolumn.rbl) v(xcolumn.xsense.so) v(clk_in) v(rwl3) v(vddp) v(xcolumn.xcell2.q)
.options klu
.tran 0.1n 600n 0 0.25n

.control
set num_threads=1
run
let vth = 0.5*@vreference[dc]

* SEPARATION
* Each read is sensed 40 ns after its rising CLK. The keep level is the read of row 2 holding 0 with
* its partner leaking, and the worse of the two discharging reads sets the figure.
meas tran rbl_fall find v(xcolumn.rbl) at=240n
meas tran rbl_keep find v(xcolumn.rbl) at=340n
meas tran rbl_fresh find v(xcolumn.rbl) at=540n
let settled_separation_mv = 1000*(rbl_keep - rbl_fall)
let fresh_separation_mv = 1000*(rbl_keep - rbl_fresh)
let separation_mv = settled_separation_mv
if fresh_separation_mv lt separation_mv
  let separation_mv = fresh_separation_mv
end

* DATA
* The fresh read's Q is taken 5 ns before the next rising CLK, as in the macro benches.
meas tran read_zero_first find v(q) at=140n
meas tran read_one find v(q) at=240n
meas tran read_zero find v(q) at=340n
meas tran read_fresh find v(q) at=595n
let read_errors = (read_zero_first gt vth) + (read_one lt vth) + (read_zero gt vth) + (read_fresh lt vth)

* ACCESS
* From the rising CLK to Q, on the discharging read, with the word line split out
* A read that never comes leaves its edge at zero time, so the access figure turns negative and fails
let wl_rise = 0
let so_rise = 0
let q_rise = 0
let q_fall = 0
let fresh_q_rise = 0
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

* FRESH READ
meas tran clk_fresh when v(clk_in)=vth rise=1 from=499n
meas tran fresh_q_rise when v(q)=vth rise=1 from=499n
meas tran fresh_node find v(xcolumn.xcell2.q) at=clk_fresh
let fresh_access_ns = 1e9*(fresh_q_rise - clk_fresh)
let fresh_node_mv = 1000*fresh_node

* PRECHARGE
* The read bitline short of VDDP at the rising CLK that follows the discharge
meas tran rbl_restored find v(xcolumn.rbl) at=300n
meas tran vddp_restored find v(vddp) at=300n
let pch_error_mv = 1000*(vddp_restored - rbl_restored)

print separation_mv read_errors access_ns zero_access_ns word_line_ns bitline_ns output_ns pch_error_mv
print settled_separation_mv fresh_separation_mv fresh_access_ns fresh_node_mv
.endc
.end
