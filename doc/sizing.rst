Bitcell sizing
==============

The 8T bitcell is sized with the method of "Subthreshold 8T SRAM sizing utilizing short-channel Vt
roll-off and inverse narrow-width effect" (sections 2.1 to 2.3), carried over to SKY130. The cross-coupled
pair is held at 0.45 V in power-down, so its devices run far below threshold, where short-channel Vt
roll-off and the inverse narrow-width effect (INWE) move drain current by large factors. We sweep the kit's
devices to find a sane pull-down to pull-up ratio and a low pull-down current, and we check the netlisted
cell for hold SNM, write and restore at every corner.

Every table between ``generated`` markers is written by ``sweeps/run_sweeps.py`` (``make sweeps``) and
must not be edited by hand. The script runs ngspice on single devices (device level) and on the netlisted
bitcell (schematic level) at tt 27 C, ss 0 C, ff 70 C, sf 0 C and fs 70 C, plus sf 70 C and fs 0 C. The
kit names its skewed corners pfet first, so sf is a fast nfet with a slow pfet. Device currents are taken
with \|VGS\| = \|VDS\| unless noted, with the cell's junction areas. Raw results are in
``build/sweeps/*.csv``.

Chosen sizes
------------

======================  =========  ============  ======  ==================================================
device                  model      W (um)        L (um)  reason
======================  =========  ============  ======  ==================================================
pull-up MPUL, MPUR      pfet_01v8  0.42          0.25    minimum width keeps writing possible, L 0.25 gives
                                                         the best worst-corner hold SNM
pull-down MPDL, MPDR    nfet_01v8  1.0           0.25    L matches the pull-up, W 1.0 sits in the INWE
                                                         current dip, with a larger area for matching
write access MAL, MAR   nfet_01v8  0.42          0.25    minimum width, L 0.25 is the current peak of the
                                                         reverse short-channel effect
read stack MAB, MNB     nfet_01v8  1.0 (nf 2)    0.25    two 0.5 um fingers at the narrow-width current
                                                         peak, L 0.25 gives the most read current at ss_cold
======================  =========  ============  ======  ==================================================

Every device in the cell is at L 0.25. The pair went from L 0.2 to 0.25 for hold SNM at fs_hot, and the
write access devices went from L 0.15 to 0.25 for drive current. What remains open is the conflict between
restoring a written node at sf_cold and writing at fs_hot, described in the last section.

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
tt       139           152           168          186           179          158           113          168           179          173          178
ss_cold  155           152           169          172           146          122           74           158           178          174          178
ff_hot   115           136           149          174           184          172           130          160           163          155          160
sf_cold  158           155           145          125           92           69            33           133           125          139          139
fs_hot   39            64            83           118           158          180           181          60            90           85           102
=======  ============  ============  ===========  ============  ===========  ============  ===========  ============  ===========  ===========  ===========

.. end snm

Short pairs lose at fs_hot (weak nfet against a strong pfet), long pairs at sf_cold. The worst corner is
fs_hot up to L 0.25 and sf_cold beyond, so the worst-corner SNM peaks at L 0.25:

* L 0.2 gives 83 mV at fs_hot.
* L 0.25 gives 118 mV at fs_hot, while sf_cold falls to 125 mV.
* L 0.3 gives 92 mV at sf_cold.

The first cut used L 0.2. Its hold_snm sign-off run (``make signoff``, schematic level, minimum of 40
mismatch samples) gave 57.4 mV at fs_hot, below the 60 mV limit, which is why the pair was lengthened to
0.25.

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
them strongest there. That argument does not hold in SKY130. The reverse short-channel effect makes
nfet_01v8 at L 0.15 the weakest length, and at W 0.42 the current peaks at L 0.25. Currents in nA at
0.6 V, from ``make sweeps`` at device level:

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

At tt the W 0.42 device carries 100 nA at L 0.15 and 309 nA at L 0.25, and at ss_cold 6.9 nA against
62.8 nA. We keep the minimum width for area. A W 0.6 device would add current at the slow corners, but it
does not settle the fs_hot write below.

Writing pits the access nfet against the pull-up pfet. Pull-up pfet_01v8 W 0.42 L 0.25 against the access
nfet_01v8 W 0.42 at L 0.15 and L 0.25, at 0.6 V, from ``make sweeps`` at device level:

.. generated fight by sweeps/run_sweeps.py

=======  ============  ==================  ========  ==================  ========
corner   pull-up (nA)  access L 0.15 (nA)  ratio     access L 0.25 (nA)  ratio
=======  ============  ==================  ========  ==================  ========
tt       9.66          100                 10.4      309                 32
ss_cold  1.57          6.9                 4.4       62.8                40
ff_hot   85.3          718                 8.42      1.24e+03            14.6
sf_cold  0.496         691                 1.39e+03  1.01e+03            2.03e+03
fs_hot   210           19.7                0.0938    125                 0.595
sf_hot   12            1.63e+03            136       1.99e+03            165
fs_cold  15.5          2.14                0.138     28.8                1.86
=======  ============  ==================  ========  ==================  ========

.. end fight

The longer access device gains about a factor of six at fs_hot, but it still carries only 0.6 times the
pull-up current there (125 nA against 210 nA). Even W 0.6 at L 0.25 (180 nA) stays below the pull-up.

Read stack
----------

The letter sets the read stack length for leakage into the shared VGND (section 2.2). We set it for read
current at ss_cold, and the W 0.42 rows of the access table show the same peak at L 0.25. The stack
uses two 0.5 um fingers per device to sit at the narrow-width current peak. Two 0.6 um fingers at L 0.18
or L 0.25 have no valid model bin in the kit and stop ngspice. Stack current with both gates and the
read bitline at 0.6 V (two nfet_01v8 W 1.0 nf 2 L 0.25 in series), from ``make sweeps`` at device level:

.. generated read by sweeps/run_sweeps.py

=======  ===========================
corner   stack current at 0.6 V (nA)
=======  ===========================
tt       375
ss_cold  164
ff_hot   926
sf_cold  672
fs_hot   269
sf_hot   1.42e+03
fs_cold  76.5
=======  ===========================

.. end read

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
tt       1.02e-09        1.88e-14           9.48e-14              5.44e+04      1.08e+04
ss_cold  1.24e-10        1.09e-15           5.94e-15              1.14e+05      2.09e+04
ff_hot   1.13e-08        6.51e-13           2.95e-12              1.73e+04      3.83e+03
sf_cold  3.08e-11        8.71e-15           1.2e-13               3.53e+03      256
fs_hot   2.64e-08        2.23e-13           2.75e-13              1.18e+05      9.62e+04
sf_hot   1.51e-09        1.2e-12            7.86e-12              1.26e+03      192
fs_cold  1.36e-09        4.64e-16           1.29e-15              2.93e+06      1.06e+06
=======  ==============  =================  ====================  ============  =========

.. end hold

The pull-up exceeds each off current by more than two decades at every corner. The worst case is sf_hot,
where the on current is 1260 times the pull-down leakage and 192 times the access leakage (about 170 times
their sum). The write access device at L 0.25 leaks more than one at L 0.15 would, for the same reason
that it drives more. The pull-up itself moves by almost three decades between sf_cold and fs_hot, and this
sets the restore problem below. The off currents are taken with gmin lowered to 1e-16 S, since the
default gmin alone would carry 0.45 pA.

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
tt       0.126              0.358                  223.2               29.8               7.6             212.1
ss_cold  0.036              not written            not written         210.4              36.0            1273.1
ff_hot   0.448              0.600                  5.8                 0.0                2.4             26.6
sf_cold  0.158              0.171                  never               615.8              2.6             never
fs_hot   0.065              not written            not written         0.0                38.9            55.5
sf_hot   0.250              0.521                  109.1               19.1               1.6             129.9
fs_cold  0.020              not written            not written         24.1               101.0           266.3
=======  =================  =====================  ==================  =================  ==============  =================

.. end restore

Restore and write make opposite demands on the pull-up:

* At tt the 20 ns word line flips the cell, but Q is at only 0.126 V when the word line falls and needs
  223 ns to reach 0.54 V. One cycle later Q is at 0.358 V. A word written one cycle earlier at 10 MHz is
  therefore not yet readable at tt, because the rising node (the gate of MNB) is only partly restored.
* At sf_cold the pull-up carries 0.5 nA at 0.6 V, and a written 1 does not reach 0.54 V within 2 us. Even
  the rail ramp from retention takes 616 ns to restore the high node.
* At ss_cold, fs_hot and fs_cold the 20 ns word line does not flip the cell. With the word line held,
  the flip takes 36 ns, 39 ns and 101 ns, against a shortest CLK high time of 40 ns. At fs_hot the
  access device carries only 0.6 times the pull-up current (fight table).

No static pull-up choice serves both sf_cold restore and fs_hot writing. The same pfet sets both, and a
change of its length or width moves its current at both corners alike. Restore at sf_cold needs a much
stronger pull-up, while writing at fs_hot needs one weaker than the access device, which carries 125 nA
there against the pull-up's 210 nA.

A boosted write word line is the candidate fix. Driven above VDD, the access device would overpower the
pull-up at fs_hot and pass a full high level, so the written node would be pulled to the rail by the
bitline instead of being left to the pull-up. The letter mentions this technique with its power penalty
(section 2.3). It is not built.
