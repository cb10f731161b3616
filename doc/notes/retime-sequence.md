# Enable retiming sequence

Four negative-edge kit flops (dfrtn_1, reset tied off) shift enable on the falling edge of ref_clk, and an and4 of the four outputs gives en_int. ref_clk NAND en_int is then split into ref_p and ref_n (see below).

In the scratch deck ret (enable rising at 4.3 ns, a low glitch of one sample at 21.6 ns, falling at 40.2 ns, 8 fF on each output) en_int rose 0.36 ns after the fourth falling edge that saw enable high and fell 0.32 ns after the first falling edge that saw it low at tt (0.62 ns and 0.55 ns at ss_cold). Both moves land while ref_clk is low, at least 0.6 ns before the next rising edge, and en_int stayed low for exactly four periods around the glitch.

## Skew between ref_p and ref_n

In the first cell ref_p came from the NAND through an inverter and ref_n through an always-on pass gate, and the two did not track on both edges. At tt ref_p rose 58 ps after ref_n fell and fell 7 ps after ref_n rose (142 ps and -45 ps at ss_cold).

The split is now followed by two inverter stages a side, each closed by a cross-coupled latch, which take out the split's difference. The tries and the ref_drive figures (6.2 ps at worst against 10 ps) are in gt_line.md.
