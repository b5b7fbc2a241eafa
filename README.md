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
with CLK held low. The benches raise WL_EN 100 ns after the start of the ramp and give the first rising
CLK at 140 ns, READY's time in the plan, since the read row select waits for WL_EN. SLEEP is raised only
while CLK is low, and CLK stays low from the rise of SLEEP until READY has fallen and risen again, so an
access is never cut off by the word-line clamps.

## Results

The figures below come from one in-tree `signoff run signoff/ebenrow.toml` of this design (started at 04:10
on 2026-12-25, run "in-tree"), from `signoff run signoff/column.toml` (started at 03:56, run "column"), and
from `signoff sim signoff/ebenrow.toml read` on the reordered read bench (runs "read"). The macro benches
simulate the extracted column (Magic, capacitance only) inside schematic periphery; the cell, keeper, sense
and word-line rows are schematic. The model and the wake-up sequencer are not built, so no figure comes
from a model. The CPU table below comes from the clean-clone CI run of the committed tree.

| row | limit | figure (worst corner first) | where | status |
|---|---|---|---|---|
| read access, clock to data, far column | at most 40 ns | no data within CLK high at ss_cold and sf_cold; 30.1 ns at tt, 24.7 ns at fs_hot, 18.5 ns at sf_hot, 10.9 ns at ff_hot | read | missed, pending |
| read-bitline separation at 40 ns | at least 150 mV | 79.3 mV at ss_cold; 286 to 608 mV at the other corners | read | missed at ss_cold, pending |
| column read separation, extracted column, 20 samples | at least 150 mV | 277.9 mV (ss_cold) | column | met |
| column read data, extracted column, 20 samples | no wrong bit | 1 to 3 bits in every sample at ss_cold; 0 at sf_cold and fs_hot | column | missed, pending |
| hold SNM, 0.45 V, minimum of 40 samples | at least 60 mV | 94.1 mV at fs_hot, 97.4 mV at sf_cold, 143.6 mV at sf_hot | in-tree, hold_snm | met |
| write margin, 40 samples | at least 100 mV | 75.0 mV at fs_hot (L 0.25 pull-ups, see `doc/sizing.rst`); 133.6 mV at sf_cold | in-tree, write_margin | missed, pending |
| retention current, ff_hot | at most 1000 nA (stretch 250 nA) | 4.98 nA | in-tree, retention | met |
| wake-up, ramp to first correct read, ss_cold | at most 200 ns, no bit lost | the first read after the ramp has 8 wrong bits; 128 bits read wrong after the wake-up | in-tree, wake | missed, pending |
| active power, 10 MHz, tt | at most 20 uW | 32.3 uW, of which 13.3 uW from VDDAO; every bit read right | in-tree, power | missed, pending |
| whole macro, rows 0, 1, 14, 15, every corner | no wrong bit | 64 at ss_cold and at sf_cold; 0 at tt, ff_hot, fs_hot and sf_hot | in-tree, macro_rw | missed, pending |
| read of the word written in the cycle before | no wrong bit | 16 bits at ss_cold and sf_cold; 0 at tt and the hot corners | in-tree, macro_rw | missed, pending |
| keeper window, 40 samples, six corners | keeper at least 10x leakage, read at least 5x keeper | 32.2x (sf_hot), 28.1x (fs_hot) | in-tree, keeper | met |
| sense trip below VDDP | at least 75 mV | 80.9 mV at fs_hot | in-tree, sense_trip | met |
| VGND rise, all-discharge word | at most 5 mV | 4.49 mV at sf_hot (in-tree), 4.04 mV at ff_hot (read) | in-tree, read | met |
| read bitline precharged after a discharge | within 10 mV | 123.2 mV short at ss_cold, 66.3 mV at sf_cold; under 0.1 mV elsewhere | in-tree, macro_rw | missed, pending |
| write word line on while latches or precharge are open | none | 8.3 ns at sf_hot, 7.7 ns at tt; none at sf_cold | in-tree, macro_rw | missed, pending |
| CLK to far read word line | at most 8 ns | 9.62 ns at sf_cold, 8.72 ns at ss_cold | in-tree, word_line | missed, pending |
| WLOFF after the real word lines | at least 0 ns | 0.36 ns after the read word line and 1.07 ns after the write word line at ff_hot | in-tree, word_line | met |
| write strobe to write word line at VDDAO | at most 5 ns | 3.83 ns at ss_cold | in-tree, word_line | met |
| header drop, ss_cold | at most 10 mV | 5.67 mV (macro_rw), 6.32 mV (read) | in-tree, read | met |

Every read is right at tt and at the three hot corners, including the read of a word written in the cycle
before, since the pull-ups moved to L 0.25. At ss_cold and sf_cold the macro still reads wrong. The low
phase after a read opens the row latches about 24 ns after the falling CLK and selects the new row at about
36 ns, so the read bitline is not fully precharged by the next rising CLK, and at ss_cold the skewed-inverter
sense on the extracted column moves only once the read bitline is near 0.1 V. The crossings outside CI are
in `doc/crossings.rst`. Every open row is in `signoff/pending` with its figure, and `doc/failures.rst` keeps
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
| `benches/` | ngspice benches; the macro benches are typed out by `gen_benches.py` |
| `ebenrow/` | hold SNM by the largest-square butterfly method (`python3 -m ebenrow.snm`) |
| `sweeps/` | device and cell sweeps (`make sweeps`) |
| `layout/` | `sram_column.tcl`, the Magic script that draws the column (`make layout`), and `plot_column.py`, which draws `doc/img/sram_column_layout.png` (`make layout-png`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `crossings/` | corners and configurations of the crossings run (`make crossings`, outside CI) |
| `tests/` | pytest tests of the hold SNM measure; `faults/` holds the planted faults, each a patch that signoff applies to a copy |
| `doc/` | sizing, crossings, design review table, design failures, layout picture |

The kit's hd standard cells have hvt pull-ups that take over 100 ns for a rising edge at 0.6 V, so the 0.6 V
inputs in the benches come from `bench_buffer` (two inverters of lvt devices, `benches/bench_cells.spice`)
in their place. The 1.8 V controls are driven by sky130_fd_sc_hd__buf_2 on VDDAO, and each Q is loaded by a
sky130_fd_sc_hd__inv_1 on VDD.

## CPU time

Wall time of the runs in the clean-clone CI run of commit 8720834 (started at 05:52 on 2026-12-25), one
ngspice thread a run, with up to eight runs sharing eight cores, from the run folders' file times. That run
exited 0 after 74 minutes (SIGNOFF OPEN on both configurations), over the 60 minutes that CI is allowed. wake_settled and wake_clk_high started 57 minutes in and set its end. The 0.25 ns largest step of the generated macro
decks costs three to four times the CPU of 0.5 ns (read 3.2 to 6.0 minutes a run in the previous landing's
CI, 11.7 to 25.9 minutes now), and the wake benches set the end of the run.

| bench | runs | time of one run |
|---|---|---|
| hold_snm | 200 | about 1 s |
| write_margin | 80 | 4 to 14 s |
| keeper | 240 | up to 52 s |
| read_column (column) | 120 | 2 to 8 s |
| read | 6 | 11.7 to 25.9 min |
| retention | 1 | 14.5 min |
| power | 1 | 20.2 min |
| macro_rw | 6 | 15.6 to 19.0 min |
| wake | 1 | 34.5 min |
| macro_full (0.5 ns step) | 1 | 36.1 min |
| wake_settled, wake_clk_high | 1 each | about 20 min each in the in-tree run, with other runs beside them |

Each transient deck gives `.tran` the largest step that a run at half of it (or at 0.1 ns) moves by
under 1% in every row figure at tt and at a slow corner: 0.5 ns for retention, wake, wake_settled,
wake_clk_high, macro_full, header_drop and read_column, 0.25 ns for read and macro_rw, 0.1 ns for power,
word_line, level_shifter and write_margin, and 0.0125 ns for wake_clk_high_wl, whose figure is the peak
of a write word-line pulse about 0.14 ns wide; it is the first 400 ns of wake_clk_high, so that the fine
step does not run through the 16 reads after the wake-up. Two printed figures that are not rows of their
bench move by more (`doc/failures.rst`, largest step of the macro decks, with the figures of each step).
