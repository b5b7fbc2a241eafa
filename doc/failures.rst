Design failures
===============

Each entry says what failed, why, what we changed and which run showed it. Runs named ``signoff sim`` were
run one bench at one corner; ``make sweeps`` is the device and cell sweep of ``sweeps/run_sweeps.py``.

Read stack with no model bin
----------------------------

- Failed: the first bitcell (read stack nfet_01v8 W 1.2 um, two fingers, L 0.18 um) stopped ngspice at tt,
  ss, sf and fs with "Pclm is not positive". At L 0.25 um the same width stopped with "Drout is negative".
- Cause: the kit's nfet_01v8 bins give a broken parameter set for 0.6 um fingers at these lengths.
- Fix: two fingers of 0.5 um (W 1.0, nf 2) at L 0.25, which load at every corner.
- Run: first ``make sweeps`` on the first cell; a W and L scan of two-finger devices at five corners.

Hold SNM at fs_hot with a 0.2 um pair
-------------------------------------

- Failed: with the pair at L 0.2 um the hold SNM fell to 57.4 mV at fs_hot in the first
  ``signoff run`` (40 samples, limit 60 mV), and to 49.9 mV in a separate 12-sample check.
- Cause: at fs (slow nfet, fast pfet) and 70 C the 0.2 um pull-up is 14 times stronger than the pull-down
  at 0.45 V, so the butterfly is skewed.
- Fix: pair length 0.25 um. The sweep gives a worst nominal SNM of 118 mV (fs_hot) against 83 mV.
- Run: ``signoff run signoff/ebenrow.toml`` (first run), ``make sweeps`` SNM table.

Write access at minimum length cannot write in 20 ns
----------------------------------------------------

- Failed: with write access devices of W 0.42, L 0.15 a 20 ns word line did not write the cell at tt, and
  a held word line never flipped it at fs_hot.
- Cause: the reverse short-channel effect makes nfet_01v8 at L 0.15 the weakest length in this kit (100 nA
  at tt and 0.6 V against 309 nA at L 0.25; 6.9 against 62.8 nA at ss_cold). The letter's reason for
  minimum length, roll-off, does not hold here.
- Fix: write access W 0.42 (minimum), L 0.25, the length of the current peak. A held word line now flips the
  cell in 7.6 ns at tt and 38.9 ns at fs_hot.
- Run: ``make sweeps`` restore table, before and after.

Kit standard cells cannot drive 0.6 V inputs
--------------------------------------------

- Failed: sky130_fd_sc_hd__buf_2 on a 0.6 V rail needs about 100 to 150 ns for a rising output at tt and
  about 900 ns at sf_cold, so the benches could not clock the macro at 10 MHz.
- Cause: every pull-up in the hd library is pfet_01v8_hvt, far below threshold at 0.6 V.
- Fix: the 0.6 V inputs are driven by ``bench_buffer`` (``benches/bench_cells.spice``), two inverters of
  lvt devices that stand in for the chip's own 0.6 V logic. The 1.8 V sequencer controls still come through
  sky130_fd_sc_hd__buf_2 on VDDAO, and every Q is loaded by a sky130_fd_sc_hd__inv_1 on VDD.
- Run: unit transients of the periphery cells at tt and sf_cold.

Write bitline precharge fed the collapsed periphery rail
--------------------------------------------------------

- Failed: with WBL and WBLB precharged from VDDP, a write bitline held at 0.45 V in power-down fed the
  collapsed VDDP through the precharge device, 3.9 uA a column at ff_hot, and WBL sagged to 0.27 V.
- Cause: the precharge pfet's source and well sat on VDDP.
- Fix: the write bitline precharge runs from VDDA. The column now draws 0.055 nA from VDDA in power-down.
- Run: power-down unit transient of sram_precharge_write at ff_hot.

Cold start stalled with the always-on rail ramping
--------------------------------------------------

- Failed: a macro run that ramped VDDAO, VDD and VDDA together from zero crawled at sub-picosecond steps near
  90 ns and was stopped after 30 minutes.
- Cause: not isolated. The run goes through with VDDAO already up, and the stall sits where the 1.8 V
  controls and the 0.6 V rails come up together.
- Fix: the benches bring VDDAO up first (0 to 100 ns) and then VDD and VDDA (150 to 250 ns), as the chip's
  always-on domain does.
- Run: ``signoff sim signoff/ebenrow.toml macro_rw --corner tt`` (time-out), then a 95 ns cut of the same
  deck with VDDAO steady.

Input hold time shorter than the latch closing
----------------------------------------------

- Failed: macro_rw at tt read 56 bits wrong, and the read bench read the checkerboard word from the wrong
  row.
- Cause: the benches changed A, WE and D 5 ns after the rising CLK, while the input latches close about 10 ns
  after it at tt (CLK buffer, LATN, LATD). The next address ran through the open latch and moved the
  predecoded row in the middle of the access.
- Fix: the inputs now change 30 ns after the rising CLK, and the port table gives a 30 ns hold time. The read
  and write strobes are also gated by LATN, so no word line can rise before the latches have closed.
- Run: ``signoff sim signoff/ebenrow.toml read --corner tt`` with the row-select and latch nodes saved.

VGND fall couples into the read foot
------------------------------------

- Failed: the checkerboard read at tt was 14 ns slower than the all-discharge read.
- Cause: VGND of the newly selected pair fell only after the rising CLK. Its 0.6 V step couples through the
  read foot's gate and pulls every stored 1 of the pair down by about 60 mV, and the 0.25 um pull-up takes
  tens of ns to restore it, so the read stack starts weak.
- Fix: the VGND select no longer waits for the RD strobe. It follows a static read-mode signal (RM) and the
  latched address, so VGND falls during the low phase. The checkerboard read is still slower than the
  all-discharge read, and the macro's function benches run a 140 ns cycle with 70 ns of CLK high.
- Run: ``signoff sim signoff/ebenrow.toml read --corner tt`` with VGND, RWL and the cell nodes saved.

Read path too slow for 50 ns of CLK high at 0.6 V
--------------------------------------------------

- Failed: at tt the far column's Q rose 46.6 to 53.6 ns after CLK (limit 40 ns), so reads at 10 MHz with
  50 ns high failed.
- Cause: about 9 ns from CLK to the read word line through four stages of lvt logic at 0.6 V, about 30 ns for
  the read bitline (about 40 fF effective) to reach the sense trip, and about 8 ns through the sense, Q latch
  and buffer.
- Fix: partial. The sense pull-up was widened (trip 422 mV at tt, was 390 mV), the RBL precharge device was
  narrowed, the Q latch and buffer were widened. The function benches run 70 ns of CLK high; the power bench
  keeps 10 MHz. The access row is still pending.
- Run: ``signoff sim signoff/ebenrow.toml read --corner tt``.

Wake-up with CLK held high stops at ss_cold
-------------------------------------------

- Failed: the wake_clk_high run at ss_cold stops at 252.5 ns with "Timestep too small", 31 ns after HDR_N
  turns the header on and before WL_EN is released at 300 ns, so neither of its rows gets a figure. The
  word-line row was not on the pending list, and the last CI run on record failed its spec check; the part of
  that run's output that we read does not name the failing row.
- Cause: not found yet. Gear integration stops at the same time (252.5 ns), so it is not trapezoidal
  ringing; the wake benches with CLK low pass the same release at ss_cold. A copy of the deck stopped at
  262 ns with every node saved shows, in all 16 columns at once, the Q output and the sense latch node QB
  crossing over slowly while the sense clock SCLK is still rising: at 252.5 ns Q is 0.191 V and QB 0.171 V,
  VDDP is already 0.599 V, SCLK has crept from 0.25 V at 240 ns to 0.588 V, and the time step has fallen to
  5e-14 s. In the control cell, sclk_n (the inverse of CLK) is still 0.18 V at 240 ns and 0.06 V at 252 ns
  with CLK and VDDP both at 0.6 V, so it falls slowly. The inverter that drives sclk_n has
  2 um devices and its load is the SCLK driver's 16 um and 12 um gates, a fanout of about 14, with the SCLK
  driver's gate-to-drain capacitance coupling SCLK's rise back onto it. This is our first suspect for the slow
  SCLK; we have not yet shown that it, or anything else, causes the stop.
- Fix: none yet. Both rows of the bench are pending with this reason. Next step: taper the SCLK driver chain
  (a wider first inverter) and run wake_clk_high and read at ss_cold again.
- Run: ``signoff sim signoff/ebenrow.toml wake_clk_high --corner ss_cold`` (trapezoidal), and the same deck
  with ``.options method=gear``, and with ``.save all`` up to 262 ns, in a scratch configuration.

Read bench times out at the hot corners
---------------------------------------

- Failed: the read runs at ff_hot, fs_hot and sf_hot print their initial solution within 2 minutes and then
  give no figure within the bench's 45 minutes, so signoff ends them; the same bench finishes in 5 to 12
  minutes at tt, ss_cold and sf_cold.
- Cause: not found yet; we have not profiled a hot-corner run.
- Fix: none yet. The read access and separation rows are pending at every corner, with this reason.
- Run: the clean-clone CI run of this work (``.ci/run``), read at ff_hot, fs_hot and sf_hot.
