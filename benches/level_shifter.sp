level shifter from VDDP to VDDAO: delay, static current in both states and with VDDP collapsed
.include $ROOT/benches/bench_cells.spice

* SUPPLIES
* VDDP collapses from 400 ns, as in power-down with the header off.
vsupply vddp 0 PWL(0 {vdd} 400n {vdd} 420n 0)
valways vddao 0 {vdd_ao}
* The next stage has its own supply, so that i(valways) is the shifter's current alone.
vnext vddnext 0 {vdd_ao}

* STIMULUS
* One high pulse from 100 ns to 250 ns, then held low until VDDP collapses.
vin a_in 0 PWL(0 0 100n 0 100.2n {vdd} 250n {vdd} 250.2n 0)
xdrive a_in a vddp 0 bench_buffer

* SHIFTER AND ITS NEXT STAGE
* Y drives the first inverter of the write strobe buffer and YB a like inverter, as in sram_control.
xshift a y yb vddp vddao 0 sram_level_shifter
xmp_y y_n y vddnext vddnext sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmn_y y_n y 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xmp_yb yb_n yb vddnext vddnext sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmn_yb yb_n yb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

.save v(a) v(y) v(yb) v(vddp) v(vddao) i(valways)
.options klu
* 0.1 ns largest step: at 1 ns the rising delay moved by 13%
.tran 0.05n 600n 0 0.1n

.control
set num_threads=1
run
let half_in = 0.5*v(vddp)[0]
let half_out = 0.5*v(vddao)[0]
meas tran rise_s trig v(a) val=$&half_in rise=1 targ v(y) val=$&half_out rise=1
meas tran fall_s trig v(a) val=$&half_in fall=1 targ v(y) val=$&half_out fall=1
meas tran i_high avg i(valways) from=200n to=250n
meas tran i_low avg i(valways) from=330n to=390n
meas tran i_collapsed avg i(valways) from=520n to=600n
meas tran y_collapsed find v(y) at=600n
meas tran yb_collapsed find v(yb) at=600n
let delay_rise_ns = 1e9*rise_s
let delay_fall_ns = 1e9*fall_s
let static_high_na = -1e9*i_high
let static_low_na = -1e9*i_low
let static_collapsed_na = -1e9*i_collapsed
let held_swing_v = abs(y_collapsed - yb_collapsed)
print delay_rise_ns delay_fall_ns static_high_na static_low_na static_collapsed_na held_swing_v
.endc
.end
