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
- Fix: the SCLK driver chain was tapered (first inverter pfet W 6, nfet W 3) with the rest of the row path.
  The clean-clone CI run of the revised design goes through to the end at ss_cold, and the word-line row is
  met at 10.4 mV; its data row fails with the other ss_cold reads. Which change removed the stop was not
  isolated.
- Run: ``signoff sim signoff/ebenrow.toml wake_clk_high --corner ss_cold`` (trapezoidal), and the same deck
  with ``.options method=gear``, and with ``.save all`` up to 262 ns, in a scratch configuration.

Read bench times out at the hot corners
---------------------------------------

- Failed: the read runs at ff_hot, fs_hot and sf_hot print their initial solution within 2 minutes and then
  give no figure within the bench's 45 minutes, so signoff ends them; the same bench finishes in 5 to 12
  minutes at tt, ss_cold and sf_cold.
- Cause: not found then; see "Hot-corner read stall" below for the profile.
- Fix: none in that landing; the revised circuits run through (below).
- Run: the clean-clone CI run of this work (``.ci/run``), read at ff_hot, fs_hot and sf_hot.

Write margin at fs_hot after three attempts
-------------------------------------------

- Failed: with lvt write access devices the cell writes at every corner, but the 40-sample write margin at
  fs_hot stays below 100 mV: 84.4 mV (pull-up L 0.3, access L 0.5), 91.4 mV (pull-up L 0.3, access
  L 0.7) and 93.8 mV (pull-up L 0.31, access L 0.7). One sample of 40 sets each figure.
- Cause: one pull-up length sets both rows. Pull-ups of L 0.32 and longer lose hold SNM at sf_cold
  (58.4 mV at L 0.32, limit 60 mV), and at L 0.3 to 0.31 a single mismatch draw holds the write figure
  under 100 mV.
- Fix: none within the cell. The sizing that holds data stays (pull-up L 0.3, access lvt W 0.42 L 0.7,
  hold 68.5 mV at sf_cold, write 133.6 mV at sf_cold and 91.4 mV at fs_hot). The row stays pending with
  these three attempts. The macro itself writes through the 1.8 V word line.
- Run: ``signoff sim signoff/ebenrow.toml write_margin --corner fs_hot --samples 40`` on each candidate,
  and ``hold_snm --corner sf_cold --samples 40`` (``doc/sizing.rst``, pull-up length).

Replica load out of the model bins
----------------------------------

- Failed: the first word-line run at ss_cold stopped with "could not find a valid modelname" for the
  replica word line's load, an nfet_01v8_lvt of W 16.8 in 40 fingers.
- Cause: 0.42 um fingers round just below the bin's minimum width.
- Fix: W 16.84, so each finger is 0.421 um.
- Run: the word-line bench at ss_cold (``benches/word_line.sp``).

xschem copied the level shifter into the control netlist
--------------------------------------------------------

- Failed: build/xschem/sram_control.spice held a second copy of the sram_level_shifter subcircuit.
- Cause: xschem descends into a symbol of type subcircuit and writes its netlist inline.
- Fix: the shifter's symbol is of type primitive with an explicit format line.
- Run: ``make netlists``.

Input latches too slow at ss_cold
---------------------------------

- Failed: in the first word-line run at ss_cold the write enable and the latched address took 40 to 50 ns
  after their inputs, so a read cycle ran as a write.
- Cause: the latch inputs were series nfet_01v8_lvt of W 1 at L 0.15, about 0.1 uA at ss_cold, and the
  level shifters add about 30 fF to each latched address bit.
- Fix: every 0.6 V nfet of the control, predecoders and row drivers at L 0.35, latch inputs widened.
- Run: the word-line bench at ss_cold with the latch nodes saved.

Wrong row written at ss_cold
----------------------------

- Failed: row 1 was written briefly in the cycle that writes row 0.
- Cause: the address latch reopened only 5 ns before the rising CLK, behind the chain WR fall, level
  shifter, write word line off, WLOFF and LATN, so the latched address moved after the rising CLK.
- Fix: stronger RD and RWL off edges, latch outputs and WLOFF chain. The latch still reopens about 31 ns
  after the falling CLK at ss_cold, which is in the open items of the row path.
- Run: the word-line bench at ss_cold.

Q latch at sf_cold under mismatch
---------------------------------

- Failed: in a first cut of the re-centred sense, sample 16 at sf_cold held Q at 0.54 V on reads of 0.
- Cause: the Q latch input pfet had been narrowed to W 0.42 and the output buffer pfet widened to W 3.
- Fix: the latch input back to W 1.0 and the buffer pfet to W 2.0. The 20-sample run at sf_cold then read
  no bit wrong.
- Run: ``signoff sim signoff/column.toml read_column --corner sf_cold --samples 20``.

Read at ss_cold does not finish within CLK high
-----------------------------------------------

- Failed: in the column bench at ss_cold the read word line reaches half supply 13.7 ns after CLK and
  the sense output rises 32.7 ns after that, so Q has not risen when CLK falls 50 ns after it rises; in
  the word-line bench CLK to the far read word line at 90% is 27.8 ns against the 8 ns budget.
- Cause: at ss_cold and 0.6 V both lvt devices of the sense inverter are below threshold near its trip
  point (267.7 mV below VDDP), so the read bitline must fall far before SO moves; and the row path has
  five stages of 0.6 V logic after the rising CLK (CLK buffer, LATN, a series NAND3, RD, RWLN).
- Fix: none yet. The separation 40 ns after the rising CLK meets its row at ss_cold (338 mV minimum of
  20 samples), but access and data at ss_cold stay pending.
- Run: ``signoff sim signoff/column.toml read_column --corner ss_cold --samples 20 --at vdd=0.6``, the
  word-line bench at ss_cold.

Hot-corner read stall
---------------------

- Failed: the read bench at ff_hot, fs_hot and sf_hot gave no figure within 45 minutes. A copy of the
  ff_hot deck on the previous netlists, run to 1.6 ns with every node saved, took 172 accepted points
  and 10,253 Newton iterations (about 60 a point), with the step cut to 1 to 30 ps again and again. The
  nodes that moved were the BSIM4 body nodes of the write-bitline precharge devices, the write drivers
  and the control's precharge driver, and the write bitlines, all at 10 nV to 10 uV.
- Cause: not isolated. A largest step of 0.05 ns, ``itl4=100``, ``bypass=0`` and ``cshunt=1e-18`` each
  left the stall in place, and so did the re-sized header alone in the old netlist. The same deck run
  only to 3 ns did not stall, so the step history matters.
- Fix: with the revised cell, sense, header and row path the ff_hot read runs through in 11.5 minutes.
  Which change removed the stall was not found.
- Run: ngspice on copies of the ff_hot read deck in a scratch folder (``rusage``, ``write`` of all
  nodes), then ``signoff sim signoff/ebenrow.toml read --corner tt,ff_hot``.

Initial conditions on the extracted column
------------------------------------------

- Failed: the first read run on the extracted column stopped with ".ic syntax error" on
  ``v(xmacro.xcol0.xcell0.q)``.
- Cause: the extracted column is flat, so its nets are named ``xcell0_q`` and ``xsense_so``; signoff maps
  schematic names only one level down, on the drawn cell itself.
- Fix: the bench generator writes the extracted names for nets inside a column.
- Run: ``signoff sim signoff/ebenrow.toml read --corner tt``.

Column reads slower once extracted
----------------------------------

- Failed: on the extracted column the column bench reads at tt in 38.3 ns (schematic 27.0 ns), and
  at sf_cold and ss_cold Q never rises within the 50 ns of CLK high. The read bitline is also 33 mV
  short of VDDP after the precharge at sf_cold.
- Cause: the drawn periphery is 65 um tall under a 24 um array, and its wiring loads the sense's inner
  nets (QB 10.6 fF, SCLK 7.8 fF, SO 7.4 fF) and the read bitline (10.8 fF in all).
- Fix: partial. The read access device's gate now sits next to the RBL contact (0.14 um of RBL drain a
  cell against 0.49 um), the sense inverter is at L 0.35 (MSP W 3.2, MSN W 2.8), the Q latch input has its
  SO device next to QB and wider devices (2.5 um), and the RBL precharge pfet is W 1.5. The extracted
  column now reads in 25.1 ns at tt, 34.7 ns at sf_cold and 20.9 ns at fs_hot (samples 0), with no wrong
  bit in 20 samples at sf_cold and fs_hot and the read bitline back within 10 mV 19.5 ns after PCH_N falls
  at sf_cold. At ss_cold Q still does not rise on a read of 1 (one wrong bit in each of 20 samples), since
  the sense output moves only once RBL is near 0.1 V. Three recorded attempts at ss_cold, each on a copy
  of the extracted netlist: the read stack at W 2.0 (access 49.5 ns with Q rising, but write margin at
  fs_hot fell from 119.5 to 110.2 mV nominal, so it was not kept), MAB alone at W 2.0 (slower at sf_cold,
  41.0 against 39.5 ns), and the output buffer at half width (no gain, the read of 0 2 ns slower).
  The bench's own row stage gives 11.7 ns of word line at ss_cold against the plan's 8 ns.
- Run: ``signoff run signoff/column.toml``; ``signoff sim signoff/column.toml read_column --corner
  tt,ss_cold,sf_cold,fs_hot,ff_hot --samples 0 --at vdd=0.6``.

Write through a 1.8 V word line on a floating bitline
-----------------------------------------------------

- Failed: with the latched-select read path, macro_rw at tt read 56 bits wrong and the read bench read a
  freshly written word wrong in all 16 bits. The saved nodes showed the write word line rising at the
  rising CLK, about 10 ns before the write driver enable, and both write bitlines ending near ground.
- Cause: the 1.8 V word line turns the lvt access devices fully on, so the cell's own pull-down discharged
  the precharged, floating high bitline (about 15 fF) before the driver pulled the other side low. With
  the strobe fixed, the written high node still reached only 82% of VDD when the word line fell, because
  the high bitline floated and shared its charge with the cell.
- Fix: the write strobe waits for WDE, and the write driver gained two pfet_01v8_lvt pull-ups (W 2.0,
  gates DN and DL) that hold the high bitline at VDDA while the other side is pulled low.
- Run: ``signoff sim signoff/ebenrow.toml macro_rw --corner tt`` and the read bench at tt with the
  bitlines, the word line, WDE and the cell nodes saved (a copy of the deck in a scratch folder).

Written high node kicked down by the falling 1.8 V word line
------------------------------------------------------------

- Failed: with both bitlines driven, the cell was fully written while the word line was high (Q 0.600 V,
  QB 0.003 V at tt), but Q fell to 0.408 V within 2 ns of the word line's fall and the pfet_01v8 pull-up
  brought it back only to 0.485 V in the next 90 ns, so the read of that word in the next cycle was wrong.
- Cause: the word line fell from 1.8 V in well under a nanosecond through a W 2.0 nfet, so the channel
  charge of the long (L 0.7) access device and its overlap capacitance were pushed into the cell node.
- Fix: the word line's pull-down is a W 0.42, L 1.0 nfet_01v8, so the access device turns off slowly
  while the bitline is still driven and its charge drains there; the replica write word line gets the
  same device so WLOFF still follows the real line.
- Run: the read bench at tt with the cell nodes, bitlines and WWL4 saved (a copy of the deck in a scratch
  folder), then ``signoff sim signoff/ebenrow.toml read --corner tt``.

Write word line never rose at ss_cold
-------------------------------------

- Failed: once the write strobe waited for WDE, the word-line bench at ss_cold gave no write word line at
  all, so every figure of that run was void.
- Cause: WDE rose about 50 ns after the rising CLK at ss_cold, after CLK had fallen: it waits for the row
  latches to close (about 18 ns) and then passed a NAND3 of W 4 nfets in series and three stages of 2 to
  16 um into 16 write-enable gates of W 8.
- Fix: the NAND3 nfets at W 12 and the chain at 6/4, 12/12 and 48/16 um. The write word line now rises
  45.9 ns after CLK at ss_cold, so the write there has only the last 4 ns of CLK high and the word line's
  slow fall; this is tight and is to be reworked with the low-phase chain below.
- Run: ``signoff sim signoff/ebenrow.toml word_line --corner ss_cold --at vdd=0.6`` and a copy of its deck
  with WDE, LATN and the strobes saved.

Precharge does not finish at the cold corners
---------------------------------------------

- Failed: in the CI run the far read bitline is 585.9 mV (sf_cold) and 261.8 mV (ss_cold) short of VDDP at
  the rising CLK after a discharge (macro_rw), and the read bench's separation at ss_cold is 88.3 mV.
- Cause: the latched-select row path runs a long chain in the low phase (word lines off, WLOFF, latches
  open, row selects, VGND, then PCH_N), which the word-line bench puts at about 46 ns at ss_cold; the
  slow write word-line fall and the wider write enable add to it, so precharge gets little or none of the
  50 ns low phase.
- Fix: partial, in three recorded attempts on the row path (word_line, schematic, times from the falling
  CLK after a read at sf_cold). First, a lighter and faster RD rail (MPRDN W 48, fingered drains on RD
  and RD_N) with the replica read word line moved onto RD: WLOFF could not meet fs_hot, since the replica
  NOR trips near 0.3 V there. Second, the same with a CLK input buffer: CLK to the far read word line grew
  to 12.9 ns. Third, kept: PCH_N is one four-input NAND of WLOFF, RD_N, PCH_EN and WDEN in place of three
  gates, the latch enable and the WLOFF NOR are wider (the stronger replica-side nfet also moves the fs_hot
  trip below the real line's), and the row latches' pfets are narrower to lighten LATN. PCH_N now falls at
  22.7 ns (was 32.4) and the latches open at 23.7 ns (was 28.8), but selecting a new row still takes until
  36 ns. In macro_rw the far read bitline is now 123.2 mV (ss_cold) and 66.3 mV (sf_cold) short, against
  261.8 and 585.9 mV, and the cold-corner reads still fail. CLK to the far read word line grew by 0.3 to
  0.5 ns at the cold corners with the heavier RD_N driver on CLK. The next step needs a different row
  latch or a precharge that does not wait for the row selects.
- Run: the CI run of the previous landing; ``signoff sim signoff/ebenrow.toml word_line`` at every corner
  and copies of its deck with the low-phase nodes saved; the in-tree ``signoff run
  signoff/ebenrow.toml`` of this design (macro_rw).

Spurious write strobe at sf_cold
--------------------------------

- Failed: macro_rw at sf_cold held a write word line on for 74 to 167 ns while the latches or precharge
  were open (wloff_overlap), and wrote two rows at once (WWL1 and WWL15 at 680 ns).
- Cause: the low phase was so slow that the write driver enable WDE had not fallen before the next rising
  CLK, and the strobe WR is CLK and WDE, so every rising CLK fired a write of the previous cycle's address.
- Fix: the row path's low phase was shortened (below), and the WDE off edge was widened (MPWDB 2 to 8,
  MNWD1 4 to 8, MPWD2 12 to 24, MNWD3 16 to 24 um). WDE now falls 37.7 to 40.7 ns into the low phase at
  the cold corners, and macro_rw at sf_cold shows no overlap. WR stays safe only while WDE falls within
  the low phase.
- Run: ``signoff sim signoff/ebenrow.toml macro_rw --corner sf_cold --samples 0`` before and after, and a
  copy of its deck with the word lines, WDE and LATN saved.

Active power over the limit with the 1.8 V write path
-----------------------------------------------------

- Failed: the power bench at tt gives 29.1 uW against 20 uW, with every bit read right.
- Cause: 12.0 uW comes from VDDAO (level shifters, the 1.8 V predecode and the write word lines, including
  the L 0.7 access gates), and 25.7 uA flows from VDD while CLK is low after a write; the source of the
  latter is not found yet.
- Fix: none in that landing; see "Active power after the write gating" below.
- Run: the CI run (power at tt).

Bench figures that could not fail
---------------------------------

- Failed: in the CI run the wake bench gave no figure ("no such vector as i(vload_sense)"), and the read
  and wake benches marked a read that never came with a negative time, which a row with a maximum takes
  as met (read access at ss_cold and sf_cold printed -205 ns; the settled wake-up printed its first Q edge
  at 121 ns although that read had 8 wrong bits).
- Cause: the Q-load ammeter was measured but not saved; a negative sentinel does not fail an upper limit;
  and the wake figure timed the first Q edge without checking the first word's bits.
- Fix: the wake benches save the ammeter; a read that never comes, and a first wake-up read with a wrong
  bit, now count as 1 ms, so their rows fail.
- Run: the CI run; ``signoff sim signoff/ebenrow.toml wake_settled --corner ss_cold``.

Largest step of the macro decks
-------------------------------

- Failed: the step figures of the previous landing came from copies of run folders run alone with
  ``ngspice -b``, without the kit's compatibility mode that signoff gives ngspice, so they were not those
  of the sign-off runs and are dropped. Run through signoff, a 0.5 ns largest step moved word_line's write
  word-line rise by 14% and its CLK to the far read word line by 2.2% at tt, a 1 ns step moved the level
  shifter's rising delay by 13%, and 0.25 ns moved the power bench's VDDAO share by 2.7% and halved
  wake_clk_high's word-line peak at tt (table).
- Cause: these figures come from events of a few ns or less: the crowbar current of each level-shifter
  toggle at VDDAO, which the power bench integrates, the 1.8 V word-line edges, and a pulse on WWL15 about
  0.14 ns wide at half height, 7.0 ns after HDR_N falls (tt), whose peak wake_clk_high printed. A coarse
  step steps over them. The whole wake_clk_high bench at 0.025 ns did not finish within its 70 minutes at
  tt or at ss_cold.
- Fix: each deck takes the largest step that a run at half of it (or at 0.1 ns) moves by under 1% in
  every row figure at tt and at ss_cold (write_margin at its row corners sf_cold and fs_hot, and
  retention also at ff_hot): 0.5 ns for retention, wake, wake_settled, wake_clk_high, macro_full,
  macro_rw, header_drop and read_column, 0.25 ns for read and power, 0.1 ns for word_line, level_shifter
  and write_margin. macro_rw took 0.25 ns and power 0.1 ns until the runs of 2026-12-27 on this design
  (rows dated so in the table, against the CI run of 3e3902b); power was run at tt alone, its row's
  corner. The word-line peak moved to its own bench, wake_clk_high_wl: the same stimulus, now 40 ns
  earlier and stopped 1 ns after CLK falls, at 0.0125 ns until 2026-12-27 and 0.02 ns since (second
  table); at 0.05 ns it gave the whole bench's figure to 0.01%. Figures under 0.01 mV or 1 nA move by more in relative terms: macro_rw's precharge error
  at tt (0.0057 against 0.0058 mV; 0.0087 against 0.0089 mV between 0.5 and 0.25 ns), read_column's at
  tt, and the level shifter's static currents (0.01 to 0.36 nA, up to 0.02 nA apart between 0.1 and 0.05
  ns).
- Not met for two printed figures that are not rows: word_line's peak on an unselected write word line
  moves with every step (0.5 to 2.8 mV, a coupling bump), and macro_full's write word-line high level
  moved by 1.5% at tt between 0.5 and 0.1 ns (1.8002 against 1.8278 V) and by 1.08% at ss_cold between
  0.5 and 0.25 ns (1.6246 against 1.6422 V). macro_rw prints the same figure, at 0.5 ns since 2026-12-27
  (1.8261 V at tt against 1.8309 V at 0.25 ns, 0.26%). Every other figure of macro_full moved by under 1%, and its row, a bit count at tt,
  not at all. At 0.25 ns macro_full took 40.2 minutes at ss_cold against 24.9 at 0.5 ns, and the check
  at ss_cold against 0.1 ns, over an hour, was not run.
- Attempt not kept: wake_clk_high_wl at ss_cold ran 40.8 minutes in the clean-clone CI run of commit cc29c82
  and, started after the locked rows' benches, set the end of its spec check. A PWL source on a node of its
  own put breakpoints 0.05 ns apart where the sequencer acts, with a largest step of 0.5 ns elsewhere. At
  ss_cold the peak was 19.617 mV with a 5 ns window at each rising CLKAO edge (13.7 minutes) and 19.627
  mV with one window from HDR_N falling to 15 ns after READY (21.9 minutes), against 19.752 mV at 0.0125 ns
  throughout (40.2 minutes); breakpoints 0.0125 ns apart gave 19.764 mV in 36.2 minutes. At tt the wide
  window gave 0.555 mV against 23.52 mV at 0.0125 ns throughout (41.0 minutes): the pulse, at 228.6 ns
  there, 8.6 ns after the CLKAO edge that lowers HDR_N, did not form. After each breakpoint ngspice restarts
  at first order with a tenth of the gap as its step; which of the two loses the pulse was not isolated. The
  bench kept its 0.0125 ns step then (0.02 ns since 2026-12-27; CI longer than its two hours). Runs:
  copies of the ss_cold run deck of that CI run and of a tt deck of this design with ``ngspice -b`` and
  ``set ngbehavior=hsa``, and ``signoff sim`` of the bench with the wide window at tt and ss_cold, up to
  four runs at once, on 2026-12-26.
- Run: ``signoff sim signoff/ebenrow.toml BENCH --corner C --samples 0 -j 1`` (``column.toml`` for
  read_column) on commit 68cd069, in worktrees whose generator constants or ``.tran`` lines were changed to
  each step, up to eight runs at once; wake_clk_high_wl the same on this design. Its runs at 0.0125 and
  0.00625 ns are copies of the signoff run deck, stopped at 235 ns (tt) and 250 ns (ss_cold), run with
  ``ngspice -b`` and the same ``.spiceinit`` (``set ngbehavior=hsa``) that signoff writes. The chosen
  steps then ran in the CI run named in the README.

.. list-table:: Figures against the largest step (schematic periphery, extracted column)
   :header-rows: 1

   * - bench, corner
     - figure
     - 0.5 ns
     - 0.25 ns
     - 0.1 ns
     - 0.05 ns
     - 0.025 ns
   * - read, tt
     - access_ns, separation_mv, vgnd_rise_mv
     - not run
     - 30.028, 585.97, 2.1421
     - 30.032, 585.89, 2.1435
     - not run
     - not run
   * - read, ss_cold
     - separation_mv, vgnd_rise_mv, pch_error_mv, header_drop_mv
     - not run
     - 79.719, 1.4851, 226.94, 5.7142
     - 79.627, 1.4824, 227.83, 5.7146
     - not run
     - not run
   * - macro_rw, tt
     - wwl_high_v, written_high_pct, header_drop_mv, bit_errors
     - not run
     - 1.8189, 88.782, 2.8453, 0
     - 1.8278, 88.763, 2.846, 0
     - not run
     - not run
   * - macro_rw, ss_cold
     - pch_error_mv, written_high_pct, header_drop_mv, bit_errors
     - not run
     - 106.86, 87.932, 5.1213, 64
     - 107.55, 87.907, 5.1217, 64
     - not run
     - not run
   * - power, tt
     - power_uw, always_uw, clk_low_current_ua
     - 25.811, 7.7306, 23.16
     - 26.113, 8.0213, 23.225
     - 25.904, 7.8088, 23.247
     - 25.98, 7.8849, 23.269
     - not run
   * - power, ss_cold
     - power_uw, always_uw, clk_low_current_ua
     - not run
     - 19.932, 6.1894, 23.64
     - 19.983, 6.2398, 23.654
     - 19.969, 6.2254, 23.645
     - not run
   * - macro_rw, tt, 2026-12-27
     - bit_errors, fresh_errors, wloff_overlap_ns, header_drop_mv, written_high_pct
     - 0, 0, 0, 2.9509, 90.108
     - 0, 0, 0, 2.9496, 89.922 (CI run of 3e3902b)
     - not run
     - not run
     - not run
   * - macro_rw, ss_cold, 2026-12-27
     - bit_errors, fresh_errors, pch_error_mv, header_drop_mv, written_high_pct
     - 56, 8, 295.91, 5.4782, 89.220
     - 56, 8, 296.60, 5.4783, 89.087 (CI run of 3e3902b)
     - not run
     - not run
     - not run
   * - power, tt, 2026-12-27
     - power_uw, always_uw, clk_low_current_ua, bit_errors
     - not run
     - 27.954, 7.8906, 31.975, 0
     - 27.886, 7.8234, 32.001, 0 (CI run of 3e3902b)
     - not run
     - not run
   * - wake_clk_high, tt
     - word_line_peak_mv
     - not run
     - 12.227
     - 20.812
     - 21.06
     - not finished in 70 min
   * - wake_clk_high, ss_cold
     - word_line_peak_mv
     - not run
     - 14.253
     - 18.39
     - 18.524
     - not finished in 70 min
   * - wake_clk_high, tt
     - bits_lost
     - 0
     - 0
     - not run
     - not run
     - not run
   * - wake_clk_high, ss_cold
     - bits_lost
     - 128
     - 128
     - not run
     - not run
     - not run
   * - wake, tt
     - first_read_ns, bits_lost, entry_current_ua
     - 177.29, 0, -1.9267
     - 177.32, 0, -1.9231
     - not run
     - not run
     - not run
   * - wake, ss_cold
     - first_errors, first_read_ns, bits_lost
     - 8, no first read (1 ms), 128 (CI run)
     - not run
     - 8, no first read (1 ms), 128
     - not run
     - not run
   * - macro_full, tt
     - bit_errors, wwl_high_v, written_high_pct, header_drop_mv
     - 0, 1.8002, 88.667, 2.8843 (CI run)
     - not run
     - 0, 1.8278, 88.763, 2.8851
     - not run
     - not run
   * - macro_full, ss_cold
     - bit_errors, wwl_high_v, written_high_pct, header_drop_mv, pch_error_mv
     - 256, 1.6246, 87.999, 5.1352, 96.079
     - 256, 1.6422, 87.932, 5.1355, 97.016
     - not run
     - not run
     - not run
   * - wake_settled, tt
     - first_read_ns, bits_lost
     - 174.04, 0
     - not run
     - 174.08, 0
     - not run
     - not run
   * - wake_settled, ss_cold
     - first_read_ns, bits_lost
     - no first read (1 ms), 128
     - not run
     - no first read (1 ms), 128
     - not run
     - not run
   * - retention, tt
     - current_na
     - 0.74765
     - not run
     - 0.75242
     - not run
     - not run
   * - retention, ss_cold
     - current_na
     - 0.52624
     - not run
     - 0.52606
     - not run
     - not run
   * - retention, ff_hot
     - current_na
     - 4.9847
     - not run
     - 4.9839
     - not run
     - not run
   * - word_line, tt
     - clk_to_rwl_ns, strobe_to_wwl_ns, wloff_after_rwl_ns, wloff_after_wwl_ns
     - 3.5245, 1.6847, 2.8715, 2.918
     - not run
     - 3.4502, 1.9711, 2.9565, 2.9673
     - 3.4421, 1.9556, 2.959, 2.9817
     - not run
   * - word_line, ss_cold
     - clk_to_rwl_ns, strobe_to_wwl_ns, wloff_after_rwl_ns, wloff_after_wwl_ns
     - 8.7197, 3.9276, 8.0653, 6.0024
     - not run
     - 8.6755, 3.8429, 8.1169, 5.938
     - 8.6723, 3.8262, 8.1194, 5.9381
     - not run
   * - level_shifter, tt
     - delay_rise_ns, delay_fall_ns, held_swing_v
     - 1.0662, 2.5364, 1.8 (1 ns step)
     - not run
     - 1.2245, 2.5722, 1.8
     - 1.2264, 2.5717, 1.8
     - not run
   * - level_shifter, ss_cold
     - delay_rise_ns, delay_fall_ns, held_swing_v
     - 2.4661, 5.71, 1.62 (1 ns step)
     - not run
     - 2.3868, 5.7405, 1.62
     - 2.3848, 5.7403, 1.62
     - not run
   * - write_margin, tt
     - margin_mv
     - 196.88
     - not run
     - 194.53
     - 194.53
     - not run
   * - write_margin, fs_hot
     - margin_mv
     - 107.81
     - not run
     - 107.81
     - 107.81
     - not run
   * - write_margin, sf_cold
     - margin_mv
     - 182.81
     - not run
     - 182.81
     - 182.81
     - not run
   * - header_drop, tt and ss_cold
     - header_drop_mv
     - 1.4302, 3.715
     - not run
     - 1.4303, 3.7148
     - not run
     - not run
   * - read_column, tt
     - access_ns, separation_mv, read_errors
     - 25.384, 617.29, 0
     - not run
     - 25.456, 617.31, 0
     - not run
     - not run
   * - read_column, ss_cold
     - separation_mv, read_errors
     - 327.32, 1
     - not run
     - 326.68, 1
     - not run
     - not run

.. list-table:: wake_clk_high_wl against the largest step: word_line_peak_mv (schematic)
   :header-rows: 1

   * - corner
     - 0.05 ns
     - 0.025 ns
     - 0.0125 ns
     - 0.00625 ns
   * - tt
     - 21.060
     - 23.199
     - 23.435
     - 23.533
   * - ss_cold
     - 18.524
     - 19.505
     - 19.753
     - 19.758

Since 2026-12-27 the bench runs 40 ns earlier and sets Q alone. At ss_cold it gave 19.684 mV at 0.0125 ns
(``signoff sim``) and 19.631 mV at 0.02 ns (the CI run of 9988b5f). With Q and QB set and the earlier start,
a copy of the run deck at 0.02 ns also gave 19.631 mV, against 19.752 mV at 0.0125 ns on the old timing (the CI
run of 3e3902b).

Fresh read after a write: two kicks on the read foot's gate
-----------------------------------------------------------

- Failed: macro_rw reads the word written in the cycle before with its ones wrong (8 bits in each of the
  two fresh reads, 16 in all at tt). The other reads of the same words are right.
- Cause: the written high node Q is the gate of the read foot MNB, and it is pulled down twice before the
  read while its pfet_01v8 pull-up restores it at only 0.5 to 2 mV/ns at tt. A copy of the tt deck with the
  cell, bitline, word-line and VGND nodes of row 15 saved gives, in column 0:

  ========  ==============================================  =================
  time      event                                           Q of the cell
  ========  ==============================================  =================
  915 ns    WWL15 at 1.8 V, WBL driven to VDDA               0.600 V
  918 ns    WWL15 falls, 1.8 V to 0.05 V in 6 ns             0.489 V at 924 ns
  934 ns    VGND7 falls for the next read of the pair        0.451 V at 936 ns
  966 ns    rising CLK, RWL15 rises (couples Q up)           0.493 V at 969 ns
  1014 ns   falling CLK, Q latch closes                      0.518 V
  ========  ==============================================  =================

  The first kick is the access device's channel charge (W 0.42, L 0.7, gate 1.2 V above the node) that the
  slow word-line fall does not drain to the bitline. The second is MNB's channel forming under Q when VGND
  falls, about 60 mV on a fresh cell and 95 mV on a restored one; it hits every read of a newly selected
  pair. With Q near 0.5 V the read bitline reaches only 0.22 V by the falling CLK, while the extracted sense
  needs it below about 0.2 V, so SO peaks at 0.27 V and Q stays low. The low node is not disturbed: it
  stays within 2 mV of ground, and the write word line is below 5 mV when the write bitline precharge turns
  on at about 950 ns.
- Fix: the pull-ups are now L 0.25 in the cell and the layout. With the resized sense and row path,
  ``signoff sim signoff/ebenrow.toml macro_rw --corner tt --samples 0`` (extracted column) reads every bit
  right (fresh_errors 0, bit_errors 0, against 16 and 16 before). The 40-sample write margin at fs_hot
  falls from 86.7 to 75.0 mV, and the 40-sample hold SNM is 97.4 mV at sf_cold and 94.1 mV at fs_hot
  (``signoff sim`` with samples 40). The cold corners are open (see the precharge entry). The screening
  runs behind the choice follow. The extracted column alone, driven by the macro's recorded
  control waveforms, reads the fresh word right at tt with pull-ups of L 0.25 (read bitline 0.023 V at the
  falling CLK, against 0.244 V), and also right with VGND already low during the write (0.000 V). A copy
  of the tt macro_rw deck with the extracted pull-ups at L 0.25 reads every bit right (fresh_errors 0,
  bit_errors 0), but the fresh word's SO rises 40 ns after CLK, 10 ns before the latch closes, against 25
  to 30 ns for a restored cell. An access length of 0.5, pull-ups of W 0.84, a foot of W 2 and a sense
  pfet of W 3.2 each leave it wrong. Pull-ups of L 0.25 cost 11.7 mV of nominal write margin at fs_hot
  (119.5 to 107.8 mV) and raise the nominal hold SNM at sf_cold from 94.9 to 125.1 mV. At ss_cold the same
  copy still reads 16 fresh bits and 64 bits in all wrong, as the copy with the original pull-ups does,
  and its precharge error grows from 87.8 to 158.8 mV. There the write word line is high only from 921 to
  about 928 ns, after the falling CLK, the written node is kicked from 0.599 to 0.469 V, PCH_N stays above
  0.56 V through the low phase, and VGND7 falls only at the rising CLK, so the fresh word's read bitline
  falls from 0.560 to 0.537 V. In the one-column deck at ss a restored cell whose VGND falls in the low
  phase reaches only 0.41 V on the read bitline, against 0.045 V with VGND low throughout, and the sense
  is too slow for either.
- Run: ``signoff sim signoff/ebenrow.toml macro_rw --corner tt --samples 0`` and a copy of its deck with the
  nodes of rows 14 and 15 of columns 0, 1, 14 and 15 saved; a one-column deck driven by the recorded
  waveforms at tt and ss; ss_cold copies of the same deck with the original pull-ups and, as at tt, with
  the extracted pull-ups at L 0.25;
  ``write_margin`` and ``hold_snm`` at their corners with samples 0.

VDD current in the low phase
----------------------------

- Failed: the power bench at tt draws 25.4 uA from VDD between 760 and 800 ns, while CLK is low after a
  write, and 29.3 uW in all.
- Cause: no static path. A copy of the power deck with an ammeter on each block's VDDP pin and on the
  source of every pfet on VDDP or VDDAO in the control, predecoder and two row drivers shows the current
  is the charge of the nets that switch in the low phase, and that the low phase after a read draws more
  (36.1 uA). Charge from VDDP between 751 and 801 ns:

  =====================================================  ========
  net and driver                                         charge
  =====================================================  ========
  RD_N (XMPRDN), 188 um of gate on XMPRD, XMNRD, XMPPC   0.30 pC
  next pair's VGND select X (XMPX3) into MNVG's gate     0.16 pC
  LATD (XMPLD) to 16 columns                             0.13 pC
  LAT (XMPLT)                                            0.11 pC
  WLOFF (XMPWOA), write enable chain (XMPWD2)            0.14 pC
  =====================================================  ========

  Each row driver also passes about 0.4 uA in the low phase through the well junctions of its RWL pass
  devices, which flows back while CLK is high. Over a whole cycle the control draws 2.0 pC in a write and
  1.6 pC in a read, 1.1 pJ a cycle against the plan's 0.5 pJ for word lines, VGND, decoder, latches and
  clock. VDDAO draws 1.14 pC in a write cycle (level shifters 0.27, written word line 0.20, lower write
  predecoder 0.16, replica write word line 0.15, WR_AO 0.14) and 0.42 pC in a read cycle, because the
  address level shifters and the 1.8 V write predecode follow every address.
- Fix: none yet. No single resize closes 9.3 uW. The largest levers are the read-cycle toggling at VDDAO
  (about 0.76 pJ a read) and the RD_N load of the RD and PCH_N drivers.
- Run: ``signoff sim signoff/ebenrow.toml power --corner tt --samples 0`` stopped in favour of a copy of
  its deck with the ammeters, run with ngspice at tt.

Read access not timed after a read of 1
---------------------------------------

- Failed: the read bench gave no access figure at ff_hot and sf_hot (counted as 1 ms) although every bit
  was read right and SO rose 7 to 12 ns after CLK.
- Cause: the first timed read (all ones) followed power-up and the second (column 14 of the checkerboard)
  followed the all-ones read, so Q could already be high. With the faster sense Q no longer dips below half
  VDDP at the start of CLK high, so no rising edge was left to time.
- Fix: the bench reads row 1 (all zeros) first, then the checkerboard, then the all-ones word, so each
  timed column reads 0 in the cycle before. At ff_hot the access is now 10.9 ns.
- Run: the in-tree ``signoff run signoff/ebenrow.toml`` on this design (old order), then ``signoff sim
  signoff/ebenrow.toml read --corner ff_hot --samples 0`` (new order).

Keeper bench slow under the kit's compatibility mode
----------------------------------------------------

- Failed: in the clean-clone CI run of commit 8720834 the keeper bench's 240 mismatch runs took 111
  minutes of CPU (25 to 40 s a run), and the wake rows queued behind them set the end of the run.
- Cause: its trip search, a 601-point DC sweep of the sense input in 1 mV steps. Under the kit's ngspice
  init, whose compatibility mode (hs a) signoff's runs use, that sweep takes 25.8 s at tt, against under
  2 s for the same deck without the mode.
- Fix: a 10 mV sweep finds the trip, and a 1 mV sweep 10 mV either side of it times it (82 points). The
  40 samples at tt give the same keeper_over_leak and read_over_keeper values to the printed digits
  (minimum 799.678 and 435.869) in 3.3 minutes of CPU against 21. The wake rows now come first among the
  project rows: in the run folders of that CI run the benches started in the order of their first
  rows.
- Run: ``signoff sim signoff/ebenrow.toml keeper --corner tt`` before and after, and a copy of one run
  folder with ``rusage`` lines, run with ngspice under the kit's init and without it.

Active power after the write gating
-----------------------------------

- Failed: 32.3 uW at tt in the CI run of commit 8720834 (limit 20 uW), 13.3 uW of it from VDDAO, with
  every bit read right.
- Cause: the write address latches, and with them the address level shifters and the 1.8 V write
  predecode, followed every address change, reads included, and LATD opened the 16 column D latches in
  every cycle (the section "VDD current in the low phase" above has the charge breakdown).
- Fix: the write address latches open only when LAT and the latched WE are both high, and LATD is a NOR of
  LATN and WE_N, so reads toggle nothing at VDDAO and no D latch. 26.0 uW (VDDAO 7.9 uW). Then three
  attempts on what was left (VDDAO charge of one write and one read cycle from a copy of the word_line
  deck at tt, 0.649 pC before):

  1. Level-shifter output inverters at minimum width (MPY, MPYB 0.84 um, MNY, MNYB 0.42 um): 0.644 pC,
     and 25.5 uW in the power bench (VDDAO 7.4 uW), since the bench changes about two address bits a
     write. Kept.
  2. The level shifters' current limiters MPSA and MPSB at L 2.0 instead of 1.0: 0.750 pC, worse, and the
     write word line at tt rose in 2.12 ns against 1.65. The slower internal node keeps the output stage
     conducting longer. Dropped.
  3. The predecoder's 1.8 V write half at minimum width: 0.632 pC, about 0.15 uW. Not kept.

  The row stays pending at 25.5 uW. What is left is outside the address path: RD_N and its 188 um of
  gate (0.30 pC a cycle), the next pair's VGND select (0.16), WLOFF (0.14), the replica write word line
  (0.15 pC at 1.8 V), the written word line (0.20) and WR_AO into 17 NAND3 inputs (0.14). Gating WR_AO
  into the four write predecode outputs instead of every row's NAND3 would cut its load about fourfold.
- Run: ``signoff sim signoff/ebenrow.toml power --corner tt --samples 0`` after each step; word_line and
  level_shifter at all six corners; macro_rw at tt and ss_cold on the gated latches (0 and 64 wrong bits,
  as before).

Write word line lifted by its read word line
--------------------------------------------

- Failed: macro_rw held a write word line above 30 mV while precharge or the input latches were open for
  7.7 ns at tt, 7.2 ns at ff_hot, 7.5 ns at fs_hot, 8.3 ns at sf_hot and 1.5 ns at ss_cold.
- Cause: in the extracted column each read word line couples to its write word line by 0.63 fF a column,
  about 10 fF a row, and an off write word line was held only by its deliberately slow pull-down MNW
  (W 0.42, L 1.0). A copy of the word_line deck at tt with 10 fF from each RWL to its WWL gave a 68.8 mV
  bump on WWL1 during its read; the macro showed 49 mV.
- Fix: a hold on each write word line. A weak inverter (MPWK W 0.42 L 1.0, MNWK W 1.0) senses the line
  and, once it is below about 0.15 V, turns on MNWH (W 2) in series with MNWG (W 2), whose gate is the
  word-line driver's input, so that the hold never fights the pull-up. MNW still sets the slow fall down
  to 0.15 V, where both access devices are off. The coupled copy gave 15.2 mV with a W 1 hold, 7.7 mV
  at W 2 and 5.1 mV at W 3; W 2 is kept. macro_rw now shows no overlap at any of the six corners, and
  reads the word written in the cycle before right at tt and the three hot corners.
- Run: the copy of word_line with the coupling, then ``signoff sim signoff/ebenrow.toml macro_rw`` and
  ``word_line`` at every corner with ``--samples 0``.

CLK to the far read word line at the cold corners
-------------------------------------------------

- Failed: CLK to the far read word line at 90% of VDDP takes 8.72 ns at ss_cold and 9.62 ns at sf_cold
  (limit 8 ns) in word_line at a 0.5 ns largest step; at 0.1 ns the CI run of commit b401828 gives 8.68
  and 9.57 ns.
- Cause: at sf_cold CLK 50% to RD_N 50% takes 4.76 ns, RD_N to RD 1.80 ns and RD to the far RWL 3.05 ns.
  The bench buffer drives CLK from 10% to 90% in about 5 ns into about 133 um of L 0.35 gate, 112 um of
  it the RD_N inverter, and each stage waits for most of its input swing. At sf_cold the CLK edge and
  the slow pfets set the delay; at ss_cold the slow nfet pulling down RD_N sets it.
- Fix: none that meets both corners, in three recorded attempts on copies of the word_line run deck:

  1. A narrower RD_N pull-down and a wider RD pull-up (MNRDN W 32, MPRD W 240, MPR W 26): sf_cold
     8.71 ns, but ss_cold 10.50 ns, and wloff_after_rwl at ff_hot fell from 0.364 to 0.326 ns. With MNRDN
     W 48, ss_cold 9.22 ns.
  2. A wider RD pull-up and pass device with the RD_N inverter kept (MPRD W 240, MPR W 26): sf_cold
     9.01 ns, ss_cold 8.82 ns. The extra MPRD gate loads RD_N.
  3. A second path into the selected RWL, an nfet_01v8_lvt W 2 beside each MPR gated by the row select:
     sf_cold 9.58 ns, ss_cold 8.78 ns. A series pfet pair from VDDP gated by SELN and RD_N gave 9.54 ns.
     RD itself is late, and the added junction on RD or RD_N cancels the gain.

  The earlier row-path attempts (CLK input buffer, 12.9 ns) are in "Precharge does not finish at the
  cold corners". The largest levers left are the CLKB inverter's 80 fF of gate on RD and the precharge
  NAND's 88 um on RD_N, and the CLK input load, which the datasheet will have to state with a drive.
- Run: ``signoff sim signoff/ebenrow.toml word_line`` at every corner and copies of its run deck at
  ss_cold and sf_cold with the sizes changed.

First read after a wake-up wrong at tt
--------------------------------------

- Failed: wake and wake_settled at tt read the first word after the ramp with its 8 ones wrong
  (first_errors 8), so the settled wake-up had no first correct read; every other bit was kept. The
  wake rows run at ss_cold only, where every read fails, so CI did not show it.
- Cause: the read predecode's enable RDEN_N is a NAND of WL_EN and the latched WE_N, so the row select of
  a read waits for WL_EN. The benches raised WL_EN 100 ns after the start of the ramp and gave the first
  rising CLK at 110 ns. In a copy of the tt wake_settled run with the row nodes saved, VGND of row pair 0
  stayed at VDDP and RWL0 never rose in that first read, so every Q stayed low.
- Fix: the first rising CLK comes at 140 ns, the time that the plan gives READY (architecture, Wake-up
  budget), 40 ns after WL_EN. wake_settled at tt then reads the first word right 174.0 ns after the start
  of the ramp and wake 177.3 ns after it, and neither loses a bit.
- Run: ``signoff sim signoff/ebenrow.toml wake_settled --corner tt --samples 0`` and ``wake`` at tt on
  the design of commit ce152be (first_errors 8 in both), and wake_settled at tt on this design with the
  first CLK at 140 ns (first_errors 0, 174.0 ns, bits_lost 0), and wake at tt on it (first_errors 0,
  177.3 ns, bits_lost 0).

Precharge at sf_cold after the write gating
-------------------------------------------

- Failed: in the CI run of commit b401828 the far read bitline is 119.4 mV short of VDDP at the rising
  CLK after a discharge in macro_rw at sf_cold, against 66.3 mV in the landing before (ss_cold 106.9 mV,
  was 123.2 mV).
- Cause: not isolated. macro_rw at sf_cold on each commit since that landing gives 66.3 mV up to the
  write word-line hold (be7d21b, 66.4 mV), 153.3 mV with 80 wrong bits once the write address latches
  open only with WE (faa7a52), and 118.2 mV once LATD is gated by WE too (7273b29). That change adds a
  NOR of LATN and the latched WE_N, whose gates load LATN and WE_N, and takes the write address latches off
  LAT and LATN; which of these delays the low phase at sf_cold was not run apart.
- Fix: none yet; the row was already pending at both cold corners, and the write gating is kept for the
  active power it saves (32.3 uW before it, 26.0 uW after it, in "Active power after the write gating").
- Run: ``signoff sim signoff/ebenrow.toml macro_rw --corner sf_cold --samples 0`` on commits 433b068,
  ce152be, be7d21b, faa7a52, 7273b29 and 5d08e40, and the CI run of commit b401828.

Reads and writes at fs_cold
---------------------------

- Failed: with fs_cold (slow nfet, fast pfet, 0 C, VDDAO 1.98 V) among the locked corners, three rows
  miss there. The cell's write margin is 60.9 mV (sample 9, 23 of 40 samples below 100 mV). In the read
  bench the sense output of the all-discharge word rises 35.8 ns after CLK and Q does not rise within
  the 50 ns of CLK high, though every bit is read right in the end. On the extracted column alone 19 of
  20 samples read one bit wrong, with Q rising 35.3 to 51.5 ns after CLK.
- Cause: the kit's fs nfet is slower than its ss nfet, so the read stack and the sense's pull-down are
  at their weakest and the write access device fights the fastest pull-up. The read path is the one that
  misses at ss_cold. The write margin is the fs_hot fault at its cold end.
- Fix: none in this design. The read path is rebuilt on the 1.8 V row path with a wider read foot, and
  the write margin gets its attempts at fs_cold with the write access length and a write assist. Every
  other row is met at fs_cold, among them macro_rw (no wrong bit, precharge 0.02 mV short), hold SNM
  (112.9 mV), the keeper window, the sense trip (104.0 mV), CLK to the far read word line (5.13 ns) and
  the column read separation (201.5 mV).
- Run: ``signoff sim`` of macro_rw, read, word_line, level_shifter and sense_trip at fs_cold, of
  hold_snm, write_margin and keeper at fs_cold with 40 samples and of read_column (column
  configuration) with 20 samples, on 2026-12-25 on the design of commit 936fd2f.

Wake benches stalled under d_cosim
----------------------------------

- Failed: once the sequencer drove the wake benches through d_cosim, wake_clk_high_wl at ss_cold stopped
  at 220.5 ns with "Timestep too small" on the row address node AW3_N, and wake at tt spent minutes in its
  operating point and ran far slower than before.
- Cause: three effects of the XSPICE devices, found on copies of the decks. With any XSPICE device in the
  circuit ngspice lowers trtol from 7 to 1 for the whole circuit. Digital nodes are 0 in the first pass of
  the operating point, so a bridge fed HDR_N turned the header on there, and the next pass needed source
  stepping. With KLU, every time point took about 30 Newton iterations wherever a dac bridge output
  carried current into a buffer's gate.
- Fix: the decks set xtrtol=7, the d_cosim wrapper gives out the header's on state (HDR_N inverted) and
  its bridge inverts it back, and each bridge output reaches its sky130_fd_sc_hd__buf_2 through a unity
  VCVS, which brings the iterations back to about 3. The VCVS is part of the bridge on the logic side; the
  buffer on VDDAO still stands between the logic and the macro. Which of the three removed the stop at
  220.5 ns was not isolated.
- Run: ``signoff sim`` of wake at tt (first_read_ns 177.364, bits_lost 0, READY at 120.75 ns),
  wake_clk_high_wl at ss_cold (word_line_peak_mv 19.72, 29.0 minutes) and macro_rw at tt (no wrong bit)
  on 2026-12-26 with the sequencer through d_cosim.

Read of the word written in the cycle before
--------------------------------------------

- Failed: once the read bench timed the read of a word written in the cycle before, that read took
  42.35 ns at tt (limit 40 ns) against 30.0 ns for the checkerboard, with 354.3 mV of separation. Once the
  column bench wrote its word through the row driver's 1.8 V write word line and read it in the next
  cycle, 3 of 20 samples read it wrong at tt (Q 36.7 to 55.3 ns after CLK, or none), and the worst
  separation at fs_cold was 105.6 mV.
- Cause: the written high node is pulled down twice before its read. In a copy of the tt read deck with
  the cell, word-line, VGND and control nodes saved, the node is at 0.600 V while WWL4 is high and at
  0.492 V once WWL4 has fallen in 3 ns (the access device's channel and overlap charge). The read
  predecode was off in writes, so no pair was selected and VGND of the written pair sat at VDDP. It fell in
  the low phase before the read, 15 ns after the word line, and the read foot's channel took the node to
  0.458 V. The node was at 0.484 V at the rising CLK. At sf_cold the word line's kick alone leaves the node
  near 0.50 V on the column bench, because the slow pfet pull-up restores nothing within a cycle; a
  write-bitline pull-up of W 4 or W 8 in place of W 2 moved it only to 508 and 513 mV.
- Fix: the row select and the VGND pull-down follow the address in writes as well, so the written pair's
  VGND is low from the low phase before the write through the read that follows. A read-mode bit (RM_N,
  from WE and WL_EN ahead of the latches) is latched in each row driver beside the selects, and a NAND of
  select and read mode drives the RWL pass device, so RD reaches a word line only in reads. On the column
  bench (nominal, extracted column) the node at the fresh read's rising CLK is now 557 mV at tt (was 480),
  590 mV at fs_cold (was 552), 504 mV at sf_cold (was 405) and 525 mV at ss_cold (was 455). With 20
  samples no fresh read is wrong at tt, the worst separation at fs_cold is 168.3 mV, and at sf_cold 3 of
  20 samples still read the fresh word wrong. The cost is power: a write now selects its pair, so the
  power bench, whose reads and writes alternate between pairs, swings one more VGND and its pull-down's
  gate a cycle, and draws 27.89 uW at tt against 25.9 uW. At ss_cold, where every read already fails,
  the far read bitline of macro_rw is now 296.6 mV short of VDDP after a discharge, against 107.2 mV;
  which read sets that figure was not isolated.
- Bench: the word-line bench wrote and read the same pair, so once a write selected its pair no VGND fell
  before its reads, and in the clean-clone CI run of commit fdcf8a1 its select-timing measures found no
  edge and all its rows gave no value. Its writes now go to rows 3 and 2, on real cells, and its reads to
  rows 1 and 0, so each read selects its pair anew after a write.
- Attempts not kept:

  - A slower write word-line fall (pull-down L 1.0 to 4.0, 9 ns at tt) raised the node after the fall
    from 0.492 to 0.534 V at tt. The write replica must follow the real line, so WLOFF and the input
    latches came 12 ns later at tt, and with a read mode taken from the control's WE latch the far read
    word line came 37.2 ns after CLK at ss_cold (was 8.68 ns). In copies of the sf_cold column deck a
    pull-down of L 2, 4 and 8 gave a node of 515, 528 and 539 mV against 504 mV. On one schematic cell
    with ideal word-line ramps even an 80 ns fall left the node 37 mV low at sf_cold.
  - One read-mode net from the control's WE latch to all sixteen NAND gates settled too late: CLK to the
    far read word line was 18.0 ns at ss_cold and 17.2 ns at sf_cold. Latching the read mode in each row
    driver brought it back to 8.74 and 9.73 ns, and to 8.71 and 9.57 ns on the revised word-line bench
    (was 8.68 and 9.57 ns; word_line, schematic).
- Mismatch: the select inverters MPL0Q/MNL0Q and MPL1Q/MNL1Q, which now drive only the keepers of the row
  driver's select latches, are W 1.0. In 8 mismatch samples of word_line at ss_cold and at sf_cold
  (schematic, signoff sim, 2026-12-26) every sample found each latch, select and word-line edge that the
  bench measures; CLK to the far read word line spread from 8.41 to 8.96 ns at ss_cold and from 9.17 to
  10.12 ns at sf_cold (8.70 and 9.55 ns nominal).
- Left: the node is still short of VDDP at its read at sf_cold (504 mV) and ss_cold (525 mV). In copies of
  the nominal column decks (extracted column) with the node, both bitlines and the word line printed through
  the fall, the loss comes in two parts. While the word line falls from VDDAO in 2 ns (sf_cold) to 4 ns
  (ss_cold), the node trails the write bitline through the closing access device: 0.600 to 0.532 V by the
  time the line is at 0.90 V at sf_cold, and to 0.564 V at 1.16 V at ss_cold. Below that, with the device
  off, the access gate and the word-line wire couple 4 to 5% of the remaining swing: a further 38 mV at
  sf_cold and 54 mV at ss_cold. The pull-up then restores 10 and 16 mV before the rising CLK. Only the first
  part follows the fall time, which is why the slower falls above gained little. Changes to the written cell
  alone, in the same decks, moved the node by 20 mV at most (ss_cold and sf_cold): pull-ups W 0.84, 531 and
  510 mV; access L 0.5, 540 and 523 mV; 2 fF more on each node, 538 and 519 mV; read foot W 2, 540 and 522
  mV. The W 2 foot raised the fresh separation at ss_cold from 132 to 328 mV and cut the fresh access at
  sf_cold from 50.3 to 35.0 ns, through its read current, not the node. So neither the word line's fall nor
  these cell sizes bring the node near VDDP at these two corners; a read that tolerates the lower node is
  the way left, and the rows stay in ``signoff/pending`` with their figures.
- Run: ``signoff sim signoff/ebenrow.toml read`` at tt and fs_cold on the landed circuit and on each
  variant, ``word_line`` at six corners on each variant and at seven on the revised bench,
  ``signoff sim signoff/column.toml read_column`` nominal at six corners and with 20 samples at five, the
  probe copy of the tt read deck, and copies of the sf_cold column deck with the pull-down lengthened or
  the write-bitline pull-up widened, all on 2026-12-26; the split of the node's loss and the cell
  variants from copies of the nominal ss_cold, sf_cold and tt column decks of this design, run with
  ``ngspice -b`` on 2026-12-26.

CI longer than its two hours
----------------------------

- Failed: the landing CI of commit d8a7646 did not finish within its 7200 s; the clean-clone run of commit
  3e3902b here took 106 minutes, with 92 in the macro spec check.
- Cause: two things. First, the operating point of every deck that sets the cells with ``.ic``. For each
  ``.ic`` node, ngspice scans every node of the circuit (22,073 equations) in every iteration of the
  operating point, and these decks need about 475 iterations. With Q and QB set (512 nodes) the operating
  point of the read deck at tt took 15.8 minutes; with no ``.ic`` it took 13.7 s in 475 iterations. That
  is most of each read run, and of the power, retention and settled wake runs. Second, wake_clk_high_wl
  (0.0125 ns step, 400 ns): signoff starts it after the runs of every locked row, 44.5 minutes in, and it
  ran 47.6 minutes.
- Fix: ``.ic`` on Q alone, since the cell's inverters set QB: the read deck's operating point took 7.9
  minutes in place of 13.5 (tt, both under load). Every figure of the read deck at tt, ss_cold and sf_cold
  and of the power deck at tt is the same to the printed digits, retention at ff_hot gives 4.9845 nA
  against 4.9848, and wake_settled and wake_clk_high at ss_cold the same counts. macro_rw and power take
  larger steps that keep every row figure within 1% (step table). wake_clk_high_wl starts two CLKAO
  periods earlier, so the same events meet the same CLKAO phase after 40 ns less of the settled state,
  stops 1 ns after its measuring window closes with the CLK fall (341 ns in place of 400), and takes 0.02
  ns: with Q alone and the earlier start it gave 19.684 mV at 0.0125 ns, the pulse 40 ns earlier to the
  picosecond, against 19.752 mV before.
- Attempts not kept: ``.nodeset`` in place of ``.ic``, and ``.ic`` with ``uic``: the first three reads
  returned 24 wrong bits at tt and sf_cold, the count of ones in them. A 1 mA current into each high node
  for the first 2 ns with no ``.ic``: 5 minutes a read run, but access 29.01 ns at tt against 30.15 ns and
  the separation at sf_cold -520 mV against -439 mV, so the read deck's figures depend on the state its
  operating point settles in; which node carries it was not isolated. Sparse 1.3 in place of KLU: no
  operating point after 30 minutes. ``itl1=400``: 776 iterations. ``noopiter``: 375 iterations but 12.3
  minutes. ``gminsteps=0``: no operating point after 20 minutes. ``bypass=1``: 800 ns of macro_rw at tt
  ran 11% faster with every figure within 0.02%, but wake_clk_high_wl at ss_cold lost its pulse (0.18 mV
  against 19.75 mV, with both nodes or Q alone set) and ran no faster. For wake_clk_high_wl alone, a
  strict truncation error (``xtrtol`` 1) at 0.5 ns gave 19.745 mV at ss_cold in 6.7 minutes, but 18.829
  mV at 0.1 ns and 0.543 mV at tt, so its agreement at 0.5 ns is chance; Gear at 0.05 ns gave 17.137 mV.
- Run: copies of the run decks of the clean-clone CI run of 3e3902b with one change each, run with
  ``ngspice -b``, the ``.spiceinit`` that signoff writes and ``rusage all``, up to nine at once, on
  2026-12-27.

Write-data latch loses a latched 1 at fs_hot
--------------------------------------------

- Failed: macro_rw at fs_hot with mismatch read 3 bits wrong with seed 1 and 6 with seed 2, one and two
  of them in the read of a word written in the cycle before; the nominal run read every bit right. On the
  write-latch bench (sram_precharge_write alone, three writes, D changed 30 ns after each rising CLK; a
  bit is lost when DB crosses half of VDDP while the latch is closed, or DL is wrong as the strobe ends),
  12 of 40 samples at fs_hot lost a latched 1, sample 23 in both of its writes of 1 with DB at 593.6 mV.
  Nominal, DB sat at 175.7 mV. At the other six corners no sample lost its bit, and DB stayed within
  71.4 mV of ground (fs_cold).
- Cause: while the latch holds a 1, two stacked lvt nfets (W 0.42 L 0.5) hold DB low against two lvt
  pfets that are off: MPDIN2 (gate LATDB) once D has fallen, and MPDFB1 (gate DL). At fs_hot a W 0.42
  L 0.35 lvt pfet with its gate at its source passes 240 nA, against 876 nA for one of the nfets fully on
  (1.4 nA and 1.35 uA at tt). The column bench held D after its write, the macro benches run nominal, and
  no bench ran the write driver with mismatch.
- Fix: MPDIN2 at W 1.0 L 0.5 (56 nA off at fs_hot; 403 nA on at sf_cold, against 514 nA for W 0.42
  L 0.35) and MPDFB1 at L 1.0 (2.75 nA off; it only holds a high DB, so its speed does not matter). The
  write_latch row (40 samples at seven corners) now loses no bit in 280 runs. DB stays within 28.9 mV of
  ground at fs_hot, and from 5 ns after the latch closes a high DB stays within 30.1 mV of VDDP at
  sf_cold. macro_rw at fs_hot with seeds 1 and 2 reads every bit right; the redrawn column's extracted
  devices come in another order, so they take other draws of those seeds. The column bench now changes D
  30 ns after its write's rising CLK, as the macro does. On the old latch its 20 samples at fs_hot still
  read every bit right, so the column bench alone would not have shown the fault.
- Layout: a chain of devices in the column script now keeps each device's length, so MPDFB1 (L 1.0) and
  MPDFB2 (L 0.35) still share a diffusion. MPDIN2 is drawn apart from MPLATI and MPDIN1 because it is
  wider. The column is 1.0 um taller (104.755 um). With the old sizes the script draws the same shapes as
  before on every layer (KLayout XOR against the old GDS).
- Attempts not kept (nominal at sf_cold and fs_hot, 40 samples at fs_hot): MPDIN2 at W 0.42 L 0.5 and
  MPDFB1 at L 1.0 held the bit at fs_hot (DB 22.8 mV at worst), but DB rose too slowly at sf_cold: it was
  150.3 mV short of VDDP 5 ns after the latch closed. All four latch pfets at L 0.5 lost a latched 0 at
  sf_cold.
- Left: the sense's Q latch is built the same way; its hold at fs_hot is open in ``signoff/pending``
  (q_latch_hold), from probe copies of the column decks with QB and Q printed until the next rising CLK.
- Run: ``signoff sim signoff/ebenrow.toml write_latch`` at seven corners with 40 samples on the old and
  the new latch, and on each attempt as above; ``macro_rw --corner fs_hot --samples 2`` on the old and the
  new latch; ``signoff sim signoff/column.toml read_column --corner fs_hot --samples 20`` on both; all on
  2026-12-27, schematic latch, extracted column in the macro and column benches. The device currents
  come from DC operating points of single schematic devices in ``ngspice -b``.

Read separation at fs_cold under mismatch
-----------------------------------------

- Failed: a whole-macro run at fs_cold with one mismatch seed gave 140.1 mV of separation in the read of a
  word written in the cycle before, where the read bench (nominal) gave 158.8 mV and the column bench 172.6 mV
  at worst in 20 samples. The column bench's control edges are PWL sources, and by its own comment its RD and
  SCLK come 2 to 9 ns before the macro's, while the RBL falls by only 4 to 5 mV/ns there. The new
  read_mismatch bench (whole macro, extracted column, every column's RBL 40 ns after the rising CLK) on the W
  1.0 foot, seeds 1 and 2: settled reads 101.8 mV at worst, reads of a word written in the cycle before 127.8
  mV (seed 2), and in seed 1 column 3 never discharged in its two reads of a written 1 (-8.5 mV).
- Cause: two effects at the slow nfet and 0 C. The W 1.0 foot sits in the inverse narrow-width dip and carries
  296 nA with its gate at 0.6 V and 40 nA at 0.5 V (device level, RWL and RBL at 0.6 V). The worst read is the
  first one of a pair after its VGND falls. In a probe copy of the seed 1 deck (W 2.0 foot) VGND7 falls 37 ns
  after the falling CLK, 13 ns before the rising one, and the read foot's channel takes every high node of the
  pair from 0.600 to about 0.503 V. The pull-up restores about 1 mV/ns, so the node is still near 0.50 V when
  the word line rises.
- Fix: the foot MNB at W 2.0 (L 0.35), out of the dip: 445 nA at 0.6 V and 104 nA at 0.5 V. MAB stays W 1.0,
  so RBL gains no junction. The cell is 8.0 um wide (was 7.32 um), with the foot's wider diffusion under its
  gate only. In the clean-clone CI run of commit 138ac3e, read_mismatch (seeds 1 and 2) gives 178.7 mV or more
  in the reads of a word written in the cycle before and 166.3 mV or more in the reads of a pair whose VGND
  was already low, and the column bench 249.5 mV at fs_cold (was 172.6 mV) and 266.1 mV at ss_cold (was 97.6
  mV). The write margin at fs_hot moves from 75.0 to 72.7 mV and at fs_cold stays 60.9 mV. An all-discharge
  word draws 1.4 times the current, so the VGND pull-down MNVG goes from W 130 to W 170: the VGND rise at
  ff_hot is 4.05 mV (5.23 mV with W 130, limit 5 mV). At ss_cold macro_rw's far read bitline is now 313.2 mV
  short of VDDP after a discharge (was 295.1 mV). On the W 1.0 foot three of its four discharging reads left
  the line at 0.17 to 0.35 V; which read sets the new figure was not isolated. At tt the first correct read after a
  wake-up comes 183.1 ns after the ramp starts (178.0 ns; wake, ``signoff sim``).
- Left: the first read of a pair after its VGND falls gives 108.4 mV (seed 1) and 135.8 mV (seed 2) in the
  same CI run. The kick grows with the foot's gate area, so the stack current at the kicked node barely moves.
  At tt the read bench's checkerboard read, which is such a read, now takes 32.9 ns (the row's worst was 30.2
  ns) with 536.0 mV of separation (584.8 mV), while the read of a word written in the cycle before takes 22.8
  ns (27.6 ns). Attempts, with MNVG at W 130: foot W 1.5 gave 114.0 and 144.0 mV there (the other reads 153.4
  mV or more), foot W 2.0 L 0.5 gave 105.0 and 90.7 mV. An ideal 8 fF from each cell's Q to ground raised that
  read to 146.3 and 169.7 mV, and 18 fF to 165.0 and 182.2 mV, but 18 fF lowers the write margin to 39.8 mV at
  fs_cold and 35.2 mV at fs_hot, and the kit's MIM capacitor may not lie over diffusion, poly, li or metal1
  (its rule capm.10), so the cell has no room for one. What is left is to restore the node before its read,
  with the next pair's VGND selected earlier in the low phase than the row latches allow now, or a read that
  tolerates the lower node. The row stays in ``signoff/pending``.
- Also found: in seed 1 the write-data latch of column 3 does not take a 1 at fs_cold. A probe copy of the
  deck shows DB falling from 0.60 to only 0.33 V in the 42 ns that LATD is high (it opens 31 ns after the
  falling CLK), and DB and DL between 0.42 and 0.50 V through the write strobe, so the column writes a 0. It
  is listed as d_latch_capture.
- Run: ``signoff sim signoff/ebenrow.toml read_mismatch --corner fs_cold --samples 2`` on the W 1.0 foot and
  on each foot, ``write_margin --corner fs_cold,fs_hot --samples 40`` and ``signoff sim signoff/column.toml
  read_column`` with 20 samples at five corners on the W 2.0 foot, ``read`` at ff_hot with each MNVG and
  ``macro_rw`` at ss_cold and sf_cold on the final design (and on a copy of the old one with the far read
  bitline's lowest level printed), the capacitor runs and the probes as ``ngspice -b`` copies of the seed 1
  and 2 decks, all on 2026-12-28 with the extracted column; device currents from DC operating points of single
  stacks; the figures of the design from the CI run named above.

Read-stack lvtn near the pull-down gate
---------------------------------------

- Failed: the kit's KLayout deck sky130A.lydrc with its FEOL rules on gives 16 lvtn.3a errors on the drawn
  column, one a cell: lvtn 0.045 um from the gate of the pull-down MPDR (an nfet_01v8) where 0.18 um is the
  minimum. The sign-off's KLayout run uses the kit's sky130A_mr.drc, which has no lvtn.3a rule, and Magic's
  rules check the painted devices, not the lvtn that Magic writes, so both passed.
- Cause: the read stack's lvtn (0.18 um round MNB and MAB) was 0.11 um from MAR's. Magic bridges lvtn areas
  nearer than 0.38 um, and its 0.38 um bridge reached down past the corner of MPDR's gate.
- Fix: the read stack sits 0.74 um from the pull-down diffusion (was 0.47 um), so the two lvtn areas are 0.38
  um apart and not bridged. The cell is 8.27 um wide (was 8.0 um); the macro's control wires and the column
  bench's word-line loads follow the pitch.
- Run: ``make layout`` and ``klayout -b -r`` of a copy of sky130A.lydrc with FEOL set true, on 2026-12-28:
  16 lvtn.3a errors at 0.47, 0.70, 0.72 and 0.73 um; at 0.74 um none on the column or on sram_array16.

Write-data latch at fs_cold under mismatch
------------------------------------------

- Failed: in read_mismatch at fs_cold with seed 1, column 3 stored 0 in place of 1 in two writes: its
  write-data latch had not taken the new D when LATD closed. The column bench write_capture (extracted
  column, the macro's control timing at each corner, three writes each of a new D, 40 samples) fails on the
  W 0.42 input nfets at fs_cold in 35 of 40 samples (55 bits) and at fs_hot in 27 (54 bits): DB is up to
  345.8 mV (fs_cold) and 341.9 mV (fs_hot) from the new bit's rail as LATD closes, where the bench allows an
  eighth of VDDP (75 mV at 0.6 V).
- Cause: the latch pulls DB low only through MNDIN2 (gate LATD) and MNDIN1 (gate D), both lvt W 0.42 L 0.5 in
  series, 203 nA at fs_cold with both gates at 0.6 V (device level). DB carries about 8 fF of drawn wire,
  1.95 fF of it to LATDB, so the closing LATD edge lifts a DB that has not fallen far, and the latch resolves
  near its trip point. In a write after a write LATD is open for about 45 ns at fs_cold.
- Fix: MNDIN1 and MNDIN2 at W 1.5 L 0.5, 646 nA as a pair (W 1.0 sits in the narrow-width dip at 374 nA).
  Their drain and the node between them load DB, and with them alone the write margin bench at sf_cold
  took no 0 in 18 of 40 samples (margin 0 mV; clean-clone CI run of commit 97f5a4b), where DB rose only to
  0.37 V in its 49 ns LATD window. MPDIN1 and MPDIN2 therefore go to W 2.0, 393 nA as a pair at sf_cold
  against 137 nA (L 0.35 and 0.5 kept; MPDIN2 leaks 58 nA off at fs_hot, 54 nA at W 1.0). write_capture
  then takes every bit at tt, fs_cold, fs_hot and ff_hot in 40 samples, with DB within 7.0 mV (fs_cold) and
  52.2 mV (fs_hot) of its rail as LATD closes; write_latch holds every latched bit in 280 runs, DB within
  20.5 mV of ground at fs_hot (28.9 mV before); the write margin at sf_cold is 128.9 mV again. The wider
  gates load LATD, which closes 1.9 ns later at fs_cold in the macro. Chained in one diffusion, MPDIN1 and
  MPDIN2 put their gate contacts' npc 0.265 um apart (npc.2 in the sign-off's DRC), so the three pfets of that
  row are drawn as separate diffusions.
- Left: at ss_cold and sf_cold the latch still does not take a 0 over a latched 1 (39 and 40 of 40
  samples). LATD's driver in sram_control pulls up through two series lvt pfets, which are slow at the
  slow-pfet cold corners: in the whole macro at sf_cold LATD is above half VDDP for only 18 ns and peaks at
  0.41 V. The row stays in ``signoff/pending``. In read_mismatch at fs_cold the W 0.42 and 1.0 pfets stored
  every bit with both seeds; with the W 2.0 pfets (clean-clone CI run of commit 29e7071) seed 1 stores 1 in
  place of 0 in column 8 in both its writes of a 0, and seed 2 every bit (see the next note).
- Run: ``signoff sim signoff/column.toml write_capture --samples 40`` at six corners on the old and the new
  input nfets (the old column from a worktree of commit 6b8b5c9, with the bench and timing of this change),
  ``signoff sim signoff/ebenrow.toml read_mismatch --corner fs_cold`` and ``write_latch`` at seven corners
  with 40 samples, all on 2026-12-28; the control timing from whole-macro runs of four writes and a read
  at each corner without mismatch; device currents from DC operating points of single stacks.

Write-data latch LATDB held up by DB
------------------------------------

- Failed: with the W 2.0 input pfets (clean-clone CI run of commit 29e7071), read_mismatch at fs_cold with
  seed 1 stored 1 in place of 0 in column 8 in both its writes of a 0, and the column read those bits wrong
  (write_stored 2 bits, read separation -96.5 mV).
- Cause: DB rises only through MPDIN2, whose gate LATDB comes from the column's own LATD inverter, MPLATI
  and MNLATI at W 0.42. MPDIN2's W 2.0 L 0.5 gate and 2.14 fF of drawn wire couple DB to LATDB, so as DB rose
  LATDB was held near 0.3 V. A probe copy of the seed 1 deck: LATD is high from 782.0 to 826.2 ns, LATDB of
  column 8 is at 0.39 V 20 ns after LATD rises and 0.28 V at 818 ns (columns that take a 1 are at 0.01 V by
  810 ns), DB reaches only 0.52 V before LATD closes, DL stays near 0.55 V through the write strobe, and the
  latch falls back to the old bit after it.
- Fix: MNLATI at W 1.5 (L 0.5). Probe copies with MNLATI edited in the extracted netlist, so with the same
  mismatch draws, store both 0s with W 1.0 and W 1.5; with W 1.5 column 8's DB is at 0.58 V 26 ns before
  LATD closes. MPLATI at W 1.0 as well fails write_capture at fs_hot in 4 of 40 samples (0 with W 0.42, both
  on the earlier timing table): the faster LATDB rise as LATD closes lifts DB, low for a written 1, to 82 mV
  at that moment, against 75 mV allowed, so MPLATI stays at W 0.42. The wider gate adds about 72 fF to LATD
  over 16 columns (W L times 8.3 fF/um2, estimated): in the nominal whole macro LATD closes 28.2 ns after
  the rising CLK at fs_cold (26.6 before) and, at sf_cold, is above half VDDP from 9.7 to 25.1 ns (7.5 to
  25.3) with a peak of 0.385 V (0.41 V). read_mismatch then stores every bit with both seeds; write_capture
  takes every bit at tt, fs_cold (DB within 13.6 mV of its rail as LATD closes), fs_hot (66.3 mV) and
  ff_hot, and at ss_cold fails in 11 of 40 samples where it failed in 39; write_latch holds every bit in 280
  runs. The drawn column keeps its size and its device order.
- Left: at ss_cold LATD opens 3.1 ns after the rising CLK, once the write word line of the write before is
  off, and closes 31.9 ns after it, after D has changed at 30 ns, so DB or DL drifts toward the next D during
  the strobe; at sf_cold LATD stays too low to open the latch. Both are control timing (``signoff/pending``).
- Run: ngspice copies of the seed 1 deck of ``signoff sim signoff/ebenrow.toml read_mismatch --corner
  fs_cold`` with the probes and the edited widths; that command, ``signoff sim signoff/column.toml
  write_capture`` at six corners, ``write_latch`` at seven and ``write_margin`` at its three, all with the
  rows' samples, on 2026-12-29 on the extracted column; the macro timing from nominal whole-macro runs of
  four writes and a read at each corner. The clean-clone CI run of commit 957a8cf gave the same figures.
