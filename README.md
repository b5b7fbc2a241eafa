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
word line through one pfet, whose gate is the row select latched in the low phase, so VGND of the selected
pair is already down when CLK rises. The write word lines swing to VDDAO through five level shifters and a
1.8 V write predecode, and WL_EN gates their last stage. The write strobe waits for the write driver, which
drives both bitlines.

## Ports

| port | direction | level | function |
|---|---|---|---|
| CLK | in | VDD | precharge while low, access while high |
| A[3:0] | in | VDD | word address, set up before the rising CLK, held for 30 ns after it (the row latches need 17.9 ns at ss_cold in the word_line bench, schematic) |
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

Every figure below comes from the clean-clone CI run of this work (`.ci/run`, started at 23:15 on
2026-12-24, run "CI"), unless the row names a `signoff sim` run. The macro benches simulate the extracted
column (Magic, capacitance only) inside schematic periphery; the cell rows are schematic. The model and the
wake-up sequencer are not built, so no figure comes from a model. A second clean-clone run (started at 00:06
on 2026-12-25), after the wake benches were mended, gave the same figures except the wake rows, and took
35 minutes.

| row | limit | figure | where | status |
|---|---|---|---|---|
| read access, clock to data, far column | at most 40 ns | 41.3 ns at tt, 32.0 ns at fs_hot, 11.1 ns at ff_hot; no data within CLK high at ss_cold and sf_cold | CI, read | missed, pending |
| read-bitline separation at 40 ns | at least 150 mV | 88.3 mV at ss_cold; 346 to 612 mV at the other corners | CI, read | missed at ss_cold, pending |
| column read separation, extracted column, 20 samples | at least 150 mV | 266.6 mV (ss_cold) | CI, column read_column | met |
| hold SNM, 0.45 V, minimum of 40 samples | at least 60 mV | 68.5 mV at sf_cold; 122.7 mV at sf_hot | CI, hold_snm | met |
| write margin, 40 samples | at least 100 mV | 86.7 mV at fs_hot (three recorded attempts, `doc/sizing.rst`); met at sf_cold | CI, write_margin | missed, pending |
| retention current, ff_hot | at most 1000 nA (stretch 250 nA) | 3.45 nA | CI, retention | met |
| wake-up, ramp to first correct read, ss_cold | at most 200 ns, no bit lost | no Q rises in the first read after the ramp, so the wake run gives no value (second run); from the settled state and with CLK held high 128 bits read wrong, and the settled state's first read has 8 wrong bits | second run, wake, wake_settled, wake_clk_high | missed, pending |
| active power, 10 MHz, tt | at most 20 uW | 29.1 uW, of which 12.0 uW from VDDAO; every bit read right | CI, power | missed, pending |
| whole macro, all 16 words, tt | no wrong bit | 0 bits | CI, macro_full | met |
| whole macro, rows 0, 1, 14, 15, every corner | no wrong bit | 0 at ff_hot, fs_hot and sf_hot; 16 at tt (read after write); 64 at ss_cold, 56 at sf_cold | CI, macro_rw | missed, pending |
| read of the word written in the cycle before | no wrong bit | 16 bits at tt, ss_cold and sf_cold; 0 at the hot corners | CI, macro_rw | missed, pending |
| keeper window, 40 samples, six corners | keeper at least 10x leakage, read at least 5x keeper | 32.2x (sf_hot), 26.0x (fs_hot) | CI, keeper | met |
| sense trip below VDDP | at least 75 mV | 82.8 mV at fs_hot | CI, sense_trip | met |
| VGND rise, all-discharge word | at most 5 mV | 5.67 mV at sf_hot, 5.04 mV at ff_hot | CI, read | missed, pending |
| read bitline precharged after a discharge | within 10 mV | 585.9 mV short at sf_cold, 261.8 mV at ss_cold | CI, macro_rw | missed, pending |
| CLK to far read word line | at most 8 ns | 9.35 ns at sf_cold | CI, word_line | missed, pending |
| write strobe to write word line at VDDAO | at most 5 ns | 3.80 ns at ss_cold | CI, word_line | met |
| header drop, ss_cold | at most 10 mV | 5.57 mV | CI, read | met |

macro_full writes and reads all 16 words right at tt, and macro_rw reads every bit right at ff_hot, fs_hot
and sf_hot. Three faults are open. At the cold corners the low-phase chain of the row path (WLOFF, latches,
precharge) is too slow, so the read bitline is not precharged before the next rising CLK. The sense on the
extracted column is too slow at ss_cold and sf_cold. A written high node is kicked down when the 1.8 V word
line falls, so the read in the next cycle fails at tt and at the cold corners. Every open row is in
`signoff/pending` with its figure, and `doc/failures.rst` keeps what was tried.

## Build and test

`make` netlists the leaf cells and runs the main job, macro_full at the typical corner. `make test` is what CI
runs (`.ci/run` installs what it needs and calls it): it rebuilds the netlists from source, checks that the
generated column, top and benches are current, runs pytest, draws the column (`make layout`, Magic in batch),
runs `signoff run` on each configuration in `signoff/` and prints its spec table, and prints
`signoff/pending`. `signoff/column.toml` holds the drawn column (DRC in Magic and KLayout, LVS, extraction and
the column read with mismatch); `signoff/ebenrow.toml` holds the macro, whose benches all simulate the
extracted column. `make bench-NAME CORNER=ss_cold` runs one bench at one corner, and
`make sweeps` runs the device and cell sweeps behind `doc/sizing.rst` (not part of CI).

The project needs `signoff`, the sign-off tool of this workplace, on the PATH. It is not part of this
repository. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

| folder | contents |
|---|---|
| `xschem/` | leaf cells, edited in xschem, with the reason for each size beside its device |
| `spice/` | `sram_column` and `ebenrow_sram`, typed out by `gen_netlists.py` |
| `benches/` | ngspice benches; the macro benches are typed out by `gen_benches.py` |
| `ebenrow/` | hold SNM by the largest-square butterfly method (`python3 -m ebenrow.snm`) |
| `sweeps/` | device and cell sweeps (`make sweeps`) |
| `layout/` | `sram_column.tcl`, the Magic script that draws the column (`make layout`), and `plot_column.py`, which draws `doc/img/sram_column_layout.png` (`make layout-png`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the hold SNM measure; `faults/` holds the planted faults, each a patch that signoff applies to a copy |
| `doc/` | sizing, design review table, design failures, layout picture |

The kit's hd standard cells have hvt pull-ups that take over 100 ns for a rising edge at 0.6 V, so the 0.6 V
inputs in the benches come from `bench_buffer` (two inverters of lvt devices, `benches/bench_cells.spice`)
in their place. The 1.8 V controls are driven by sky130_fd_sc_hd__buf_2 on VDDAO, and each Q is loaded by a
sky130_fd_sc_hd__inv_1 on VDD.

## CPU time

Wall time of the runs in the clean-clone CI run (run "CI" above), one ngspice thread a run, with up to eight
runs sharing eight cores, from the run folders' file times. The whole `.ci/run` took 32 minutes. The macro
runs start in seconds now: the extracted column is one flat subcircuit, where the schematic column expanded
about 170 kit device subcircuits for each of its 16 instances (about 4 minutes of setup before).

| bench | runs | time of one run |
|---|---|---|
| hold_snm | 240 | about 1 s |
| write_margin | 80 | 3 to 6 s |
| keeper | 240 | 9 to 22 s |
| sense_trip, level_shifter | 6 each | under 3 s |
| word_line | 12 | 17 to 34 s |
| read | 6 | 3.2 to 6.0 min |
| retention | 1 | 4.9 min |
| power | 1 | 7.5 min |
| macro_rw | 6 | 6.9 to 8.7 min |
| wake_settled, wake_clk_high | 1 each | 7.8 min |
| wake | 1 | 15.5 min |
| macro_full | 1 | 25.9 min |

Every transient deck gives `.tran` a largest step of 0.5 ns. We checked on the column and cell benches that
this moves their figures by under 1%: read_column at tt, fs_hot and sf_cold moved access, word line,
bitline and output times by 0.1 to 0.7% and separation by under 0.1%, and write_margin moved by one
bisection step (2.3 mV of 206 mV) at tt and not at all at fs_hot. The precharge error moved by a few
microvolts on figures of about 0.1 mV. These runs were `signoff sim` on a copy of the tree with the largest
step removed; the macro benches were not compared.
