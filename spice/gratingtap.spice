* Gratingtap macro
.subckt gratingtap ref_clk enable trim0 trim1 trim2 trim3 start stop rst_n code0 code1 code2 code3 code4 code5 error vdd vss
Xdll ref_clk enable trim0 trim1 trim2 trim3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 ph32 ph33 ph34 ph35 ph36 ph37 ph38 ph39 ph40 ph41 ph42 ph43 ph44 ph45 ph46 ph47 ph48 ph49 ph50 ph51 ph52 ph53 ph54 ph55 ph56 ph57 ph58 ph59 ph60 ph61 ph62 ph63 vdd vss gt_dll

* Sampling banks
* The start bank's toggle flop is the dummy that matches the stop bank's.
Xstart_bank vdd vss start rst_n start_toggle ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 ph32 ph33 ph34 ph35 ph36 ph37 ph38 ph39 ph40 ph41 ph42 ph43 ph44 ph45 ph46 ph47 ph48 ph49 ph50 ph51 ph52 ph53 ph54 ph55 ph56 ph57 ph58 ph59 ph60 ph61 ph62 ph63 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 s33 s34 s35 s36 s37 s38 s39 s40 s41 s42 s43 s44 s45 s46 s47 s48 s49 s50 s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62 s63 gt_bank
Xstop_bank vdd vss stop rst_n stop_toggle ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 ph32 ph33 ph34 ph35 ph36 ph37 ph38 ph39 ph40 ph41 ph42 ph43 ph44 ph45 ph46 ph47 ph48 ph49 ph50 ph51 ph52 ph53 ph54 ph55 ph56 ph57 ph58 ph59 ph60 ph61 ph62 ph63 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 p32 p33 p34 p35 p36 p37 p38 p39 p40 p41 p42 p43 p44 p45 p46 p47 p48 p49 p50 p51 p52 p53 p54 p55 p56 p57 p58 p59 p60 p61 p62 p63 gt_bank

* Phase wires to both banks, estimated
Cw_ph0 ph0 vss 4f
Cw_ph1 ph1 vss 4f
Cw_ph2 ph2 vss 4f
Cw_ph3 ph3 vss 4f
Cw_ph4 ph4 vss 4f
Cw_ph5 ph5 vss 4f
Cw_ph6 ph6 vss 4f
Cw_ph7 ph7 vss 4f
Cw_ph8 ph8 vss 4f
Cw_ph9 ph9 vss 4f
Cw_ph10 ph10 vss 4f
Cw_ph11 ph11 vss 4f
Cw_ph12 ph12 vss 4f
Cw_ph13 ph13 vss 4f
Cw_ph14 ph14 vss 4f
Cw_ph15 ph15 vss 4f
Cw_ph16 ph16 vss 4f
Cw_ph17 ph17 vss 4f
Cw_ph18 ph18 vss 4f
Cw_ph19 ph19 vss 4f
Cw_ph20 ph20 vss 4f
Cw_ph21 ph21 vss 4f
Cw_ph22 ph22 vss 4f
Cw_ph23 ph23 vss 4f
Cw_ph24 ph24 vss 4f
Cw_ph25 ph25 vss 4f
Cw_ph26 ph26 vss 4f
Cw_ph27 ph27 vss 4f
Cw_ph28 ph28 vss 4f
Cw_ph29 ph29 vss 4f
Cw_ph30 ph30 vss 4f
Cw_ph31 ph31 vss 4f
Cw_ph32 ph32 vss 4f
Cw_ph33 ph33 vss 4f
Cw_ph34 ph34 vss 4f
Cw_ph35 ph35 vss 4f
Cw_ph36 ph36 vss 4f
Cw_ph37 ph37 vss 4f
Cw_ph38 ph38 vss 4f
Cw_ph39 ph39 vss 4f
Cw_ph40 ph40 vss 4f
Cw_ph41 ph41 vss 4f
Cw_ph42 ph42 vss 4f
Cw_ph43 ph43 vss 4f
Cw_ph44 ph44 vss 4f
Cw_ph45 ph45 vss 4f
Cw_ph46 ph46 vss 4f
Cw_ph47 ph47 vss 4f
Cw_ph48 ph48 vss 4f
Cw_ph49 ph49 vss 4f
Cw_ph50 ph50 vss 4f
Cw_ph51 ph51 vss 4f
Cw_ph52 ph52 vss 4f
Cw_ph53 ph53 vss 4f
Cw_ph54 ph54 vss 4f
Cw_ph55 ph55 vss 4f
Cw_ph56 ph56 vss 4f
Cw_ph57 ph57 vss 4f
Cw_ph58 ph58 vss 4f
Cw_ph59 ph59 vss 4f
Cw_ph60 ph60 vss 4f
Cw_ph61 ph61 vss 4f
Cw_ph62 ph62 vss 4f
Cw_ph63 ph63 vss 4f

Xdecoder vdd vss code0 code1 code2 code3 code4 code5 error s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 s33 s34 s35 s36 s37 s38 s39 s40 s41 s42 s43 s44 s45 s46 s47 s48 s49 s50 s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62 s63 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 p32 p33 p34 p35 p36 p37 p38 p39 p40 p41 p42 p43 p44 p45 p46 p47 p48 p49 p50 p51 p52 p53 p54 p55 p56 p57 p58 p59 p60 p61 p62 p63 gt_decoder
.ends
