* Trim code on the four pins, each through a kit buffer
Vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
Vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
Rtrim0 trim0_source trim0_drive 200
Rtrim1 trim1_source trim1_drive 200
Rtrim2 trim2_source trim2_drive 200
Rtrim3 trim3_source trim3_drive 200
Xtrim0_buffer trim0_drive 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xtrim1_buffer trim1_drive 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xtrim2_buffer trim2_drive 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xtrim3_buffer trim3_drive 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
