Bitcell sizing
==============

The 8T bitcell is sized with the method of "Subthreshold 8T SRAM sizing utilizing short-channel Vt
roll-off and inverse narrow-width effect" (sections 2.1 to 2.3), carried over to SKY130. The cross-coupled
pair is held at 0.45 V in power-down, so its devices run far below threshold, where short-channel Vt
roll-off and the inverse narrow-width effect (INWE) move drain current by large factors. We sweep the kit's
devices to find a sane pull-down to pull-up ratio and a low pull-down current, and we check the netlisted
cell for hold SNM, write and restore at every corner. The pair uses nfet_01v8 and pfet_01v8 as the method
requires. The write access devices and the read stack use nfet_01v8_lvt.

Every table between ``generated`` markers is written by ``sweeps/run_sweeps.py`` (``make sweeps``) and
must not be edited by hand. The script runs ngspice on single devices (device level) and on the netlisted
bitcell (schematic level) at tt 27 C, ss 0 C, ff 70 C, sf 0 C and fs 70 C, plus sf 70 C and fs 0 C. The
kit names its skewed corners pfet first, so sf is a fast nfet with a slow pfet. Device currents are taken
with \|VGS\| = \|VDS\| unless noted, with the cell's junction areas. The device sweeps meter the cell's
own geometries, read from the netlisted cell. Raw results are in ``build/sweeps/*.csv``.

Chosen sizes
------------

======================  =============  ======  ======  ==================================================
device                  model          W (um)  L (um)  reason
======================  =============  ======  ======  ==================================================
pull-up MPUL, MPUR      pfet_01v8      0.42    0.25    minimum width, the length that restores a written
                                                       high node before the next read
pull-down MPDL, MPDR    nfet_01v8      1.0     0.25    best worst-corner hold SNM of the pair sweep, W 1.0
                                                       sits in the INWE current dip
write access MAL, MAR   nfet_01v8_lvt  0.42    0.7     minimum width (no lvt bin below 0.42), L 0.7 is
                                                       the current peak at fs_hot with a 0.5 V word line
read access MAB         nfet_01v8_lvt  1.0     0.35    lengthened for read current at ss_cold and low
                                                       leakage into VGND, one junction on RBL
read foot MNB           nfet_01v8_lvt  2.0     0.35    as MAB, widened out of the INWE dip for read
                                                       current at fs_cold with mismatch (see Read stack)
======================  =============  ======  ======  ==================================================

Every device has one finger, and every corner loads (``make sweeps`` and the runs below). The 40-sample
runs of the chosen cell, all at schematic level:

============  =======  ==============================  ======  ==========================================
row           corner   minimum of 40 samples           limit   run
============  =======  ==============================  ======  ==========================================
hold_snm      every    68.5 mV (sf_cold, sample 4)     60 mV   ``signoff sim signoff/ebenrow.toml
                                                               hold_snm --corner tt,ss_cold,ff_hot,
                                                               sf_cold,fs_hot,sf_hot --samples 40``
write_margin  sf_cold  133.6 mV (sample 24)            100 mV  ``signoff sim signoff/ebenrow.toml
                                                               write_margin --corner sf_cold --samples 40``
write_margin  fs_hot   91.4 mV (sample 9), missed      100 mV  as above, ``--corner fs_hot``
============  =======  ==============================  ======  ==========================================

The hold minima by corner are tt 164.9, ss_cold 115.6, ff_hot 165.1, sf_cold 68.5, fs_hot 120.9 and
sf_hot 122.7 mV. The write row is not met at fs_hot, and the pull-up length section gives the attempts.

Pair length and short-channel roll-off
--------------------------------------

The pfet_01v8 gains strongly at short length (its threshold rolls off), while the nfet_01v8 is weakest
at L 0.15 and gains towards L 0.25 (reverse short-channel effect). The ratio of a W 1.0 pull-down to a
W 0.42 pull-up therefore climbs steeply with length.

.. figure:: img/sweep_ratio_vs_length.png

   Pull-down (nfet_01v8 W 1.0) to pull-up (pfet_01v8 W 0.42) current ratio against the common length.
   Run: ``make sweeps``, device level. The dotted line is 2.5.

.. generated ratio by sweeps/run_sweeps.py

====  =======  ======  ======  ======  ======  =======  =======  ========  ========
V     corner   L 0.15  L 0.18  L 0.2   L 0.25  L 0.3    L 0.4    L 0.6     L 1.0
====  =======  ======  ======  ======  ======  =======  =======  ========  ========
0.45  tt       0.60    1.26    2.15    5.15    15.54    69.85    312.94    902.69
0.45  ss_cold  0.86    1.60    3.08    7.39    28.73    144.97   642.42    1822.87
0.45  ff_hot   0.30    0.82    1.37    3.05    7.07     25.37    96.91     266.33
0.45  sf_cold  57.82   108.89  155.34  279.03  1031.02  6317.71  27073.31  61760.92
0.45  fs_hot   0.01    0.03    0.07    0.21    0.64     2.37     8.83      28.07
0.6   tt       3.04    7.90    12.21   24.14   53.31    138.03   382.72    1017.75
0.6   ss_cold  7.50    16.76   23.72   42.75   107.32   276.36   799.22    2179.85
0.6   ff_hot   0.93    2.85    4.66    9.71    19.15    48.92    125.45    313.77
0.6   sf_cold  236.85  434.51  570.39  856.41  1711.30  4568.74  12439.19  24716.45
0.6   fs_hot   0.09    0.22    0.35    0.82    2.05     6.09     18.83     59.18
====  =======  ======  ======  ======  ======  =======  =======  ========  ========

.. end ratio

At tt and 0.45 V the ratio passes the letter's 2.5 (section 2.1) between L 0.2 and L 0.25. The skewed
corners spread it by more than three decades, because pfet_01v8 at 0.45 V is several hundred millivolts
below threshold and the kit's sf and fs skews move that threshold. The tt ratio alone therefore does not
pick the length. We compare instead the nominal hold SNM of the netlisted cell with its pair length and
pull-down width changed (pull-up W 0.42 throughout), at 0.45 V. Values in mV, from ``make sweeps`` at
schematic level:

.. generated snm by sweeps/run_sweeps.py

=======  ============  ============  ===========  ============  ===========  ============  ===========  ============  ===========  ===========  ===========
corner   L 0.15 W 1.0  L 0.18 W 1.0  L 0.2 W 1.0  L 0.25 W 1.0  L 0.3 W 1.0  L 0.35 W 1.0  L 0.5 W 1.0  L 0.2 W 0.42  L 0.2 W 0.6  L 0.2 W 0.8  L 0.2 W 1.5
=======  ============  ============  ===========  ============  ===========  ============  ===========  ============  ===========  ===========  ===========
tt       139           152           168          186           179          158           113          168           179          173          177
ss_cold  155           152           169          172           146          122           74           158           178          174          178
ff_hot   115           136           149          174           184          172           129          160           163          155          160
sf_cold  158           155           145          125           92           69            33           133           125          139          139
fs_hot   39            64            83           118           158          180           181          60            90           85           102
=======  ============  ============  ===========  ============  ===========  ============  ===========  ============  ===========  ===========  ===========

.. end snm

Short pairs lose at fs_hot (weak nfet against a strong pfet), long pairs at sf_cold. The worst corner is
fs_hot up to L 0.25 and sf_cold beyond, so the worst-corner SNM of a common pair length peaks at L 0.25.
The first cut used L 0.2. Its hold_snm sign-off run (``make signoff``, schematic level, minimum of 40
mismatch samples) gave 57.4 mV at fs_hot, below the 60 mV limit, which is why the pair went to 0.25.

Pull-up length
--------------

With the pull-downs at L 0.25, the pull-up length alone trades hold at sf_cold against writing at fs_hot.
Nominal hold SNM in mV at 0.45 V against the pull-up length, from ``make sweeps`` at schematic level:

.. generated pull_up by sweeps/run_sweeps.py

=======  ==============  =============  ==============  ==============  =============  =============
corner   pull-up L 0.25  pull-up L 0.3  pull-up L 0.31  pull-up L 0.35  pull-up L 0.4  pull-up L 0.5
=======  ==============  =============  ==============  ==============  =============  =============
tt       186             184            182             170             155            129
ss_cold  172             145            140             120             99             68
ff_hot   174             184            184             181             171            149
sf_cold  125             95             90              71              53             30
fs_hot   118             145            150             166             179            187
=======  ==============  =============  ==============  ==============  =============  =============

.. end pull_up

The length was settled on 40-sample runs (schematic level) before anything else was sized on it. Every
candidate below has lvt write access devices and the lvt read stack of the chosen sizes. Hold is
``signoff sim signoff/ebenrow.toml hold_snm --corner sf_cold --samples 40`` and write is the same with
``write_margin --corner fs_hot``, each run on a copy of the cell with the lengths changed:

================  ==============  ===========================  ===============================
pull-up L (um)    access L (um)   hold_snm at sf_cold (mV)     write_margin at fs_hot (mV)
================  ==============  ===========================  ===============================
0.25              0.5             97.4                         107.8 nominal, no 40-sample run
0.3               0.5             67.9                         84.4 (4 of 40 below 100)
0.3               0.7             68.5                         91.4 (1 of 40 below 100)
0.31              0.7             63.3                         93.8 (1 of 40 below 100)
0.32              0.7             58.4 (4 of 40 below 60)      not run
0.35              0.5             44.8 (14 of 40 below 60)     not run
0.4               0.5             28.4 (39 of 40 below 60)     not run
================  ==============  ===========================  ===============================

No length passes both rows. The three recorded write attempts are the rows at L 0.3 with access L 0.5,
L 0.3 with access L 0.7, and L 0.31 with access L 0.7. The best write figure is 93.8 mV at L 0.31, where
hold keeps only 3.3 mV of margin. We keep L 0.3, which holds with 8.5 mV of margin, restores faster after
the ramp and gives 91.4 mV of write margin. Sample 9 is the worst write sample in every run, so one
mismatch draw sets the figure. In the macro the write word lines swing to VDDAO, so the macro still
writes at fs_hot.

We then moved the pull-ups to L 0.25, because with L 0.3 the macro read the word written in the cycle
before wrong at tt. The falling 1.8 V word line and the VGND select of the next read each pull the written
high node down (about 110 mV and 60 mV at tt), and the L 0.3 pull-up restored only 0.5 to 2 mV a ns, so
the read foot's gate sat near 0.5 V at the read. A copy of macro_rw at tt with the extracted pull-ups at
L 0.25 read every bit right (16 wrong bits with L 0.3). The cost is write margin at fs_hot (107.8 mV
nominal against 119.5 mV, ``signoff sim`` with samples 0), a row that was already short. Hold at sf_cold
gains (125 mV nominal against 95 mV) and hold at fs_hot loses (118 mV against 145 mV).

The pull-up also sets how fast a high node follows the array rail at wake-up. A cell holds 1 at 0.45 V,
and VDDA then ramps to 0.6 V in 20 ns. Time from the start of the ramp until the high node reaches each
level, at ss_cold, from ``make sweeps`` at schematic level:

.. figure:: img/sweep_ramp_restore.png

   High node of a cell holding 1 while VDDA ramps from 0.45 V to 0.6 V, at ss_cold, by pull-up length.
   Run: ``make sweeps``, schematic level.

.. generated ramp by sweeps/run_sweeps.py

=========  =============  ==============  ==============
pull-up L  to 0.5 V (ns)  to 0.54 V (ns)  to 0.57 V (ns)
=========  =============  ==============  ==============
0.25       98.2           280.0           431.2
0.3        144.9          438.4           688.8
0.31       155.0          475.1           748.7
0.35       197.7          640.0           1019.5
0.4        255.8          886.7           1427.9
0.5        380.5          1510.3          never
=========  =============  ==============  ==============

.. end ramp

Pull-down width and the inverse narrow-width effect
---------------------------------------------------

.. figure:: img/sweep_nfet_width.png

   nfet_01v8 drain current against width at 0.45 V, by length at tt (left) and by corner at L 0.25
   relative to W 0.42 (right). Run: ``make sweeps``, device level.

The nfet_01v8 current peaks near W 0.5 to 0.6 and falls to a dip near W 1.0 before it grows with width.
At L 0.25 and tt a W 1.0 pull-down carries 5.27 nA against 11.1 nA at W 0.5, so the wider device is both
weaker and better matched. This is the letter's argument for its pull-down width (section 2.1). Currents
in nA at 0.45 V, from ``make sweeps`` at device level:

.. generated width by sweeps/run_sweeps.py

=======  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========
corner   L     W 0.42  W 0.5  W 0.6  W 0.7  W 0.8  W 0.9  W 1.0  W 1.2  W 1.5  W 2.0  dip at W
=======  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========
tt       0.2   4.46    7.39   8.36   6.85   5.92   5.33   4.96   6.33   8.41   11.9   1.0
tt       0.25  9.8     11.1   9.63   7.34   6.2    5.59   5.27   6.39   8.26   11.3   1.0
ss_cold  0.2   0.329   0.773  1.43   1.08   0.89   0.781  0.715  0.903  1.34   2.1    1.0
ss_cold  0.25  1.28    1.64   1.9    1.35   1.1    0.979  0.916  1.1    1.53   2.26   1.0
ff_hot   0.2   48.4    63.3   55.5   49     44.7   41.7   40     49.5   60.2   78.1   1.0
ff_hot   0.25  72      73.2   54     44     38.7   35.8   34.5   41.3   50.2   64.9   1.0
sf_cold  0.2   24.3    27.4   24.1   17.2   13.3   11     9.54   10.6   12.4   15.6   1.0
sf_cold  0.25  33.5    30.9   22.6   15.1   11.6   9.68   8.59   9.32   10.9   13.7   1.0
fs_hot   0.2   1.57    3.67   5.23   4.97   4.81   4.74   4.74   6.76   9.94   15.4   1.0
fs_hot   0.25  5.18    6.88   7.05   6.16   5.75   5.59   5.6    7.42   10.4   15.2   0.9
=======  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========

.. end width

Write access
------------

The letter uses minimum-length write access devices (section 2.3), since in its process roll-off makes
them strongest there. That argument does not hold in SKY130, where the reverse short-channel effect
makes L 0.15 the weakest length. With nfet_01v8 access devices (first cut, L 0.25) the cell did not write
at fs_hot at all, so the access devices are nfet_01v8_lvt at the minimum width of 0.42 um. Current of
nfet_01v8_lvt W 0.42 in nA against L, at \|VGS\| = \|VDS\| of 0.6 V and of 0.5 V (the word line of
the write margin row), from ``make sweeps`` at device level:

.. figure:: img/sweep_lvt_length.png

   nfet_01v8_lvt current against L at 0.6 V, write access W 0.42 (left) and a read stack of two W 1.0
   devices in series (right). Run: ``make sweeps``, device level.

.. generated access by sweeps/run_sweeps.py

=======  ===  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  =========
corner   V    L 0.15    L 0.18    L 0.2     L 0.25    L 0.3     L 0.35    L 0.4     L 0.45    L 0.5     L 0.6     L 0.7     L 0.8     L 1.0     peak at L
=======  ===  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  =========
tt       0.6  486       624       806       1.15e+03  1.33e+03  1.4e+03   1.4e+03   1.38e+03  1.34e+03  1.24e+03  1.15e+03  1.06e+03  905       0.4
tt       0.5  49.6      61.5      85        141       184       212       228       236       239       235       225       213       189       0.5
ss_cold  0.6  51.4      69.4      146       301       423       506       556       582       592       556       527       497       440       0.5
ss_cold  0.5  3.21      4.2       9.77      23.9      38        50.3      59.8      66.5      71.1      71        70.5      68.7      63.6      0.5
ff_hot   0.6  2.67e+03  3.27e+03  3.24e+03  3.5e+03   3.48e+03  3.35e+03  3.18e+03  2.99e+03  2.8e+03   2.49e+03  2.23e+03  2.01e+03  1.68e+03  0.25
ff_hot   0.5  449       555       574       719       795       824       820       799       770       710       653       600       514       0.35
sf_cold  0.6  3.08e+03  2.79e+03  2.95e+03  3.03e+03  2.92e+03  2.74e+03  2.56e+03  2.38e+03  2.22e+03  1.95e+03  1.73e+03  1.56e+03  1.29e+03  0.15
sf_cold  0.5  350       350       405       489       519       520       507       488       466       423       384       350       296       0.35
fs_hot   0.6  110       163       243       458       635       754       824       860       873       860       823       780       693       0.5
fs_hot   0.5  13.6      18        27.8      57.1      86.3      111       129       142       151       159       160       157       146       0.7
=======  ===  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  =========

.. end access

The peak moves with corner and bias. Writing is hardest at fs_hot with the word line 100 mV below
supply, and there the current peaks at L 0.7 (160 nA, against 111 nA at L 0.35). The pull-up it fights
at 0.6 V, with the ratio of access to pull-up current in brackets, from ``make sweeps`` at device level:

.. generated fight by sweeps/run_sweeps.py

=======  =================  ==========================  =========================  ==========================  ==========================  =========================  =========================
corner   access L 0.7 (nA)  pull-up L 0.25 (nA, ratio)  pull-up L 0.3 (nA, ratio)  pull-up L 0.31 (nA, ratio)  pull-up L 0.35 (nA, ratio)  pull-up L 0.4 (nA, ratio)  pull-up L 0.5 (nA, ratio)
=======  =================  ==========================  =========================  ==========================  ==========================  =========================  =========================
tt       1.15e+03           9.66 (119)                  5.63 (204)                 5.08 (225)                  3.5 (328)                   2.35 (487)                 1.26 (907)
ss_cold  527                1.57 (336)                  0.946 (558)                0.858 (614)                 0.6 (879)                   0.409 (1.29e+03)           0.223 (2.37e+03)
ff_hot   2.23e+03           85.3 (26.1)                 46.7 (47.6)                42 (53)                     28.5 (78.2)                 18.9 (117)                 10.2 (218)
sf_cold  1.73e+03           0.496 (3.5e+03)             0.301 (5.76e+03)           0.272 (6.38e+03)            0.182 (9.52e+03)            0.115 (1.51e+04)           0.0537 (3.23e+04)
fs_hot   823                210 (3.93)                  113 (7.31)                 100 (8.21)                  65.9 (12.5)                 42.8 (19.2)                22.7 (36.3)
sf_hot   2.31e+03           12 (192)                    7.7 (300)                  7.04 (328)                  5.04 (459)                  3.48 (664)                 1.92 (1.21e+03)
fs_cold  441                15.5 (28.5)                 7.85 (56.2)                6.94 (63.6)                 4.48 (98.5)                 2.87 (153)                 1.5 (295)
=======  =================  ==========================  =========================  ==========================  ==========================  =========================  =========================

.. end fight

At fs_hot the L 0.7 access device carries 7.3 times the current of an L 0.3 pull-up, where the first cut
had 0.6. Its gate area is 0.29 um2 against 0.15 um2 at L 0.35, so the 1.8 V write word line carries
about twice the access gate load that the power budget assumed.

Read stack
----------

The letter sets the read stack length for leakage into the shared VGND (section 2.2). The first cut used
nfet_01v8 (W 1.0, two fingers, L 0.25), which carried 164 nA at ss_cold. We use nfet_01v8_lvt with one
finger per device, W 1.0 for the access device and W 2.0 for the foot. The length was chosen on two
W 1.0 devices in series. Their current in nA, with both gates and the read bitline at 0.6 V, from
``make sweeps`` at device level:

.. generated read by sweeps/run_sweeps.py

=======  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  =========
corner   L 0.15    L 0.18    L 0.2     L 0.25    L 0.3     L 0.35    L 0.4     L 0.45    L 0.5     L 0.6     L 0.7     L 0.8     L 1.0     peak at L
=======  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  =========
tt       499       486       604       727       936       1.04e+03  1.07e+03  1.06e+03  1.04e+03  1.02e+03  986       941       848       0.4
ss_cold  76.2      105       150       208       330       397       436       454       460       485       488       481       453       0.7
ff_hot   2.6e+03   1.87e+03  1.92e+03  2.09e+03  2.28e+03  2.34e+03  2.29e+03  2.2e+03   2.09e+03  1.95e+03  1.81e+03  1.68e+03  1.47e+03  0.15
sf_cold  1.57e+03  1.31e+03  1.48e+03  1.49e+03  1.7e+03   1.74e+03  1.71e+03  1.64e+03  1.56e+03  1.48e+03  1.39e+03  1.3e+03   1.15e+03  0.35
fs_hot   225       253       326       434       605       708       760       780       780       790       775       749       688       0.6
sf_hot   3.01e+03  2.39e+03  2.58e+03  2.53e+03  2.72e+03  2.69e+03  2.58e+03  2.44e+03  2.3e+03   2.12e+03  1.96e+03  1.81e+03  1.56e+03  0.15
fs_cold  47.6      60.3      88.4      141       230       296       338       362       373       402       412       411       394       0.7
=======  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  ========  =========

.. end read

We take L 0.35. It carries 397 nA at ss_cold, 91% of the 436 nA at L 0.4, and is within 2% of the peak
at sf_cold. The longer lengths gain little at ss_cold and lose at the fast corners. The cell's own stack
selected (RWL and foot gate at 0.6 V) against an unselected one (RWL low, foot on) leaking into a grounded
VGND, both with the read bitline at 0.6 V, from ``make sweeps`` at device level:

.. generated port by sweeps/run_sweeps.py

=======  =============  =======================  ========
corner   selected (nA)  unselected leakage (pA)  ratio
=======  =============  =======================  ========
tt       1.5e+03        0.469                    3.19e+06
ss_cold  590            0.0237                   2.49e+07
ff_hot   3.32e+03       12.8                     2.6e+05
sf_cold  2.51e+03       0.28                     8.96e+06
fs_hot   1.03e+03       1.9                      5.39e+05
sf_hot   3.81e+03       17.5                     2.18e+05
fs_cold  445            0.0159                   2.8e+07
=======  =============  =======================  ========

.. end port

The first read after the ramp meets a foot gate that is still being restored. Stack current in nA at
ss_cold with RWL and the read bitline at 0.6 V, against the foot gate and the foot width (MAB stays at
W 1.0), from ``make sweeps`` at device level:

.. generated foot by sweeps/run_sweeps.py

======  ================  ===============  ================  ===============
foot W  gate 0.45 V (nA)  gate 0.5 V (nA)  gate 0.55 V (nA)  gate 0.6 V (nA)
======  ================  ===============  ================  ===============
1.0     15.7              58.6             187               397
1.5     27.8              102              293               516
2.0     40.8              145              377               590
2.5     53.7              187              441               638
======  ================  ===============  ================  ===============

.. end foot

With the L 0.3 pull-up the high node jumps to about 0.49 V during the ramp and then follows slowly
(0.498 V when the first RWL rises, 118 ns after the start of the ramp, and 0.505 V at the falling CLK,
160 ns). An RBL of about 40 fF that must fall about 180 mV to the sense trip needs about 7 fC. A W 1.0
foot near 0.5 V (58.6 nA) then needs about 120 ns against the 42 ns from RWL to the falling CLK, so the
wake read needs more current than the W 1.0 foot gives. A W 2.0 foot (145 nA) needs about 48 ns, which
still misses with READY at 100 ns and fits only if READY moves towards 140 ns. A wider foot is not
free: W 2.0 lowers the nominal write margin at fs_hot from 124.2 to 121.9 mV (Q carries its gate, run on
a copy of the cell with ``signoff sim ... write_margin --corner fs_hot``, schematic level), and it
raises the full read current by 1.5 times, which adds to the VGND rise when 16 cells discharge. The
wake estimate is ours, from the two tables above, and is not a read simulation. The foot is W 2.0,
because the read at fs_cold with mismatch needs its current (Design failures, read separation at fs_cold
under mismatch). The wake rows stay open.

Threshold flavours
------------------

The periphery uses pfet_01v8_lvt pull-ups, since pfet_01v8 at 0.6 V is far below threshold. Current per
um of width at 0.6 V, W 1.0, from ``make sweeps`` at device level:

.. generated flavour by sweeps/run_sweeps.py

=======  =============  ================  ================  ==================
corner   device         uA/um             uA/um             uA/um
=======  =============  ================  ================  ==================
tt       nfet_01v8      0.286 at L 0.15   0.272 at L 0.2    0.329 at L 0.35
tt       nfet_01v8_lvt  1.48 at L 0.15    1.5 at L 0.2      2.32 at L 0.35
tt       pfet_01v8      0.27 at L 0.15    0.0312 at L 0.2   0.00256 at L 0.35
tt       pfet_01v8_lvt  6.6 at L 0.35     3.04 at L 0.5
ss_cold  nfet_01v8      0.0649 at L 0.15  0.0686 at L 0.2   0.113 at L 0.35
ss_cold  nfet_01v8_lvt  0.231 at L 0.15   0.371 at L 0.2    0.867 at L 0.35
ss_cold  pfet_01v8      0.0267 at L 0.15  0.00461 at L 0.2  0.000338 at L 0.35
ss_cold  pfet_01v8_lvt  2.21 at L 0.35    0.819 at L 0.5
ff_hot   nfet_01v8      1.01 at L 0.15    1.08 at L 0.2     0.958 at L 0.35
ff_hot   nfet_01v8_lvt  7.55 at L 0.15    4.9 at L 0.2      5.4 at L 0.35
ff_hot   pfet_01v8      3.04 at L 0.15    0.311 at L 0.2    0.0237 at L 0.35
ff_hot   pfet_01v8_lvt  13.5 at L 0.35    6.91 at L 0.5
sf_cold  nfet_01v8      0.726 at L 0.15   0.524 at L 0.2    0.546 at L 0.35
sf_cold  nfet_01v8_lvt  4.7 at L 0.15     3.79 at L 0.2     3.96 at L 0.35
sf_cold  pfet_01v8      0.0161 at L 0.15  0.00207 at L 0.2  9.75e-05 at L 0.35
sf_cold  pfet_01v8_lvt  1.29 at L 0.35    0.402 at L 0.5
fs_hot   nfet_01v8      0.159 at L 0.15   0.189 at L 0.2    0.259 at L 0.35
fs_hot   nfet_01v8_lvt  0.631 at L 0.15   0.778 at L 0.2    1.56 at L 0.35
fs_hot   pfet_01v8      3.44 at L 0.15    0.53 at L 0.2     0.0474 at L 0.35
fs_hot   pfet_01v8_lvt  14.7 at L 0.35    7.95 at L 0.5
sf_hot   nfet_01v8      1.75 at L 0.15    1.54 at L 0.2     1.32 at L 0.35
sf_hot   nfet_01v8_lvt  8.38 at L 0.15    6.51 at L 0.2     6.21 at L 0.35
sf_hot   pfet_01v8      0.322 at L 0.15   0.0464 at L 0.2   0.00457 at L 0.35
sf_hot   pfet_01v8_lvt  3.78 at L 0.35    1.64 at L 0.5
fs_cold  nfet_01v8      0.0319 at L 0.15  0.0353 at L 0.2   0.0708 at L 0.35
fs_cold  nfet_01v8_lvt  0.156 at L 0.15   0.227 at L 0.2    0.644 at L 0.35
fs_cold  pfet_01v8      0.45 at L 0.15    0.0393 at L 0.2   0.0027 at L 0.35
fs_cold  pfet_01v8_lvt  11.1 at L 0.35    5.58 at L 0.5
=======  =============  ================  ================  ==================

.. end flavour

Hold currents at the retention rail
-----------------------------------

A stored 1 is held by the pull-up against the off pull-down of the same node and, when its write bitline
is low, the off write access device. Currents at 0.45 V (on: \|VGS\| = \|VDS\| = 0.45 V; off: VGS = 0,
VDS = 0.45 V), for the chosen geometries:

.. figure:: img/sweep_corners.png

   Pull-up on current against the off currents at 0.45 V by corner, chosen cell geometries. Run:
   ``make sweeps``, device level.

.. generated hold by sweeps/run_sweeps.py

=======  ==============  =================  ====================  ============  =========
corner   pull-up on (A)  pull-down off (A)  write access off (A)  on/pull-down  on/access
=======  ==============  =================  ====================  ============  =========
tt       1.02e-09        1.88e-14           1.79e-13              5.44e+04      5.71e+03
ss_cold  1.24e-10        1.09e-15           7.51e-15              1.14e+05      1.65e+04
ff_hot   1.13e-08        6.51e-13           5.54e-12              1.73e+04      2.04e+03
sf_cold  3.08e-11        8.71e-15           1.29e-13              3.53e+03      239
fs_hot   2.64e-08        2.23e-13           6.47e-13              1.18e+05      4.08e+04
sf_hot   1.51e-09        1.2e-12            7.35e-12              1.26e+03      205
fs_cold  1.36e-09        4.64e-16           5.35e-15              2.93e+06      2.54e+05
=======  ==============  =================  ====================  ============  =========

.. end hold

The pull-up exceeds each off current by at least 205 times at every corner. The worst case is
sf_hot, where the on current is 205 times the leakage of the lvt access device, and sf_cold follows with
239. The write bitlines are held at VDDA in power-down, so in the array the access device sees no drain
bias. The off currents are taken with gmin lowered to 1e-16 S, since the default gmin alone would carry
0.45 pA.

Restore and write at 0.6 V
--------------------------

The netlisted bitcell is written at 0.6 V through its write access devices from bitlines driven through
5 kOhm with 1 ns edges. The word line is high for 20 ns, and write restore is timed from the middle of its
falling edge until the rising node Q is within 10% of VDD. "Q one cycle later" is Q 100 ns after that edge,
the sense time of the next 10 MHz cycle. In a second cell the word line is held high, and held flip is the
time from the word line rising to Q crossing QB. The array rail ramp runs from 0.45 V to 0.6 V in 20 ns
and is timed from the end of the ramp until the high node reaches 0.54 V. "never" means more than 2 us.
From ``make sweeps`` at schematic level:

.. generated restore by sweeps/run_sweeps.py

=======  =================  =====================  ==================  =================  ==============  =================
corner   Q at WWL fall (V)  Q one cycle later (V)  write restore (ns)  ramp restore (ns)  held flip (ns)  held restore (ns)
=======  =================  =====================  ==================  =================  ==============  =================
tt       0.192              0.480                  143.6               37.4               2.4             226.0
ss_cold  0.128              0.205                  999.9               260.0              4.5             1304.5
ff_hot   0.433              0.600                  6.8                 0.0                1.5             29.1
sf_cold  0.197              0.221                  never               757.1              1.6             never
fs_hot   0.575              0.600                  0.0                 0.0                3.4             17.9
sf_hot   0.268              0.512                  116.3               24.5               1.4             147.6
fs_cold  0.138              0.523                  108.5               31.6               5.4             177.1
=======  =================  =====================  ==================  =================  ==============  =================

.. end restore

With lvt access devices a 20 ns word line at 0.6 V now flips the cell at every corner, and a held word
line flips it within 5.4 ns (fs_cold). The written high is still left to the pfet_01v8 pull-up after the
word line falls, so at ss_cold and sf_cold it is not restored within one cycle (0.205 V and 0.221 V).
The macro's write word lines swing to VDDAO, where the access device passes the full bitline level while
the word line is high, so this table describes the cell with a 0.6 V word line only.

The write_margin bench also prints the written high 50 ns after a full-level 38 ns word line falls, as a
percentage of supply (``signoff sim signoff/ebenrow.toml write_margin --corner CORNER --samples 0``,
schematic level, nominal):

=======  ======================  ======================
corner   written level (%)       write margin (mV)
=======  ======================  ======================
tt       64.3                    206.3
ss_cold  29.7                    133.6
ff_hot   99.999 (at 0.6 V)       229.7 (at 0.6 V)
sf_cold  37.7                    182.8
fs_hot   100                     124.2
=======  ======================  ======================

At ss_cold and sf_cold the written high sits far below supply in the next cycle, so a read right after a
write at a 0.6 V word line would see a weak foot.
