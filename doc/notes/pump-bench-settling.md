# cp_trim settling after a trim change

The first cp_trim stepped the trim code inside one transient, 8 ns per code. The up currents jumped around by up to 30 % between codes (code 8 read -29.6 % at tt, 85 C). Each switched leg drags the shared cascode gate vcp, whose node carries the gates of all 65 pmos cascode units (several pF) behind a high impedance, so vcp takes far longer than one window to come back. The trim is static in use, so the bench now runs each code from its own operating point (alterparam and reset) and measures the steady up and down currents 1 to 2.5 ns after the edge.

The first per-code version put the ref edge that ends the up window only 0.35 ns before the ref edge that starts the down window. At ss_cold, -40 C, the ref side of the PFD could not precharge in that gap and the down current read 7 pA. The gap is now 0.8 ns, still shorter than the 1.25 ns low phase the line gives.

Moving the up window from 1.4 to 2.9 ns after the fb edge to 1.0 to 2.5 ns moved the code 8 ratio at tt, 85 C from -0.83 % to -1.76 %, so the up current of the self-biased pump was still rising a nanosecond after the switch turned on. With the shared cascodes (see pump-ratio-drift.md) the bench averages 1.5 to 2.5 ns after the fb edge for up and 1.5 to 2.9 ns after the ref edge for down. The code 8 run prints up_drift_pct and down_drift_pct, the change between the two halves of each window. In the cp_trim runs these stay under 0.21 % except at ss_cold, 85 C, where the up current still rises 0.50 % across the window.

## Small pulses

The first small-pulse version followed the ratio windows with fb and ref leads of 2.5 to 40 ps and printed a typed-in 1000 where nothing qualified. Every lead read below half its charge at every corner, which was the pump's dead zone (dll-small-pulse-gain.md). With the replica buffer in place, the events now come before any long window, because a full-current window moves vrep by tens of millivolts and the buffer takes tens of nanoseconds to bring it back, which upset charges of a fraction of a femtocoulomb. min_pulse_ps is the smallest lead of 1, 2.5, 5 and 10 ps from which every longer lead, fb and ref, moves at least half its charge; where none does, nothing is printed.
