* DLL testbench core started as the pin table allows
* ref_clk and enable come from sources straight into kit buffers, and nothing but vctrl has an
* initial condition, so the clamp reference starts from its clock-off operating point. The deck
* sets ref_level (the level at which ref_clk stands stopped), ref_start (its first edge) and
* enable_at.
.include ../../spice/gt_line.spice
.include ../../spice/gt_dll.spice
.include loads.spice

Vdd vdd 0 {vdd}

Vref ref_clk_source 0 PULSE({ref_level} {vdd-ref_level} {ref_start} 50p 50p 1.2n 2.5n)
Xref_buffer ref_clk_source 0 0 vdd vdd ref_clk sky130_fd_sc_hd__buf_4
Cref_pin ref_clk 0 5f

Ven enable_source 0 PWL(0 0 {enable_at} 0 '{enable_at}+100p' {vdd})
Xen_buffer enable_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

.include trim_pins.spice

Xdll ref_clk enable trim0 trim1 trim2 trim3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 ph32 ph33 ph34 ph35 ph36 ph37 ph38 ph39 ph40 ph41 ph42 ph43 ph44 ph45 ph46 ph47 ph48 ph49 ph50 ph51 ph52 ph53 ph54 ph55 ph56 ph57 ph58 ph59 ph60 ph61 ph62 ph63 vdd 0 gt_dll

.include phase_loads.spice
