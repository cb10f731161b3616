* DLL testbench core: enable, trim pins, the DLL and its bank loads
* The deck drives ref_clk.
.include ../../spice/gt_line.spice
.include ../../spice/gt_dll.spice
.include loads.spice

Vdd vdd 0 {vdd}

* Enable through a kit buffer
Ven enable_source 0 PWL(0 0 {enable_at} 0 '{enable_at}+50p' {vdd})
Ren enable_source enable_drive 200
Xen_buffer enable_drive 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

* Trim code on pins
.include trim_pins.spice

Xdll ref_clk enable trim0 trim1 trim2 trim3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 ph32 ph33 ph34 ph35 ph36 ph37 ph38 ph39 ph40 ph41 ph42 ph43 ph44 ph45 ph46 ph47 ph48 ph49 ph50 ph51 ph52 ph53 ph54 ph55 ph56 ph57 ph58 ph59 ph60 ph61 ph62 ph63 vdd 0 gt_dll

.include phase_loads.spice
