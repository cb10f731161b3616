# Power

conversion prints the macro's power at tt, 1.8 V, 27 C: the supply current of vdd_macro integrated
over the four periods before the first start (power_idle_mw) and over the sixteen periods of the
twelve conversions, from which it takes the energy of one conversion and adds ten million of them a
second (power_mw). The decoder runs in the cosimulation and its supply is not counted.

`signoff sim signoff/gratingtap.toml conversion --corner tt` of commit 0b08f6c printed
power_idle_mw = 9.7267, energy_conversion_pj = 6.2397 and power_mw = 9.7891, the figure of the CI
run of commit bb52895 (9.79 mW). A copy of the deck stopped at 62 ns with i(vdd_macro) written out
read the same 9.727 mW over 50 to 60 ns, and 9.59, 9.65 and 9.64 mW over 20 to 25, 30 to 35 and 45
to 50 ns. A plain mean of the written samples reads 1 to 1.5% higher (9.87 mW over 50 to 60 ns),
because the time steps crowd the edges where the current is high; the deck's own figure is the
time integral. We did not find a setup of the committed deck that reads over 10 mW.

## Where it goes

Each block of gt_dll on its own supply, before the supply share, started in lock at tt from bench/lib/lock_point.spice,
charge over 35 to 45 ns with the phases loaded as the banks load them (scratch deck, `signoff sim`,
tree of commit 0b08f6c):

| Block | Power (mW) |
|---|---|
| gt_line | 4.66 |
| gt_bias | 2.35 |
| gt_pump_buffer | 0.50 |
| gt_enable_retime | 0.45 |
| gt_pfd | 0.31 |
| gt_charge_pump | 0.28 |
| gt_clamp_ref | 0.14 |
| tap buffers | 0.04 |

The banks, the phase wires and the decoder's inputs make up the rest of the macro's 9.73 mW.

In gt_bias most of the current is in the steering pairs' tails. At the tt lock point (vctrl 0.907
V, DC operating point) pair 1's tails carry 301 and 226 uA and both go to vss through the dump
side, pair 2 sends 162 of its 191 uA to vss, and the tap string (MO4) takes 137 uA: about 1.3 mW
that never reaches a diode. The tails are sized for the fast end at ss_cold, -40 C, where all three
pairs deliver, so a steering bias draws its fast-end current at every operating point. The N-side
tails take their gate from the kq line, a copy of iclamp, so gt_clamp_ref's supply share scales them
too: with it conversion read 9.828 mW idle, 6.24 pJ a conversion and 9.890 mW at tt (CI run of commit
5231782), 0.10 mW more than before. A bias whose
pairs do not dump (a single device per segment that turns off above its tap) is where the margin
under 10 mW would come from, with the loop's gain re-derived for it.
