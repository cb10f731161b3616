* Sense outputs loaded as the banks load them
Xload0 ph0 vdd 0 gt_phase_load
Xload1 ph1 vdd 0 gt_phase_load
Xload2 ph2 vdd 0 gt_phase_load
Xload3 ph3 vdd 0 gt_phase_load
Xload4 ph4 vdd 0 gt_phase_load
Xload5 ph5 vdd 0 gt_phase_load
Xload6 ph6 vdd 0 gt_phase_load
Xload7 ph7 vdd 0 gt_phase_load
Xload8 ph8 vdd 0 gt_phase_load
Xload9 ph9 vdd 0 gt_phase_load
Xload10 ph10 vdd 0 gt_phase_load
Xload11 ph11 vdd 0 gt_phase_load
Xload12 ph12 vdd 0 gt_phase_load
Xload13 ph13 vdd 0 gt_phase_load
Xload14 ph14 vdd 0 gt_phase_load
Xload15 ph15 vdd 0 gt_phase_load
Xload16 ph16 vdd 0 gt_phase_load
Xload17 ph17 vdd 0 gt_phase_load
Xload18 ph18 vdd 0 gt_phase_load
Xload19 ph19 vdd 0 gt_phase_load
Xload20 ph20 vdd 0 gt_phase_load
Xload21 ph21 vdd 0 gt_phase_load
Xload22 ph22 vdd 0 gt_phase_load
Xload23 ph23 vdd 0 gt_phase_load
Xload24 ph24 vdd 0 gt_phase_load
Xload25 ph25 vdd 0 gt_phase_load
Xload26 ph26 vdd 0 gt_phase_load
Xload27 ph27 vdd 0 gt_phase_load
Xload28 ph28 vdd 0 gt_phase_load
Xload29 ph29 vdd 0 gt_phase_load
Xload30 ph30 vdd 0 gt_phase_load
Xload31 ph31 vdd 0 gt_phase_load
Xload32 ph32 vdd 0 gt_phase_load
Xload33 ph33 vdd 0 gt_phase_load
Xload34 ph34 vdd 0 gt_phase_load
Xload35 ph35 vdd 0 gt_phase_load
Xload36 ph36 vdd 0 gt_phase_load
Xload37 ph37 vdd 0 gt_phase_load
Xload38 ph38 vdd 0 gt_phase_load
Xload39 ph39 vdd 0 gt_phase_load
Xload40 ph40 vdd 0 gt_phase_load
Xload41 ph41 vdd 0 gt_phase_load
Xload42 ph42 vdd 0 gt_phase_load
Xload43 ph43 vdd 0 gt_phase_load
Xload44 ph44 vdd 0 gt_phase_load
Xload45 ph45 vdd 0 gt_phase_load
Xload46 ph46 vdd 0 gt_phase_load
Xload47 ph47 vdd 0 gt_phase_load
Xload48 ph48 vdd 0 gt_phase_load
Xload49 ph49 vdd 0 gt_phase_load
Xload50 ph50 vdd 0 gt_phase_load
Xload51 ph51 vdd 0 gt_phase_load
Xload52 ph52 vdd 0 gt_phase_load
Xload53 ph53 vdd 0 gt_phase_load
Xload54 ph54 vdd 0 gt_phase_load
Xload55 ph55 vdd 0 gt_phase_load
Xload56 ph56 vdd 0 gt_phase_load
Xload57 ph57 vdd 0 gt_phase_load
Xload58 ph58 vdd 0 gt_phase_load
Xload59 ph59 vdd 0 gt_phase_load
Xload60 ph60 vdd 0 gt_phase_load
Xload61 ph61 vdd 0 gt_phase_load
Xload62 ph62 vdd 0 gt_phase_load
Xload63 ph63 vdd 0 gt_phase_load
