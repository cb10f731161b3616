* 400 MHz reference through a kit buffer
Vref ref_source 0 PULSE(0 {vdd} 1n 50p 50p 1.2n 2.5n)
Rref ref_source ref_drive 200
Xref_buffer ref_drive 0 0 vdd vdd ref_clk sky130_fd_sc_hd__buf_4
