keeper window, operating points at 0.6 V
.option num_threads=1 gmin=1e-15

* The default gmin of 1 pS on every junction would pass more current than the read-port leakage
* itself, so it is lowered for these operating points.

* KEEPER
* keeper_na is the keeper current into an RBL held 50 mV below VDDP, with SO driven by the sense
* inverter itself. The same sense instance gives the trip point from a DC sweep.
vddp vddp 0 {vdd}
vsclk sclk 0 0
vhdr hdr_n 0 0
vk rblk 0 {vdd - 0.05}
xsense rblk sclk hdr_n q vddp 0 sram_sense
cq q 0 5f

* READ
* One cell holding 1 with RWL high and VGND at 0, its RBL held at the trip point.
vread rblr 0 {vdd / 2}
vrwl rwl 0 {vdd}
xread vddp vddp 0 rwl rblr 0 vddp 0 sram_bitcell

* LEAKAGE
* RBL held at VDDP. The partner holds 1 with RWL low and VGND at 0. Fourteen unselected cells hold 1
* with VGND at VDDP and add junction leakage. The selected cell holds 0 with RWL high and VGND at 0.
vleak rbll 0 {vdd}
xpartner vddp vddp 0 0 rbll 0 vddp 0 sram_bitcell
xselected vddp vddp 0 rwl rbll 0 vddp 0 sram_bitcell
xu1 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell
xu2 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell
xu3 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell
xu4 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell
xu5 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell
xu6 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell
xu7 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell
xu8 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell
xu9 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell
xu10 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell
xu11 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell
xu12 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell
xu13 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell
xu14 vddp vddp 0 0 rbll vddp vddp 0 sram_bitcell

.nodeset v(xread.q)=0.6 v(xread.qb)=0 v(xpartner.q)=0.6 v(xpartner.qb)=0 v(xselected.q)=0 v(xselected.qb)=0.6
.nodeset v(xu1.q)=0.6 v(xu1.qb)=0 v(xu2.q)=0.6 v(xu2.qb)=0 v(xu3.q)=0.6 v(xu3.qb)=0 v(xu4.q)=0.6 v(xu4.qb)=0
.nodeset v(xu5.q)=0.6 v(xu5.qb)=0 v(xu6.q)=0.6 v(xu6.qb)=0 v(xu7.q)=0.6 v(xu7.qb)=0 v(xu8.q)=0.6 v(xu8.qb)=0
.nodeset v(xu9.q)=0.6 v(xu9.qb)=0 v(xu10.q)=0.6 v(xu10.qb)=0 v(xu11.q)=0.6 v(xu11.qb)=0
.nodeset v(xu12.q)=0.6 v(xu12.qb)=0 v(xu13.q)=0.6 v(xu13.qb)=0 v(xu14.q)=0.6 v(xu14.qb)=0

.control
save v(rblk) v(xsense.so) v(vddp) i(vk) i(vread) i(vleak)
* Trip point from a 10 mV sweep, then a 1 mV sweep across it; a whole 1 mV sweep costs 600 points
dc vk 0 0.6 10m
meas dc trip_coarse when v(xsense.so) = 0.3
let fine_start = trip_coarse - 0.01
let fine_stop = trip_coarse + 0.01
dc vk $&fine_start $&fine_stop 1m
meas dc trip_v when v(xsense.so) = 0.3
let trip_mv = 1000 * trip_v
set trip_text = $&trip_mv

let keep_v = @vddp[dc] - 0.05
alter vk dc = $&keep_v
alter vread dc = $&trip_v
op
let keeper_na = 1e9 * i(vk)
let read_na = -1e9 * i(vread)
let leak_na = -1e9 * i(vleak)
let keeper_over_leak = keeper_na / leak_na
let read_over_keeper = read_na / keeper_na
echo "keeper_na = $&keeper_na"
echo "read_na = $&read_na"
echo "leak_na = $&leak_na"
echo "keeper_over_leak = $&keeper_over_leak"
echo "read_over_keeper = $&read_over_keeper"
echo "trip_mv = $trip_text"
.endc
.end
