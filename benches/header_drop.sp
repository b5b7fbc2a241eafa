header drop under an estimate of the macro's VDDP current
.option num_threads=1

* SUPPLY
vdd vdd 0 {vdd}
vhdr hdr_n 0 0
xheader vdd vddp hdr_n 0 sram_header

* LOAD
* The charge a cycle comes from the power budget at 0.6 V: 0.6 pJ of word lines, VGND, decoder,
* latches, clock and read bitlines is 1.0 pC, drawn as 0.6 pC in 6 ns after the rising CLK and 0.4 pC
* in 8 ns after the falling CLK (precharge and latches), over 3.3 uA of periphery leakage (2 uW).
* The write bitlines and the 1.8 V write path draw from VDDA and VDDAO, not through the header.
iload vddp 0 PWL(
+ 0n 3.3u 1n 103.3u 6n 103.3u 7n 3.3u 50n 3.3u 51n 53.3u 58n 53.3u 59n 3.3u 99.9n 3.3u
+ 100n 3.3u 101n 103.3u 106n 103.3u 107n 3.3u 150n 3.3u 151n 53.3u 158n 53.3u 159n 3.3u 199.9n 3.3u
+ 200n 3.3u 201n 103.3u 206n 103.3u 207n 3.3u 250n 3.3u 251n 53.3u 258n 53.3u 259n 3.3u 299.9n 3.3u
+ 300n 3.3u 301n 103.3u 306n 103.3u 307n 3.3u 350n 3.3u 351n 53.3u 358n 53.3u 359n 3.3u 399.9n 3.3u
+ 400n 3.3u 401n 103.3u 406n 103.3u 407n 3.3u 450n 3.3u 451n 53.3u 458n 53.3u 459n 3.3u 499.9n 3.3u)

.save v(vdd) v(vddp)
.options klu
.tran 0.1n 500n 0 0.5n

.control
run
meas tran vddp_avg avg v(vddp) from=200n to=500n
meas tran vddp_min min v(vddp) from=200n to=500n
meas tran vdd_avg avg v(vdd) from=200n to=500n
let header_drop_mv = 1000*(vdd_avg - vddp_avg)
let header_peak_mv = 1000*(vdd_avg - vddp_min)
print header_drop_mv header_peak_mv
.endc
.end
