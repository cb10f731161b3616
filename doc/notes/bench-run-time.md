# Bench run time

## As it stands

Every time point evaluates each BSIM4 device, so a bench's time is its devices times its time
points times its Newton iterations, plus about a minute a run to expand the kit's models (42 s
of subcircuit and parameter expansion and 13 s of parsing for the DLL, `rusage all` on a 40 ns
copy of linearity at tt). Device evaluation took 68% of the transient, the KLU factor 15%.

- The DLL and conversion decks use KLU.
- The maximum step follows what each figure needs: 20 ps where a whole bin, a period or a 10 ps
  lock tolerance is judged (lock benches, conversion, range), 10 ps for the loop step and the
  crossings of the linearity runs.
- range, lock_min_delay and lock_max_delay, judged in whole periods, edge counts and lock times,
  set trtol to 28, four times ngspice's default of 7, which lets the truncation-error control
  take longer steps. conversion does not: with the decoder's
  cosimulation in the deck, trtol 28 changed neither its output nor its time (table below).
  startup does not: at trtol 28 its ff_hot, -40 C run read 1.975 us (below). The benches
  judged in picoseconds or fractions of a bin (linearity, loop_step, cp_trim, ref_drive,
  pfd_rearm) keep the default.
- A phase output's load, both banks' D pins, is one gt_d_load at m=2 in place of two identical
  copies on the same node: the same waveform with half the load devices.
- linearity stops at 300 ns and linearity_untrimmed at 340 ns. linearity had stopped at 230 ns,
  which the waves of the CI run of commit bb52895 allowed, but with the clamp's supply share the tt
  lock point sits higher on vctrl and the CI run of commit 5231782 failed the settle check there
  (0.337 ps over the last 20 cycles against 0.2). At 300 ns a `signoff sim` of the three corners on
  the tree of commit a251f9f moved 0.0195 ps at tt. linearity_untrimmed stopped at 270 ns until
  the CI run of commit 87105d7, where mismatch sample 8 started 148 ps from its own lock and still
  moved 0.688 ps over its last 20 cycles; the fitted tail (25 ns time constant) leaves about
  0.035 ps at 340 ns (bench/linearity_untrimmed.sp). At 340 ns sample 8 moved 0.053 ps and every
  sample settled (CI run of commit a8e1647).
- The lock benches stop 330 ns after enable: the lock detector fails a run that does not end in
  20 settled cycles, so a slower lock shows as a miss and not as a pass. Benches that begin in
  lock start the loop filter at a lock voltage typed in for each corner
  (bench/lib/lock_point.spice), and the linearity post script fails a run that has not settled.

## Convergence record for trtol 28 and the merged loads

Each pair ran side by side with `signoff sim` on the tree of commit 5b516e2 with the merged loads,
schematic, one ngspice thread a run, six or seven runs on the machine:

| Bench, corner | trtol 7 | trtol 28 | Time, 7 against 28 |
|---|---|---|---|
| lock_min_delay, tt | 0.214392 us, 1.0006 T | 0.211891 us, 1.00003 T | 1587 s, 877 s |
| startup, ss_cold, -40 C | 1.46007 us (vbn 838.22 mV, clamp 18.06 uA) | 1.4602 us (837.46 mV, 17.85 uA) | 775 s, 454 s |
| range, tt, 85 C | 0.49128 T, 1.3265 T, no edge lost (loads unmerged) | 0.49252 T, 1.3294 T, no edge lost | 2071 s, 1311 s |
| conversion, tt | 0.7249 LSB, 9.78907 mW | the same figures and the same output, digit for digit | 3053 s, 3133 s |

lock_max_delay at ff_hot with trtol 28 and the merged loads still lost edges (13.001 T, no lock
time), as it does at trtol 7 (signoff/pending). The range run at trtol 7 with the merged loads
was stopped by the 30-minute limit of a scratch configuration, so its row compares with the
unmerged run of the same corner (2071 s at six runs side by side).

The merged loads alone, linearity at tt with the default trtol: static phase error 0.323 ps
against 0.396, peak DNL 0.0901 against 0.0912 LSB, peak INL 0.2208 against 0.2222 LSB, 862 s
against 1012 s.

## Tried and not kept

- trtol 28 in linearity_untrimmed (all ten samples, `signoff sim`, tree of commit bb52895): 31455
  time points against 33069 in sample 1, since the 10 ps cap sets most steps there, and peak INL
  moved by up to 0.0105 LSB (sample 6, 0.7046 against 0.6941).

- trtol 28 in startup (CI run of commit bb52895): ss_cold, -40 C read as in the table, but at
  ff_hot, -40 C the worst of the four outputs left its 1% band last at 1.975 us, inside the
  averaging window, so the run failed; at trtol 7 that corner reads 1.02 to 1.46 us with the others
  (CI run of commit 9e5420c). The switched-capacitor reference's averaged current moved by 1.2% at
  ss_cold with trtol 28, which is the likely cause.

- `.option bypass=1`, 60 ns of linearity at tt: 163 s against 195 s, but a tap-16 edge moved by
  7.8 ps.
- A 20 ps maximum step in linearity: 940 s against 1012 s at tt (static phase error 0.128
  against 0.396 ps), and at ff_hot t16 - t0 still moved by 0.386 ps over the last 20 cycles, so
  the settle check failed where the 10 ps step passes.
- A 50 ps maximum step in range at tt, 85 C: 2035 s against 2071 s and the same figures; the
  steps are set by the edges, not by the cap.
- reltol 1e-3 in place of the header's 1e-4, 100 ns of linearity at tt (tree of commit 7c6be2b):
  241 s against 260 s.

## Earlier failures

- The first DLL benches ran at a 5 ps maximum step: a lock bench of 0.85 us would have taken
  well over an hour (299 s for 45 ns at tt).
- In the CI run of commit 390af1c each conversion deck ran its transient a second time after its
  control block; the deck now ends its control block with quit.
- Plain ngspice runs of the banks spent minutes before the first time point until
  `set ng_nomodcheck` was put in their .spiceinit, as signoff's own start-up file has it.
