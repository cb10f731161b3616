Gratingtap range, maximum-delay end with a softer reference drive
.include ../spice/gt_line.spice
.include lib/loads.spice
.include lib/range_line.spice

Vdd vdd 0 {vdd}

* As bench/range.sp's slow line, with ref_clk through 50 ohm into a buf_2 and enable through 50 ohm into
* a buf_1: slower edges into the retiming cell and the clamp reference than gt_dll's pin drive.
Vref ref_src 0 PULSE(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
Rref ref_src ref_in 50
Xsclk ref_in 0 0 vdd vdd slow_ref_clk sky130_fd_sc_hd__buf_2
Ven en_src 0 PWL(0 0 81.6n 0 81.7n {vdd} 345n {vdd} 345.1n 0)
Ren en_src en_in 50
Xsen en_in 0 0 vdd vdd slow_enable sky130_fd_sc_hd__buf_1

Vslow slow_ctrl 0 {vdd}

* maximum-delay end
Xslow slow_ref_clk slow_enable slow_ctrl slow_en_int slow_tap0 slow_tap16 sph16 sph32 sph48 vdd 0 range_line

* trtol 28, four times ngspice's default truncation-error tolerance: the figures are whole periods and
* edge counts, which it moved by 0.003 T at most (doc/notes/bench-run-time.md); 37% less time.
.option klu trtol=28
.include lib/slow_end.spice
.end
