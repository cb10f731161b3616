# Power

conversion prints the macro's power at tt, 1.8 V, 27 C: the supply current of vdd_macro integrated
over the four periods before the first start (power_idle_mw) and over the twenty periods of the
twelve conversions, from which it takes the energy of one conversion and adds ten million of them a
second (power_mw). The decoder runs in the cosimulation and its supply is not counted. Every kit
standard cell in the run, the banks' flops and trees, the tap buffers, the cells inside
gt_enable_retime, gt_pfd, gt_clamp_ref and gt_charge_pump and the bench's drivers, is simulated from
the kit's layout as signoff extracts it, with its junction areas and wiring capacitance
(signoff/gratingtap.toml, the [[cell]] entries). The figures are in the README.

## Where it goes

The banks' 128 flops sample 64 phases that run at 400 MHz all the time. A dfxtp_1 whose clock is low
has its master latch open, and the master then follows its D pin. One flop with D at 400 MHz (plain
ngspice, tt, kit models) draws from its supply:

| Clock | Extracted layout | Kit's plain netlist |
|---|---|---|
| low (master open) | 6.73 uA | 3.93 uA |
| high (master shut) | 1.09 uA | 0.47 uA |

So both banks waiting with their clocks low draw 1.55 mW at tt on the extracted layout, and would
draw 0.25 mW with their clocks high. Their trees idle low, with start and stop, so the row is missed
(signoff/pending); the attempt below kept the trees high and was not kept.

The D pin of the extracted flop takes 3.29 fC a rising edge at tt, shut or open, against 1.96 fC in
the two gates that bench/lib/loads.spice modelled, so the benches' phase load carries 0.74 fF more a
D pin.

In gt_bias most of the current is in the steering pairs' tails. At the tt lock point of commit
0b08f6c (vctrl 0.907 V, DC operating point) pair 1's tails carried 301 and 226 uA and both went to
vss through the dump side, pair 2 sent 162 of its 191 uA to vss, and the tap string (MO4) took 137
uA: about 1.3 mW that never reaches a diode. The tails are sized for the fast end at ss_cold, -40 C,
where all three pairs deliver, so a steering bias draws its fast-end current at every operating
point.

## Over 10 mW once the kit cells were extracted

With the kit cells from their plain netlists, conversion read 9.83 mW idle and 9.89 mW at 10 MS/s
(CI run of commit 5231782). On the schematic with the kit cells extracted it reads 10.588 mW idle, 10.25 pJ a
conversion and 10.69 mW (CI run of commit 87105d7), over the 10 mW limit. Most of the difference is
the banks' open masters above.

- Pulsed bank clock (commit 3d20a70, taken out again): each tree idled high behind a NAND of the
  clock pin and its copy through a clkdlybuf4s25_1 and three inverters, so the flops sampled on the
  rising end of a pulse 0.31 ns wide at the leaves at tt, 0.55 ns at ss, 1.62 V, -40 C and 0.22 ns
  at ff, 1.98 V (0.15 ns with one inverter, which left the flops unwritten at ff). Fed 64 ideal
  phases, the bank's front moved by one phase every four starts a quarter bin apart at tt. In the
  macro, conversion at tt read 9.263 mW idle, 11.11 pJ a conversion and 9.374 mW (`signoff sim`,
  with the supply share of that tree), but its codes were off by up to 1.28 LSB against 0.44 with
  the plain trees, and at ss_cold the 1.3 and 2.4 ns groups read 3 to 5 LSB high with three words
  flagged (.ci/run of commit 42888b0 on a clean clone). The cause was not found in this round; the
  0.2 ns group, whose two pulses overlap, read right.
