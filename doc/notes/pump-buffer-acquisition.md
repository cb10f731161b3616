# Replica buffer during acquisition

## What failed

The lock run from the minimum-delay end at tt (`signoff sim signoff/gratingtap.toml
lock_min_delay --corner tt`, schematic, code 8) spent about 50 ns with vctrl near 0.85 V while the
phase detector gave UP pulses of 750 to 800 ps every cycle. A probe run of the same deck with vrep,
upb and dnb saved showed vrep still at 0.05 V when vctrl had reached 0.85 V, so vrep sat 0.8 V under
vctrl. Each time the up switch closed, its tail node jumped from vrep to vctrl and took back about as
much charge from the filter as the UP pulse had brought, and vctrl stalled until vrep caught up.

## Cause

The buffer was too slow for the loop's own acquisition. With tails of 3 pump units (about 6 uA) the
loop's unity gain was 4 to 17 MHz (`signoff sim signoff/gratingtap.toml pump_buffer`, every corner),
so a ramp of 25 mV/ns, about what a whole-period UP pulse gives the 1.25 pF filter, left vrep 0.5 V
behind in a scratch deck of the pump, phase detector and buffer with vctrl from a source (tt, 27 C,
vctrl from 0.3 V). From vctrl at 0 V it was worse: the output stage winds up with o2 near the supply,
and o2 slews back through the 1 pF Miller capacitor on the first stage's current alone.

The sink also limited the falling ramp. Its 115 uA pulls the 4 pF at vrep down by only 29 mV/ns, and
the ramp lag read 253 mV at -40 C and 380 mV at 85 C at tt with the faster first stage alone.

## Fix

Every first-stage device is three times wider (tails of 9 units, about 18 uA), so the loop's unity
gain is three times higher at the same current density and the bias points do not move. The sink is
100 units (about 210 uA) with its cascode at the same density. A clamp on o2 (an lvt pmos from o2 to
ground with its gate on vcp) was tried to stop the wind-up from 0 V. It cut o2's start from 1.57 V to
1.39 V and changed the lag by under 10%, because the output device only conducts with o2 near 0.8 V,
so it was left out.

pump_buffer now ramps vctrl up the window and down again at 25 mV/ns at code 8 and prints
ramp_lag_mv, the largest |vrep - vctrl| once each ramp is 10 ns old. A project row holds it at
250 mV. At that lag the dump from the up tail (about 60 fC per volt) is about 15 fC, a fifth of a
whole-period UP pulse at tt.

| Corner | Temp | phase_margin_deg | ugf_min_mhz | offset_max_mv | ramp_lag_mv | rout_400mhz_ohm |
|---|---|---|---|---|---|---|
| tt | -40 C | 71.9 | 20.2 | 0.88 | 136 | 104 |
| tt | 85 C | 78.8 | 13.0 | 0.40 | 155 | 97 |
| ss_cold | -40 C | 82.0 | 15.6 | 2.35 | 214 | 91 |
| ss_cold | 85 C | 82.3 | 10.2 | 0.61 | 221 | 86 |
| ff_hot | -40 C | 62.2 | 26.9 | 0.08 | 97 | 127 |
| ff_hot | 85 C | 74.7 | 17.2 | 0.98 | 108 | 112 |

From `signoff sim signoff/gratingtap.toml pump_buffer --corner C -j 2`, schematic. The first cut
read 0.53 V of lag on the rising ramp alone in the scratch deck above (tt, 27 C). The output
resistance at 400 MHz is still set by the 4 pF at vrep, and reads 127 ohm at ff_hot, -40 C, against
117 ohm before.
