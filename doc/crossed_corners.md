# Crossed corners

The locked corners pair slow transistors with low supply, cold and high resistors and
capacitors, and fast ones with high supply, hot and low passives. The crossings below are the
other combinations that the specification's supply and temperature ranges allow. They are
defined in bench/crossed_corners.toml and run outside CI with

```
make crossed CROSSED_BENCHES="range cp_trim"
```

which ran `signoff sim bench/crossed_corners.toml range cp_trim --corner ... -j 8 --out
build/crossed` on commit f9e576e (schematic). Because both rows carry `at = {temp = [-40, 85]}`,
each crossing ran at both temperature ends, so the corner's own temperature is overridden. The
start-up bench (13 to 15 minutes a run) and the DLL benches were not run at the crossings.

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

## Range with the steering-pair bias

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

## What failed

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
