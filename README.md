# ebenrow-sram

ebenrow-sram is a 256-bit (16 words by 16 bits) near-threshold 8T SRAM hard macro on SKY130. It is the
always-on frame buffer of an image-sensor chip: it reads and writes at 0.6 V, keeps its data with the array
rail at 0.45 V in power-down, and runs from 0.6 to 0.9 V over 0 to 70 C with no trim. Each word is one row,
so there is no column multiplexer. Every cell has a two-transistor read stack on a single-ended read
bitline, and two neighbouring rows share one virtual ground (VGND), which is pulled low only for the selected
pair.

The cell is sized from the kit's own secondary effects (short-channel Vt roll-off, the reverse
short-channel effect and the inverse narrow-width effect), as described in `doc/sizing.rst`.

## Block diagram

```
 VDDAO 1.8 V              VDD 0.6-0.9 V                              VDDA 0.45 V / VDD
   |                           |                                         |
 HDR_N VGND_EN PCH_EN WL_EN -> sram_header --VDDP--+---------------------|-------------+
   (from the wake-up sequencer)                    |                     |             |
                                                   v                     v             |
 A WE CLK -> sram_control (latches, WL_EN latch, replica word line, WLOFF)             |
                 |            -> 2 x sram_predecoder -> 8 x sram_row_driver (RWL, WWL, VGND)
                 v
 D -> 16 x sram_column = 16 x sram_bitcell + sram_precharge_write + sram_sense -> Q
```

## Ports

| port | direction | level | function |
|---|---|---|---|
| CLK | in | VDD | precharge while low, access while high |
| A[3:0] | in | VDD | word address, set up before the rising CLK, held for 30 ns after it |
| WE | in | VDD | 1 writes, 0 reads |
| D[15:0] | in | VDD | write data, with the same setup and hold as A |
| Q[15:0] | out | VDD | read data, valid from the access time until the next rising CLK; low in power-down |
| HDR_N, VGND_EN, PCH_EN, WL_EN | in | VDDAO | wake-up steps from the sequencer (not built yet; the benches drive them) |
| VDD, VDDA, VDDAO, VSS | supply | | periphery, array rail, always-on 1.8 V, ground |

Power-down lowers WL_EN (word lines clamped from VDDAO), then PCH_EN (write bitlines held at VDDA), VGND_EN
and finally raises HDR_N (header off, Q clamped low), after which the chip lowers VDDA. Wake-up is the reverse
with CLK held low. SLEEP is raised only while CLK is low, and CLK stays low from the rise of SLEEP until READY
has fallen and risen again, so an access is never cut off by the word-line clamps.

## Results

RESULTS_TABLE

## Build and test

`make` netlists the leaf cells and runs the main job, macro_full at the typical corner. `make test` is what CI
runs (`.ci/run` installs what it needs and calls it): it rebuilds the netlists from source, checks that the
generated column, top and benches are current, runs pytest, runs `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`. `make bench-NAME CORNER=ss_cold` runs one bench at one corner, and
`make sweeps` runs the device and cell sweeps behind `doc/sizing.rst` (not part of CI).

The project needs `signoff`, the sign-off tool of this workplace, on the PATH. It is not part of this
repository. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `sram_bitcell` is hand-written; the six periphery cells are typed out by `gen_periphery.py` |
| `spice/` | `sram_column` and `ebenrow_sram`, typed out by `gen_netlists.py` |
| `benches/` | ngspice benches; the macro benches are typed out by `gen_benches.py` |
| `ebenrow/` | hold SNM by the largest-square butterfly method (`python3 -m ebenrow.snm`) |
| `sweeps/` | device and cell sweeps (`make sweeps`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | sizing, design review table, design failures |

The kit's hd standard cells have hvt pull-ups that take over 100 ns for a rising edge at 0.6 V, so the 0.6 V
inputs in the benches come from `bench_buffer` (two inverters of lvt devices, `benches/bench_cells.spice`)
in their place. The 1.8 V controls are driven by sky130_fd_sc_hd__buf_2 on VDDAO, and each Q is loaded by a
sky130_fd_sc_hd__inv_1 on VDD.

## CPU time

CPU_TABLE
