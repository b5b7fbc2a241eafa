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
 A WE CLK -> sram_control (latches, read strobe RD, 5 x sram_level_shifter, WLOFF from two replicas)
                 |            -> 2 x sram_predecoder -> 8 x sram_row_driver (RWL, WWL at VDDAO, VGND)
                 v
 D -> 16 x sram_column (drawn) = 16 x sram_bitcell + sram_precharge_write + sram_sense -> Q
```

The read word lines run at VDDP. At the rising CLK a shared RD rail rises and each row passes it to its
word line through one pfet. Its gate is a NAND of the row select and a read-mode bit, both latched in the
row driver in the low phase. The row select follows the address in writes as well, so VGND of the addressed
pair is down before CLK rises in every cycle, and a written pair keeps it down into the next read. The write
word lines swing to VDDAO through five level shifters and a 1.8 V write predecode, and WL_EN gates their
last stage. The write strobe waits for the write driver, which drives both bitlines.

## Ports

| port | direction | level | function |
|---|---|---|---|
| CLK | in | VDD | precharge while low, access while high |
| A[3:0] | in | VDD | word address, set up before the rising CLK, held for 30 ns after it (the row latches need 17.9 ns at ss_cold in the word_line bench, schematic) |
| WE | in | VDD | 1 writes, 0 reads |
| D[15:0] | in | VDD | write data, with the same setup and hold as A (at ss_cold the write-data latch closes 31.9 ns after CLK, after this hold: sim, nominal whole macro on 2026-12-29, extracted column; pending) |
| Q[15:0] | out | VDD | read data, valid from the access time until the next rising CLK; low in power-down |
| SLEEP | in | VDDAO | power-down request, synchronous to CLKAO, raised only while CLK is low |
| CLKAO | in | VDDAO | sequencer clock, 50 MHz |
| RST_N | in | VDDAO | sequencer reset, active low; reset is the power-down state |
| READY | out | VDDAO | the macro may be accessed; CLK stays low until it rises |
| VDD, VDDA, VDDAO, VSS | supply | | periphery, array rail, always-on 1.8 V, ground |

The wake-up sequencer (`rtl/sram_wake_seq.sv`, on CLKAO) drives the macro's four 1.8 V controls HDR_N, VGND_EN,
PCH_EN and WL_EN through sky130_fd_sc_hd buffers on VDDAO. When SLEEP rises it lowers READY and WL_EN (word lines
clamped from VDDAO), then PCH_EN (write bitlines held at VDDA), then VGND_EN, and finally raises HDR_N (header
off, Q clamped low), one CLKAO period each, after which the chip lowers VDDA. Wake-up is the reverse with CLK
held low: header on 20 ns after SLEEP falls, VGND_EN at 60 ns, PCH_EN at 80 ns, WL_EN at 100 ns and READY at
120 ns. The benches give the first rising CLK at 140 ns, since the read row select waits for WL_EN. In the
wake benches and at the head of macro_full and macro_rw the RTL itself drives the four controls through
d_cosim (Icarus) and the same buffers; read, power and retention start awake and drive them from PWL sources. SLEEP is raised only
while CLK is low, and CLK stays low from the rise of SLEEP until READY has fallen and risen again, so an
access is never cut off by the word-line clamps.

## Results

The figures below come from the clean-clone CI run of commit 957a8cf (`.ci/run` with an empty HOME, started
at 17:33 on 2026-12-29, run "CI"), which ran `signoff run` on `signoff/column.toml` and
`signoff/ebenrow.toml` at the seven corners (the six locked ones and sf_hot). Both ended SIGNOFF OPEN. The macro benches simulate the extracted column (Magic, capacitance only) inside schematic
periphery; the cell, write-latch, keeper, sense, level-shifter and word-line rows are schematic; the model
rows come from the model; the sequencer rows from the RTL in Icarus and the routed block. Every access and
separation figure of the read and column benches is the worst over their reads, the read of a word written
in the cycle before included. The datasheet gives every row at every corner.

| row | limit | figure (worst corner first) | where | status |
|---|---|---|---|---|
| read access, clock to data, far column | at most 40 ns | no data within CLK high at ss_cold, sf_cold and fs_cold; 32.7 ns at tt (22.7 ns for the read of a word written in the cycle before), 19.7 ns at fs_hot, 19.8 ns at sf_hot, 9.62 ns at ff_hot | CI, read | missed, pending |
| read-bitline separation at 40 ns | at least 150 mV | -310.3 mV at sf_cold and -123.2 mV at ss_cold in the read of a word written in the cycle before; 167.5 mV at fs_cold, 423.9 mV at fs_hot, 540.6 mV or more elsewhere | CI, read | missed at ss_cold, and at sf_cold in the macro's reads of written words, pending |
| read-bitline separation, whole macro, every column, two mismatch seeds, fs_cold | at least 150 mV | 111.3 mV (seed 2) and 129.0 mV (seed 1), both in the first read of a pair after its VGND falls; seed 2 reads 2 bits wrong there | CI, read_mismatch | missed, pending |
| bits stored, whole macro, two mismatch seeds, fs_cold | no wrong bit | 0 with either seed | CI, read_mismatch | met |
| column read separation, extracted column, 20 samples | at least 150 mV | 232.6 mV at ss_cold, 247.5 mV at fs_cold, 483.2 mV at fs_hot, 612.2 mV at sf_cold | CI, column | met |
| column read data, extracted column, 20 samples | no wrong bit | 4 bits at ss_cold, 1 at fs_cold (4 of 20 samples); 0 at tt, sf_cold and fs_hot | CI, column | missed, pending |
| hold SNM, 0.45 V, minimum of 40 samples | at least 60 mV | 94.1 mV at fs_hot, 97.4 mV at sf_cold, 112.9 mV at fs_cold, 143.6 mV at sf_hot | CI, hold_snm | met |
| write margin, 40 samples | at least 100 mV | 60.9 mV at fs_cold, 72.7 mV at fs_hot (L 0.25 pull-ups, see `doc/sizing.rst`); 128.9 mV at sf_cold | CI, write_margin | missed, pending |
| write-data latch, D changed after it closes, 40 samples, seven corners | no latched bit lost | none lost in 280 runs; DB within 20.5 mV of ground at fs_hot | CI, write_latch | met |
| write-data latch takes a new D, extracted column, the macro's control timing, 40 samples, six corners | no wrong bit | at sf_cold a 0 over a latched 1 not taken in any of 40 samples (60 bits); at ss_cold, where LATD closes after D changes, 11 of 40 samples (20 bits); none wrong at tt, fs_cold, fs_hot and ff_hot, DB within 66.3 mV of its rail as LATD closes | CI, write_capture | missed at ss_cold and sf_cold, pending |
| retention current, ff_hot | at most 1000 nA (stretch 250 nA) | 4.99 nA | CI, retention | met |
| wake-up, ramp to first correct read, ss_cold | at most 200 ns, no bit lost | no value: the first read after the ramp reads wrong, as every read at ss_cold | CI, wake | missed, pending |
| wake-up from the settled power-down state, ss_cold | at most 200 ns, no bit lost | no value, as the wake-up row | CI, wake_settled | missed, pending |
| wake-up with CLK held high through release, ss_cold | write word lines at most 60 mV, no bit lost | 19.4 mV; 128 bits read wrong after it | CI, wake_clk_high_wl and wake_clk_high | word lines met, bits missed, pending |
| active power, 10 MHz, tt | at most 20 uW | 28.9 uW, every bit read right | CI, power | missed, pending |
| whole macro, all 16 words, tt | no wrong bit | 0 | CI, macro_full | met |
| whole macro, rows 0, 1, 14, 15, every corner | no wrong bit | 64 at sf_cold, 56 at ss_cold; 0 at the other five corners | CI, macro_rw | missed, pending |
| read of the word written in the cycle before | no wrong bit | 16 bits at sf_cold, 8 at ss_cold; 0 elsewhere | CI, macro_rw | missed, pending |
| model against the extracted column, worst-pattern separation | at most 15% | 6.47% at ss_cold, under 0.5% elsewhere | CI, model | met |
| hold SNM mean minus four sigma, model (stretch) | at least 30 mV | 76.9 mV at fs_hot, 80.5 mV at sf_cold | CI, model | met |
| sequencer bench and reset test | no failure, no unknown output | 0 and 0 | CI, sequencer | met |
| sequencer flow, slow and fast corners with a 5% derate | slack not negative, no violation | setup 9.30 ns, hold 0.098 ns, 0 violations | CI, sequencer_flow | met |
| keeper window, 40 samples, seven corners | keeper at least 10x leakage, read at least 5x keeper | 21.4x (sf_hot), 40.9x (fs_hot) | CI, keeper | met |
| sense trip below VDDP | at least 75 mV | 80.9 mV at fs_hot | CI, sense_trip | met |
| VGND rise, all-discharge word | at most 5 mV | 4.05 mV at ff_hot | CI, read | met |
| VGND of the new pair at the rising CLK | at most 5 mV | 0.13 mV at sf_cold | CI, word_line | met |
| read bitline precharged after a discharge | within 10 mV | 314.1 mV short at ss_cold, 109.7 mV at sf_cold; under 0.1 mV elsewhere | CI, macro_rw | missed, pending |
| write word line on while latches or precharge are open | none | none at any corner | CI, macro_rw | met |
| CLK to far read word line | at most 8 ns | 9.63 ns at sf_cold, 8.73 ns at ss_cold, 5.14 ns at fs_cold | CI, word_line | missed, pending |
| WLOFF after the real word lines | at least 0 ns | 0.37 ns after the read word line and 1.45 ns after the write word line at ff_hot | CI, word_line | met |
| write strobe to write word line at VDDAO | at most 5 ns | 4.27 ns at fs_cold | CI, word_line | met |
| level-shifter output held with VDDP collapsed | at least 1.5 V | 1.62 V at ss_cold | CI, level_shifter | met |
| header drop, ss_cold | at most 10 mV | 6.76 mV | CI, read | met |

Every read is right at tt, fs_cold and the three hot corners in the whole-macro benches, including the read
of a word written in the cycle before, which the written pair's VGND, held low from the write into the read,
now makes the fastest read at tt. At ss_cold and sf_cold the macro still reads wrong. The low phase after a
read opens the row latches about 29 ns after the falling CLK and selects the new row at about 37 ns at
ss_cold, so the read bitline is not fully precharged by the next rising CLK, and at ss_cold and fs_cold the
skewed-inverter sense on the extracted column moves late. At sf_cold the macro does not read back the words
that it writes, and on the column bench a word written in the cycle before starts its read with its high
node near 0.50 V, pulled down by its falling write word line; neither a slower fall nor the cell's sizes
bring it near VDDP (Design failures, read of the word written in the cycle before). At fs_cold with mismatch
the first read of a pair after its VGND falls keeps under 150 mV of separation and reads bits wrong (Design
failures, read separation at fs_cold under mismatch). At sf_cold the write-data latch does not take a 0 over
a 1 in its short LATD window, and at ss_cold LATD closes after D has changed (Design failures, write-data
latch at fs_cold under mismatch). All four planted faults are caught (CI, faults). The crossings outside CI are in
`doc/crossings.rst`. Every open row is in `signoff/pending` with its figure, and `doc/failures.rst` keeps
what was tried.

## Build and test

`make` netlists the leaf cells and runs the main job, macro_full at the typical corner. `make test` is what CI
runs (`.ci/run` installs what it needs and calls it): it rebuilds the netlists from source, checks that the
generated column, top and benches are current, runs pytest, draws the column (`make layout`, Magic in batch),
runs `signoff run` on each configuration in `signoff/` and prints its spec table, and prints
`signoff/pending`. `signoff/column.toml` holds the drawn column (DRC in Magic and KLayout, LVS, extraction and
the column read with mismatch); `signoff/ebenrow.toml` holds the macro, whose benches all simulate the
extracted column. `make bench-NAME CORNER=ss_cold` runs one bench at one corner, and
`make sweeps` runs the device and cell sweeps behind `doc/sizing.rst` and `make crossings` the crossings of `doc/crossings.rst` (neither is part of CI).

The project needs `signoff`, the sign-off tool of this workplace, on the PATH. It is not part of this
repository. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

| folder | contents |
|---|---|
| `xschem/` | leaf cells, edited in xschem, with the reason for each size beside its device |
| `spice/` | `sram_column` and `ebenrow_sram`, typed out by `gen_netlists.py` |
| `benches/` | ngspice benches, the macro benches typed out by `gen_benches.py`; `sequencer/` holds the sequencer's Icarus bench and reset test, `cosim/` its d_cosim wrapper |
| `ebenrow/` | hold SNM by the largest-square butterfly method (`python3 -m ebenrow.snm`), the read-bitline model (`model.py`) and its bench (`model_bench.py`, `make model-plots`), and the parser of the sequencer's bench and flow reports |
| `rtl/` | the wake-up sequencer, `sram_wake_seq.sv` |
| `flow/` | the sequencer's stock OpenROAD flow on sky130hd (`run_flow.sh`, its configuration and SDC, and `plot_routed.py`) |
| `sweeps/` | device and cell sweeps (`make sweeps`) |
| `layout/` | `sram_column.tcl`, the Magic script that draws the column (`make layout`), and `plot_column.py`, which draws `doc/img/sram_column_layout.png` (`make layout-png`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `crossings/` | corners and configurations of the crossings run (`make crossings`, outside CI) |
| `tests/` | pytest tests of the hold SNM measure, the model and the report parser; `faults/` holds the planted faults, each a patch that signoff applies to a copy |
| `doc/` | datasheet, sizing, crossings, design review table, design failures, plots |

The kit's hd standard cells have hvt pull-ups that take over 100 ns for a rising edge at 0.6 V, so the 0.6 V
inputs in the benches come from `bench_buffer` (two inverters of lvt devices, `benches/bench_cells.spice`)
in their place. The 1.8 V controls are driven by sky130_fd_sc_hd__buf_2 on VDDAO, and each Q is loaded by a
sky130_fd_sc_hd__inv_1 on VDD.

## CPU time

The clean-clone CI run of commit 957a8cf (started at 17:33 on 2026-12-29, empty HOME) exited 0 after 64.8
minutes, SIGNOFF OPEN on both configurations. The column configuration's spec check took 6.0 minutes, 2.0 of
them write_capture's 240 runs of about 4 s; the macro spec check took 51.2 minutes. The runs of 3e3902b
(106 minutes) and of d8a7646 at landing (over its 7200 s) spent most of each read run in the operating
point of the `.ic` decks and ended with wake_clk_high_wl at 0.0125 ns; Design failures (CI longer than its
two hours) gives what changed and the attempts not kept.

Wall time of the runs of the macro spec check in that run, one ngspice thread a run, up to eight runs on
eight cores, from the run folders' file times (log opened to log closed); the last column is when each
bench's runs started and ended, from the spec check's start. signoff starts the runs of the locked rows
first, in row order, then the project's.

| bench | runs | time of one run | CPU in all | start to end |
|---|---|---|---|---|
| hold_snm | 280 | 0.0 to 0.0 min | 3.8 min | 0.0 to 35.8 min |
| read | 7 | 5.2 to 10.5 min | 52.2 min | 0.0 to 10.5 min |
| write_margin | 120 | 0.2 to 0.3 min | 25.1 min | 3.4 to 10.1 min |
| retention | 1 | 6.1 to 6.1 min | 6.1 min | 10.0 to 16.1 min |
| wake | 1 | 23.7 to 23.7 min | 23.7 min | 10.0 to 33.7 min |
| power | 1 | 13.0 to 13.0 min | 13.0 min | 10.1 to 23.0 min |
| macro_full | 1 | 37.7 to 37.7 min | 37.7 min | 10.1 to 47.8 min |
| macro_rw | 7 | 10.6 to 12.2 min | 80.3 min | 10.1 to 33.1 min |
| model | 14 | 1.0 to 1.5 min | 15.5 min | 22.3 to 28.2 min |
| sequencer | 1 | 0.0 to 0.0 min | 0.0 min | 27.4 to 27.4 min |
| sequencer_flow | 1 | 1.5 to 1.5 min | 1.5 min | 27.4 to 28.9 min |
| wake_clk_high_wl | 1 | 20.4 to 20.4 min | 20.4 min | 27.6 to 48.0 min |
| wake_settled | 1 | 10.4 to 10.4 min | 10.4 min | 27.8 to 38.2 min |
| wake_clk_high | 1 | 11.7 to 11.7 min | 11.7 min | 28.2 to 39.9 min |
| keeper | 280 | 0.0 to 0.1 min | 14.1 min | 28.9 to 35.5 min |
| read_mismatch | 2 | 14.6 to 15.8 min | 30.4 min | 35.4 to 51.2 min |
| write_latch | 280 | 0.0 to 0.0 min | 6.2 min | 35.8 to 38.7 min |
| sense_trip | 7 | 0.0 to 0.0 min | 0.2 min | 38.7 to 38.8 min |
| word_line | 14 | 1.6 to 2.3 min | 27.8 min | 38.8 to 46.8 min |
| level_shifter | 7 | 0.0 to 0.0 min | 0.1 min | 45.0 to 45.1 min |

Each transient deck gives `.tran` the largest step that a run at half of it (or at 0.1 ns) moves by
under 1% in every row figure at tt and at a slow corner, from 0.5 ns down to 0.02 ns for
wake_clk_high_wl, the stimulus of wake_clk_high up to its CLK fall moved 40 ns earlier, whose figure is the
peak of a write word-line pulse about 0.14 ns wide. Design failures (largest step of the macro decks) lists
each bench's step with the figures of each run, and the two printed figures that are not rows and move by
more.
The decks set each cell with `.ic` on Q alone: ngspice pays for each `.ic` node in every iteration of the
operating point (Design failures, CI longer than its two hours).
