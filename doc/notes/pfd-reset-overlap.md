# PFD reset overlap

The PFD is a pair of true single-phase stages (precharge n1, evaluate n2 on the input edge) with a static NOR of the two n2 nodes as the reset. The overlap is set by the chain NOR, n1 pull-down, n2 restore and the output inverter.

## First sizing was 167 ps at tt

The first sizing (1 um evaluate stack, 0.65 um reset pull-down, 1.5 um n2 restore, 3/1.5 um output inverter on n2) gave 167 ps of overlap at tt in the scratch deck pfdd. The slow steps were the NOR (70 ps, two series pmos driven by a slowly falling n2) and the n2 restore (63 ps against the large output inverter). We widened the evaluate stack to 3 um, the reset pull-down to 2 um, the restore pmos to 4 um and the NOR pmos to 5 um, and cut the output inverter to 2/1 um. The scratch runs then gave 99 to 105 ps at tt and 130 to 137 ps at ss_cold, so the 150 ps limit at ss_cold is met but the 65 ps aim at tt is not.
