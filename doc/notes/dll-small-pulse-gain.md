# DLL small-error gain

## What failed

In the CI run the locked loop hardly answers a small phase error. loop_step at tt printed a
loop gain of 0.25 after a late step of 1 LSB but -0.05 after an early one, with a first
correction of 0.48 ps where a gain of 0.25 gives about 10 ps. At ss_cold and ff_hot the
recovery stood above 0.4 ps for only one or two cycles, so no gain could be fitted. The
linearity runs did not settle: t16 - t0 still moved 0.38 ps (tt) and 0.82 ps (ss_cold) over
their last 20 cycles, against 0.2 ps. lock_min_delay ended at 0.894 T at ff_hot and 1.069 T at
ss_cold, far from lock, with the detector seeing no further movement.

## Cause

cp_trim prints min_pulse_ps = 1000 at every corner and temperature: no phase lead from 2.5 to
40 ps delivers half of its share of charge. While a side of the pump is steered away its tail
node sits hundreds of millivolts from vctrl (0.66 V against 0.97 V on the up side at ff_hot),
and a short pulse is spent recharging it. Near lock the pump then has a dead zone tens of
picoseconds wide, and the loop stops wherever it enters it.

## Fix

The idle legs now steer into vrep, which a replica buffer holds at vctrl, and the phase
detector drives both switch pairs to the rails at zero lead (charge-pump.md). cp_trim moves
1.3 to 1.8 times the ideal charge for leads from 1 to 10 ps at every corner, so the pump has no
dead zone. The DLL benches have not been rerun with the new pump.

## Second attempt: the integrated loop

With the new pump, buffer, bias, clamp reference and line together, the locked loop still
answers far less than cp_trim promises (`signoff sim signoff/gratingtap.toml lock_min_delay`,
schematic, code 8):

| Corner | Result after 330 ns |
|---|---|
| tt | locked in 0.236 us, but at t16 - t0 = 1.0114 T (28 ps late) |
| ss_cold | still pulling in, 0.936 to 1.008 T over the last 30 cycles |
| ff_hot | parked at 1.0574 T with vctrl at 1.416 V |

A probe run at tt (the DLL started at the lock run's vctrl, 70 ns, 5 ps step) showed the
pulses doing what they should and vctrl not following. upb was low 93 ps a cycle and dnb
162 ps, a net down pulse of about 69 ps that should take about 5.5 mV from the 1.25 pF filter
at 100 uA. vctrl fell by 1.15 mV a cycle. Within each cycle vctrl dropped by 14 mV during the
pulses and came back by 13 mV within 100 ps after them, while vrep sat 5 mV above vctrl
between pulses. Something returns about 5 fC to vctrl after every pulse pair that cp_trim,
with vctrl held by an ideal source at 0.9 V, does not show. At ss_cold the loop moves vctrl by
about a tenth of the pulse charge, the other way round, so it acts as a loss of pump gain
rather than a fixed offset. At ff_hot the loop stops with the line 143 ps slow at vctrl 1.42 V.

The rows that rest on the locked loop stay in signoff/pending. This is the second recorded
attempt on them.

## Third attempt, not yet in the design

Scratch runs of the pump under a steady 400 MHz train at code 8 (tt, vctrl held) found the
cause of the tt offset in the dummy timing of the switch pairs. Both local complement
inverters were 2/1, but the down one drives a 16 um dummy and the up one an 8 um dummy, so dnn
rose in about 100 ps against about 60 ps for upn, and a down pulse moved less charge than an up
pulse of the same width (about 65 uA in place of 100 uA over the extra 61 ps of a 60 ps lag).
The train's null lead was -9.4 ps at vctrl 0.9 V and -21.7 ps at 1.08 V, and vrep sat 4 to 6 mV
above vctrl, which cp_trim's single events never show. The current into vctrl from the buffer's
input and the bias together was under 0.21 fC a cycle, and the two tap buffers differed by
about 1 ps.

With the up-side inverter at 0.84/0.42, lock_min_delay at tt settled at 1.00274 T (6.9 ps,
within the trim's reach) in 0.226 us, and cp_trim's rows stayed met at every corner. The same
runs show the pump's gain collapsing at high vctrl (30 ps of lag moves -5 to 37 uA at 1.3 V)
and train null leads of -20 ps (ss_cold) and +18 ps (ff_hot) at 1.1 V and 85 C, so ss_cold and
ff_hot need a change to the switch pairs as well. The smaller inverter is not in this design
yet, because the lock point and every DLL bench have to be rerun with it, and cp_trim should
measure the train at the lock vctrl of each corner so that it catches this class of error.

## Third attempt, in the design

Three changes went in together:

- The pump's switch pairs of charge-pump.md (both local complements at 2.5/1.25, 4 um down pmos
  halves in wells of their own), which keep at least 95 uA of charge gain under the steady train
  over the whole window at every corner.
- The faster replica buffer of pump-buffer-acquisition.md. With the first-cut buffer, vrep lagged
  vctrl by up to 0.8 V during acquisition, and the tail dumps cancelled the UP pulses until it
  caught up.
- The steering-pair bias of gt_bias.md, which puts lock at vctrl 0.62 to 0.88 V in place of 0.57
  to 1.40 V.

`make lock-point` (`signoff sim signoff/gratingtap.toml lock_min_delay -j 3`, schematic, code 8)
then locked at every corner:

| Corner | delay_periods | lock_time_us | lock vctrl (V) |
|---|---|---|---|
| tt | 0.99927 | 0.144 | 0.885 |
| ss_cold | 0.99633 | 0.161 | 0.624 |
| ff_hot | 1.00110 | 0.141 | 0.818 |

Between the steps, lock_min_delay at tt read 1.00209 T in 0.224 us with the new switch timing
alone, and 1.00181 T in 0.121 us with the faster buffer added. With the faster buffer on the
first-cut bias ss_cold locked at 1.01468 T in 0.156 us and ff_hot stopped at 1.0491 T.
Every figure is from the schematic.
