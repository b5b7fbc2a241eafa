Design review findings
======================

The plan was reviewed before design work by reading the requirements and the plan and working concrete cases
through it. The table keeps each finding, how the design answers it and which bench covers it. Findings R1 to
R12 came from the first reading; C1 to C4 came from a second reading of the plan and were checked here by the
shortest simulation that shows them. S1 to S6 came from the review of the revised plan, and L1 to L10 from
the review of the first landing on transistors. F1 came from a review of the read after a write, F2 from
a mismatch run of the whole macro at fs_hot, and F3 and F4 from ones at fs_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - The kit names skewed corners pfet first. A write sized and judged at its sf (fast nfet, slow pfet) is
       judged at its easiest skew and fails at slow nfet, fast pfet and 70 C.
     - serious
     - Corners are described by device speed. The write margin row is held at sf_cold and fs_hot.
     - write_margin at sf_cold and fs_hot; macro_rw at fs_hot
   * - R2
     - A half-keeper bounded at a fifth of the read current at ss_cold is many times the read current at the
       hot corners, so a discharging RBL never trips the sense.
     - serious
     - Both keeper bounds are measured with mismatch (held at tt for now, every corner later).
     - keeper bench (keeper_over_leak, read_over_keeper); read at ff_hot and fs_hot
   * - R3
     - pfet_01v8 at 0.6 V is far below threshold, so header, row drivers and precharge would be enormous and
       precharge would not finish at sf_cold.
     - serious
     - Header and periphery pull-ups are pfet_01v8_lvt; PMOS-limited edges are sized at sf_cold.
     - read header_drop_mv at ss_cold; macro_rw pch_error_mv
   * - R4
     - A write driver enabled from a delayed falling clock fights the precharge for the whole low phase, over
       the power limit.
     - serious
     - The write driver enable (WDE) and the precharge (PCH_N) are complementary, both gated by WLOFF.
     - power (clk_low_current_ua, inputs changing just after the rising CLK)
   * - R5
     - A fixed inverter-chain delay tracks the word-line fall badly across corners, so latches reopen while the
       far word line is still on.
     - serious
     - A replica word line gives WLOFF, which gates the input latches, the D latches and precharge.
     - macro_rw wloff_overlap_ns
   * - R6
     - WL_EN is not synchronised to CLK, so waking with CLK parked high fires a word line at a random address.
     - serious
     - WL_EN is latched while CLK is low and cleared at once when it falls.
     - wake_clk_high (bits_lost) and wake_clk_high_wl (word_line_peak_mv)
   * - R7
     - A wake bench that starts in power-down from .ic never runs power-down entry on transistors.
     - serious
     - The wake bench writes the pattern, enters power-down on transistors, dwells, wakes and reads every word.
       A second bench starts from the settled power-down state.
     - wake; wake_settled
   * - R8
     - The read budget ignored the VGND rise and assumed a sense trip point that 01v8 devices cannot give.
     - serious
     - The VGND driver sinks 16 read currents; the sense has an lvt pull-up; the trip point is measured.
     - read (vgnd_rise_mv with an all-discharge word, trip_mv, access_ns); sense_trip at every corner
   * - R9
     - Six whole-macro runs of 64 accesses put CI far past its time.
     - serious
     - The 16-word run is at tt only; the corners run four rows; KLU in every transient.
     - CPU time of each bench in the README
   * - R10
     - Write bitlines that drift to VSS in power-down drain the high node through the write access device.
     - serious
     - The write bitlines are held at VDDA from a gate driven by PCH_EN on VDDAO.
     - hold_snm with bitlines at VDDA; retention; wake
   * - R11
     - Q behind the header decays slowly in power-down and draws crowbar current in its receivers.
     - minor
     - Q is clamped low by HDR_N in power-down.
     - wake load_current_ua
   * - R12
     - A retention budget of 1 nA a cell is over the stretch row.
     - minor
     - Budget of 0.7 nA a cell, 1.5 nA a bitline hold, 15 nA for the wells.
     - retention at ff_hot
   * - C1
     - At 0.6 V a written 1 is passed by the nfet write access device only partly, so the pfet_01v8 pull-up
       must finish it; a read of that word one cycle later sees a weak read foot and fails. The read bench
       hid this by starting every cell from .ic.
     - serious
     - The write word lines swing to VDDAO through level shifters, so the access device passes the full
       bitline level and the write and the restore finish while the word line is high.
     - macro_rw fresh_read row (the first read of each pattern is of the word written in the cycle
       before) at every corner; read fresh_errors; macro_rw written_high_pct
   * - C2
     - Read-bitline separation was held only with nominal devices; a slow read stack under mismatch at
       ss_cold falls short of 150 mV at sense time.
     - serious
     - A column read with 20 fixed-seed mismatch samples at ss_cold, sf_cold and fs_hot is a row of the
       project's configuration (separation and data).
     - read_column (separation_mv, read_errors)
   * - C3
     - Fast nfet with slow pfet at 70 C, the worst case for hold and for the keeper's lower bound, was in no
       run.
     - serious
     - Held for the plan. The corner sf_hot is added to the configuration: hold SNM with 40 samples, and every
       row without its own corner list (read, function) runs there too. The sweeps report sf at 70 C.
     - hold_snm_sf_hot; read and macro_rw at sf_hot; ``make sweeps``
   * - C4
     - SLEEP may rise just after a CLKAO edge while READY is still high, so an access started before the
       sequencer reacts is cut off by the word-line clamps.
     - serious
     - Held for the plan. The port description now says that CLK stays low from the rise of SLEEP until
       READY has fallen and risen again. The sequencer and the macro's model, which must assert it, are not
       built yet and are listed.
     - not built (sequencer bench)
   * - S1
     - The first read after the ramp at ss_cold meets cells whose high node is still near 0.45 to 0.5 V, so
       the lvt foot carries a seventh to a twenty-fifth of its full current.
     - serious
     - The ramp restore is measured (pull-up L 0.3: 0.5 V at 144.9 ns, 0.54 V at 438.4 ns after the ramp
       starts, ``make sweeps``) and the wake read is budgeted from it. The foot is W 2.0, which fits with
       READY near 140 ns, and the benches give the first CLK at 140 ns, READY's time in the plan. At
       ss_cold every read still fails, and the wake rows are listed.
     - wake and wake_settled at ss_cold, both at tt (``signoff sim``); ``make sweeps`` ramp and foot
       tables
   * - S2
     - One pull-up length must serve hold SNM at sf_cold, writing at fs_hot and the ramp restore.
     - serious
     - Settled on 40-sample runs: L 0.3 holds 68.5 mV at sf_cold; the write margin at fs_hot is 91.4 mV,
       short of 100 mV after three recorded attempts (``doc/sizing.rst``), and stays listed.
     - hold_snm at every corner, write_margin at sf_cold and fs_hot, 40 samples
   * - S3
     - Bench budgets ignored the measured setup and the 0.45 s a simulated ns; the 0.1 ns print step is
       also the largest time step.
     - serious
     - Each transient deck gives its own largest step, the largest that a run at half of it (or at
       0.1 ns) moves by under 1% in every row figure at tt and a slow corner: 0.02 ns to 0.5 ns. The
       function benches run at 10 MHz.
     - CPU table in the README, from the clean-clone CI run; step table in Design failures (largest step
       of the macro decks)
   * - S4
     - The 1.8 V word-line stage and the clamps act on the raw WL_EN, so a WL_EN that falls while CLK is
       high cuts a write.
     - serious
     - The port rule stands: CLK stays low from the rise of SLEEP until READY has fallen and risen again.
     - sequencer bench (not built, listed); wake_clk_high
   * - S5
     - At ss 0 C and fs 0 C no sizing flips the cell at a 0.5 V word line.
     - minor
     - The cell is held to the row at its locked corners; the cold crossings are to be listed with their
       best figures.
     - crossings run (not built yet, listed)
   * - S6
     - The 1.8 V write energy was budgeted too low.
     - minor
     - The power bench counts VDDAO with VDD and VDDA. The L 0.7 access doubles the write word-line gate
       load against the budget, so the power row carries it.
     - power at tt (power_uw, always_uw)
   * - L1
     - Writes failed at ss 0 C, fs 0 C and fs 70 C with nfet_01v8 access devices and a 0.6 V word line.
     - serious
     - lvt write access at W 0.42 and L 0.7, and the write word lines at VDDAO.
     - write_margin; macro_rw at every corner
   * - L2
     - A word read in the cycle after its write read wrong (C1).
     - serious
     - Write word lines at VDDAO (C1), and pull-ups at L 0.25 so the written high node recovers from the
       word line's fall and the VGND select before the next read. Met at tt and the hot corners; open at
       ss_cold and sf_cold, where every read fails.
     - macro_rw fresh_read row
   * - L3
     - The read stack and every periphery nfet were at the kit's weakest lengths, so reads were too slow.
     - serious
     - lvt read stack at L 0.35; periphery nfets at L 0.35 or 0.5; the read word line driven through a
       pass pfet from a shared RD rail with the row selects latched in the low phase (CLK to far RWL
       8.2 ns at ss_cold, from 27.8 ns).
     - word_line (rwl_rise, vgnd_ready); read at every corner
   * - L4
     - The function benches ran 140 ns cycles and the power bench read wrong bits, so the power figure was
       not that of a working macro.
     - serious
     - Every function bench runs at 10 MHz with 50 ns of CLK high; a row holds the power bench's wrong
       bits at 0.
     - power_data, function_typical, function
   * - L5
     - The replica word line was loaded by SPICE capacitors.
     - minor
     - Both replicas are loaded by device gates and the kit's MIM capacitors.
     - word_line (wloff_after_rwl, wloff_after_wwl)
   * - L6
     - The header and its decap were far larger than the 10 mV budget needs.
     - minor
     - One pfet_01v8_lvt of W 300 and a 2 pF MIM decap, 3.7 mV average drop at ss_cold in the header
       bench.
     - header_drop row (read at ss_cold); header_drop bench
   * - L7
     - The periphery leaf cells were typed out by a script.
     - minor
     - The script is gone; the schematics are the sources.
     - ``make netlists``
   * - L8
     - CI took about two hours and the hot-corner reads stalled.
     - serious
     - A largest time step in every deck, set bench by bench from runs at 0.5 ns down to 0.00625 ns
       (``doc/failures.rst``, largest step of the macro decks), 10 MHz function benches. The stall
       no longer shows with the revised circuits; its cause was not isolated (``doc/failures.rst``).
     - CPU table in the README
   * - L9
     - Rows held at tt hid failures at the other corners.
     - serious
     - The keeper, precharge, VGND, overlap and word-line rows run at every corner.
     - keeper_over_leakage, read_over_keeper, precharge_complete, vgnd_rise, wloff_overlap
   * - L10
     - The CI record printed only the failing check.
     - minor
     - ``make signoff`` prints each configuration's spec table after its run.
     - CI log
   * - F1
     - A word read in the cycle after its write meets its high node about 115 mV low, kicked by the falling
       word line and by its pair's VGND select.
     - serious
     - The written pair keeps VGND low into the read.
     - read (fresh_ns), read_column (fresh read)
   * - F2
     - At fs_hot with mismatch the write-data latch loses a latched 1 once D changes: its off lvt pfets leak
       as much as its holding nfets carry.
     - serious
     - MPDIN2 W 1.0 L 0.5, MPDFB1 L 1.0.
     - write_latch, 40 samples, seven corners
   * - F3
     - At fs_cold with mismatch a read bitline falls under 150 mV by sense time, worst in a pair's first read
       after its VGND falls.
     - serious
     - Read foot W 2.0; that first read stays open.
     - read_mismatch, two seeds
   * - F4
     - At fs_cold with mismatch the write-data latch closes before DB falls, and a column writes 0 for 1.
     - serious
     - MNDIN1, MNDIN2 W 1.5, MPDIN1, MPDIN2 W 2.0, MNLATI W 1.5; open at ss_cold and sf_cold, where LATD's
       timing misses.
     - write_capture; read_mismatch (write_stored)
