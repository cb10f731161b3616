# Enable retiming sequence

Four negative-edge kit flops (dfrtn_1, reset tied off) shift enable on the falling edge of ref_clk, and an and4 of the four outputs gives en_int. ref_p is ref_clk NAND en_int through an inverter and ref_n is the same NAND output through an always-on pass gate.

In the scratch deck ret (enable rising at 4.3 ns, a low glitch of one sample at 21.6 ns, falling at 40.2 ns, 8 fF on each output) en_int rose 0.36 ns after the fourth falling edge that saw enable high and fell 0.32 ns after the first falling edge that saw it low at tt (0.62 ns and 0.55 ns at ss_cold). Both moves land while ref_clk is low, at least 0.6 ns before the next rising edge, and en_int stayed low for exactly four periods around the glitch.

## Skew between ref_p and ref_n

The pass gate does not track the inverter on both edges. At tt ref_p rises 58 ps after ref_n falls and falls 7 ps after ref_n rises (142 ps and -45 ps at ss_cold). This is still open.
