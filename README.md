# Gratingtap

Gratingtap is a time-to-digital converter macro for a SKY130 microcontroller, for
time-of-flight and capacitive-sensing capture. It measures a start-to-stop interval shorter
than one period of a 400 MHz reference (T = 2.5 ns) in 64 bins of 39.0625 ps (1 LSB), at up
to 10 MS/s.

A delay-locked line of 16 current-starved pseudo-differential elements gives 16 taps,
156.25 ps apart at lock. Because every element inverts, rising edges alternate between the
two rails (P0, N1, P2 ... N15), and a ring of res_high_po resistors, four between adjacent
taps, joins them. The last segment runs from N15 back to P0, one period later, so the string
is a closed ring of 64 nodes whose phases are j LSB: the two rails interlock through it.
Sense inverters regenerate the 64 nodes, two banks of sky130_fd_sc_hd__dfxtp_1 sample them
on start and on stop, and the decoder subtracts the two phase codes modulo 64.

A copy of the element, E-1, drives E0 from the matched pair ref_p and ref_n, so that tap 0 gets a
line-shaped edge, and its output joins tap 16 through one more string segment a rail, so that
tap 16 sees the loads of tap 0. E-1 and E0 are two copies of the element in parallel, with a MIM on
tap 0's rails that keeps a ring tap's slope, so that the ring's closing segment cannot pull tap 0
off its time at the slow end. The loop is a tri-state phase detector on tap 0 and tap 16, a
charge pump whose idle legs are held at vctrl by a replica buffer, a MIM filter and a bias
mirror. The mirror's slow end is clamped by a switched-capacitor reference clocked by ref_clk.
A line that starts from rest runs its first edges early and kicks its bias, so the pump moves no
charge for the line's first 16 periods. A ripple counter on ref_clk in the retiming cell holds
the detector's output drivers off meanwhile, while the detector itself pairs its edges from the
first one.

```
 ref_clk -> enable retime (falling edge) -> ref_p/ref_n (matched) -> E-1 -> E0 -> tap0 -> E1 ... E16 -> tap16 -> E17
         -> idle count (16 periods) -> run
   E-1 output -> one string segment a rail -> tap16
   taps 0..15 -> rising string (64 R, ring) -> 64 sense inverters -> ph[63:0]
              -> falling string (64 R, ring) -> 64 sense dummies (gates only)
   tap0 -> buf -> PFD ref      tap16 -> buf -> PFD fb
 PFD (outputs held off until run) -> charge pump (trim[3:0], idle legs on vrep) -> loop filter (MIM) -> vctrl
        replica buffer holds vrep at vctrl
 ref_clk -> clamp reference (switched capacitor, clock-stopped detector) -> iclamp
 vctrl, iclamp -> bias mirror -> vbp, vbn -> E-1..E17
 ph -> start bank (64 dfxtp + dummy dfrtp) -> start word -+
 ph -> stop bank  (64 dfxtp + toggle dfrtp) -> stop word -+-> decoder -> code[5:0], error
```

## Results

Every figure below comes from the schematics (xschem leaf cells and the hand-written SPICE
levels, with estimated wire loads), simulated by `signoff run` at the three corners: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C,
low). Block rows are also run at -40 and 85 C at each corner. Nothing is drawn yet, so no figure
comes from an extracted layout. Every bench runs at trim code 8, because the trim table is not
built yet, so the linearity and conversion figures are untrimmed.

The figures come from the CI run of commit 119ea81 on a clean clone (`.ci/run`, started at 16:17
on the day of the commit), whose circuits and benches are those of this commit. That run had not
finished when these figures were taken, and it cannot end `SIGNOFF OPEN`: lock_from_max_delay
failed at ff_hot and conversion_typical at tt, and neither was in its `signoff/pending`. Both are
listed now. Rows whose benches had not finished give the figure of the run named beside them.

The line, the clamp reference and the retiming cell have changed since that run (E-1 and E0
doubled, the element at 6x, the larger sense nfet, the clock-stopped detector), and the lock and
range benches now start from a stopped ref_clk and hold each end for 105 periods. The rows that
these move are not yet taken again in a CI run, so the table below is that of the earlier circuits.

| Row | Limit | Figures (worst first) | Status |
|---|---|---|---|
| Reading error, whole circuit, typical | 2.5 LSB | 32.44 LSB at tt, started -5.4 ps from lock: 1.3 and 2.4 ns read 32 LSB short (doc/notes/conversion-half-range.md) | missed |
| Reading error, whole circuit | 2.5 LSB | 32.44 LSB (tt), 0.723 LSB (ff_hot, +3.3 ps from lock); no figure at ss_cold, where the loop settles 13.8 ps short of T | missed |
| Power at 10 MS/s (typical only) | 10 mW | 9.00 mW at tt | met |
| Lock time from the minimum-delay end | 0.75 us | 0.259 us (ss_cold), 0.204 us (tt), 0.139 us (ff_hot) | met |
| Locked delay from the minimum-delay end | 0.98 to 1.02 T | 0.99440 T (ss_cold), 0.99860 T (tt), 1.00112 T (ff_hot) | met |
| Lock time from the maximum-delay end | 0.75 us | 0.192 us at ss_cold and tt; no lock time at ff_hot (16 edges lost) | missed |
| Locked delay from the maximum-delay end | 0.98 to 1.02 T | 16.0009 T (ff_hot, edges counted edge for edge), 0.99477 T (ss_cold), 0.99831 T (tt) | missed |
| Line delay, fast end of the range | under 0.85 T | 0.454 to 0.771 T | met |
| Line delay, slow end of the range | 1.2 to 1.8 T | 1.336 (tt, 85 C) to 1.746 T (ss_cold, -40 C) | met |
| Edges lost from rest, each end (project rows) | none | none at any corner or temperature | met |
| Phase detector re-arm after a DN pulse (project row) | 350 ps | 250 ps (ss_cold), 175 ps (tt), 150 ps (ff_hot), scratch runs of the bench (doc/notes/gt_pfd.md) | met |
| Trim ratio at code 0 | -17 to -15% | -16.17 to -15.59% | met |
| Trim ratio at code 15 | 13 to 15% | 13.10 to 14.00% | met |
| Trim step, least and greatest | 1.5%, 2.5% | 1.938%, 1.983% | met |
| Reset overlap t_rst (project row) | 150 ps | 74 to 146 ps (ss_cold, -40 C) | met |
| Smallest charging pulse (project row) | 5 ps | 1 ps | met |
| Loop gain in lock | 0.05 to 0.5 | 0.0688 and 0.1015 (tt), 0.0827 and 0.0843 (ss_cold), 0.1511 and 0.1623 (ff_hot) | met |
| Overshoot after a 1 LSB step (project row) | 0.2 | 0.0705 (tt), 0.0529 (ff_hot), 0.0409 (ss_cold) | met |
| Bias start-up, settled within 1% | 2 us | 1.02 to 1.45 us | met |
| Static phase error | 10 ps | 13.78 ps (ss_cold), 4.77 ps (tt), 2.08 ps (ff_hot) | missed |
| Peak DNL | 0.35 LSB | 0.330 (ss_cold), 0.138 (ff_hot), 0.087 (tt) | met |
| Peak INL | 0.6 LSB | 0.344 (ss_cold), 0.249 (ff_hot), 0.166 (tt) | met |
| Mean peak INL over mismatch, untrimmed | 0.8 LSB | 1.515 LSB over the five samples that had finished (1.346 to 1.730), each settled; 1.250 on the L 9.75 strings (CI run of commit af5c8a7) | missed |
| Bias poles, ref_p/ref_n skew, replica buffer (project rows) | 48 MHz; 10 ps; 60 deg, 3 mV, 250 mV | not finished in this run; bias_ac is unchanged and read 38.7 MHz (tt, 85 C) and 45.9 MHz (ff_hot, 85 C) in the run of af5c8a7 | bias poles missed |
| Single-shot rms, model agreement | 0.5, 0.1 LSB | no model yet | not built |
| Logic bench, slack, routing | 0 failures, 0 ns, 0 | no readout logic or flow yet | not built |

The loop no longer rings. The filter is 30 x 30 um, the bias diodes carry four (vbp) and three
(vbn) times their current, and the steering pairs' tap string runs at eight times its current,
so the line follows vctrl within a few nanoseconds (doc/notes/loop-ringing.md). The pump stays
idle for the line's first 16 periods, so the line's early first edges never reach the filter.
The benches that begin in lock start the clamp reference on its ramp between packets
(doc/notes/gt_clamp_ref.md), and the line now ends its idle periods at the loop's own lock
point. At ss_cold that point is 13.8 ps short of T at code 8, so conversion's first start
there lies past the 10 ps within which the bench takes the loop as locked; the trim table is what
corrects it. The loop-gain fit reads the S-shaped answer slower than its tail, so the gain
figures are conservative. The vbp pole sits under 48 MHz at 85 C at tt and ff_hot
(doc/notes/bias-poles.md). The decoder runs in the cosimulation and its supply current is not
counted in the power figure.

range holds the line at each end for 105 periods and counts every edge that leaves tap 0 and
never reaches tap 16. Held that long, the earlier line stopped tap 16 at ff_hot, -40 C after about 20
periods: the ring's closing segment pulled tap 0 from wave to wave. E-1 and E0 are now two elements
in parallel with a MIM on tap 0's rails, and the element is at 6x its bias diode with its load scaled
(doc/notes/gt_line.md). The phase detector re-arms within 250 ps of the fb edge at ss_cold (row
``pfd_rearm_gap``, doc/notes/gt_pfd.md). The lock benches start the DLL as the pin table allows, from
a stopped ref_clk 60 ns before enable, and the clamp reference's clock-stopped detector brings its
current back from above within that lead (doc/notes/gt_clamp_ref.md,
doc/notes/lock-from-max-delay.md).

The sense nfet is 0.84/0.25 (about 15 mV of threshold spread against 55 mV at minimum size), which
gave 0.654 LSB of mean peak INL in the open-loop mismatch split (doc/notes/gt_line.md); the locked
figure is the mismatch row above.

The block benches ran again at the crossed corners on this design, outside CI and not all to the
end (doc/crossed_corners.md). range meets its rows at every crossing that finished except ss with
low passives, 1.62 V, -40 C (1.865 T); code 15 reads 12.67% at ff, 1.62 V, low passives, -40 C; and
pump_buffer's ramp lag read 277.5 mV at ff with high passives, 85 C. Range split at the two ss
ends shows that the string's drag made most of the earlier spread.

## Running it

The project needs ngspice, xschem, Icarus Verilog and the SKY130 PDK under `PDK_ROOT`, and
the sign-off command `signoff`, which judges every figure below against the specification.
Only a run whose last line reads `SIGNOFF PASS` is signed off. While rows and parts stand in
`signoff/pending` (not met or not built) the best a run can end with is `SIGNOFF OPEN`.

The typical conversion bench, one corner:

```
make build && signoff sim signoff/gratingtap.toml conversion --corner tt
```

The tests, as CI runs them (build, the pytest suite, then `signoff run` on every
configuration in `signoff/`):

```
make check
```

`signoff` comes with the machine and is not part of this repository. `.ci/run` installs make
and pytest, prints `signoff/pending`, and calls `make check`.

Three targets run outside CI. `make lock-point` reruns lock_min_delay at the three corners and
regenerates bench/lib/lock_point.spice, the loop state (vctrl and the clamp reference's nodes)
from which the conversion, linearity and loop-step benches start; it must be rerun after any
change to the line or the loop.
`make crossed` runs the block benches at the crossed corners of bench/crossed_corners.toml, and
`make powerup-lock` runs a lock from a supply ramp with enable raised as the pin table allows.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| ref_clk | in | 400 MHz reference. It must run for at least 60 ns before enable rises; started from a stopped clock, the slow-end clamp current is then within 3% of its running value, settling from above (doc/notes/gt_clamp_ref.md) |
| enable | in | starts the DLL. It must stay low until 2 us after the supply reaches 1.62 V, and low for at least 4 periods before each start |
| trim0 to trim3 | in | charge-pump up/down ratio, -16% + 2% x code, static |
| start, stop | in | rising edges sample the phases |
| rst_n | in | clears the stop bank's toggle flop |
| code0 to code5 | out | interval in LSB |
| error | out | no clean front in a sampled word |

The usable range is 60 ps to 2.40 ns. An interval within the 2.5 LSB reading-error budget of
either end (0 or 64 LSB) can read at the far end of the code.

## Bench times

Measured in the CI run of commit af5c8a7 on 8 cores, one ngspice thread a run, from each run's
deck to its last output (file times in the run folders).

| Bench | Runs | Minutes per run | CPU minutes |
|---|---|---|---|
| conversion | 3 | 37 to 46 | 127 |
| lock_min_delay | 3 | 18 to 22 | 60 |
| lock_max_delay | 3 | 17 to 21 | 58 |
| linearity | 3 | 16 to 17 | 49 |
| linearity_untrimmed | 10 | 17 to 21 | 195 |
| loop_step | 3 | 15 | 45 |
| startup | 6 | 6 to 7 | 37 |
| range | 6 | 6 to 10 | 48 |
| ref_drive | 6 | 3 | 18 |
| cp_trim | 6 | 7 to 8 | 44 |
| pump_buffer | 6 | 1 to 2 | 8 |
| bias_ac | 6 | 2 to 3 | 16 |

That is about 700 CPU-minutes, against about 580 in the run of commit 8572d95, and the whole
`.ci/run` took 5479 s (91.3 minutes), against the 55 minutes aimed at. What is left above the
budget is mostly linearity_untrimmed: its ten samples now run 300 ns so that each settles at
its own lock point (about 12 minutes a sample alone, 17 to 21 on the loaded machine), and they
start last, from 53 minutes in, so the run's last 40 minutes are theirs. The other benches
took from about the same (the lock benches) to 28% longer (cp_trim and startup) than in the run
of commit 8572d95, with decks of the same length. A start of each sample nearer its own lock point, or the samples ahead of the
block benches, are the steps left; no bench loosens the simulator's tolerances (scratch timings
in doc/notes/bench-run-time.md).

Since then pfd_rearm has come in (six runs of about 3 CPU-minutes each, from scratch runs) and
range runs 125 ns in place of 105 (8 to 11 CPU-minutes a run in scratch runs). The CI run of
commit 119ea81 had not finished when this was written, so the whole time of this commit's CI is
not measured.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| spice/ | hand-written levels: gt_line, gt_dll, gt_bank, the decoder's cosimulation wrapper, gratingtap |
| rtl/ | the decoder core in SystemVerilog |
| bench/ | ngspice testbenches, one a row group, with shared parts in bench/lib |
| measure/ | measurement scripts that the benches run afterwards (DNL/INL extractor, lock detector, loop gain, conversion reading) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests of the measurement scripts and the decoder, with self-made runs in tests/cases |
| doc/ | the design review and design notes |
