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
tap 16 sees the loads of tap 0. The loop is a tri-state phase detector on tap 0 and tap 16, a
charge pump whose idle legs are held at vctrl by a replica buffer, a MIM filter and a bias
mirror. The mirror's slow end is clamped by a switched-capacitor reference clocked by ref_clk.

```
 ref_clk -> enable retime (falling edge) -> ref_p/ref_n (matched) -> E-1 -> E0 -> tap0 -> E1 ... E16 -> tap16 -> E17
   E-1 output -> one string segment a rail -> tap16
   taps 0..15 -> rising string (64 R, ring) -> 64 sense inverters -> ph[63:0]
              -> falling string (64 R, ring) -> 64 dummy sense inverters
   tap0 -> buf -> PFD ref      tap16 -> buf -> PFD fb
 PFD -> charge pump (trim[3:0], idle legs on vrep) -> loop filter (MIM) -> vctrl
        replica buffer holds vrep at vctrl
 ref_clk -> clamp reference (switched capacitor) -> iclamp
 vctrl, iclamp -> bias mirror -> vbp, vbn -> E-1..E17
 ph -> start bank (64 dfxtp + dummy dfrtp) -> start word -+
 ph -> stop bank  (64 dfxtp + toggle dfrtp) -> stop word -+-> decoder -> code[5:0], error
```

## Results

Every figure below comes from the schematics (xschem leaf cells and the hand-written SPICE
levels, with estimated wire loads), simulated by `signoff run` in the CI run of commit 390af1c
at the three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 85 C, low). Block rows are also run at -40 and 85 C at each corner.
Nothing is drawn yet, so no figure comes from an extracted layout. The worst value over the
corners is given, with its corner.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| Reading error, whole circuit, typical | 2.5 LSB | 64 LSB (tt, a reading with error raised) | missed (1) |
| Reading error, whole circuit | 2.5 LSB | 64 LSB (tt, ss_cold); 3.72 LSB at ff_hot | missed (1) |
| Power at 10 MS/s | 10 mW | 4.78 mW (tt) | met |
| Lock time from the minimum-delay end | 0.75 us | 0.080 us (tt) | met |
| Locked delay from the minimum-delay end | 0.98 to 1.02 T | 0.894 T (ff_hot), 1.069 T (ss_cold) | missed |
| Lock time from the maximum-delay end | 0.75 us | 0.133 us (tt) | met, but at a wrong delay |
| Locked delay from the maximum-delay end | 0.98 to 1.02 T | 2.01 T (tt) | missed |
| Line delay, fast end of the range | under 0.85 T | 0.43 to 0.58 T at tt -40 C and ff_hot; no figure where the slow end stalls | missed |
| Line delay, slow end of the range | 1.2 to 1.8 T | no edge at ss_cold and tt 85 C; 1.21 to 1.45 T elsewhere | missed |
| Trim ratio at code 0 | -17 to -15% | -15.27% (ff_hot, 85 C) | met |
| Trim ratio at code 15 | 13 to 15% | 13.24% (ss_cold, 85 C) | met |
| Trim step, least and greatest | 1.5%, 2.5% | 1.956%, 1.994% | met |
| Loop gain in lock | 0.05 to 0.5 | -0.05 (tt, early step) | missed |
| Bias start-up, settled within 1% | 2 us | 1.07 us (ff_hot) | met |
| Static phase error, peak DNL, peak INL | 10 ps, 0.35, 0.6 LSB | no figure: the loop did not settle | missed |
| Mean peak INL over mismatch, untrimmed | 0.8 LSB | no figure: the loop did not settle | missed |
| Reset overlap t_rst (project row) | 150 ps | 141 ps (ss_cold, 85 C) | met |
| Smallest charging pulse (project row) | 5 ps | none up to 40 ps | missed |
| Single-shot rms, model agreement | 0.5, 0.1 LSB | no model yet | not built |
| Logic bench, slack, routing | 0 failures, 0 ns, 0 | no readout logic or flow yet | not built |

(1) signoff voided the conversion runs of that CI run for a cosimulation warning that came
from a second, unwanted transient of the deck; the figures are those of model/conversion.py on
the run's own conversions.txt, and the power figure is from the first transient. The deck now
ends with `quit`.

The misses have two causes, both written up in doc/notes: the charge pump has a dead zone for
small phase errors, so the loop stops short of lock and never settles to the 0.2 ps that the
linearity runs ask for, and the slow-end clamp current of the bias mirror is too small for the
line at ss_cold and at 85 C, so the line stalls there. Every miss is listed in
`signoff/pending` with its figure.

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
regenerates bench/lib/lock_point.spice, the loop state from which the conversion, linearity and
loop-step benches start; it must be rerun after any change to the line or the loop.
`make crossed` runs the block benches at the crossed corners of bench/crossed_corners.toml, and
`make powerup-lock` runs a lock from a supply ramp with enable raised as the pin table allows.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| ref_clk | in | 400 MHz reference. It must run for at least 60 ns before enable rises, so that the slow-end clamp has settled |
| enable | in | starts the DLL. It must stay low until 2 us after the supply reaches 1.62 V, and low for at least 4 periods before each start |
| trim0 to trim3 | in | charge-pump up/down ratio, -16% + 2% x code, static |
| start, stop | in | rising edges sample the phases |
| rst_n | in | clears the stop bank's toggle flop |
| code0 to code5 | out | interval in LSB |
| error | out | no clean front in a sampled word |

The usable range is 60 ps to 2.40 ns. An interval within the 2.5 LSB reading-error budget of
either end (0 or 64 LSB) can read at the far end of the code.

## Bench times

Measured in the CI run of commit 390af1c on 8 cores, one ngspice thread a run, from each run's
deck to its last output.

| Bench | Runs | Minutes per run | CPU minutes |
|---|---|---|---|
| conversion | 3 | 46 to 55 | 152 |
| lock_min_delay, lock_max_delay | 6 | 18 to 24 | 123 |
| linearity | 3 | 9 to 11 | 30 |
| linearity_untrimmed | 10 | 9 to 11 | 99 |
| loop_step | 3 | 15 to 16 | 47 |
| range | 6 | 5 to 7 | 35 |
| cp_trim | 6 | 2 to 3 | 15 |
| startup | 6 | under 0.1 | under 1 |

That is about 500 CPU-minutes. In that run each conversion deck ran its transient a second
time after its control block, which kept `signoff run` going for 96 minutes (98 for the whole `.ci/run`); the deck now ends
with `quit`, which leaves about 75 (an estimate from the times above, not yet measured) minutes of wall time for the whole CI run.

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
