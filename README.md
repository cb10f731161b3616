# Gratingtap

Gratingtap is a time-to-digital converter macro for a SKY130 microcontroller, for
time-of-flight and capacitive-sensing capture. It measures a start-to-stop interval shorter
than one period of a 400 MHz reference (T = 2.5 ns) in 64 bins of 39.0625 ps (1 LSB), at up
to 10 MS/s.

A delay-locked line of 16 current-starved pseudo-differential elements gives 16 taps,
156.25 ps apart at lock. Because every element inverts, rising edges alternate between the
two rails (P0, N1, P2 ... N15), and a ring of res_high_po resistors, four between adjacent
taps, joins them. The last segment runs from N15 back to P0, one period later, so the string
is a closed ring of 64 nodes whose phases are j LSB: the two rails interlock through it.
Sense inverters regenerate the 64 nodes, two banks of sky130_fd_sc_hd__dfxtp_1 sample them
on start and on stop, and the decoder subtracts the two phase codes modulo 64.

```
 ref_clk -> enable retime (falling edge) -> E0 -> tap0 -> E1 ... E16 -> tap16 -> E17 (dummy)
   taps 0..15 -> rising string (64 R, ring) -> 64 sense inverters -> ph[63:0]
              -> falling string (64 R, ring) -> 64 dummy sense inverters
   tap0 -> buf -> PFD ref      tap16 -> buf -> PFD fb
 PFD -> charge pump (trim[3:0]) -> loop filter (MIM) -> vctrl -> bias mirror -> vbp, vbn -> E0..E17
 ph -> start bank (64 dfxtp + dummy dfrtp) -> start word -+
 ph -> stop bank  (64 dfxtp + toggle dfrtp) -> stop word -+-> decoder -> code[5:0], error
```

RESULTS_TABLE

## Running it

The project needs ngspice, xschem, Icarus Verilog and the SKY130 PDK under `PDK_ROOT`, and
the sign-off command `signoff`, which judges every figure below against the specification.
Only a run whose last line reads `SIGNOFF PASS` is signed off; today the last line reads
`SIGNOFF OPEN`, because the rows and parts in `signoff/pending` are not met or not built.

The typical conversion bench, one corner:

```
make build && signoff sim signoff/gratingtap.toml conversion --corner tt
```

The tests, as CI runs them (build, the pytest suite, then `signoff run` on every
configuration in `signoff/`):

```
make check
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| ref_clk | in | 400 MHz reference |
| enable | in | starts the DLL. It must stay low until 2 us after the supply reaches 1.62 V, and low for at least 4 periods before each start |
| trim0 to trim3 | in | charge-pump up/down ratio, -16% + 2% x code, static |
| start, stop | in | rising edges sample the phases |
| rst_n | in | clears the stop bank's toggle flop |
| code0 to code5 | out | interval in LSB |
| error | out | no clean front in a sampled word |

The usable range is 60 ps to 2.40 ns. An interval within the 2.5 LSB reading-error budget of
either end (0 or 64 LSB) can read at the far end of the code.

BENCH_TIMES

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| spice/ | hand-written levels: gt_line, gt_dll, gt_bank, the decoder's cosimulation wrapper, gratingtap |
| rtl/ | the decoder core in SystemVerilog |
| bench/ | ngspice testbenches, one a row group, with shared parts in bench/lib |
| model/ | measurement scripts that the benches run afterwards (DNL/INL extractor, lock detector, loop gain, conversion reading) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests of the measurement scripts and the decoder |
| doc/ | the design review and design notes |
