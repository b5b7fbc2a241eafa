word-line path: control, predecoders and the eight row drivers, far word lines on real cells
.include $ROOT/benches/bench_cells.spice

* SUPPLIES
vsupply vddp 0 {vdd}
varray vdda 0 {vdd}
valways vddao 0 {vdd_ao}
vdriver vdrv 0 {vdd}
vprecharged rbl 0 {vdd}
vwrite_bitline wbl 0 {vdd}
vwrite_bitline_b wblb 0 {vdd}

* STIMULUS
* Write row 3 at 100 ns, read row 1 at 200 ns, write row 2 at 300 ns, read row 0 at 400 ns. A write
* selects its own pair, so each read selects pair 0 anew in the low phase after a write of pair 1.
* A and WE change 30 ns after the rising CLK, the hold time of the port table.
* Both write bitlines stay high, so the writes change no cell and only load the word lines.
vin_clk clk_in 0 PWL(0 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0 200n 0 200.2n {vdd} 250n {vdd} 250.2n 0 300n 0 300.2n {vdd} 350n {vdd} 350.2n 0 400n 0 400.2n {vdd} 450n {vdd} 450.2n 0)
vin_a0 a0_in 0 PWL(0 0 50n 0 50.2n {vdd} 230n {vdd} 230.2n 0)
vin_a1 a1_in 0 PWL(0 0 50n 0 50.2n {vdd} 130n {vdd} 130.2n 0 230n 0 230.2n {vdd} 330n {vdd} 330.2n 0)
vin_we we_in 0 PWL(0 0 50n 0 50.2n {vdd} 130n {vdd} 130.2n 0 230n 0 230.2n {vdd} 330n {vdd} 330.2n 0)
xdrive_clk clk_in clk vdrv 0 bench_buffer
xdrive_a0 a0_in a0 vdrv 0 bench_buffer
xdrive_a1 a1_in a1 vdrv 0 bench_buffer
xdrive_a2 0 a2 vdrv 0 bench_buffer
xdrive_a3 0 a3 vdrv 0 bench_buffer
xdrive_we we_in we vdrv 0 bench_buffer
vin_enable enable_in 0 PWL(0 0 10n 0 11n {vdd_ao})
xdrive_wl_en enable_in 0 0 vddao vddao wl_en sky130_fd_sc_hd__buf_2
xdrive_vgnd_en enable_in 0 0 vddao vddao vgnd_en sky130_fd_sc_hd__buf_2
xdrive_pch_en enable_in 0 0 vddao vddao pch_en sky130_fd_sc_hd__buf_2

* CONTROL AND DECODE
xcontrol clk a0 a1 a2 a3 we wl_en vgnd_en pch_en aw0 aw0_n aw1 aw1_n aw2 aw2_n aw3 aw3_n
+ rd rd_n rden_n rm_n latn lat wr_ao latd pch_n wde sclk wlclamp vgnd_en_n vddp vddao 0 sram_control
xpredecode_low a0 a1 rden_n aw0 aw0_n aw1 aw1_n pl0 pl1 pl2 pl3 wpl0 wpl1 wpl2 wpl3 vddp vddao 0 sram_predecoder
xpredecode_high a2 a3 0 aw2 aw2_n aw3 aw3_n ph0 ph1 ph2 ph3 wph0 wph1 wph2 wph3 vddp vddao 0 sram_predecoder
xrow0 ph0 pl0 pl1 latn lat rd rd_n wph0 wpl0 wpl1 wr_ao wlclamp vgnd_en_n rm_n rwl0 wwl0 rwl1 wwl1 vgnd0 vddp vddao 0 sram_row_driver
xrow1 ph0 pl2 pl3 latn lat rd rd_n wph0 wpl2 wpl3 wr_ao wlclamp vgnd_en_n rm_n rwl2 wwl2 rwl3 wwl3 vgnd1 vddp vddao 0 sram_row_driver
xrow2 ph1 pl0 pl1 latn lat rd rd_n wph1 wpl0 wpl1 wr_ao wlclamp vgnd_en_n rm_n rwl4 wwl4 rwl5 wwl5 vgnd2 vddp vddao 0 sram_row_driver
xrow3 ph1 pl2 pl3 latn lat rd rd_n wph1 wpl2 wpl3 wr_ao wlclamp vgnd_en_n rm_n rwl6 wwl6 rwl7 wwl7 vgnd3 vddp vddao 0 sram_row_driver
xrow4 ph2 pl0 pl1 latn lat rd rd_n wph2 wpl0 wpl1 wr_ao wlclamp vgnd_en_n rm_n rwl8 wwl8 rwl9 wwl9 vgnd4 vddp vddao 0 sram_row_driver
xrow5 ph2 pl2 pl3 latn lat rd rd_n wph2 wpl2 wpl3 wr_ao wlclamp vgnd_en_n rm_n rwl10 wwl10 rwl11 wwl11 vgnd5 vddp vddao 0 sram_row_driver
xrow6 ph3 pl0 pl1 latn lat rd rd_n wph3 wpl0 wpl1 wr_ao wlclamp vgnd_en_n rm_n rwl12 wwl12 rwl13 wwl13 vgnd6 vddp vddao 0 sram_row_driver
xrow7 ph3 pl2 pl3 latn lat rd rd_n wph3 wpl2 wpl3 wr_ao wlclamp vgnd_en_n rm_n rwl14 wwl14 rwl15 wwl15 vgnd7 vddp vddao 0 sram_row_driver

* LOADS
* Rows 0 to 3 carry 16 cells each and their wire across 16 columns (0.36 fF a column).
xcell_0_0 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_1 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_2 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_3 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_4 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_5 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_6 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_7 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_8 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_9 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_10 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_11 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_12 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_13 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_14 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_0_15 wbl wblb wwl0 rwl0 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_0 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_1 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_2 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_3 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_4 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_5 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_6 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_7 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_8 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_9 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_10 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_11 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_12 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_13 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_14 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
xcell_1_15 wbl wblb wwl1 rwl1 rbl vgnd0 vdda 0 sram_bitcell
cwire_rwl0 rwl0 0 5.76f
cwire_wwl0 wwl0 0 5.76f
cwire_rwl1 rwl1 0 5.76f
cwire_wwl1 wwl1 0 5.76f
cwire_vgnd0 vgnd0 0 5.76f
xcell_2_0 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_1 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_2 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_3 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_4 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_5 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_6 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_7 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_8 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_9 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_10 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_11 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_12 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_13 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_14 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_2_15 wbl wblb wwl2 rwl2 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_0 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_1 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_2 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_3 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_4 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_5 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_6 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_7 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_8 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_9 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_10 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_11 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_12 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_13 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_14 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
xcell_3_15 wbl wblb wwl3 rwl3 rbl vgnd1 vdda 0 sram_bitcell
cwire_rwl2 rwl2 0 5.76f
cwire_wwl2 wwl2 0 5.76f
cwire_rwl3 rwl3 0 5.76f
cwire_wwl3 wwl3 0 5.76f
cwire_vgnd1 vgnd1 0 5.76f
* The other rows carry lumped gate and wire loads.
cload_rwl4 rwl4 0 30f
cload_wwl4 wwl4 0 45f
cload_rwl5 rwl5 0 30f
cload_wwl5 wwl5 0 45f
cload_rwl6 rwl6 0 30f
cload_wwl6 wwl6 0 45f
cload_rwl7 rwl7 0 30f
cload_wwl7 wwl7 0 45f
cload_rwl8 rwl8 0 30f
cload_wwl8 wwl8 0 45f
cload_rwl9 rwl9 0 30f
cload_wwl9 wwl9 0 45f
cload_rwl10 rwl10 0 30f
cload_wwl10 wwl10 0 45f
cload_rwl11 rwl11 0 30f
cload_wwl11 wwl11 0 45f
cload_rwl12 rwl12 0 30f
cload_wwl12 wwl12 0 45f
cload_rwl13 rwl13 0 30f
cload_wwl13 wwl13 0 45f
cload_rwl14 rwl14 0 30f
cload_wwl14 wwl14 0 45f
cload_rwl15 rwl15 0 30f
cload_wwl15 wwl15 0 45f
cload_vgnd2 vgnd2 0 40f
cload_vgnd3 vgnd3 0 40f
cload_vgnd4 vgnd4 0 40f
cload_vgnd5 vgnd5 0 40f
cload_vgnd6 vgnd6 0 40f
cload_vgnd7 vgnd7 0 40f
* Column controls: 16 columns plus wire.
cload_latd latd 0 65f
cload_pch_n pch_n 0 65f
cload_wde wde 0 65f
cload_sclk sclk 0 65f
* Row bus wires.
cwire_rd rd 0 3.84f
cwire_wr_ao wr_ao 0 3.84f
cwire_rd_n rd_n 0 3.84f
cwire_latn latn 0 3.84f
cwire_lat lat 0 3.84f
cwire_wlclamp wlclamp 0 3.84f
cwire_vgnd_en_n vgnd_en_n 0 3.84f
cwire_ph0 ph0 0 3.84f
cwire_ph1 ph1 0 3.84f
cwire_ph2 ph2 0 3.84f
cwire_ph3 ph3 0 3.84f
cwire_pl0 pl0 0 3.84f
cwire_pl1 pl1 0 3.84f
cwire_pl2 pl2 0 3.84f
cwire_pl3 pl3 0 3.84f
cwire_wph0 wph0 0 3.84f
cwire_wph1 wph1 0 3.84f
cwire_wph2 wph2 0 3.84f
cwire_wph3 wph3 0 3.84f
cwire_wpl0 wpl0 0 3.84f
cwire_wpl1 wpl1 0 3.84f
cwire_wpl2 wpl2 0 3.84f
cwire_wpl3 wpl3 0 3.84f

.save v(clk) v(xcontrol.wr) v(wr_ao) v(rwl0) v(rwl1) v(wwl2) v(wwl3) v(vgnd0) v(xcontrol.wloff) v(xcontrol.repl_rwl) v(xcontrol.repl_wwl) v(vddp) v(vddao) v(sclk)
.save v(pch_n) v(rd) v(rd_n) v(rden_n) v(pl0) v(pl1) v(latn) v(xrow0.seln0) v(xrow0.seln1) v(xrow0.x) v(lat)
.options klu
* 0.1 ns largest step: at 0.5 ns the write word-line rise moved by 14%
.tran 0.1n 500n 0 0.1n

.control
set num_threads=1
run
let half = 0.5*v(vddp)[0]
let rwl_top = 0.9*v(vddp)[0]
let wwl_top = 0.9*v(vddao)[0]
* A word line counts as off below a tenth of half VDDP, as in the macro's overlap measure.
let off = 0.05*v(vddp)[0]

* READ WORD LINE
meas tran clk_rwl_s trig v(clk) val=$&half rise=2 targ v(rwl1) val=$&rwl_top rise=1
meas tran clk_rwl_b_s trig v(clk) val=$&half rise=4 targ v(rwl0) val=$&rwl_top rise=1
meas tran vgnd_at_clk find v(vgnd0) when v(clk)=$&half rise=2
meas tran vgnd_b_at_clk find v(vgnd0) when v(clk)=$&half rise=4
let clk_to_rwl_ns = 1e9*max(clk_rwl_s, clk_rwl_b_s)
let vgnd_at_clk_mv = 1000*max(vgnd_at_clk, vgnd_b_at_clk)

* PRECHARGE OFF BEFORE THE READ WORD LINE
* PCH_N as the far read word line passes a tenth of VDDP; precharge is off once it is well above half VDDP.
let rwl_start = 0.1*v(vddp)[0]
meas tran pch_at_rwl find v(pch_n) when v(rwl1)=$&rwl_start rise=1 td=150n
meas tran pch_at_rwl_b find v(pch_n) when v(rwl0)=$&rwl_start rise=1 td=350n
let pch_n_at_rwl_v = min(pch_at_rwl, pch_at_rwl_b)

* HOLD
* The input latches stay open until LATN rises after the rising CLK, so A and WE must hold that long.
meas tran latch_close_s trig v(clk) val=$&half rise=2 targ v(latn) val=$&half rise=2
meas tran latch_close_b_s trig v(clk) val=$&half rise=3 targ v(latn) val=$&half rise=3
let hold_needed_ns = 1e9*max(latch_close_s, latch_close_b_s)

* LOW PHASE BEFORE A READ
* From the falling CLK after a write to the selected VGND within 5 mV of ground.
let vgnd_low = 0.005
meas tran latch_open_s trig v(clk) val=$&half fall=1 targ v(latn) val=$&half fall=1 td=150n
meas tran seln_s trig v(clk) val=$&half fall=1 targ v(xrow0.seln1) val=$&half fall=1 td=150n
meas tran vgnd_down_s trig v(clk) val=$&half fall=1 targ v(vgnd0) val=$&vgnd_low fall=1 td=150n
meas tran vgnd_down_b_s trig v(clk) val=$&half fall=3 targ v(vgnd0) val=$&vgnd_low fall=1 td=350n
let latch_open_ns = 1e9*latch_open_s
let seln_ns = 1e9*seln_s
let vgnd_down_ns = 1e9*max(vgnd_down_s, vgnd_down_b_s)

* WRITE WORD LINE
meas tran wr_wwl_s trig v(xcontrol.wr) val=$&half rise=1 targ v(wwl3) val=$&wwl_top rise=1
meas tran wr_wwl_b_s trig v(xcontrol.wr) val=$&half rise=2 targ v(wwl2) val=$&wwl_top rise=1
meas tran clk_wwl_s trig v(clk) val=$&half rise=1 targ v(wwl3) val=$&wwl_top rise=1
meas tran wwl_high find v(wwl3) at=145n
meas tran wwl_b_high find v(wwl2) at=345n
meas tran idle_wwl2 max v(wwl2) from=100n to=200n
meas tran idle_wwl3 max v(wwl3) from=300n to=400n
let strobe_to_wwl_ns = 1e9*max(wr_wwl_s, wr_wwl_b_s)
let clk_to_wwl_ns = 1e9*clk_wwl_s
let wwl_high_v = min(wwl_high, wwl_b_high)
let wwl_unselected_peak_mv = 1000*max(idle_wwl2, idle_wwl3)

* WLOFF
* Margins are from the real word line falling below the off level to WLOFF rising; positive is safe.
meas tran wloff_fall_s trig v(clk) val=$&half rise=2 targ v(xcontrol.wloff) val=$&half fall=1 td=160n
meas tran rwl_off_s when v(rwl1)=$&off fall=1 td=200n
meas tran wwl_off_s when v(wwl3)=$&off fall=1 td=100n
meas tran wloff_read_s when v(xcontrol.wloff)=$&half rise=1 td=250n
meas tran wloff_write_s when v(xcontrol.wloff)=$&half rise=1 td=150n
let clk_to_wloff_fall_ns = 1e9*wloff_fall_s
let wloff_after_rwl_ns = 1e9*(wloff_read_s - rwl_off_s)
* The latches open on LATN, one gate after WLOFF.
meas tran latch_read_s when v(latn)=$&half fall=1 td=250n
let latch_after_rwl_ns = 1e9*(latch_read_s - rwl_off_s)
let wloff_after_wwl_ns = 1e9*(wloff_write_s - wwl_off_s)
let wwl_fall_after_clk_ns = 1e9*(wwl_off_s - 150e-9)

* SENSE CLOCK
meas tran sclk_rise_s trig v(clk) val=$&half rise=2 targ v(sclk) val=$&half rise=2
meas tran sclk_fall_s trig v(clk) val=$&half fall=2 targ v(sclk) val=$&half fall=2
let clk_to_sclk_rise_ns = 1e9*sclk_rise_s
let clk_to_sclk_fall_ns = 1e9*sclk_fall_s
print clk_to_rwl_ns vgnd_at_clk_mv strobe_to_wwl_ns clk_to_wwl_ns wwl_high_v wwl_unselected_peak_mv
print clk_to_wloff_fall_ns wloff_after_rwl_ns latch_after_rwl_ns wloff_after_wwl_ns wwl_fall_after_clk_ns
print clk_to_sclk_rise_ns clk_to_sclk_fall_ns
print pch_n_at_rwl_v hold_needed_ns latch_open_ns seln_ns vgnd_down_ns
.endc
.end
