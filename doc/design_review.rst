Design review
=============

The plan was reviewed before any circuit existed. The reviewers had the requirements and the
plan only, worked concrete cases through it by reading and arithmetic, and reported faults
that they could show. A second reading of the plan and the specification added four cases
(R1 to R4). Every finding below changed the design or is still open, and each names the run
that shows where it stands. Status comes from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and status
   * - 1
     - Tap 0 driven by the input gate has a much faster edge than a starved tap, so bins 1, 3,
       61 and 63 reach 0.6 to 1.0 LSB of DNL, which the trim cannot see.
     - serious
     - E0, identical to the line's elements and on the same bias, drives tap 0. The PFD takes
       tap 0 and tap 16 through identical buffers.
     - STATUS_1
   * - 2
     - Enable synchronised on ref_clk's rising edge lets the PFD swallow the wrong reference
       edge, and from the maximum-delay end the line then sits at the clamp.
     - serious
     - Enable is retimed on ref_clk's falling edge and held low at least four periods. The PFD
       compares tap 0 with tap 16, so it only sees launched edges.
     - STATUS_2
   * - 3
     - A loop-filter reset clears any .ic, and a start with enable already high leaves the PFD
       in an unknown state.
     - serious
     - No filter reset. While enable is low the PFD is held in its start state and the pump is
       idle. Every transistor bench starts with enable low and raises it; the filter starts
       from .ic.
     - STATUS_3
   * - 4
     - The lock and conversion benches exceed one run's 30 minutes, and CI at five corners was
       about 100 minutes.
     - serious
     - Three corners, block rows swept over temperature, bank loads modelled by the D-input
       stage in DLL benches, ``minutes`` set where needed.
     - STATUS_4
   * - 5
     - The reset overlap t_rst scales like a reset path (about 345 ps at ss_cold for 150 ps at
       tt), and ratio drift alone then breaks the 10 ps static phase error.
     - serious
     - t_rst at or under 150 ps at ss_cold with no dead zone at ff_hot; ratio drift held to
       2% over supply and temperature.
     - STATUS_5
   * - 6
     - The stop bank's toggle flop loads one clock leaf, making that leaf's bits 12 to 20 ps late
       at ss_cold.
     - serious
     - A matching dummy flop sits at the same place on the start tree; skew within a bank has
       its own budget line.
     - STATUS_6
   * - 7
     - After trim the static phase error is d16 - T/16, and tap 16 had only a static dummy load.
     - serious
     - E17, an identical dummy element, gives tap 16 a live neighbour through one string segment.
     - STATUS_7
   * - 8
     - The single-shot budget misses at 8 ps per edge, and at a fixed 2.4 ns interval.
     - serious
     - The figure is taken over random start phase and random interval, with static INL and
       offset removed; per-edge random error held to 5 ps rms.
     - Open: the model is not built yet (signoff/pending, ``model``).
   * - 9
     - A 48-cycle linearity run does not settle at a loop gain of 0.03 and reads a 13 ps error as
       10 ps.
     - moderate
     - Loop gain in lock held between 0.05 and 0.5. The linearity post script fails unless
       t16 - t0 moves less than 0.2 ps over the last 20 cycles.
     - STATUS_9
   * - 10
     - A linear starving current makes the delay gain at the fast end a tenth of that at lock,
       and acquisition then takes over 300 cycles.
     - moderate
     - The bias mirror keeps K_dl nearly constant, and the fast end stays at 0.5 T or more at ff.
     - STATUS_10
   * - 11
     - A 25 MHz readout clock pairs a new start word with the old stop word.
     - moderate
     - clk is 40 to 100 MHz at 10 MS/s, in the port table and the flow's period.
     - Open: the clocked readout is not built yet (signoff/pending, ``decoder_readout``).
   * - 12
     - The toggle flop had no reset, so valid could rise on stale words after rst_n.
     - moderate
     - The toggle is a dfrtp cleared by rst_n, with its dummy in the start bank.
     - Built in gt_bank. The reset test with the toggle at 0, 1 and X waits for the clocked
       readout (signoff/pending, ``logic_bench``).
   * - 13
     - Intervals within about 1.5 LSB of 0 or T can read at the far end of the code.
     - moderate
     - The datasheet gives the usable range until a coarse counter is added.
     - Open: the model tests at 20 ps and 2.48 ns wait for the model (signoff/pending, ``model``).
   * - R1
     - Enable raised 100 ns after the supply, before the bias has settled: the line runs past
       2 T, the PFD pairs fb k with ref k+2, and the loop aims at 2 T and never locks.
     - serious
     - STATUS_R1_FIX
     - STATUS_R1
   * - R2
     - An interval of 2.43 ns, inside the stated 2.44 ns limit, can read 64 mod 64 = 0 with the
       error flag low.
     - moderate
     - The usable range is 60 ps to 2.40 ns: the upper end is 64 LSB less the 2.5 LSB reading
       error budget.
     - Fixed in the port table of the README. The model tests that show the wrap wait for the
       model (signoff/pending, ``model``).
   * - R3
     - Tap 16 lacks the earlier string neighbour of a ring tap, so E16 could be about 50 ps late.
     - serious
     - STATUS_R3_FIX
     - STATUS_R3
   * - R4
     - Static phase error, peak DNL and peak INL can pass on the schematic while the drawn line
       adds 0.1 LSB.
     - serious
     - The three rows are run on the schematic of gt_line until it is drawn; the drawn line gets
       a configuration of kind analog and its extracted netlist goes into the linearity bench.
     - Open: gt_line is not drawn (signoff/pending, ``line_layout``).
