Design review findings
======================

The plan was reviewed before design work by reading the requirements and the plan and working concrete cases
through it. The table keeps each finding, how the design answers it and which bench covers it. Findings R1 to
R12 came from the first reading; C1 to C4 came from a second reading of the plan and were checked here by the
shortest simulation that shows them.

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
     - wake_clk_high (bits_lost, word_line_peak_mv)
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
     - Held. Short-channel roll-off makes the 0.25 um pull-up far stronger than a long pfet_01v8, but the
       rising node still needs 223 ns at tt to come within 10% of VDD after a 20 ns word line, and never
       finishes at sf_cold. No static pull-up serves both this and writing at fs_hot. A boosted write word
       line from VDDAO is the candidate fix, which changes the architecture and needs its own review.
       Still open and listed.
     - read (fresh_errors: a word written one cycle earlier); write_margin (written_level_pct);
       ``make sweeps`` restore table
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
