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
     - Built: E-1 now drives E0 and both taps reach the PFD through identical buf_2 cells. linearity prints the DNL of bins 0 to 7 and 60 to 63. In the CI run of commit 4b8b03d only ss_cold settled, 38.9 ps from T: bins 0 to 7 read 0.22, -0.10, -0.09, 0.00, 0.19, -0.09, -0.08 and 0.01 LSB, bins 60 to 63 -0.25, -0.34, -0.18 and -0.11 LSB, peak 0.338. Open (signoff/pending, ``peak_dnl``).
   * - 2
     - Enable synchronised on ref_clk's rising edge lets the PFD swallow the wrong reference
       edge, and from the maximum-delay end the line then sits at the clamp.
     - serious
     - Enable is retimed on ref_clk's falling edge and held low at least four periods. The PFD
       compares tap 0 with tap 16, so it only sees launched edges.
     - Built: gt_enable_retime shifts enable on falling edges. lock_max_delay raises enable at the worst phase of ref_clk and lock_min_delay in the middle of its low phase. In the CI run of commit 4b8b03d lock_min_delay locked at tt (1.0102 T) but lock_max_delay did not lock at any corner: tt had 19 of the 20 settled cycles needed, ss_cold parked at the slow end and ff_hot lost edges after enable (8.06 T counted edge for edge). Open (signoff/pending, ``period_from_max_delay``).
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
     - Three corners, temperature sweeps only on the block rows, D-input loads in the DLL benches, KLU and a maximum step chosen for each figure (doc/notes/bench-run-time.md). The CI run of commit 4b8b03d took 58 minutes (3475 s) on 8 cores, about 450 CPU-minutes; each bench's time is in the README.
   * - 5
     - The reset overlap t_rst scales like a reset path (about 345 ps at ss_cold for 150 ps at
       tt), and ratio drift alone then breaks the 10 ps static phase error.
     - serious
     - t_rst at or under 150 ps at ss_cold with no dead zone at ff_hot; ratio drift held to
       2% over supply and temperature.
     - cp_trim prints t_rst and the smallest charging pulse at every corner and both temperature ends as project rows: t_rst 72 to 142 ps and the smallest pulse 1 ps in the CI run of commit 4b8b03d, both met. Closed for the pump; the static phase error in the locked loop is open (C2).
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
     - Built: E17, and since then E-1 with one segment a rail to tap 16 (C5). linearity prints t16 - t15 against the mean spacing only with t16 - t0 within 1 ps of T, which no run reached in the CI run of commit 4b8b03d. Open.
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
     - The linearity post script fails a run whose t16 - t0 moves 0.2 ps or more over its last 20 cycles, and now also one with no pull-in of 1 LSB. In the CI run of commit 4b8b03d it failed tt and ff_hot (0.36 and 0.27 ps) and passed ss_cold, settled 38.9 ps from T. loop_step read 0.214 and 0.365 at ss_cold, 0.0001 at ff_hot and gave no fit at tt. Open (signoff/pending, ``loop_stability``).
   * - 10
     - A linear starving current makes the delay gain at the fast end a tenth of that at lock,
       and acquisition then takes over 300 cycles.
     - moderate
     - The bias mirror keeps K_dl nearly constant, and the fast end stays at 0.5 T or more at ff.
     - Not met yet. The second bias mirror takes the fast end to 0.464 T at ff_hot (range), and K_dl still runs from 0.04 to 1.44 T/V along the control window across corners (scratch sweeps in doc/notes/gt_bias.md), because the control device is square-law with a fixed threshold. Both lock benches run from the ends of the range at every corner; their figures are in the README. Open (C4).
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
     - Built: E-1 gives tap 16 its earlier neighbour (C5). d16 is printed by linearity only within 1 ps of T, which no run reached in the CI run of commit 4b8b03d (signoff/pending, ``static_phase_error``).
   * - R4
     - Static phase error, peak DNL and peak INL can pass on the schematic while the drawn line
       adds 0.1 LSB.
     - serious
     - The three rows are run on the schematic of gt_line until it is drawn; the drawn line gets
       a configuration of kind analog and its extracted netlist goes into the linearity bench.
     - Open: gt_line is not drawn (signoff/pending, ``line_layout``).

Review of the first circuit
---------------------------

The first circuit (CI run of commit 390af1c, schematic) was read as netlists and re-simulated a
block at a time. Each finding below names its failing case, and the last column the run that
shows where it stands now. Figures marked *sim* come from ``signoff sim`` runs of the named bench
at the named corners on the schematic; the DLL figures come from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and status
   * - C1
     - Pump dead zone: the steered-away legs sat hundreds of millivolts from vctrl and UP
       reached 1.34 of 1.98 V at ff_hot, so no lead up to 40 ps moved half its charge.
     - serious
     - Idle legs steered into vrep, held at vctrl by the replica buffer gt_pump_buffer; the
       switch pairs driven rail to rail from matched stages.
     - cp_trim (*sim*, every corner at -40 and 85 C, full run of commit d3fc8b7): ``min_pulse_ps``
       1 ps; under a steady 400 MHz train the pump moves at least 95 uA for 30 ps of lag over the
       whole window. pump_buffer: phase margin 65.9 to 82.7 degrees, tracking within 2.35 mV,
       and vrep within 217 mV of a 25 mV/ns vctrl ramp (row ``buffer_ramp_lag``, added with the
       faster buffer of doc/notes/pump-buffer-acquisition.md). Closed (rows
       ``smallest_charging_pulse``, ``buffer_phase_margin``, ``buffer_tracking``,
       ``buffer_ramp_lag``). upb and dnb take 29 to 50 ps from 10 to 90%, more than t_rst / 3.
       Two more inverters on each output shortened t_rst along with the edges and were not kept
       (doc/notes/charge-pump.md).
   * - C2
     - UP and DN drive paths differed by one inversion, so the zero-lead charge (10.1 fC at
       ss_cold) was past the trim's reach.
     - serious
     - Both pairs are driven from upb and dnb through identical stages, with their complements
       made in the pump.
     - cp_trim (*sim*): single-event null lead -0.9 to 3.2 ps at code 8 over the three corners and
       both temperatures. The steady-train null still moves by up to 10.8 ps against it at 0.5 V
       (doc/notes/charge-pump.md). lock_min_delay locks within 9.2 ps of T at every corner. Open
       for ss_cold, which sits 9 to 11 ps short of T.
   * - C3
     - Slow-end stall: the element's PMOS current was 55 to 87% of its NMOS current and each
       opposing string segment took about 40 uA, so the line stopped at ss_cold and at tt 85 C.
     - serious
     - Matched copies into the N and P diodes, a larger element, and a slow-end clamp from the
       switched-capacitor reference gt_clamp_ref.
     - range (*sim*, every corner at -40 and 85 C): slow end 1.234 to 1.586 T, fast end 0.464 to
       0.780 T, both rows met. P/N current ratio 0.85 to 0.93. The element's slow-end current is 2.6
       to 5 times a segment's current, short of 4 at ff_hot and tt. Partly open
       (doc/notes/gt_bias.md).
   * - C4
     - Loop gain out of range: K_dl from 0.15 to 1.0 T/V, so beta about 0.03 at ss_cold.
     - serious
     - A delay close to linear in vctrl.
     - Three steering pairs on a tap string replace the square-law control devices
       (doc/notes/gt_bias.md): 0.57 to 1.14 T/V from the bottom of the window to 1.2 T at the three
       corners, flat below about 0.3 V and above 1.35 V at ff_hot. With the loop of C17,
       loop_step reads 0.064 to 0.075 at tt and 0.106 to 0.142 at ff_hot and fits nothing at
       ss_cold (CI run of commit 8572d95). Open.
   * - C5
     - Tap 16 lacked its earlier string neighbour: d16 about 3.8 ps under the mean.
     - moderate
     - E-1 ahead of E0, joined to tap 16 by one segment a rail with ring-interval dummies.
     - Built. Open loop at T (scratch, doc/notes/gt_line.md) d16 sits 3.4 ps (tt) and 6.4 ps
       (ss_cold) over the mean. linearity prints ``tap16_spacing_error_ps`` only with t16 - t0
       within 1 ps of T. Open.
   * - C6
     - ref_p and ref_n 58 to 142 ps apart, and E0 driven by them: about -0.6 LSB of INL at tap 1.
     - serious
     - E-1 gives E0 a line-shaped input; ref_p and ref_n come from matched latched stages.
     - ref_drive (*sim*, every corner at -40 and 85 C): skew 0.45 to 6.14 ps, row ``ref_skew``
       met. linearity prints the DNL of bins 0 to 7 and 60 to 63.
   * - C7
     - Figures hung on a stale typed-in lock voltage, and a loop parked in a dead zone passed
       the settle check.
     - serious
     - The lock point is generated from lock runs (``make lock-point``, bench/lib/lock_point.py);
       conversion fails with no figure beyond 10 ps of lock at the first start; linearity starts
       25 mV off lock and fails without a pull-in of 1 LSB.
     - Tests in tests/test_conversion.py and tests/test_linearity.py; the benches at every corner
       in CI. Built.
   * - C8
     - The loop-gain fit ran past the next step and took a baseline while the loop still
       recovered, so a loop at beta 0.05 read 0.98 and 0.024.
     - serious
     - Each fit stops at the next step and fits baseline, amplitude and ratio together.
     - tests/test_loop_gain.py (beta 0.05 and 0.1 at the bench's 20-cycle spacing, both orders)
       and tests/cases/loop_step_beta0p05.txt. Closed.
   * - C9
     - A file cut at a line boundary passed every post script.
     - serious
     - Every post script takes its deck's stop time (``--stop``) and refuses a file that ends
       earlier.
     - A cut case for each script in tests/cases, and cuts at 50, 70 and 72% in each script's
       tests. Closed.
   * - C10
     - Bench rules: trim pins from ideal sources, range without the retiming cell, start-up on
       one starving pair, a typed-in 1000, conversion power from partial periods.
     - moderate
     - Trim pins through kit buffers (bench/lib/trim_pins.spice); range through gt_enable_retime
       with the phase loads; startup on the whole line and the pump's input diode; measured figures or none; power
       from whole periods, energy averaged over twelve conversions.
     - The benches as changed. Closed.
   * - C11
     - CI took 96 minutes on 8 cores.
     - serious
     - Conversion packed into 68 ns, linearity and the loop step started near lock, range on KLU
       at a 20 ps step.
     - The CI time is in the README. The added start-up load, the pull-in of the linearity runs,
       the pump's train points and the conversion bench's longer start cost more than the saving.
       Open.
   * - C12
     - A switched-capacitor clamp I = f C vdd widens the slow-end spread.
     - serious
     - gt_clamp_ref takes its voltage from a copy of the element's pull-down switch.
     - range (*sim*): slow end 1.234 to 1.586 T over corners and temperature. At ss_cold, -40 C the
       reference runs out of headroom and follows the supply (doc/notes/gt_clamp_ref.md).
   * - C13
     - At a few kilohm of buffer output resistance each code step would be 9 to 14 ps.
     - serious
     - The buffer holds about 1 ohm at DC and about 100 ohm at 400 MHz, with 4 pF on vrep.
     - cp_trim (*sim*): 0.43 to 1.42 ps of lock point per code. Between DC and 400 MHz the output
       resistance peaks at 450 to 860 ohm. The locked loop sits within 3 ps of T at tt and ff_hot
       and 9.2 ps short at ss_cold (lock_min_delay). Open for ss_cold.
   * - C14
     - The clamp reference's ripple and its settling after ref_clk starts.
     - serious
     - Two poles on the reference, ripple 0.08 to 0.20% peak to peak; ref_clk runs 60 ns before
       enable (port table). A clock-stopped detector keeps the reference's loop running while
       ref_clk is stopped, so it settles from above after a restart (C30).
     - startup (bias settled in 1.02 to 1.45 us, full run of commit d3fc8b7, row met); the lock
       benches start the reference from its clock-off state (C30). Closed.
   * - C15
     - The E-1 segment is mis-phased away from lock, lowering the loop gain.
     - moderate
     - d16 judged only within 1 ps of T; K_dl for beta read from t16 - t0.
     - linearity and loop_step in CI (README).

The second circuit (the DLL repaired as above) was reviewed again from its netlists, notes and
lock transients, and the plan was read once more against the specification. The findings of
that review and of the reading after it (C16 to C29) are below. Where a later change to the
slow end or to the line's netlist covers a finding, it is marked open here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and status
   * - C16
     - Start kick: the line's first edges from rest run early and kick its bias, the loop
       integrates them, overshoots by about 20 ps and is back within 5 ps only about 29 periods
       after the line starts, so conversion waited until 88 ns.
     - serious
     - The pump stays idle, both legs on vrep, for the first 16 periods after the line starts,
       counted by a ripple counter of kit flops on ref_clk in gt_enable_retime; the detector
       pairs edges as before (doc/notes/retime-sequence.md).
     - Built. conversion (CI run of commit af5c8a7): first start at 60 ns, 18 periods after the
       line starts, -4.1 ps from lock at tt and -2.0 ps at ff_hot, reading errors 0.561 and
       0.879 LSB, met. The idle-phase drift of the first circuit of this repair (about 12% a
       period) was the benches' start of the clamp reference; with na started on its ramp the
       line ends its idle periods within 0.1 ps (tt, ss_cold) and 2.1 ps (ff_hot) of the loop's
       own lock point (doc/notes/retime-sequence.md). At ss_cold that lock point is 10.8 ps short
       of T at code 8, so conversion there starts past the bench's 10 ps and waits for the trim
       table (signoff/pending). Closed.
   * - C17
     - The loop rang: vbp's 16 MHz pole sat near the crossover of beta 0.46 at tt.
     - serious
     - Filter 30 x 30 um, bias diodes at four (vbp) and three (vbn) times their current, cn at
       the vbp diode's current, tap string at eight times its current; the loop worked out per
       corner in doc/notes/loop-ringing.md. loop_step prints the overshoot (row
       ``loop_overshoot``) and bias_ac the poles (row ``bias_pole``). loop_step's reference now
       comes through one buffer as in every other bench: its kit mux had stretched ref_clk's high
       time to 1.61 ns at ss_cold and moved the lock point by 11 ps.
     - CI run of commit af5c8a7: loop gain 0.0681 to 0.0701 (tt), 0.0510 to 0.0564 (ss_cold),
       0.1400 to 0.1828 (ff_hot), overshoot 0.052, 0.035 and 0.050, both rows met at every
       corner; linearity settles at every corner (0.0001 to 0.017 ps over its last 20 cycles).
       bias_ac 38.7 MHz (tt, 85 C) and 45.9 MHz (ff_hot, 85 C) under 48, and at ff_hot vbp
       stands 1.6 times above the paper crossover, under the three-times floor. The stiffer bias
       lost range's slow end at ff_hot (2.631 T, doc/notes/gt_bias.md). In the CI run of commit 9e5420c the
       larger line put vbp at 25.3 to 50.7 MHz, and the loop-gain fit read 0.0001 where the
       waveform shows about 0.12 a cycle at tt (signoff/pending). Open.
   * - C18
     - Phase detector blind zone: a reference edge 336 ps after a reset was lost at ss_cold,
       -40 C, and the line held at 1.5958 T.
     - serious
     - M3 and M23 of gt_pfd, the precharge switches, take a copy of ref and fb delayed by two
       inverters, so the precharge runs on into the input's edge and is cut sharply; M2 and M22
       are 10 um, M3 and M23 5 um (doc/notes/gt_pfd.md).
     - pfd_rearm (row ``pfd_rearm_gap``, 350 ps at most from the fb edge, C24): 175, 250 and 150 ps
       at tt, ss_cold and ff_hot at both temperature ends (scratch configuration). lock_max_delay
       (CI run of commit 119ea81) now locks at ss_cold in 0.192 us. Closed with C24.
   * - C19
     - Edges lost at the slow end: at ff_hot tap 16 rose 121 times against 130 for tap 0.
     - serious
     - String resistors at L 20 um (4R about 76 k at ff_hot), the sense series resistors retuned;
       the element at 6x its bias diode with its load scaled, and E-1 and E0 doubled (C31).
     - range holds each end for 105 periods and counts every lost edge (rows
       ``range_fast_lost_edges`` and ``range_slow_lost_edges``, none); lock_max_delay at ff_hot.
       CI run of commit 9e5420c: none lost at any corner or temperature. lock_max_delay at
       ff_hot lost 14 edges as the pump started (C31). Open.
   * - C20
     - The clamp's MIM packets follow the passives' corner, not a tap's load: 2.671 T at ss with
       low passives, 1.62 V, -40 C and 1.170 T at ss, 1.98 V, 85 C.
     - serious
     - Not built. With the L 20 strings the split runs (C26) leave ss with low passives, 1.62 V,
       -40 C at 1.865 T.
     - range at the crossings, doc/crossed_corners.md. Open.
   * - C21
     - Mismatch: the settled samples read 1.12 to 1.33 LSB of peak INL against a mean of 0.8.
     - serious
     - An open-loop mismatch sweep of the line split by device group (doc/notes/gt_line.md): the
       sense inverters gave 16.8 ps a phase, the tap buffers 5.6 and the starving devices 2.8.
       The sense nfet is now 0.84/0.25 (0.654 LSB mean open loop), on the element at 6x.
     - linearity_untrimmed (CI run of commit 9e5420c): mean 0.529 LSB over ten settled samples
       (0.402 to 0.695). Closed.
   * - C22
     - CI took 91 minutes on 8 cores, most of it start-up on the whole line and conversion
       waiting out the start kick.
     - serious
     - startup loads the bias with the starving gates alone (doc/notes/startup-load.md), and
       conversion's first start is at 60 ns.
     - CI run of commit af5c8a7: 91.3 minutes and about 700 CPU-minutes on 8 cores (README),
       of which the ten mismatch samples at 300 ns took 195 and the run's last 40 minutes;
       startup took 37 CPU-minutes and conversion 127. The run of commit 119ea81 did not finish
       within its session. The run of commit 9e5420c took 147 minutes and about 1,150 CPU-minutes, of
       which range, now 105 periods at each end, took 275. The run of commit bb52895 (trtol 28 in
       range and the lock benches, one D-pin load at m=2 for both banks) took 133 minutes and
       about 1,040 CPU-minutes, range 160 (doc/notes/bench-run-time.md). Open against 55 minutes.
   * - C23
     - The extractor's histogram entry took a count that is not a number.
     - moderate
     - Every entry point of the measurement scripts refuses a value that is not finite.
     - tests/cases/nonfinite_arguments.txt, histogram_nan.txt and crossings_nan.txt with their
       tests, in the pytest run of CI. Closed.
   * - C24
     - The blind-time limit alone does not save the slow end: fb k comes 500 ps before ref k+2 at
       1.8 T.
     - serious
     - As C18: the detector re-arms within 250 ps of the fb edge at ss_cold.
     - pfd_rearm at every corner, -40 and 85 C, and at the crossings (doc/crossed_corners.md).
       Closed.
   * - C25
     - More slow-end current shortens the slow end.
     - serious
     - The 4:1 reached by a higher string resistance at the same element current (C19).
     - range at ff_hot: 1.575 T at -40 C and 1.660 T at 85 C, no edge lost (scratch copy of
       range with the L 20 line). Closed.
   * - C26
     - MOS packets alone cannot close the crossed-corner spread.
     - serious
     - Split runs with typical passives: ss, 1.62 V, -40 C reads 1.715 T on the L 9.75 line and
       1.794 T on the L 20 line; ss, 1.98 V, 85 C reads 1.272 and 1.323 T. Transistors, supply
       and temperature alone spread the slow end 1.35:1, and the passives take it to 1.49:1
       (1.251 to 1.865 T) on the L 20 line, against 2.28:1 before. The clamp tracking is not
       changed.
     - doc/crossed_corners.md. Open for ss with low passives, -40 C.
   * - C27
     - d16 could not be judged within 1 ps of T.
     - moderate
     - linearity prints t16 - t0 - T (``lock_error_ps``) and t16 - t15 at every corner, and the
       spacing error only with t16 - t0 within 10 ps of T, less 0.15 (t16 - t0 - T).
     - linearity in CI; tests/test_linearity.py. Open until the trim table gives the table's code.
   * - C28
     - The CPU budget did not close at the second circuit's rates.
     - moderate
     - The budget in the plan; the crossings run outside CI.
     - The timed run of C22. Open.
   * - C29
     - Minimum-size sense inverters on nodes slewing about 1 mV/ps move phases by up to 70 ps.
     - serious
     - See C21: the sense nfet is 0.84/0.25 in the design.
     - linearity_untrimmed: peak DNL 0.358 to 0.633 LSB beside peak INL 0.402 to 0.695 (CI run of
       commit 9e5420c). Closed with C21.

The project's own runs after that review found more faults (C30 to C35).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and status
   * - C30
     - Started as the pin table allows (clock-off clamp, 60 ns lead), lock_max_delay at ss_cold
       read 3.6871 T, held at the slow end.
     - serious
     - Clock-stopped detector in gt_clamp_ref.
     - lock_max_delay and lock_min_delay from a stopped clock: 0.193 and 0.257 us at ss_cold
       (CI run of commit 9e5420c). Closed; ff_hot's miss is C31.
   * - C31
     - Held at vdd for 105 periods, ff_hot's line at -40 C stopped tap 16 after about 20.
     - serious
     - E-1 and E0 doubled, MIM on tap 0's rails; element at 6x.
     - range, 105 periods: 1.215 to 1.650 T, none lost. lock_max_delay at ff_hot: 14 lost. Open.
   * - C32
     - One CI run read conversion at tt 32 LSB short; the same deck on the same circuits read
       right.
     - moderate
     - None in the circuit.
     - conversion (CI run of commit 9e5420c): 0.725 LSB at tt. Closed.
   * - C33
     - Driven as gt_dll drives it (ref_clk from a buf_4, tap buffers on), the line held at vdd
       stopped tap 16 at ff_hot at 85 and -40 C within 20 periods; range's softer drive hid it.
     - serious
     - Supply share in gt_clamp_ref (RV); range drives as gt_dll, range_soft keeps the old drive.
     - range and range_soft, 105 periods at both temperatures; lock_max_delay at ff_hot.
   * - C34
     - Power at tt read 10.69 mW at 10 MS/s once the kit's cells were simulated from their
       extracted layouts (CI run of commit 87105d7); the plain netlists read 9.89. The banks' 128
       open masters followed the 400 MHz phases.
     - serious
     - Kit cells extracted everywhere. A pulsed bank clock read 9.37 mW but misread ss_cold by 3 to
       5 LSB; not kept. Open.
     - conversion at tt, power_mw (signoff/pending).
   * - C35
     - The supply share (lvt diode and resistor) took the slow end at ss, 1.98 V, 85 C to 1.166 T;
       range ran each corner only at its own supply.
     - serious
     - Share through RV alone, L 240.
     - slow_end at the other supply end of each corner: 1.2053 T at ss, 1.98 V, 85 C, none lost
       (CI run of commit 87105d7). Closed.