ebenrow-sram datasheet
======================

ebenrow-sram is a 256-bit (16 words by 16 bits) 8T SRAM hard macro on SKY130 for near-threshold operation.
It reads and writes at 0.6 V, keeps its data with the array rail at 0.45 V in power-down, and runs from
0.6 to 0.9 V over 0 to 70 C with no trim. Each word is one row. Every cell has a two-transistor read stack
on a single-ended read bitline, sensed by a skewed inverter with a half-keeper, and two neighbouring rows
share one virtual ground (VGND). A PMOS header cuts the periphery in power-down, and a wake-up sequencer
on the always-on 1.8 V supply steps the macro out of power-down and back.

Figures below name the run that made them and say whether they come from the schematic, the extracted
column or the model. The macro benches simulate the column extracted from its Magic layout (capacitance
only) inside schematic periphery.

Block diagram
-------------

::

   VDDAO 1.8 V                 VDD 0.6-0.9 V                          VDDA 0.45 V / VDD
     |                              |                                       |
   sram_wake_seq (RTL) --HDR_N--> sram_header --VDDP--+-------------------|-------------+
     | VGND_EN PCH_EN WL_EN  (sky130_fd_sc_hd buffers)  |                   |             |
     |                                                  v                   v             |
   SLEEP CLKAO RST_N READY     A WE CLK -> sram_control (latches, RD, level shifters, WLOFF)
                                               -> 2 x sram_predecoder -> 8 x sram_row_driver
                                               v                 (RWL at VDDP, WWL at VDDAO, VGND)
                                D -> 16 x sram_column = 16 x sram_bitcell + sram_precharge_write + sram_sense -> Q

Ports
-----

=================  =========  ======  ==================================================================
port               direction  level   function
=================  =========  ======  ==================================================================
CLK                in         VDD     precharge while low, access while high
A[3:0]             in         VDD     word address, set up before the rising CLK and held after it
WE                 in         VDD     1 writes, 0 reads, with the timing of A
D[15:0]            in         VDD     write data, with the timing of A
Q[15:0]            out        VDD     read data, valid from the access time until the next rising CLK;
                                      low in power-down
SLEEP              in         VDDAO   power-down request, synchronous to CLKAO, raised only while CLK is low
CLKAO              in         VDDAO   sequencer clock, 50 MHz
RST_N              in         VDDAO   sequencer reset, active low; reset is the power-down state
READY              out        VDDAO   the macro may be accessed
VDD                supply             periphery, 0.6 to 0.9 V
VDDA               supply             array rail, VDD when active, 0.45 V in power-down
VDDAO              supply             always-on 1.8 V (1.62 to 1.98 V)
VSS                supply             ground
=================  =========  ======  ==================================================================

Power states
------------

==========  ============  =============  ======  ===========================  ======================
state       VDD           VDDP           VDDA    word lines                   Q
==========  ============  =============  ======  ===========================  ======================
active      0.6 to 0.9 V  VDD            VDD     decoded                      driven
power-down  0.6 to 0.9 V  collapsed      0.45 V  clamped low by WL_EN         clamped low
==========  ============  =============  ======  ===========================  ======================

When SLEEP rises, the sequencer lowers READY and WL_EN, which clamp the word lines, then PCH_EN, then
VGND_EN, and then turns the header off. Only then may the chip lower VDDA to 0.45 V. When SLEEP falls,
the chip ramps VDDA back to VDD in 20 ns and the sequencer runs the same steps in reverse.

Timing
------

A cycle starts at the rising CLK. Every function bench runs 100 ns cycles (10 MHz) with 50 ns of CLK
high, and changes A, WE and D 30 ns after the rising CLK, so the setup and hold below are the values
tested, not the least that the macro needs. The access time is the time from the rising CLK to Q crossing
half of VDD on the far column, over every read, the read of a word written in the cycle before included.

=================================================  ===================  ==========================================
parameter                                          value                source
=================================================  ===================  ==========================================
cycle time                                         100 ns               every function bench
CLK high                                           50 ns                every function bench
setup of A, WE and D before the rising CLK         70 ns                every function bench
hold of A, WE and D after the rising CLK           30 ns                row latches close 17.9 ns after CLK at
                                                                        ss_cold (word_line, schematic); the
                                                                        write-data latch 28.2 ns at fs_cold
                                                                        and 31.9 ns at ss_cold, there after D
                                                                        changes (sim, nominal whole macro on
                                                                        2026-12-29, extracted column)
access, CLK to Q                                   32.7 ns at tt        CI, read, extracted column; 22.7 ns for
                                                                        the read of a word written in the cycle
                                                                        before; 19.7 ns at fs_hot, no Q within
                                                                        CLK high at ss_cold, sf_cold and fs_cold
SLEEP falling to READY rising                      120 ns               sequencer defaults, 6 CLKAO periods
SLEEP falling to the first rising CLK              140 ns               wake benches
ramp start to the first correct read               183.1 ns at tt       sim, wake at tt on 2026-12-28, extracted
                                                                        column, a read of words kept through
                                                                        power-down; no value at ss_cold (CI, wake)
SLEEP rising to the header off                     80 ns                sequencer defaults, 4 CLKAO periods
=================================================  ===================  ==========================================

The sequencer's step counts are parameters of ``rtl/sram_wake_seq.sv``. With the defaults it turns the
header on 20 ns after SLEEP falls, raises VGND_EN at 60 ns, PCH_EN at 80 ns, WL_EN at 100 ns and READY at
120 ns. When SLEEP rises it lowers READY and WL_EN at 20 ns, PCH_EN at 40 ns and VGND_EN at 60 ns, and
turns the header off at 80 ns. The chip may lower VDDA only after that. A change of SLEEP in the middle of
either sequence turns it round at once, and every step after the turn waits its full count.

Two rules of use protect the word lines, since the 1.8 V row stages and the clamps act on WL_EN at once:

- SLEEP is raised only while CLK is low.
- CLK stays low from the rise of SLEEP until READY has fallen and risen again. The sequencer's bench
  flags any rising CLK in that window.

Electrical characteristics
--------------------------

The table gives the worst figure of each row at each corner of the clean-clone CI run named below
(``signoff run`` on ``signoff/ebenrow.toml`` and ``signoff/column.toml``). Rows with mismatch give the
worst of their samples (40 for the cell, the keeper and the write latch, 20 for the column, two for
the whole macro at fs_cold). The kit names its skewed corners pfet first, so its sf has a fast nfet and a
slow pfet. Rows that name 0.6 V run at 0.6 V at ff_hot too.

=======  =======  ====  =====  ======  ==============================================
corner   process  temp  VDD    VDDAO   held for
=======  =======  ====  =====  ======  ==============================================
tt       tt       27 C  0.6 V  1.8 V   typical
ss_cold  ss       0 C   0.6 V  1.62 V  slow reads and the wake-up
ff_hot   ff       70 C  0.9 V  1.98 V  leakage, retention current, the keeper bound
sf_cold  sf       0 C   0.6 V  1.8 V   the specification's SF corner, write margin
fs_cold  fs       0 C   0.6 V  1.98 V  the weakest read stack and the hardest write
fs_hot   fs       70 C  0.6 V  1.8 V   hold and write at the hot end
sf_hot   sf       70 C  0.6 V  1.8 V   hold and the keeper (the project's own corner)
=======  =======  ====  =====  ======  ==============================================

The source column says what was simulated. The macro benches run the extracted column inside schematic
periphery, the cell, write-latch, keeper, sense, level-shifter and word-line rows are schematic, model rows
come from the model, and the sequencer rows from the RTL in Icarus and from the routed block. A figure in
bold misses its limit. A value of "no value" is a read whose Q never crossed within CLK high (the bench
prints 1 ms). The wake rows at ss_cold give no value at all, so they have no cell in the table.

The run is the clean-clone CI run of commit 957a8cf (``.ci/run`` with an empty HOME, started at 17:33
on 2026-12-29). Both configurations ended SIGNOFF OPEN, and every open row stands in ``signoff/pending``.
The table is typed out by ``doc/gen_electrical.py`` from that run's ``spec/values.csv`` files.

.. include:: electrical.rst

Plots
-----

All plots come from runs on this design. The first two come from the model (``make model-plots``), the
butterfly from the schematic cell (``make butterfly-png``), the wake-up from the transistor wake bench with
the sequencer through d_cosim, and the layout from the Magic script of the column.

.. figure:: img/model_separation.png

   Read-bitline separation at sense time against supply, worst pattern, model. At 0.5 V the bench's word
   line does not rise at ss_cold, sf_cold and fs_cold, so those points are left out.

.. figure:: img/model_bit_errors.png

   Bit-error probability of a read against supply at 0, 27 and 70 C, typical corner, model. At 0.5 V and
   0 C the bench's word line does not rise, so that point is left out.

.. figure:: img/hold_butterfly.png

   Hold butterfly at 0.45 V at tt and fs_hot, schematic cell, nominal devices.

.. figure:: img/wake_up.png

   One wake-up at tt: the sequencer's outputs, VDDA, VDDP, VGND of pair 0, the first CLK and one Q
   (``signoff sim signoff/ebenrow.toml wake --corner tt`` on 2026-12-28, extracted column).

.. figure:: img/sram_column_layout.png

   The drawn column, 16 cells with precharge, write driver and sense.

.. figure:: img/sram_wake_seq_routed.png

   The sequencer routed by the stock OpenROAD flow on sky130hd.

Rows still short
----------------

Each row below is open in ``signoff/pending`` with its reason, and ``doc/failures.rst`` keeps what was
tried. The reads at the cold corners and the active power are the work of the next design step, which
moves the read word lines to VDDAO and keeps every VGND low between reads.

=============================  =====================  ===================================================
row                            worst figure           reason
=============================  =====================  ===================================================
read access                    no Q within CLK high   the read bitline is not fully precharged in the low
                               at ss_cold, sf_cold    phase, and the skewed-inverter sense moves late on
                               and fs_cold            the extracted column
read separation                -310.3 mV at sf_cold,  missed at ss_cold, and at sf_cold in the macro's
                               -123.2 mV at ss_cold   reads of written words, which read wrong there
read separation, two seeds     111.3 mV at fs_cold    a pair's first read after its VGND falls meets
                                                      high nodes about 97 mV low; 2 bits read wrong
                                                      with seed 2
write-data latch takes new D   60 bits at sf_cold,    LATD swings late and low where pfets are slow;
                               20 at ss_cold          at ss_cold it closes after D changes
column read data               4 bits at ss_cold, 1   Q rises on a read of 1 only once the read bitline
                               at fs_cold             is near 0.1 V at ss_cold, and after CLK high at
                                                      fs_cold
write margin                   60.9 mV at fs_cold,    a fast pull-up against a slow write access device;
                               72.7 mV at fs_hot      the pull-up cannot be made longer
wake-up at ss_cold             no first correct read  every read at ss_cold fails
whole macro, every corner      64 bits at sf_cold,    the failing reads at ss_cold and sf_cold
                               56 at ss_cold
precharge after a discharge    314.1 mV at ss_cold    the row latches open late in the low phase
CLK to the far read word line  9.63 ns at sf_cold     the RD_N driver's load on CLK
read after a write             16 bits at sf_cold,    the failing reads at ss_cold and sf_cold
                               8 at ss_cold
active power                   28.9 uW at tt          the 1.8 V write path, the 0.6 V periphery and the
                                                      VGND select of every write
=============================  =====================  ===================================================
