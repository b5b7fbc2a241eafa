write margin of sram_bitcell with its write driver

.param drop=0
.include $ROOT/benches/bench_cells.spice

* SUPPLIES
vsupply vddp 0 {vdd}
varray vdda 0 {vdd}
valways vddao 0 {vdd_ao}
vreference vref 0 {vdd}

* The word-line driver runs from its own rail, which falls by drop after the first write.
vwordline vwl 0 PWL(0 {vdd} 180n {vdd} 181n {vdd-drop})

* STIMULUS
* Three cycles of 100 ns: write 0 with a full word line, then 1 and 0 with the dropped one.
* Each cycle: precharge off, driver on, word line on for 38 ns, word line off, driver off, precharge on.
vin_pch pch_in 0 PWL(0 0 100n 0 101n {vdd} 146n {vdd} 147n 0 200n 0 201n {vdd} 246n {vdd} 247n 0
+ 300n 0 301n {vdd} 346n {vdd} 347n 0)
vin_wde wde_in 0 PWL(0 0 102n 0 103n {vdd} 144n {vdd} 145n 0 202n 0 203n {vdd} 244n {vdd} 245n 0
+ 302n 0 303n {vdd} 344n {vdd} 345n 0)
vin_wwl wwl_in 0 PWL(0 0 104n 0 105n {vdd} 142n {vdd} 143n 0 204n 0 205n {vdd} 242n {vdd} 243n 0
+ 304n 0 305n {vdd} 342n {vdd} 343n 0)
vin_latd latd_in 0 PWL(0 {vdd} 100n {vdd} 101n 0 150n 0 151n {vdd} 200n {vdd} 201n 0 250n 0 251n {vdd}
+ 300n {vdd} 301n 0 350n 0 351n {vdd})
vin_d d_in 0 PWL(0 0 160n 0 161n {vdd} 260n {vdd} 261n 0)
vin_pch_en pch_en_in 0 {vdd_ao}

xdrive_pch pch_in pch_n vddp 0 bench_buffer
xdrive_wde wde_in wde vddp 0 bench_buffer
xdrive_latd latd_in latd vddp 0 bench_buffer
xdrive_d d_in d vddp 0 bench_buffer
xdrive_pch_en pch_en_in 0 0 vddao vddao pch_en sky130_fd_sc_hd__buf_2
xdrive_wwl wwl_in wwl_drive vwl 0 bench_buffer

* CELL AND COLUMN LOADS
* Fifteen more cells hang on the bitlines; their access junctions and the wire are lumped here.
xdut wbl wblb wwl 0 rbl vdda vdda 0 sram_bitcell
xwrite rbl wbl wblb d latd pch_n wde pch_en vddp vdda 0 sram_precharge_write
cwbl wbl 0 6f
cwblb wblb 0 6f
crbl rbl 0 10f
* Word line of the far column, 16 cells of access gates and wire
rwl wwl_drive wwl 1
cwl wwl 0 20f

.save v(xdut.q) v(xdut.qb) v(wwl)
.options klu
* 0.1 ns largest step: at 0.5 ns the tt margin moved by 1.2%
.tran 0.1n 400n 0 0.1n

.control
set num_threads=1
setplot const
let supply = @vreference[dc]

* LEVEL AFTER A FULL WRITE
* The high node 50 ns after the word line falls, when a read of the next cycle turns its read foot on.
alterparam drop=0
reset
run
meas tran word_off when v(wwl)=0.5*supply fall=1 from=230n
meas tran written find v(xdut.q) at=word_off+50n
let written_level_pct = 100*written/supply
print written_level_pct

* BISECTION OF THE WORD-LINE DROP
* Eight fixed steps between no drop and the whole supply; a step writes when both flips land.
setplot const
let low = 0
let high = supply
let step = 0
while step lt 8
  let middle = (low + high)/2
  alterparam drop = $&middle
  reset
  run
  meas tran one_q find v(xdut.q) at=295n
  meas tran one_qb find v(xdut.qb) at=295n
  meas tran zero_q find v(xdut.q) at=395n
  meas tran zero_qb find v(xdut.qb) at=395n
  let wrote = (one_q gt one_qb) and (zero_q lt zero_qb)
  set wrote = "$&wrote"
  setplot const
  if $wrote
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let margin_mv = 1000*low
print margin_mv
.endc
.end
