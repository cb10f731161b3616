# Charge pump ratio drift

The up/down ratio must sit inside -17 to -15 % at code 0 and 13 to 15 % at code 15 at every corner, which leaves the up/down mirror gain only about 0.9 % to drift from its design value.

## Simple mirrors drifted by 6 %

The first cut used plain L = 1 um mirrors: an nmos reference from ibias, 50 nmos down units, an nmos transfer leg into a pmos reference, and 42 + 1 + 2 + 4 + 8 pmos up units. A DC scratch run with the switches held on and vctrl at 0.9 V gave -2.2 % at code 8 at tt, -5.9 % at ss (1.62 V, -40 C) and +1.2 % at ff (1.98 V, 85 C). The pmos legs see vdd - vctrl while the pmos diode sees its own VSG, so the supply goes straight into the ratio through channel-length modulation. We moved every mirror to a cascode with a self-biased gate (a res_high_po between the cascode gate and the reference drain), so every bottom device runs at the same VDS as its reference.

## Reference cascode in triode at ff

With lvt pmos (4/1 bottom, 4/0.5 cascode) the DC scratch run still gave +3.3 % at ff. The lvt devices are in weak inversion there, the cascode VSG is only about 0.33 V, and the resistor drop left the reference cascode with about 0.17 V across it. DIBL then moved the leg VDS by 29 mV against the reference. Longer devices (4/4 bottom, 4/2 cascode) and a smaller resistor (12 um) brought the DC figure to -0.29 % at ss, +0.02 % at tt and +0.48 % at ff.

## Regular-VT up switch pinned the tail

The up steering switch was first a regular pfet. At ss_cold its VSG is about 1.24 V, so the tail node sat at 1.24 V for a 0.9 V vctrl and squeezed the up cascode out of saturation. The steering pair is now pfet_01v8_lvt (4/0.35).

## Slow steering node, not the resistor corner, at ss_cold

The self-biased version read -10.8 % at code 8 at ss_cold, 85 C in cp_trim. A DC scratch run of the same pump at that corner (with the high resistor corner) gave only -1.6 % at vctrl 0.9 V, so the resistor drop was not the cause. Most of the error was the up current still rising in the window, and the rest was the 4/0.35 up switch dropping 0.28 V at ss, which squeezed the cascodes.

We rebuilt the pump around that:

- Every leg shares one cascode per side (M9 down, M32 up), and the steering pair sits below it. The big leg node (xu, xd) no longer moves when the current is steered, and only the small node between cascode and switches (pc, pn) swings.
- The cascode gates come from their own diode branches (M3 to M6) fed by ibias, with no resistor. Both references use the wide-swing connection (cascode drain tied to the bottom gate).
- vcp and vcn carry 30 x 30 um MIM caps. Without them the down cascode's drain kicked vcn by 33 mV at ff_hot and the down current crept back over several ns.
- The up switch and its dummy are 16/0.35 lvt, and the down pair 8/0.15.
- The trim legs are switched at their bottom gates (vbp or vdd), because the cascode is shared.

DC scratch runs (switches held, vctrl 0.3 to 1.32 V, signoff's corner models) gave -0.04 % to +0.74 % at 0.9 V over the six corner and temperature points. At 1.62 V the up current drops past about vctrl 1.2 V (-1.1 % at ss_cold, -40 C, -3.2 % at 85 C, and -5 % and -11 % at 1.32 V), because the bottom device, cascode and switch share only 0.3 V there.

## Results

From `signoff sim ... cp_trim --corner C --at temp=-40,85`, bench ibias 15 uA, currents averaged 1.5 to 2.5 ns after the edge:

| Corner | Temp | Code 0 | Code 15 | Least step | Greatest step | Code 8 |
|---|---|---|---|---|---|---|
| tt | -40 C | -15.62 % | 13.89 % | 1.96 % | 1.98 % | +0.17 % |
| tt | 85 C | -15.71 % | 13.95 % | 1.97 % | 1.99 % | +0.15 % |
| ss_cold | -40 C | -15.79 % | 13.69 % | 1.95 % | 1.98 % | -0.03 % |
| ss_cold | 85 C | -16.40 % | 13.24 % | 1.97 % | 1.99 % | -0.55 % |
| ff_hot | -40 C | -15.17 % | 14.50 % | 1.97 % | 1.99 % | +0.70 % |
| ff_hot | 85 C | -15.16 % | 14.65 % | 1.97 % | 2.00 % | +0.79 % |

The down current is 93.4 to 93.7 uA everywhere. The ff_hot points sit close to the +0.8 % edge. About half of that is the pmos mirror (0.76 % in a DC run at ff_hot, 85 C), where the up bottom devices run 8 mV further from saturation than the reference.

The switch pairs were later rebuilt as transmission gates with a replica buffer on the idle legs (charge-pump.md), and its results table supersedes the one above.
