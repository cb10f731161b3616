# Bank supply node renamed by a parameter of the same name

## What failed

The first clock-arrival run of gt_bank at tt gave no clock edge on any leaf, and the toggle
flop sat at 32 mV. The operating point listed a top-level node called `{vdd}` at 0 V, and
that node, not the 1.8 V supply, was wired to the bank's vdd port.

## Cause

The deck defined `.param vdd=1.8`, as every signoff deck does, and named its supply node
vdd too. ngspice replaces a node name by the parameter of the same name on a subcircuit
call, but only from the 101st token of the call on, counting the instance name
(continuation lines count as the same line). A call of gt_bank has 135 nodes, so its vdd
and vss come late enough to be hit. The same happens on a call of gt_decoder, which has
135 nodes as well. A small deck of resistors shows it: the node survives as the 100th
token and is lost as the 101st, and it survives at any port count when it comes first.

## Fix

The supplies now come first in the port lists of gt_bank and gt_decoder, where no call
reaches the 101st token before them. The scratch run with the node renamed (vpwr) switched
the tree normally, which showed the cause. Any other long call must follow the same rule:
no node named like a parameter from the 101st token of a call on.
