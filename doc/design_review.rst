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
     - Built: E0 drives tap 0 (spice/gt_line.spice) and both taps reach the PFD through identical buf_2 cells (spice/gt_dll.spice). linearity prints the DNL of bins 0 to 3 and 60 to 63, but in the CI run of commit 390af1c no linearity run settled, so no figure exists yet. Open (signoff/pending, ``peak_dnl``).
   * - 2
     - Enable synchronised on ref_clk's rising edge lets the PFD swallow the wrong reference
       edge, and from the maximum-delay end the line then sits at the clamp.
     - serious
     - Enable is retimed on ref_clk's falling edge and held low at least four periods. The PFD
       compares tap 0 with tap 16, so it only sees launched edges.
     - Built: gt_enable_retime shifts enable on falling edges. lock_max_delay raises enable at the worst phase of ref_clk and lock_min_delay in the middle of its low phase. In the CI run of commit 390af1c lock_min_delay locked at tt (1.012 T) but lock_max_delay read 2.01 T at tt: the slow-end clamp stalls the line and the first pairing is lost. Open (signoff/pending, ``period_from_max_delay``).
   * - 3
     - A loop-filter reset clears any .ic, and a start with enable already high leaves the PFD
       in an unknown state.
     - serious
     - No filter reset. While enable is low the PFD is held in its start state and the pump is
       idle. Every transistor bench starts with enable low and raises it; the filter starts
       from .ic.
     - Built: no filter reset, the PFD is cleared while en_int is low, and every bench raises enable through the retiming flops with the filter from .ic. lock_min_delay started from 0 V and lock_max_delay from vdd in the CI run of commit 390af1c, so the .ic holds through the enable edge. Closed for this finding; the lock figures themselves are open as above.
   * - 4
     - The lock and conversion benches exceed one run's 30 minutes, and CI at five corners was
       about 100 minutes.
     - serious
     - Three corners, block rows swept over temperature, bank loads modelled by the D-input
       stage in DLL benches, ``minutes`` set where needed.
     - Three corners, temperature sweeps only on the block rows, D-input loads in the DLL benches, KLU and a maximum step chosen for each figure (doc/notes/bench-run-time.md). The CI run of commit 390af1c took 98 minutes on 8 cores, of which the conversion decks' unwanted second transient cost about 20 (removed since); each bench's time is in the README.
   * - 5
     - The reset overlap t_rst scales like a reset path (about 345 ps at ss_cold for 150 ps at
       tt), and ratio drift alone then breaks the 10 ps static phase error.
     - serious
     - t_rst at or under 150 ps at ss_cold with no dead zone at ff_hot; ratio drift held to
       2% over supply and temperature.
     - cp_trim prints t_rst at every corner and both temperature ends as the project row ``reset_overlap``: 131 and 141 ps at ss_cold, 87 to 101 ps at tt and 61 to 74 ps at ff_hot (CI run of commit 390af1c), so the 150 ps bound is met. The code-8 ratio stays within 0.8% of zero over corners and temperature. The smallest charging pulse (project row ``smallest_charging_pulse``) is not met: no lead up to 40 ps moves its charge. Open.
   * - 6
     - The stop bank's toggle flop loads one clock leaf, making that leaf's bits 12 to 20 ps late
       at ss_cold.
     - serious
     - A matching dummy flop sits at the same place on the start tree; skew within a bank has
       its own budget line.
     - Built: both banks are one subckt, gt_bank, so the start bank carries the same dfrtp on the same leaf as the stop bank's toggle. A scratch run of gt_bank gave 2.5 ps of skew at tt and 3.8 ps at ss (1.62 V, -40 C), all of it from the toggle's clock pin. The conversion rows that should show it are open (signoff/pending, ``conversion``).
   * - 7
     - After trim the static phase error is d16 - T/16, and tap 16 had only a static dummy load.
     - serious
     - E17, an identical dummy element, gives tap 16 a live neighbour through one string segment.
     - Built: E17 and one string segment to it. linearity prints t16 - t15 against the mean spacing, but no linearity run settled in the CI run of commit 390af1c. Open.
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
     - The linearity post script fails a run whose t16 - t0 moves 0.2 ps or more over its last 20 cycles, and in the CI run of commit 390af1c it failed all three corners (0.38, 0.82 and 6.5 ps), which is the check doing its job. loop_step measured 0.25 and -0.05 at tt. Open (signoff/pending, ``loop_stability``).
   * - 10
     - A linear starving current makes the delay gain at the fast end a tenth of that at lock,
       and acquisition then takes over 300 cycles.
     - moderate
     - The bias mirror keeps K_dl nearly constant, and the fast end stays at 0.5 T or more at ff.
     - Built: E0 drives tap 0 (spice/gt_line.spice) and both taps reach the PFD through identical buf_2 cells (spice/gt_dll.spice). linearity prints the DNL of bins 0 to 3 and 60 to 63, but in the CI run of commit 390af1c no linearity run settled, so no figure exists yet. Open (signoff/pending, ``peak_dnl``).0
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
     - The port table asks for enable low until 2 us after the supply reaches 1.62 V. The bias reference settles within 1% in 0.94 to 1.07 us of the start of a 1 us ramp at every corner and both temperature ends (startup, CI run of commit 390af1c).
     - Fixed by the port rule. The lock run from power-up is not built (signoff/pending, ``powerup_lock``).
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
     - E17 gives tap 16 a live later neighbour. No element ahead of E0 was added.
     - Still open: d16 - T/16 is printed by linearity, which did not settle in the CI run of commit 390af1c (signoff/pending, ``static_phase_error``).
   * - R4
     - Static phase error, peak DNL and peak INL can pass on the schematic while the drawn line
       adds 0.1 LSB.
     - serious
     - The three rows are run on the schematic of gt_line until it is drawn; the drawn line gets
       a configuration of kind analog and its extracted netlist goes into the linearity bench.
     - Open: gt_line is not drawn (signoff/pending, ``line_layout``).
