# Crossed corners

The locked corners pair slow transistors with low supply, cold and high resistors and
capacitors, and fast ones with high supply, hot and low passives. The crossings below are the
other combinations that the specification's supply and temperature ranges allow. They are
defined in bench/crossed_corners.toml and run outside CI with

```
make crossed CROSSED_BENCHES="range startup pfd_rearm cp_trim"
```

Every bench whose rows carry `at = {temp = [-40, 85]}` runs at both temperature ends at each
crossing, so the corner's own temperature is overridden.

## The slow-end design (commit f60167f)

`nice make crossed CROSSED_BENCHES="range startup pfd_rearm cp_trim" JOBS=5` ran `signoff sim
bench/crossed_corners.toml range startup pfd_rearm cp_trim --corner ... -j 5 --out build/crossed`,
and `signoff sim bench/crossed_corners.toml pump_buffer ref_drive --corner ... -j 2 --out
build/crossed2` the other two block benches, on the schematic of commit f60167f (L 20 strings,
the re-arming phase detector). Limits: range 0.85 T at most and 1.2 to 1.8 T, no edge lost;
pfd_rearm 350 ps; cp_trim -17 to -15% and 13 to 15%, t_rst 150 ps; pump_buffer 60 deg, 3 mV
and 250 mV; ref_drive 10 ps; startup 2 us.

The runs were stopped to free the machine for CI before all had finished. Every range run
finished except tt_high_supply; cp_trim finished at three points; startup, pfd_rearm, ref_drive
and pump_buffer had not started or not finished, so they have no figure on this design.

| Corner | Process, supply, passives | Temp | range min / max (T) | Lost edges, fast / slow |
|---|---|---|---|---|
| ss_hot_supply_cold | ss, 1.98 V, high | -40 | 0.507 / 1.333 | 0 / 0 |
| | | 85 | 0.518 / 1.250 | 0 / 0 |
| ff_low_supply_hot | ff, 1.62 V, low | -40 | 0.573 / 1.672 | 0 / 0 |
| | | 85 | 0.543 / 1.451 | 0 / 0 |
| ss_passives_low | ss, 1.62 V, low | -40 | 0.748 / **1.865** | 0 / 0 |
| | | 85 | 0.680 / 1.481 | 0 / 0 |
| ff_passives_high | ff, 1.98 V, high | -40 | 0.435 / 1.379 | 0 / 0 |
| | | 85 | 0.439 / 1.359 | 0 / 0 |
| tt_low_supply | tt, 1.62 V, typical | -40 | 0.644 / 1.628 | 0 / 0 |
| | | 85 | 0.606 / 1.366 | 0 / 0 |
| tt_high_supply | tt, 1.98 V, typical | -40, 85 | not finished | |

| Corner | Temp | cp_trim code 0 / code 15 (%) | Steps (%) | t_rst (ps) | Smallest pulse (ps) |
|---|---|---|---|---|---|
| ss_hot_supply_cold | -40 | -16.07 / 13.34 | 1.95 to 1.97 | 96.5 | 1 |
| | 85 | -15.64 / 14.11 | 1.98 to 1.99 | 103.6 | 1 |
| ff_low_supply_hot | -40 | -16.32 / **12.67** | 1.91 to 1.95 | 105.8 | 1 |

pump_buffer ran at every crossing on the tree of commit 8157864, with the earlier phase detector in
its deck (`signoff sim bench/crossed_corners.toml pump_buffer --corner ... -j 2`). Phase margin
was 68.1 to 82.7 deg and the DC offset 0.10 to 2.69 mV, but the ramp lag read **277.5 mV** at
ff_passives_high, 85 C, on the falling ramp (220.2 mV rising), against 250 mV; every other point
read 105 to 228 mV. High MIM capacitance at vrep and the lower bias current of high resistors at 85
C slow the sink. A scratch copy with the sink at 140 units and its cascode at 70 (from 100 and 50)
read 248.6 mV there, but the phase margin at ss_hot_supply_cold, -40 C fell from 70.7 to 66.8 deg
and ff_hot, -40 C sits at 62.2 deg today, so it was not kept.

### What fails at the crossings

- range's slow end at ss with low passives, 1.62 V, -40 C: 1.865 T, over 1.8 T (split runs
  below).
- cp_trim's code 15 at ff, 1.62 V, low passives, -40 C: 12.67%, under 13%. The same point read
  13.08% with the first phase detector; the locked corners read 13.10 to 14.00% with the present
  one (doc/notes/gt_pfd.md).
- pump_buffer's ramp lag at ff with high passives, 1.98 V, 85 C: 277.5 mV, over 250 mV.

None is mended yet; they stand in signoff/pending under crossed_corners.

### Split runs of the slow end

Range with typical passives at the two ss ends of supply and temperature (scratch configuration
with these two corners, `signoff sim ... --corner C`, the bench as committed in f60167f, the L 9.75
line of commit 8157864 and the L 20 line):

| Corner | Line | max_delay_periods (T) |
|---|---|---|
| ss, typical passives, 1.62 V, -40 C | L 9.75 | 1.715 |
| | L 20 | 1.794 |
| ss, typical passives, 1.98 V, 85 C | L 9.75 | 1.272 |
| | L 20 | 1.323 |
| ss, low passives, 1.62 V, -40 C | L 9.75 | 2.671 (first table below) |
| | L 20 | 1.865 |
| ss, high passives, 1.98 V, 85 C | L 9.75 | 1.170 (first table below) |
| | L 20 | 1.251 |

Transistors, supply and temperature alone spread the slow end by 1.35:1 (1.32 to 1.79 T), and
the passives take it to 1.49:1 on the L 20 line, against 2.28:1 on the L 9.75 line. Most of the
earlier spread was the string's drag, which goes as vdd / R: the low res_high_po of that crossing
added 0.96 T to the L 9.75 line's slow end and only 0.07 T to the L 20 line's. What is left at ss
with low passives, -40 C (1.865 T) is mostly the slow transistors at 1.62 V and -40 C (1.794 T with
typical passives), which the clamp's trip-point replica does not follow closely enough there
(gt_clamp_ref.md, gt_bias.md). The clamp reference is not changed yet (design review C20, C26).

## Earlier runs

`make crossed CROSSED_BENCHES="range cp_trim"` on commit f9e576e (schematic, L 9.75 strings, the
first phase detector). The start-up bench and the DLL benches were not run at the crossings then.

| Corner | Process, supply, passives | Temp | range min / max (T) | cp_trim code 0 / code 15 (%) | t_rst (ps) |
|---|---|---|---|---|---|
| ss_hot_supply_cold | ss, 1.98 V, high | -40 | 0.519 / 1.239 | -15.82 / 13.74 | 93.9 |
| | | 85 | 0.528 / **1.170** | -15.66 / 14.01 | 100.5 |
| ff_low_supply_hot | ff, 1.62 V, low | -40 | 0.591 / 1.506 | -16.05 / 13.08 | 104.7 |
| | | 85 | 0.553 / 1.305 | -15.79 / 13.27 | 113.7 |
| ss_passives_low | ss, 1.62 V, low | -40 | 0.758 / **2.671** | -16.23 / **12.76** | 142.6 |
| | | 85 | 0.690 / 1.347 | -16.38 / **12.35** | 141.9 |
| ff_passives_high | ff, 1.98 V, high | -40 | 0.449 / 1.269 | -15.69 / 13.80 | 72.6 |
| | | 85 | 0.448 / 1.243 | -15.32 / 14.35 | 83.3 |
| tt_low_supply | tt, 1.62 V, typical | -40 | 0.660 / 1.488 | -16.05 / 13.15 | 123.1 |
| | | 85 | 0.618 / 1.263 | -15.88 / 13.34 | 126.0 |
| tt_high_supply | tt, 1.98 V, typical | -40 | 0.483 / 1.269 | -15.80 / 13.71 | 83.6 |
| | | 85 | 0.484 / 1.244 | -15.58 / 14.07 | 90.3 |

The smallest charging pulse was 1 ps and every trim step lay between 1.88 and 1.99% at every
crossing.

### Range with the steering-pair bias

`make crossed CROSSED_BENCHES=range JOBS=2` ran `signoff sim bench/crossed_corners.toml range
--corner ... -j 2 --out build/crossed` again on commit 854c39f, with the steering-pair control of
gt_bias.md (schematic). cp_trim and the start-up bench were not rerun at the crossings.

| Corner | Temp | range min / max (T) |
|---|---|---|
| ss_hot_supply_cold | -40 | 0.507 / 1.239 |
| | 85 | 0.520 / **1.170** |
| ff_low_supply_hot | -40 | 0.574 / 1.506 |
| | 85 | 0.546 / 1.306 |
| ss_passives_low | -40 | 0.741 / **2.673** |
| | 85 | 0.679 / 1.347 |
| ff_passives_high | -40 | 0.436 / 1.268 |
| | 85 | 0.442 / 1.243 |
| tt_low_supply | -40 | 0.645 / 1.488 |
| | 85 | 0.609 / 1.263 |
| tt_high_supply | -40 | 0.470 / 1.268 |
| | 85 | 0.474 / 1.244 |

The slow end is set by the clamp part alone, which the new control did not change, so both
slow-end misses stand within 0.003 T of the first table. The fast ends moved by up to 0.017 T.

### What failed then

- The slow end is 1.170 T at ss, 1.98 V, 85 C, under the 1.2 T limit. Not analysed yet: a likely
  cause is the clamp reference's current rising with the supply faster than the line's delay falls.
- The slow end is 2.671 T at ss with low passives, 1.62 V, -40 C, past the 1.8 T limit and past
  two periods, so a loop starting from the slow end there could lock to 2 T. Not analysed yet: a likely
  cause is that low MIM capacitance shrinks the clamp reference's packets while the element's
  load, mostly gate capacitance, stays slow.
- The up/down ratio at code 15 is 12.76% and 12.35% at ss with low passives, under the 13%
  limit.

None of these is mended yet. They are listed in signoff/pending under crossed_corners.

## Lock from power-up

`make powerup-lock` runs bench/powerup_lock.sp at tt: a 1 us supply ramp, ref_clk from the
start, enable 2 us after the supply passes 1.62 V, and the lock detector on the following
0.9 us or more. It has not been run on this design (signoff/pending, ``powerup_lock``).
