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

Every figure below is from the schematic (no layout is drawn yet) and from `signoff run signoff/ebenrow.toml`
on a clean clone at the end of this work (run "CI"), unless the table names a `signoff sim` run instead. The
model and the wake-up sequencer are not built, so no figure comes from a model.

| row | limit | figure | where | status |
|---|---|---|---|---|
| read access, clock to data, far column | at most 40 ns | 53.6 ns at tt; 58.8 ns at sf_cold; no data within the cycle at ss_cold | CI, read | missed, pending |
| read-bitline separation at 40 ns | at least 150 mV | 208 mV at tt; 2 mV at sf_cold, 0 mV at ss_cold | CI, read | missed, pending |
| hold SNM, 0.45 V, minimum of 40 samples | at least 60 mV | 88.7 mV at fs_hot, 91.1 mV at sf_cold, 132.7 mV at sf_hot (minimum of 300 samples each) | `signoff sim ... hold_snm --samples 300` | met |
| write margin, 40 samples | at least 100 mV | 0 mV at fs_hot; up to 192 mV at sf_cold | CI, write_margin | missed, pending |
| retention current, ff_hot | at most 1000 nA (stretch 250 nA) | 4.4 nA | CI, retention | met |
| active power, 10 MHz, tt | at most 20 uW | 8.5 uW (48 bits read wrong at 10 MHz, see below) | CI, power | met |
| VGND rise, all-discharge word, tt | at most 5 mV | 1.2 mV | CI, read | met |
| header drop, ss_cold | at most 10 mV | 0.15 mV | CI, read | met |
| sense trip below VDDP | at least 75 mV | 178 mV at tt, 65 mV at fs_hot | `signoff sim ... sense_trip` | missed at fs_hot, pending |
| whole macro, wake-up, checkerboard and inverse in all 16 words, tt | no wrong bit | 0 bits | `signoff sim ... macro_full --corner tt` | met |
| word lines with CLK held high through release, ss_cold | at most 60 mV | no figure: the run stops at 252 ns with a time step too small | `signoff sim ... wake_clk_high --corner ss_cold` | open, pending |
| read after write, next cycle, tt | no wrong bit | 16 of 16 wrong | CI, read (fresh_errors) | open, listed |

The function benches (macro_full, macro_rw, wake) run a 140 ns cycle with 70 ns of CLK high, because a read
at tt takes about 54 ns from CLK to Q. At 10 MHz with 50 ns high the power bench reads 48 of its 96 bits
wrong. The status of macro_full, macro_rw and the wake rows is in the CI output and in `signoff/pending`.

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
| `layout/` | `sram_column.tcl`, the Magic script that draws the column (`make layout`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the hold SNM measure; `faults/` holds the planted faults, each a patch that signoff applies to a copy |
| `doc/` | sizing, design review table, design failures, layout picture |

The kit's hd standard cells have hvt pull-ups that take over 100 ns for a rising edge at 0.6 V, so the 0.6 V
inputs in the benches come from `bench_buffer` (two inverters of lvt devices, `benches/bench_cells.spice`)
in their place. The 1.8 V controls are driven by sky130_fd_sc_hd__buf_2 on VDDAO, and each Q is loaded by a
sky130_fd_sc_hd__inv_1 on VDD.

## CPU time

Wall time of one run of each bench in the clean-clone CI run of this work (`.ci/run`, started at 14:11 on
2026-12-24), one ngspice thread a run, with eight runs sharing eight cores, unless the row names another run.
About 5.5 minutes of each macro run is ngspice setting up the kit's device subcircuits before the transient
starts: ngspice run by hand on that CI run's read deck at tt, with `rusage all`, spent 256 s on subcircuit and
parameter expansion and 64 s on parsing, then 344 s on the 760 ns transient.

| bench | runs | time of one run |
|---|---|---|
| hold_snm | 240 | under 1 s |
| write_margin | 80 | 13 s at most |
| read | 6 | 10 to 12 min at tt and the cold corners; at ff_hot, fs_hot and sf_hot the run gives no figure within the bench's 45 minutes and times out |
| retention | 1 | 15 min |
| power | 1 | 17 min |
| macro_rw | 6 | 24 to 26 min at tt, ss_cold and sf_cold; the hot corners had not finished when this table was written |
| wake | 1 | 53 min |
| macro_full | 1 | about 60 min at tt, from `signoff sim ... macro_full --corner tt` with two runs sharing eight cores |
| wake_clk_high | 1 | stops at 252 ns after 12 to 46 min at ss_cold (`signoff sim`, trapezoidal and Gear) |

The plan's table put the whole CI at about 235 CPU minutes. These runs are slower than it assumed, mostly
from the device expansion and from the longer 140 ns cycle, so a CI run takes about two hours of wall time
(the last CI run on record took 115 min).
