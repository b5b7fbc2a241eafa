Write-data latch of sram_precharge_write through three writes, with D changed after the latch closes
.include $ROOT/benches/bench_cells.spice

* SUPPLIES
vsupply vddp 0 {vdd}
varray vdda 0 {vdd}
valways vddao 0 {vdd_ao}
vreference vref 0 {vdd}

* STIMULUS
* Three writes, 1, 0 and 1, in the cycles whose CLK would rise at 100, 300 and 500 ns. Each write's
* edges are the column bench's, which cross when the macro's do at tt: LATD open from 34 ns before the
* rising CLK to 11 ns after it, WDE from 14 ns to 73 ns after it, the write word line from 21 ns to
* 58 ns after it. D takes the next word's bit 30 ns after the rising CLK, the datasheet's hold, so the
* latch holds its bit against the other value of D for most of the write. The first write's latch is
* open from the start; the other two settle from the opposite bit in the macro's 45 ns window.
vin_latd latd_in 0 PWL(0 {vdd} 110.8n {vdd} 111.8n 0 265.8n 0 266.8n {vdd} 310.8n {vdd} 311.8n 0
+ 465.8n 0 466.8n {vdd} 510.8n {vdd} 511.8n 0)
vin_wde wde_in 0 PWL(0 0 113.9n 0 114.9n {vdd} 172.7n {vdd} 173.7n 0 313.9n 0 314.9n {vdd} 372.7n {vdd}
+ 373.7n 0 513.9n 0 514.9n {vdd} 572.7n {vdd} 573.7n 0)
vin_pch pch_in 0 PWL(0 0 100n 0 101n {vdd} 179.6n {vdd} 180.6n 0 300n 0 301n {vdd} 379.6n {vdd} 380.6n 0
+ 500n 0 501n {vdd} 579.6n {vdd} 580.6n 0)
vin_d d_in 0 PWL(0 {vdd} 130n {vdd} 131n 0 330n 0 331n {vdd} 530n {vdd} 531n 0)
vin_wwl wwl_in 0 PWL(0 0 120.7n 0 121.7n {vdd_ao} 157.8n {vdd_ao} 158.8n 0 320.7n 0 321.7n {vdd_ao}
+ 357.8n {vdd_ao} 358.8n 0 520.7n 0 521.7n {vdd_ao} 557.8n {vdd_ao} 558.8n 0)
vin_pch_en pch_en_in 0 {vdd_ao}

xdrive_latd latd_in latd vddp 0 bench_buffer
xdrive_wde wde_in wde vddp 0 bench_buffer
xdrive_pch pch_in pch_n vddp 0 bench_buffer
xdrive_d d_in d vddp 0 bench_buffer
xdrive_wwl wwl_in 0 0 vddao vddao wwl_drive sky130_fd_sc_hd__buf_2
xdrive_pch_en pch_en_in 0 0 vddao vddao pch_en sky130_fd_sc_hd__buf_2

* WRITE DRIVER AND ITS LOADS
xwrite rbl wbl wblb d latd pch_n wde pch_en vddp vdda 0 sram_precharge_write
* The written cell holds the other value, so the driver writes against it.
xcell wbl wblb wwl 0 rbl vdda vdda 0 sram_bitcell
* The column's extracted wire (16.6, 17.9 and 12.3 fF with its coupling) and the fifteen other cells'
* access junctions (estimated)
cwbl wbl 0 21f
cwblb wblb 0 22f
crbl rbl 0 20f
* Write word line across the sixteen columns: wire and access gates
rwl wwl_drive wwl 1
cwl wwl 0 110f

.ic v(xcell.q)=0
.save v(xwrite.db) v(xwrite.dl) v(xcell.q) v(wbl) v(wblb) v(d) v(latd) v(wde) v(wwl)
.options klu
.tran 0.1n 600n 0 0.25n

.control
set num_threads=1
run
let vth = 0.5*@vreference[dc]

* LATCH NODE
* DB's furthest move from its rail while the latch is closed and the driver drives
meas tran db_1 max v(xwrite.db) from=116n to=172n
meas tran db_2 min v(xwrite.db) from=316n to=372n
meas tran db_3 max v(xwrite.db) from=516n to=572n

* LATCHED BIT
* DL carries the latched bit to the driver and is read as each strobe ends, 72 ns after its rising CLK;
* the written cell is read 3 ns later, after its word line has fallen. A bit also counts as lost once DB
* crosses half of VDDP in that window, since DL then follows it whether or not it has crossed yet.
meas tran dl_1 find v(xwrite.dl) at=172n
meas tran dl_2 find v(xwrite.dl) at=372n
meas tran dl_3 find v(xwrite.dl) at=572n
meas tran q_1 find v(xcell.q) at=175n
meas tran q_2 find v(xcell.q) at=375n
meas tran q_3 find v(xcell.q) at=575n
let latch_errors = ((dl_1 lt vth) or (db_1 gt vth)) + ((dl_2 gt vth) or (db_2 lt vth))
let latch_errors = latch_errors + ((dl_3 lt vth) or (db_3 gt vth))
let write_errors = (q_1 lt vth) + (q_2 gt vth) + (q_3 lt vth)

let db_one_mv = 1000*db_1
if db_3 gt db_1
  let db_one_mv = 1000*db_3
end
let db_zero_mv = 1000*(@vreference[dc] - db_2)
print latch_errors write_errors db_one_mv db_zero_mv
.endc
.end
