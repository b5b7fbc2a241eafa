Bitcell sizing
==============

The 8T bitcell is sized with the method of "Subthreshold 8T SRAM sizing utilizing short-channel Vt
roll-off and inverse narrow-width effect" (sections 2.1 to 2.3), carried over to SKY130. The cross-coupled
pair is held at 0.45 V in power-down, so its devices run far below threshold, where short-channel Vt
roll-off and the inverse narrow-width effect (INWE) move drain current by large factors. We sweep the kit's
devices to find where these effects give a sane pull-down to pull-up ratio and a low pull-down current,
and we check the resulting cell for hold SNM, write and restore at every corner.

Every table below between ``generated`` markers is written by ``sweeps/run_sweeps.py`` (``make sweeps``,
schematic and device level). It runs ngspice on single devices and on the netlisted bitcell at the
corners tt 27 C, ss 0 C, ff 70 C, sf 0 C and fs 70 C, plus sf 70 C and fs 0 C. The kit names its skewed
corners pfet first, so sf is a fast nfet with a slow pfet. Device currents are taken with
\|VGS\| = \|VDS\| unless noted, on single-finger devices with the cell's junction areas. Raw results
are in ``build/sweeps/*.csv``.

Chosen sizes
------------

======================  =========  ======  ======  ==================================================
device                  model      W (um)  L (um)  reason
======================  =========  ======  ======  ==================================================
pull-up MPUL, MPUR      pfet_01v8  0.42    0.2     minimum width keeps writing possible; L sets the
                                                   pull-down to pull-up ratio through roll-off
pull-down MPDL, MPDR    nfet_01v8  1.0     0.2     L matches the pull-up; W sits in the INWE current
                                                   dip at L 0.2
write access MAL, MAR   nfet_01v8  0.42    0.15    minimum size
read stack MAB, MNB     nfet_01v8  1.2     0.18    two fingers; sized for read, not covered here
======================  =========  ======  ======  ==================================================

The sweeps below support the pull-down width. They also show that a pair length of 0.25 um balances
the hold SNM over the corners better than 0.2 um, and that the write access device at its minimum
length is the weakest choice in this kit.

Pair length and short-channel roll-off
--------------------------------------

The pfet_01v8 gains strongly at short length (its threshold rolls off), while the nfet_01v8 is weakest
at L 0.15 and gains towards L 0.25 (reverse short-channel effect). The ratio of a W 1.0 pull-down to a
W 0.42 pull-up therefore climbs steeply with length.

.. figure:: img/sweep_ratio_vs_length.png

   Pull-down (nfet_01v8 W 1.0) to pull-up (pfet_01v8 W 0.42) current ratio against the common length.
   Run: ``make sweeps`` (``python3 sweeps/run_sweeps.py``), device level. The dotted line is 2.5.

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
0.6   sf_cold  236.85  434.51  570.39  856.40  1711.30  4568.73  12439.17  24716.43
0.6   fs_hot   0.09    0.22    0.35    0.82    2.05     6.09     18.83     59.18
====  =======  ======  ======  ======  ======  =======  =======  ========  ========

.. end ratio

At tt and 0.45 V the ratio passes 2.5 between L 0.2 and L 0.25, as the letter's 140 nm point did in
90 nm CMOS. The skewed corners spread it by more than three decades, because pfet_01v8 at 0.45 V is
several hundred millivolts below threshold and the kit's sf and fs skews move that threshold.
The tt ratio alone does not pick the length. We therefore compare the nominal hold SNM of the cell
with its pair length and pull-down width changed (pull-up W 0.42 throughout), at 0.45 V:

.. generated snm by sweeps/run_sweeps.py

=======  ============  ============  ===========  ============  ===========  ============  ===========  ============  ===========  ===========  ===========
corner   L 0.15 W 1.0  L 0.18 W 1.0  L 0.2 W 1.0  L 0.25 W 1.0  L 0.3 W 1.0  L 0.35 W 1.0  L 0.5 W 1.0  L 0.2 W 0.42  L 0.2 W 0.6  L 0.2 W 0.8  L 0.2 W 1.5
=======  ============  ============  ===========  ============  ===========  ============  ===========  ============  ===========  ===========  ===========
tt       139           152           168          186           179          158           113          168           179          173          178
ss_cold  155           152           169          172           146          122           74           158           178          174          178
ff_hot   115           136           149          174           184          172           130          160           163          155          160
sf_cold  158           155           145          125           92           69            33           133           125          139          139
fs_hot   39            64            83           118           158          180           181          60            90           85           102
=======  ============  ============  ===========  ============  ===========  ============  ===========  ============  ===========  ===========  ===========

.. end snm

Short pairs lose at fs_hot (weak nfet against a strong pfet), long pairs at sf_cold. The worst corner is
best near L 0.25.

Pull-down width and the inverse narrow-width effect
---------------------------------------------------

.. figure:: img/sweep_nfet_width.png

   nfet_01v8 drain current against width at 0.45 V. Run: ``make sweeps``
   (``python3 sweeps/run_sweeps.py``), device level.

At L 0.2 the nfet_01v8 current peaks near W 0.6 and falls to a dip near W 1.0 before it grows with width.
At L 0.15 there is no dip at any corner. Currents in nA at 0.45 V:

.. generated width by sweeps/run_sweeps.py

=======  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========
corner   L     W 0.42  W 0.5  W 0.6  W 0.7  W 0.8  W 0.9  W 1.0  W 1.2  W 1.5  W 2.0  dip at W
=======  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========
tt       0.15  1.78    2.62   3.53   4.51   5.24   5.8    6.27   8.83   12.7   19.3   none
tt       0.2   4.46    7.39   8.36   6.85   5.92   5.33   4.96   6.33   8.41   11.9   1.0
ss_cold  0.15  0.0388  0.17   0.423  0.529  0.595  0.639  0.673  0.959  1.52   2.52   none
ss_cold  0.2   0.329   0.773  1.43   1.08   0.89   0.781  0.715  0.903  1.34   2.1    1.0
ff_hot   0.15  30.1    27.2   34.3   39.5   43.2   46     49.1   68.8   94.8   139    none
ff_hot   0.2   48.4    63.3   55.5   49     44.7   41.7   40     49.5   60.2   78.1   1.0
sf_cold  0.15  16      15     14.3   14.8   14.7   14.4   14.2   17.2   21.4   28.4   none
sf_cold  0.2   24.3    27.4   24.1   17.2   13.3   11     9.54   10.6   12.4   15.6   1.0
fs_hot   0.15  0.474   1.01   1.79   2.71   3.56   4.34   5.06   8.06   13     22.1   none
fs_hot   0.2   1.57    3.67   5.23   4.97   4.81   4.74   4.74   6.76   9.94   15.4   1.0
=======  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========

.. end width

A pull-down of W 1.0 carries no more current than one of W 0.42 to 0.5 at tt, while its larger area
lowers its mismatch. This is the letter's argument for its pull-down width.

Write access
------------

The letter uses minimum-length write access devices, since roll-off makes them strongest there. In
SKY130 the reverse short-channel effect makes nfet_01v8 at L 0.15 the weakest length. Currents in nA at
0.6 V:

.. generated access by sweeps/run_sweeps.py

=======  ====  ======  ========  ========  ========  ========  =====  =====  =====
corner   W     L 0.15  L 0.18    L 0.2     L 0.25    L 0.3     L 0.4  L 0.6  L 1.0
=======  ====  ======  ========  ========  ========  ========  =====  =====  =====
tt       0.42  100     123       198       309       283       201    152    150
tt       0.6   169     279       315       329       325       253    199    193
ss_cold  0.42  6.9     7.28      32.2      62.8      60.9      48.2   44.3   52.5
ss_cold  0.6   34.6    70.7      88.5      106       101       77.5   66     69.7
ff_hot   0.42  718     857       961       1.24e+03  1.09e+03  727    479    403
ff_hot   0.6   826     1.06e+03  1.14e+03  1.05e+03  1e+03     783    576    510
sf_cold  0.42  691     552       772       1.01e+03  811       495    320    277
sf_cold  0.6   656     830       861       786       710       499    352    308
fs_hot   0.42  19.7    31.2      61.5      125       131       110    95.6   102
fs_hot   0.6   61.5    124       151       180       194       168    145    149
=======  ====  ======  ========  ========  ========  ========  =====  =====  =====

.. end access

Writing pits the access nfet against the pull-up pfet. At 0.6 V:

.. generated fight by sweeps/run_sweeps.py

=======  ============  ==================  ======  ==================  =======
corner   pull-up (nA)  access L 0.15 (nA)  ratio   access L 0.25 (nA)  ratio
=======  ============  ==================  ======  ==================  =======
tt       22.2          100                 4.5     309                 13.9
ss_cold  2.89          6.9                 2.39    62.8                21.7
ff_hot   232           718                 3.09    1.24e+03            5.35
sf_cold  0.918         691                 753     1.01e+03            1.1e+03
fs_hot   534           19.7                0.0369  125                 0.234
sf_hot   20.6          1.63e+03            79.5    1.99e+03            96.7
fs_cold  51.6          2.14                0.0416  28.8                0.559
=======  ============  ==================  ======  ==================  =======

.. end fight

Current per um of width of the threshold flavours at 0.6 V, W 1.0:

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

A stored 1 is held by the pull-up against the off pull-down of the same node and, when a write bitline
is low, the off write access device. Currents at 0.45 V (on: \|VGS\| = \|VDS\| = 0.45 V; off: VGS = 0,
VDS = 0.45 V):

.. figure:: img/sweep_corners.png

   Pull-up on current against the off currents at 0.45 V by corner. Run: ``make sweeps``
   (``python3 sweeps/run_sweeps.py``), device level.

.. generated hold by sweeps/run_sweeps.py

=======  ==============  =================  ====================  ============  =========
corner   pull-up on (A)  pull-down off (A)  write access off (A)  on/pull-down  on/access
=======  ==============  =================  ====================  ============  =========
tt       2.31e-09        7.36e-15           7.36e-15              3.14e+05      3.14e+05
ss_cold  2.33e-10        3.95e-16           6.81e-17              5.89e+05      3.42e+06
ff_hot   2.93e-08        3.49e-13           1.13e-12              8.4e+04       2.58e+04
sf_cold  6.14e-11        3.4e-15            2.03e-14              1.81e+04      3.03e+03
fs_hot   7.06e-08        1.64e-13           7.95e-14              4.29e+05      8.88e+05
sf_hot   2.59e-09        7.27e-13           2.21e-12              3.56e+03      1.17e+03
fs_cold  4.16e-09        1.59e-16           8.09e-17              2.62e+07      5.15e+07
=======  ==============  =================  ====================  ============  =========

.. end hold

The pull-up holds the node by three decades or more at every corner, so retention is safe. The pull-up
itself moves by about three decades between sf_cold and fs_hot, and this sets the restore problem below.
The off currents are taken with gmin lowered to 1e-16 S, since the default gmin alone would carry 0.45 pA.

Restore and write at 0.6 V
--------------------------

The netlisted bitcell is written through its write access devices from bitlines driven through 5 kOhm
with 1 ns edges, at 0.6 V. The word line is high for 20 ns (write restore is timed from the middle of
its falling edge until the rising node is within 10% of VDD), or held high (held flip is the time from
the word line rising to Q crossing QB). The array rail ramp runs from 0.45 V to 0.6 V in 20 ns and is
timed from the end of the ramp until the high node reaches 0.54 V. "never" means more than 2 us.

.. generated restore by sweeps/run_sweeps.py

=======  =================  ==================  =================  ==============  =================
corner   Q at WWL fall (V)  write restore (ns)  ramp restore (ns)  held flip (ns)  held restore (ns)
=======  =================  ==================  =================  ==============  =================
tt       0.126              223.2               29.8               7.6             212.1
ss_cold  0.036              not written         210.4              36.0            1273.1
ff_hot   0.448              5.8                 0.0                2.4             26.6
sf_cold  0.158              never               615.8              2.6             never
fs_hot   0.065              not written         0.0                38.9            55.5
sf_hot   0.250              109.1               19.1               1.6             129.9
fs_cold  0.020              not written         24.1               101.0           266.3
=======  =================  ==================  =================  ==============  =================

.. end restore

Restore and write pull the pull-up in opposite directions. At sf_cold the pull-up is so weak that a
written 1 takes about 2 us to reach 0.54 V, and at fs_hot it is so strong that the access device cannot
flip the cell at all. Note that a 20 ns word line does not write the cell at tt or ss_cold either.
