Crossings
=========

The locked corners put each process skew at the temperature and supply where it binds. The
specification's ranges allow more combinations, so we ran each block's shortest bench once at the
crossings below (``make crossings``, outside CI, corners in ``crossings/corners.toml``). Every run is
``signoff sim`` on this design with nominal devices (hold SNM with 40 mismatch samples), run between 04:45
and 05:50 on 2026-12-25. The cell, sense, keeper, word-line,
level-shifter and header benches are schematic; read_column is the extracted column.

==========================  =======  =====  ======  ===========  =========================================
crossing                    process  temp   VDD     R and C      why
==========================  =======  =====  ======  ===========  =========================================
fs_cold                     fs       0 C    0.6 V   typical      slow nfet at the cold end, hardest write
sf_hot                      sf       70 C   0.6 V   typical      slow pfet hot, hold and keeper
ff_hot_low                  ff       70 C   0.6 V   low          fast and hot at the low supply, leakage
ss_cold_high                ss       0 C    0.9 V   high         slow and cold at the high supply
ss_cold_passives_low        ss       0 C    0.6 V   low          slow transistors with fast passives
ff_hot_passives_high        ff       70 C   0.9 V   high         fast transistors with slow passives
==========================  =======  =====  ======  ===========  =========================================

The cell is held at the retention rail or written at 0.6 V, so hold_snm and write_margin skip the 0.9 V
crossings and add ss_cold, where the write margin row is not locked. Rows with a fixed 0.6 V (rwl_rise,
vgnd_ready) are run at 0.6 V at every crossing, so ss_cold_high gives the ss_cold figure there.

Results
-------

The columns are fs_cold, sf_hot, ff_hot_low, ss_cold_high, ss_cold_passives_low and ff_hot_passives_high
in that order. For hold SNM and write margin the fourth column is ss_cold at 0.6 V, and the last two are
not run. Figures in bold miss their limit.

=====================  ===============  ========  ========  ========  ========  ========  ========
bench and figure       limit            fs_cold   sf_hot    ff_low    ss_high   ss_plow   ff_phigh
=====================  ===============  ========  ========  ========  ========  ========  ========
hold SNM, 40 samples   at least 60 mV   112.9     143.6     151.3     144.5     not run   not run
write margin           at least 100 mV  **96.1**  253.1     215.6     133.6     not run   not run
sense trip below VDDP  at least 75 mV   104.0     256.0     139.9     394.0     227.2     327.5
keeper over leakage    at least 10      34198     53.2      335.5     603000    4147      10932
read over keeper       at least 5       202.4     1343      252.4     372.9     1585      71.8
CLK to far RWL (ns)    at most 8        5.20      3.62      2.00      **8.72**  **8.71**  2.00
WLOFF after RWL (ns)   at least 0       met       met       met       met       met       0.37
WLOFF after WWL (ns)   at least 0       met       met       met       met       met       1.13
strobe to WWL (ns)     at most 5        3.59      1.54      1.54      3.83      3.87      1.54
shifter rise (ns)      none             3.5       0.7       0.7       0.2       2.5       0.2
shifter fall (ns)      none             3.7       2.8       1.7       2.0       6.0       1.0
shifter held swing     at least 1.5 V   1.80      1.80      1.98      1.62      1.62      1.98
header drop (mV)       budget 10        0.97      2.20      0.91      0.67      3.72      0.47
column separation      at least 150 mV  234.9     616.5     599.5     905.9     327.3     898.3
column read errors     none             **1**     0         0         0         **1**     0
column access (ns)     at most 40       **46.5**  17.2      11.2      5.3       **no Q**  3.1
=====================  ===============  ========  ========  ========  ========  ========  ========

The level shifter draws 56 nA of static current at ff_hot_low and ff_hot_passives_high in every state,
against 0.5 nA or less at the other crossings. The header bench is a sizing estimate loaded by a current
source, so its figure is an estimate, not a row.

What the crossings show
-----------------------

- fs_cold reads are too slow on the extracted column (46.5 ns, one wrong bit), as at ss_cold: a slow nfet
  at 0 C discharges the read bitline too slowly for the skewed-inverter sense. The same fault is open at
  ss_cold and is listed there; fs_cold adds no new cause.
- The cell's write margin at fs_cold is 96.1 mV nominal, short of 100 mV, as the plan expected (no
  measured sizing flips the cell at a 0.5 V word line at fs 0 C). The macro writes there through the 1.8 V
  word line.
- CLK to the far read word line misses 8 ns at ss_cold with either passive extreme (8.72 and 8.71 ns),
  the open rwl_rise row at ss_cold.
- ss_cold with fast passives gives no Q on the column, as ss_cold does.
- Every other block meets its rows at every crossing, and nothing stops working at the high supply or at
  the passive extremes.

We ran ``make crossings`` again on 2026-12-26 on commit 5058aa8, after the row drivers gained their
read-mode latch and the column bench its write through the row driver. It gave the same two misses: CLK to
the far read word line 8.71 ns (ss_cold_high at 0.6 V) and 8.72 ns (ss_cold_passives_low), and no Q on the
column at ss_cold_passives_low. Its hold SNM, level-shifter swing, vgnd_ready, wwl_rise, WLOFF and sense
trip rows were met at every crossing. The table above is still that of 2026-12-25.

After the write-data latch change we ran again, on 2026-12-27, the three crossing benches that hold
sram_precharge_write: write_margin (253.1, 215.6 and 133.6 mV at sf_hot, ff_hot_low and ss_cold, as in
the table), the new write_latch (no latched bit lost at any crossing, DB within 17.0 mV of its rail) and
read_column, nominal, schematic cell and extracted column as above. The column gave 616.3, 599.6, 905.8
and 898.2 mV of separation at sf_hot, ff_hot_low, ss_cold_high and ff_hot_passives_high, with every bit
right. At ss_cold_passives_low it read 2 bits wrong with no Q, and its read of the word written in the
cycle before gave 131.9 mV (325.9 mV settled). The old latch gives the same figures there, so the
column's misses at that crossing are the open ss_cold faults.

After the read foot went to W 2.0 and the VGND pull-down to W 170, we ran again, on 2026-12-28, the
crossing benches that hold the bitcell or the row driver, nominal unless named: hold SNM with 40 samples
(143.6, 151.3 and 144.5 mV at sf_hot, ff_hot_low and ss_cold), write_margin (250.8, 203.9 and 133.6 mV),
word_line, keeper, write_latch and read_column, plus level_shifter. CLK to the far read word line misses
as before (8.73 ns at ss_cold_high at 0.6 V and at ss_cold_passives_low); every other word-line row is
met. The keeper window is at least 34.8 (keeper over leakage, sf_hot) and 99.1 (read over keeper,
ff_hot_passives_high), the write latch loses no bit, and the column reads every bit right with 600.8 mV
or more of separation, except at ss_cold_passives_low, where it reads 2 bits wrong with no Q and gives
310.3 mV (the open ss_cold faults). The write margin at ff_hot_low is 203.9 mV against 215.6 mV on the
W 1.0 foot, since Q carries the wider foot's gate.

The failing crossings stay listed in ``signoff/pending`` under the key ``crossings``.

fs_cold has since become a locked corner, with VDDAO at 1.98 V, so every row now runs there in CI and
``crossings/corners.toml`` no longer lists it. Its column above is kept as the crossing run of that date
(VDDAO at 1.8 V).
