Gratingtap slow end at the crossings of supply and temperature
.include ../spice/gt_line.spice
.include lib/loads.spice
.include lib/range_line.spice

Vdd vdd 0 {vdd}

* The slow line of bench/range.sp, driven as gt_dll drives it: ref_clk from a kit buf_4 with 5 fF on it
* and enable through a buf_2, 81 ns after ref_clk's first edge. range runs each corner at its own
* supply; this bench holds the slow end at the other supply end, where the clamp's supply share
* and the strings' drag both move with vdd.
Vref ref_src 0 PULSE(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
Xsclk ref_src 0 0 vdd vdd slow_ref_clk sky130_fd_sc_hd__buf_4
Csclk slow_ref_clk 0 5f
Ven en_src 0 PWL(0 0 81.6n 0 81.7n {vdd} 345n {vdd} 345.1n 0)
Xsen en_src 0 0 vdd vdd slow_enable sky130_fd_sc_hd__buf_2

Vslow slow_ctrl 0 {vdd}

* maximum-delay end
Xslow slow_ref_clk slow_enable slow_ctrl slow_en_int slow_tap0 slow_tap16 sph16 sph32 sph48 vdd 0 range_line

* trtol 28, four times ngspice's default truncation-error tolerance: the figures are whole periods and
* edge counts, which it moved by 0.003 T at most (doc/notes/bench-run-time.md); 37% less time.
.option klu trtol=28
.include lib/slow_end.spice
.end
