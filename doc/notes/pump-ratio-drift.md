# Charge pump ratio drift

The up/down ratio must sit inside -17 to -15 % at code 0 and 13 to 15 % at code 15 at every corner, which leaves the up/down mirror gain only about 0.9 % to drift from its design value.

## Simple mirrors drifted by 6 %

The first cut used plain L = 1 um mirrors: an nmos reference from ibias, 50 nmos down units, an nmos transfer leg into a pmos reference, and 42 + 1 + 2 + 4 + 8 pmos up units. A DC scratch run with the switches held on and vctrl at 0.9 V gave -2.2 % at code 8 at tt, -5.9 % at ss (1.62 V, -40 C) and +1.2 % at ff (1.98 V, 85 C). The pmos legs see vdd - vctrl while the pmos diode sees its own VSG, so the supply goes straight into the ratio through channel-length modulation. We moved every mirror to a cascode with a self-biased gate (a res_high_po between the cascode gate and the reference drain), so every bottom device runs at the same VDS as its reference.

## Reference cascode in triode at ff

With lvt pmos (4/1 bottom, 4/0.5 cascode) the DC scratch run still gave +3.3 % at ff. The lvt devices are in weak inversion there, the cascode VSG is only about 0.33 V, and the resistor drop left the reference cascode with about 0.17 V across it. DIBL then moved the leg VDS by 29 mV against the reference. Longer devices (4/4 bottom, 4/2 cascode) and a smaller resistor (12 um) brought the DC figure to -0.29 % at ss, +0.02 % at tt and +0.48 % at ff.

## Regular-VT up switch pinned the tail

The up steering switch was first a regular pfet. At ss_cold its VSG is about 1.24 V, so the tail node sat at 1.24 V for a 0.9 V vctrl and squeezed the up cascode out of saturation. The steering pair is now pfet_01v8_lvt (4/0.35).

## Still open

The cp_trim runs (up current averaged 1.0 to 2.5 ns after the fb edge, bench ibias 15 uA) give these ratios at code 8:

| Corner | -40 C | 85 C |
|---|---|---|
| tt | -0.31 % | -1.76 % |
| ss_cold | -3.64 % | -10.80 % |
| ff_hot | +2.84 % | +2.45 % |

The DC scratch runs used the combined library corners without the resistor and capacitor corners, and they only covered ss at -40 C and ff at 85 C. The first suspect at ss_cold, 85 C is the high resistor corner: a larger drop across the pmos self-bias resistor pulls vcp down and squeezes the nmos transfer cascode, which starves the pmos reference. The slow settling of the up current (see pump-bench-settling.md) adds to the spread.
