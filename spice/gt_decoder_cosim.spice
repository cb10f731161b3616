* Decoder core for the transistor benches, run on Icarus through d_cosim

* The supplies come first because ngspice replaces a node named like a .param (vdd)
* from the 101st token of a subcircuit call on.
.subckt gt_decoder vdd vss c0 c1 c2 c3 c4 c5 err s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 s33 s34 s35 s36 s37 s38
+ s39 s40 s41 s42 s43 s44 s45 s46 s47 s48 s49 s50 s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62
+ s63 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25
+ p26 p27 p28 p29 p30 p31 p32 p33 p34 p35 p36 p37 p38 p39 p40 p41 p42 p43 p44 p45 p46 p47 p48 p49
+ p50 p51 p52 p53 p54 p55 p56 p57 p58 p59 p60 p61 p62 p63

* input loads
* Estimated wire and gate load of each decoder input.
Cw_s0 s0 vss 4f
Cw_s1 s1 vss 4f
Cw_s2 s2 vss 4f
Cw_s3 s3 vss 4f
Cw_s4 s4 vss 4f
Cw_s5 s5 vss 4f
Cw_s6 s6 vss 4f
Cw_s7 s7 vss 4f
Cw_s8 s8 vss 4f
Cw_s9 s9 vss 4f
Cw_s10 s10 vss 4f
Cw_s11 s11 vss 4f
Cw_s12 s12 vss 4f
Cw_s13 s13 vss 4f
Cw_s14 s14 vss 4f
Cw_s15 s15 vss 4f
Cw_s16 s16 vss 4f
Cw_s17 s17 vss 4f
Cw_s18 s18 vss 4f
Cw_s19 s19 vss 4f
Cw_s20 s20 vss 4f
Cw_s21 s21 vss 4f
Cw_s22 s22 vss 4f
Cw_s23 s23 vss 4f
Cw_s24 s24 vss 4f
Cw_s25 s25 vss 4f
Cw_s26 s26 vss 4f
Cw_s27 s27 vss 4f
Cw_s28 s28 vss 4f
Cw_s29 s29 vss 4f
Cw_s30 s30 vss 4f
Cw_s31 s31 vss 4f
Cw_s32 s32 vss 4f
Cw_s33 s33 vss 4f
Cw_s34 s34 vss 4f
Cw_s35 s35 vss 4f
Cw_s36 s36 vss 4f
Cw_s37 s37 vss 4f
Cw_s38 s38 vss 4f
Cw_s39 s39 vss 4f
Cw_s40 s40 vss 4f
Cw_s41 s41 vss 4f
Cw_s42 s42 vss 4f
Cw_s43 s43 vss 4f
Cw_s44 s44 vss 4f
Cw_s45 s45 vss 4f
Cw_s46 s46 vss 4f
Cw_s47 s47 vss 4f
Cw_s48 s48 vss 4f
Cw_s49 s49 vss 4f
Cw_s50 s50 vss 4f
Cw_s51 s51 vss 4f
Cw_s52 s52 vss 4f
Cw_s53 s53 vss 4f
Cw_s54 s54 vss 4f
Cw_s55 s55 vss 4f
Cw_s56 s56 vss 4f
Cw_s57 s57 vss 4f
Cw_s58 s58 vss 4f
Cw_s59 s59 vss 4f
Cw_s60 s60 vss 4f
Cw_s61 s61 vss 4f
Cw_s62 s62 vss 4f
Cw_s63 s63 vss 4f
Cw_p0 p0 vss 4f
Cw_p1 p1 vss 4f
Cw_p2 p2 vss 4f
Cw_p3 p3 vss 4f
Cw_p4 p4 vss 4f
Cw_p5 p5 vss 4f
Cw_p6 p6 vss 4f
Cw_p7 p7 vss 4f
Cw_p8 p8 vss 4f
Cw_p9 p9 vss 4f
Cw_p10 p10 vss 4f
Cw_p11 p11 vss 4f
Cw_p12 p12 vss 4f
Cw_p13 p13 vss 4f
Cw_p14 p14 vss 4f
Cw_p15 p15 vss 4f
Cw_p16 p16 vss 4f
Cw_p17 p17 vss 4f
Cw_p18 p18 vss 4f
Cw_p19 p19 vss 4f
Cw_p20 p20 vss 4f
Cw_p21 p21 vss 4f
Cw_p22 p22 vss 4f
Cw_p23 p23 vss 4f
Cw_p24 p24 vss 4f
Cw_p25 p25 vss 4f
Cw_p26 p26 vss 4f
Cw_p27 p27 vss 4f
Cw_p28 p28 vss 4f
Cw_p29 p29 vss 4f
Cw_p30 p30 vss 4f
Cw_p31 p31 vss 4f
Cw_p32 p32 vss 4f
Cw_p33 p33 vss 4f
Cw_p34 p34 vss 4f
Cw_p35 p35 vss 4f
Cw_p36 p36 vss 4f
Cw_p37 p37 vss 4f
Cw_p38 p38 vss 4f
Cw_p39 p39 vss 4f
Cw_p40 p40 vss 4f
Cw_p41 p41 vss 4f
Cw_p42 p42 vss 4f
Cw_p43 p43 vss 4f
Cw_p44 p44 vss 4f
Cw_p45 p45 vss 4f
Cw_p46 p46 vss 4f
Cw_p47 p47 vss 4f
Cw_p48 p48 vss 4f
Cw_p49 p49 vss 4f
Cw_p50 p50 vss 4f
Cw_p51 p51 vss 4f
Cw_p52 p52 vss 4f
Cw_p53 p53 vss 4f
Cw_p54 p54 vss 4f
Cw_p55 p55 vss 4f
Cw_p56 p56 vss 4f
Cw_p57 p57 vss 4f
Cw_p58 p58 vss 4f
Cw_p59 p59 vss 4f
Cw_p60 p60 vss 4f
Cw_p61 p61 vss 4f
Cw_p62 p62 vss 4f
Cw_p63 p63 vss 4f

* input bridges
* Thresholds are referred to ground, so vss must be the bench's ground.
abridge_in [ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23
+ s24 s25 s26 s27 s28 s29 s30 s31 s32 s33 s34 s35 s36 s37 s38 s39 s40 s41 s42 s43 s44 s45 s46 s47
+ s48 s49 s50 s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62 s63 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10
+ p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 p32 p33 p34
+ p35 p36 p37 p38 p39 p40 p41 p42 p43 p44 p45 p46 p47 p48 p49 p50 p51 p52 p53 p54 p55 p56 p57 p58
+ p59 p60 p61 p62 p63 ]
+ [ ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 ds16 ds17 ds18 ds19 ds20
+ ds21 ds22 ds23 ds24 ds25 ds26 ds27 ds28 ds29 ds30 ds31 ds32 ds33 ds34 ds35 ds36 ds37 ds38 ds39
+ ds40 ds41 ds42 ds43 ds44 ds45 ds46 ds47 ds48 ds49 ds50 ds51 ds52 ds53 ds54 ds55 ds56 ds57 ds58
+ ds59 ds60 ds61 ds62 ds63 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15
+ dp16 dp17 dp18 dp19 dp20 dp21 dp22 dp23 dp24 dp25 dp26 dp27 dp28 dp29 dp30 dp31 dp32 dp33 dp34
+ dp35 dp36 dp37 dp38 dp39 dp40 dp41 dp42 dp43 dp44 dp45 dp46 dp47 dp48 dp49 dp50 dp51 dp52 dp53
+ dp54 dp55 dp56 dp57 dp58 dp59 dp60 dp61 dp62 dp63 ] decoder_in
.model decoder_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* decoder core
* The shim fills each Verilog port MSB first, so every 32-bit half of a word is listed
* from its top bit down (start_low, start_high, stop_low, stop_high), then error and code.
adecoder [ ds31 ds30 ds29 ds28 ds27 ds26 ds25 ds24 ds23 ds22 ds21 ds20 ds19 ds18 ds17 ds16 ds15 ds14
+ ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 ds63 ds62 ds61 ds60 ds59 ds58 ds57
+ ds56 ds55 ds54 ds53 ds52 ds51 ds50 ds49 ds48 ds47 ds46 ds45 ds44 ds43 ds42 ds41 ds40 ds39 ds38
+ ds37 ds36 ds35 ds34 ds33 ds32 dp31 dp30 dp29 dp28 dp27 dp26 dp25 dp24 dp23 dp22 dp21 dp20 dp19
+ dp18 dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dp63 dp62
+ dp61 dp60 dp59 dp58 dp57 dp56 dp55 dp54 dp53 dp52 dp51 dp50 dp49 dp48 dp47 dp46 dp45 dp44 dp43
+ dp42 dp41 dp40 dp39 dp38 dp37 dp36 dp35 dp34 dp33 dp32 ]
+ [ derr dc5 dc4 dc3 dc2 dc1 dc0 ] null decoder_core
.model decoder_core d_cosim (simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/gt_decoder_cosim.vvp"])

* output bridges
abridge_out [ dc0 dc1 dc2 dc3 dc4 dc5 derr ]
+ [ c0 c1 c2 c3 c4 c5 err ] decoder_out
.model decoder_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=20p t_fall=20p)

.ends gt_decoder
