# Start-up bench load

The startup bench ramps the supply with enable low, so the line never runs and the bias only
has to charge the gates of the starving devices. It used to carry the whole gt_line (19
elements, both strings, 64 sense inverters) for this, at about 20 CPU minutes a run.
It now loads vbp and vbn with the starving devices alone (bench/lib/bias_rest_load.spice).

## What the bias sees at rest

Every element E-1 to E17 hangs six gates on the bias nets:

| Net | Devices in each element | Size (W / L, um) |
|---|---|---|
| vbp | MSPp, MSPn | 72 / 0.25, nf 8 |
| vbp | MSLP | 9 / 0.25 |
| vbn | MSNp, MSNn | 24 / 0.25, nf 8 |
| vbn | MSLN | 3 / 0.25 |

With enable low, the retime cell holds ref_p and ref_n static and each element is a static
inverter pair. The rising string joins tap0, n1, p2, n3 and so on, which all sit at one level,
and the falling string joins the complementary nodes, so no string, sense inverter or latch
carries current. Every starving device then has its drain at its source (xpp, xpn and lp at
vdd, xnp, xnn and ln at vss). The reduced load is exactly that: one copy of each device with
its drain tied to its source and m=19. Its DC state and its gate capacitance match the line at
rest, and because the bias core does not sense vbp or vbn, the load can only change how fast
those two nets settle.

We also considered the 19 elements chained as in gt_line, without strings or sense inverters.
It differs from the devices-only load only while the supply is still ramping and the element
nodes are being charged. It costs more devices and was not run.

## Runs

All runs are at tt, 1.8 V, 27 C, one thread each, on the tree with the new bias diodes and the
retime cell's `run` pin. The figures are from the measure lines of each run.log. CPU is the
user time of the whole `signoff sim` call.

| Load | Command | settle_us | vdd - vbp final (V) | vbn final (V) | CPU (min) |
|---|---|---|---|---|---|
| whole gt_line | `signoff sim signoff/gratingtap.toml startup --corner tt --at temp=27 -j 1 --out build/helper_startup_full` | 1.191123 | 1.020983 | 0.7982861 | 19.7 |
| starving devices, m=19 | `signoff sim signoff/gratingtap.toml startup --corner tt --at temp=27 -j 1 --out build/helper_startup_reduced` | 1.191122 | 1.020983 | 0.7982861 | 5.0 |
| none (control) | `signoff sim signoff/gratingtap.toml startup --corner tt --at temp=27 -j 1 --out build/helper_startup_noload` | 1.191123 | 1.020983 | 0.7982861 | 5.6 |

The whole-line run used the bench as it stood before this change, which prints the two final
values only as the `vsg_final` and `vbn_final` measures. The bench now also echoes them as
`vsg_final_v` and `vbn_final_v`. The control run had the load line commented out for that one
run and is not part of the bench.

## Verdict

The reduced load is accepted. The acceptance bands were a tenth of each margin: 0.081 us for
settle_us (a tenth of 2 - 1.191), 1.0 mV for vdd - vbp and 0.8 mV for vbn (0.1% of each
value). The reduced run differs from the whole line by 1 ps in settle_us and not at all in the
two final values at the printed seven digits.

Note that the control run with no load at all gives the same figures. At tt, 27 C the last 1%
crossing is therefore set by the pump or clamp current, which the load cannot reach, and vbp
and vbn settle earlier. This comparison shows that the reduced load does not move the figure,
but it cannot tell a good load from a missing one at this point. The case for the reduced load
is the rest-state argument above. At a corner where vbp or vbn set the figure after the ramp,
what matters is their gate capacitance, and that is kept. The other corners and temperatures were not rerun.

The run time left is the clamp reference and the retime flops switching at 400 MHz for 2 us,
which is why the control run is no faster than the reduced one. At about 5 CPU minutes a run,
the six signoff points should take near 30 CPU minutes in place of 151 (estimated from the
single tt run, not measured).

The reduced load copies the device sizes of cells/gt_delay_cell.sch by hand, so it must be
updated when the starving devices change.
