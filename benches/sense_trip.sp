sense trip point, DC sweep of RBL
.option num_threads=1

* SUPPLY THROUGH THE HEADER
vdd vdd 0 {vdd}
vhdr hdr_n 0 0
xheader vdd vddp hdr_n 0 sram_header

* SENSE
vrbl rbl 0 0
vsclk sclk 0 0
xsense rbl sclk hdr_n q vddp 0 sram_sense
cq q 0 5f

.control
save v(rbl) v(xsense.so) v(vddp) v(vdd)
dc vrbl 0 1.0 0.5m
let half = v(vddp)[0] / 2
meas dc trip_v when v(xsense.so) = $&half
let trip_mv = 1000 * trip_v
let trip_below_vdd_mv = 1000 * (v(vdd)[0] - trip_v)
echo "trip_mv = $&trip_mv"
echo "trip_below_vdd_mv = $&trip_below_vdd_mv"
.endc
.end
