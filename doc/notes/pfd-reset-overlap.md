# PFD reset overlap

The PFD is a pair of true single-phase stages (precharge n1, evaluate n2 on the input edge). The overlap t_rst is the low time of upb and dnb at zero lead, so it is set by the loop g rising, n1 pulled down, n2 restored and g falling, where g is the first output-stage node of each side.

## First sizing was 167 ps at tt

The first design reset n1 from a static NOR of the two n2 nodes. Its first sizing (1 um evaluate stack, 0.65 um reset pull-down, 1.5 um n2 restore, 3/1.5 um output inverter on n2) gave 167 ps of overlap at tt in a scratch deck. The slow steps were the NOR (70 ps, two series pmos driven by a slowly falling n2) and the n2 restore (63 ps against the large output inverter). Wider devices brought it to 99 to 105 ps at tt and 130 to 137 ps at ss_cold.

## The NOR reset cut the output pulses short

That design's outputs did not reach the rails at zero lead (up peaked at 1.34 of 1.98 V at ff_hot), because the NOR fired as soon as both n2 crossed its threshold. Resetting from the final outputs through the same NOR made full pulses but 200 to 235 ps of t_rst at tt. The NOR is now gone: each n1 is pulled down by two series nmos gated by gr and gf, with a second stack in the other order beside it. Measured on upb and dnb, which now drive the pump directly, the loop first gave 156 to 157 ps at ss_cold. With 4 um stacks, a 9 um n2 restore pmos, an 8/4 first stage and 10/7 drivers the cp_trim runs give 99 to 105 ps at tt, 142 ps at ss_cold and 72 to 83 ps at ff_hot (see charge-pump.md for the commands), so the 150 ps limit at ss_cold is met and the 65 ps aim at tt is not.
