# Decoder cosimulation: ports wider than 32 bits

## What failed

The first wrapper gave gt_decoder_core one 128-bit input port (start word, then stop word).
In a scratch ngspice deck that fed four word pairs from PWL sources through gt_decoder, every
code was wrong, and `error` was set for clean words. A probe module that printed its input
with `$display` showed what Icarus received: the low 32 bits followed the nodes, with node i
landing on bit 31 - (i mod 32), and the upper 96 bits held X, Z and stale values.

## Cause

Icarus's d_cosim shim (ivlng) keeps one 32-bit value and unknown pair per port. Bits past
the 32nd wrap onto the first word, and the rest of a wider vector is read from memory beyond
that pair. The shim also fills each port MSB first, so the first node in the instance's list
is the port's top bit.

## Fix

gt_decoder_cosim now takes each word as two 32-bit ports, in a fixed order (start_low,
start_high, stop_low, stop_high), and gives one 7-bit output, `{error, code}`. Icarus keeps
declaration order, so the port-order hazard of Verilator's wrapper does not arise. The node
list in spice/gt_decoder_cosim.spice names each half from its top bit down. The same deck then
read the expected codes (15, 7, error and 57) for all four pairs.

| Port | Bits | Nodes |
|---|---|---|
| start_low | [31:0] | s31 down to s0 |
| start_high | [31:0] | s63 down to s32 |
| stop_low | [31:0] | p31 down to p0 |
| stop_high | [31:0] | p63 down to p32 |
| result | [6:0] | err, c5 down to c0 |

The SPICE side still has exactly one input vector and one output vector on the d_cosim
instance. A port of 32 bits or fewer must be kept for any signal added later.
