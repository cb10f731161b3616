# cp_trim settling after a trim change

The first cp_trim stepped the trim code inside one transient, 8 ns per code. The up currents jumped around by up to 30 % between codes (code 8 read -29.6 % at tt, 85 C). Each switched leg drags the shared cascode gate vcp, whose node carries the gates of all 65 pmos cascode units (several pF) behind a high impedance, so vcp takes far longer than one window to come back. The trim is static in use, so the bench now runs each code from its own operating point (alterparam and reset) and measures the steady up and down currents 1 to 2.5 ns after the edge.

The first per-code version put the ref edge that ends the up window only 0.35 ns before the ref edge that starts the down window. At ss_cold, -40 C, the ref side of the PFD could not precharge in that gap and the down current read 7 pA. The gap is now 0.8 ns, still shorter than the 1.25 ns low phase the line gives.

Moving the up window from 1.4 to 2.9 ns after the fb edge to 1.0 to 2.5 ns moved the code 8 ratio at tt, 85 C from -0.83 % to -1.76 %, so the up current is still rising a nanosecond after the switch turns on. The pmos leg nodes are large (57 units of 4/4 um) and the tail starts from the dummy side's voltage. This also shows in the small-signal charge gain of the pump, 0.56 to 0.82 of the steady up current for 5 to 40 ps of phase lead at tt. Both are open.
