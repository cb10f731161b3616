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
mirror. The mirror's slow end is clamped by a switched-capacitor reference clocked by ref_clk, plus a
small share from the supply that keeps the slow-end current ahead of the strings' drag at ff.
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
 ref_clk -> clamp reference (switched capacitor, clock-stopped detector, supply share) -> iclamp
 vctrl, iclamp -> bias mirror -> vbp, vbn -> E-1..E17
 ph -> start bank (64 dfxtp + dummy dfrtp) -> start word -+
 ph -> stop bank  (64 dfxtp + toggle dfrtp) -> stop word -+-> decoder -> code[5:0], error
```

## Results

Every figure below comes from the schematics (xschem leaf cells and the hand-written SPICE
levels, with estimated wire loads, and the kit's standard cells from their extracted layouts),
simulated by `signoff run` at the three corners: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C,
low). Block rows are also run at -40 and 85 C at each corner. Nothing of the macro is drawn yet, so
no figure comes from its extracted layout; the kit's standard cells are their extracted layouts. Every bench runs at trim code 8, because the trim table is not
built yet, so the linearity and conversion figures are untrimmed.

The figures come from the CI run of commit a8e1647 on a clean clone (`.ci/run` with an empty HOME,
5030 s), which ended `SIGNOFF OPEN`. The CI run of commit 87105d7, on the same circuits with
linearity_untrimmed stopped at 270 ns, read every other figure the same and failed the mismatch row
alone, because sample 8 had not settled by 270 ns (doc/notes/bench-run-time.md).

| Row | Limit | Figures (worst first) | Status |
|---|---|---|---|
| Reading error, whole circuit, typical | 2.5 LSB | 0.560 LSB at tt, started +3.0 ps from lock | met |
| Reading error, whole circuit | 2.5 LSB | 1.116 (ff_hot, +2.1 ps from lock), 0.560 (tt), 0.441 LSB (ss_cold, +3.9 ps) | met |
| Power at 10 MS/s (typical only) | 10 mW | 10.69 mW at tt (10.588 mW idle, 10.25 pJ a conversion), kit cells extracted (signoff/pending) | missed |
| Lock time from the minimum-delay end | 0.75 us | 0.257 us (ss_cold), 0.227 us (tt), 0.162 us (ff_hot) | met |
| Locked delay from the minimum-delay end | 0.98 to 1.02 T | 0.99836 T (ss_cold), 1.00034 T (tt), 1.00097 T (ff_hot) | met |
| Lock time from the maximum-delay end | 0.75 us | 0.196 us (ss_cold), 0.181 us (tt), 0.176 us (ff_hot) | met |
| Locked delay from the maximum-delay end | 0.98 to 1.02 T | 0.99843 T (ss_cold), 1.00026 T (tt), 1.00103 T (ff_hot) | met |
| Line delay, fast end of the range | under 0.85 T | 0.411 to 0.702 T | met |
| Line delay, slow end of the range | 1.2 to 1.8 T | 1.2053 T (ss, 1.98 V, 85 C) to 1.5717 T (ss, 1.62 V, -40 C), at both supply ends and both temperatures of tt, ss and ff | met |
| Edges lost over 105 periods at each end (project rows) | none | none at any corner, supply end or temperature, with either drive | met |
| Phase detector re-arm after a DN pulse (project row) | 350 ps | 250 ps (ss_cold), 175 ps (tt), 150 ps (ff_hot) | met |
| Trim ratio at code 0, code 15, steps | -17 to -15%, 13 to 15%, 1.5 to 2.5% | -16.17 to -15.59%; 13.10 to 14.01%; 1.938 to 1.983% | met |
| Reset overlap t_rst (project row) | 150 ps | 74 to 146 ps (ss_cold, -40 C) | met |
| Smallest charging pulse (project row) | 5 ps | 1 ps | met |
| Loop gain in lock | 0.05 to 0.5 | the fit reads 0.0001 (every early step, and ss_cold's late step) to 0.1063 (ff_hot late step) (signoff/pending) | missed |
| Overshoot after a 1 LSB step (project row) | 0.2 | 0.0987 (ff_hot), 0.0594 (tt), 0.0000 (ss_cold) | met |
| Bias start-up, settled within 1% | 2 us | 1.02 to 1.46 us | met |
| Static phase error | 10 ps | 3.19 ps (ss_cold), 1.75 ps (ff_hot), 0.98 ps (tt) | met |
| Peak DNL | 0.35 LSB | 0.220 (ss_cold), 0.151 (ff_hot), 0.101 (tt) | met |
| Peak INL | 0.6 LSB | 0.357 (ff_hot), 0.246 (ss_cold), 0.233 (tt) | met |
| Mean peak INL over mismatch, untrimmed | 0.8 LSB | 0.539 LSB over ten samples at tt, each settled | met |
| Bias poles (project row) | 48 MHz | vbp 22.3 MHz (tt, 85 C) to 50.9 MHz (ss_cold, -40 C) | missed |
| ref_p/ref_n skew (project row) | 10 ps | 8.26 ps (ss_cold, 85 C) to 1.40 ps (tt, -40 C) | met |
| Replica buffer (project rows) | 60 deg, 3 mV, 250 mV | 65.9 deg, 2.35 mV, 217.5 mV at worst | met |
| Single-shot rms, model agreement | 0.5, 0.1 LSB | no model yet | not built |
| Logic bench, slack, routing | 0 failures, 0 ns, 0 | no readout logic or flow yet | not built |

The loop no longer rings. The filter is 30 x 30 um, the bias diodes carry four (vbp) and three
(vbn) times their current, and the steering pairs' tap string runs at eight times its current,
so the line follows vctrl within a few nanoseconds (doc/notes/loop-ringing.md). The pump stays
idle for the line's first 16 periods, so the line's early first edges never reach the filter.
The benches that begin in lock start the clamp reference on its ramp between packets
(doc/notes/gt_clamp_ref.md), and the line ends its idle periods at the loop's own lock point,
within 4 ps of T at code 8 at every corner in this run (conversion at its first start). The loop-gain fit does not read the
line's answer to a phase step on this design (signoff/pending, loop_stability). The vbp pole sits under 48 MHz at 85 C at tt and ff_hot
(doc/notes/bias-poles.md). The decoder runs in the cosimulation and its supply current is not
counted in the power figure.

range holds the line at each end for 105 periods, driven as gt_dll drives it (ref_clk from a buf_4,
enable through a buf_2, the phase detector's tap buffers on tap0 and tap16), and counts every edge
that leaves tap 0 and never reaches tap 16; range_soft repeats the slow end at ff_hot with ref_clk
through 50 ohm into a buf_2, and slow_end holds the slow line at the other supply end of each corner
(tt at 1.62 and 1.98 V, ss at 1.98 V, ff at 1.62 V, each at -40 and 85 C). At ff with low passives
the element's slow-end current is the smallest against the strings' drag, and without more current
the line stopped tap 16 there. gt_clamp_ref adds a share from the supply through one resistor, 0.54
to 0.79 uA at ff and 0.37 to 0.55 uA at ss (doc/notes/gt_clamp_ref.md): at ss, 1.98 V, 85 C each
microamp takes about 0.05 T off a slow end that reads 1.235 T with none, and at ff, 1.62 V, -40 C
0.15 uA let tap 16 stop. The lock benches start the DLL as the pin table allows, from a stopped
ref_clk 60 ns before enable, and the clamp reference's clock-stopped detector brings its current
back from above within that lead (doc/notes/gt_clamp_ref.md).

Every kit standard cell is simulated from its extracted layout. On that view the macro draws over
10 mW at tt (signoff/pending, doc/notes/power.md): the banks' 128 flops wait with their clocks low,
so their master latches follow the 400 MHz phases.

The sense nfet is 0.84/0.25 (about 15 mV of threshold spread against 55 mV at minimum size). It gave
0.654 LSB of mean peak INL in the open-loop mismatch split, and the locked loop's ten samples now read
0.539 LSB against 1.515 on the minimum sense inverters (doc/notes/gt_line.md). The larger gates on vbp
moved its pole further under 48 MHz (row bias_pole).

The block benches ran at the crossed corners on the line before this one (E-1 and E0 single, the
element at 4x), outside CI and not all to the end (doc/crossed_corners.md); they have not been run on
this line. range meets its rows at every crossing that finished except ss with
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

Measured in the CI run of commit a8e1647 on 8 cores with nothing else on the machine, one ngspice
thread a run, from each run's deck to its last output (file times in the run folders).

| Bench | Runs | Minutes per run | CPU minutes |
|---|---|---|---|
| linearity_untrimmed | 10 | 15 to 20 | 170 |
| conversion | 3 | 35 to 41 | 116 |
| range | 6 | 14 to 20 | 95 |
| slow_end | 8 | 6 to 8 | 60 |
| linearity | 3 | 11 to 13 | 36 |
| lock_max_delay | 3 | 8 to 10 | 28 |
| lock_min_delay | 3 | 8 to 10 | 27 |
| cp_trim | 6 | 4 | 26 |
| loop_step | 3 | 7 to 8 | 22 |
| startup | 6 | 3 to 4 | 22 |
| range_soft | 2 | 8 to 10 | 18 |
| pfd_rearm | 6 | 2 | 13 |
| bias_ac | 6 | 1 to 2 | 10 |
| ref_drive | 6 | 1 to 2 | 9 |
| pump_buffer | 6 | 1 to 2 | 5 |

That is about 657 CPU-minutes, and the whole `.ci/run` took 5030 s (84 minutes), over the 55
minutes aimed at (design review C22, C28) and under the 120 minutes that CI allows. linearity_untrimmed
stops at 340 ns; at 270 ns it took 10 to 11 minutes a run (CI run of commit 87105d7). The
benches start in the order of the specification's rows, so the ten mismatch samples start last and
set the run's end. range, lock_min_delay and lock_max_delay set trtol 28 and no bench loosens
reltol (doc/notes/bench-run-time.md).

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
