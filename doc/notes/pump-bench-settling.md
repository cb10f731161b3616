# cp_trim settling after a trim change

The first cp_trim stepped the trim code inside one transient, 8 ns per code. The up currents jumped around by up to 30 % between codes (code 8 read -29.6 % at tt, 85 C). Each switched leg drags the shared cascode gate vcp, whose node carries the gates of all 65 pmos cascode units (several pF) behind a high impedance, so vcp takes far longer than one window to come back. The trim is static in use, so the bench now runs each code from its own operating point (alterparam and reset) and measures the steady up and down currents 1 to 2.5 ns after the edge.

The first per-code version put the ref edge that ends the up window only 0.35 ns before the ref edge that starts the down window. At ss_cold, -40 C, the ref side of the PFD could not precharge in that gap and the down current read 7 pA. The gap is now 0.8 ns, still shorter than the 1.25 ns low phase the line gives.

Moving the up window from 1.4 to 2.9 ns after the fb edge to 1.0 to 2.5 ns moved the code 8 ratio at tt, 85 C from -0.83 % to -1.76 %, so the up current of the self-biased pump was still rising a nanosecond after the switch turned on. With the shared cascodes (see pump-ratio-drift.md) the bench averages 1.5 to 2.5 ns after the fb edge for up and 1.5 to 2.9 ns after the ref edge for down. The code 8 run prints up_drift_pct and down_drift_pct, the change between the two halves of each window. In the cp_trim runs these stay under 0.21 % except at ss_cold, 85 C, where the up current still rises 0.50 % across the window.

## Small pulses

The code 8 run now follows the zero-error event at 15.5 ns with fb leads of 2.5, 5, 10, 20 and 40 ps and ref leads of 5 and 20 ps, 2.5 ns apart. The charge gain of each is its extra charge over the zero-error event divided by the steady current times the lead. min_pulse_ps is the shortest up lead from which every longer up lead has a gain over 0.5, provided that both down leads do as well. Otherwise it reads 1000.

With the 16/0.35 up switch and the 8/0.15 down switch, every gain is below 0.5 at every corner up to 20 ps, so min_pulse_ps reads 1000 everywhere. This is still open. Scratch runs of the same pump on the cp_trim stimulus showed two causes:

- The wide switches overload the PFD output inverters, so a pulse of about t_rst barely turns the switch on. At tt the gains rose to 0.77 to 0.98 with 4 um switches and to 0.88 to 1.25 with an 8 um up pair. The 8 um pair drops 0.14 V more at ss_cold, which moves the code 8 ratio there to -1.8 %.
- While steered away, pc sits near 0.66 V and pn near 1.19 V, against 0.97 V and 0.87 V when on (ff_hot, 85 C, vctrl 0.9 V). At ff_hot t_rst is only 61 to 74 ps, and the first part of each pulse goes into recharging pc and pn from vctrl. The gains there stay negative at every switch width tried.

The next step is a stronger PFD output stage, so that the switches can stay wide, together with dummy branches whose node is held at vctrl by a replica buffer. That buffer is a feedback amplifier, so it needs its own stability check.
