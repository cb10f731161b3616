* Gratingtap delay line with interpolating strings

.subckt gt_line inp inn vbp vbn tap0 tap16
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31
+ ph32 ph33 ph34 ph35 ph36 ph37 ph38 ph39 ph40 ph41 ph42 ph43 ph44 ph45 ph46 ph47
+ ph48 ph49 ph50 ph51 ph52 ph53 ph54 ph55 ph56 ph57 ph58 ph59 ph60 ph61 ph62 ph63
+ vdd vss

* elements: E-1 shapes the edge into E0, E0 launches tap 0, E17 is the live neighbour of tap 16
* E-1 and E0 are two elements in parallel (m=2): at the slow end the ring's closing segment joins N15 to
* tap 0 far out of phase, and at one element's current its pull moved tap 0 from wave to wave until tap 16
* stopped (ff_hot, -40 C); at twice the current that pull is half as large against the element.
XEminus1 inp inn early_p early_n vbp vbn vdd vss gt_delay_cell m=2
XE0 early_p early_n tap0 n0 vbp vbn vdd vss gt_delay_cell m=2
* MIM 3.9 x 3.9 (about 33 fF) on each of E0's outputs: E0's doubled current then sees about twice a ring
* tap's load (E1's inputs, the sense and string loads, the tap buffer), so tap 0 keeps a ring tap's slope
* and the two tap buffers of the phase detector see alike edges.
XCt0p tap0 vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
XCt0n n0 vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
XE1 tap0 n0 p1 n1 vbp vbn vdd vss gt_delay_cell
XE2 p1 n1 p2 n2 vbp vbn vdd vss gt_delay_cell
XE3 p2 n2 p3 n3 vbp vbn vdd vss gt_delay_cell
XE4 p3 n3 p4 n4 vbp vbn vdd vss gt_delay_cell
XE5 p4 n4 p5 n5 vbp vbn vdd vss gt_delay_cell
XE6 p5 n5 p6 n6 vbp vbn vdd vss gt_delay_cell
XE7 p6 n6 p7 n7 vbp vbn vdd vss gt_delay_cell
XE8 p7 n7 p8 n8 vbp vbn vdd vss gt_delay_cell
XE9 p8 n8 p9 n9 vbp vbn vdd vss gt_delay_cell
XE10 p9 n9 p10 n10 vbp vbn vdd vss gt_delay_cell
XE11 p10 n10 p11 n11 vbp vbn vdd vss gt_delay_cell
XE12 p11 n11 p12 n12 vbp vbn vdd vss gt_delay_cell
XE13 p12 n12 p13 n13 vbp vbn vdd vss gt_delay_cell
XE14 p13 n13 p14 n14 vbp vbn vdd vss gt_delay_cell
XE15 p14 n14 p15 n15 vbp vbn vdd vss gt_delay_cell
XE16 p15 n15 tap16 n16 vbp vbn vdd vss gt_delay_cell
XE17 tap16 n16 p17 n17 vbp vbn vdd vss gt_delay_cell

* rising string, closed on tap 0
XRrise0 tap0 rise1 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise1 rise1 rise2 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise2 rise2 rise3 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise3 rise3 n1 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise4 n1 rise5 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise5 rise5 rise6 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise6 rise6 rise7 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise7 rise7 p2 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise8 p2 rise9 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise9 rise9 rise10 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise10 rise10 rise11 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise11 rise11 n3 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise12 n3 rise13 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise13 rise13 rise14 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise14 rise14 rise15 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise15 rise15 p4 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise16 p4 rise17 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise17 rise17 rise18 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise18 rise18 rise19 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise19 rise19 n5 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise20 n5 rise21 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise21 rise21 rise22 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise22 rise22 rise23 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise23 rise23 p6 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise24 p6 rise25 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise25 rise25 rise26 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise26 rise26 rise27 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise27 rise27 n7 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise28 n7 rise29 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise29 rise29 rise30 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise30 rise30 rise31 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise31 rise31 p8 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise32 p8 rise33 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise33 rise33 rise34 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise34 rise34 rise35 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise35 rise35 n9 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise36 n9 rise37 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise37 rise37 rise38 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise38 rise38 rise39 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise39 rise39 p10 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise40 p10 rise41 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise41 rise41 rise42 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise42 rise42 rise43 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise43 rise43 n11 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise44 n11 rise45 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise45 rise45 rise46 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise46 rise46 rise47 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise47 rise47 p12 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise48 p12 rise49 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise49 rise49 rise50 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise50 rise50 rise51 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise51 rise51 n13 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise52 n13 rise53 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise53 rise53 rise54 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise54 rise54 rise55 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise55 rise55 p14 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise56 p14 rise57 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise57 rise57 rise58 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise58 rise58 rise59 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise59 rise59 n15 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise60 n15 rise61 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise61 rise61 rise62 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise62 rise62 rise63 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise63 rise63 tap0 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise64 tap16 rise65 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise65 rise65 rise66 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise66 rise66 rise67 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRrise67 rise67 n17 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1

* rising string, earlier neighbour of tap 16
* At lock early_n rises one period before N15, so this segment loads tap 16 as the closing segment loads tap 0.
XRearly_rise0 early_n early_rise1 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRearly_rise1 early_rise1 early_rise2 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRearly_rise2 early_rise2 early_rise3 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRearly_rise3 early_rise3 tap16 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1

* sense, phase outputs; the series resistors match the string lag
XRSrise0 tap0 rise_in0 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise0 rise_in0 ph0 vdd vss gt_sense_inv
XRSrise1 rise1 rise_in1 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise1 rise_in1 ph1 vdd vss gt_sense_inv
XSrise2 rise2 ph2 vdd vss gt_sense_inv
XRSrise3 rise3 rise_in3 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise3 rise_in3 ph3 vdd vss gt_sense_inv
XRSrise4 n1 rise_in4 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise4 rise_in4 ph4 vdd vss gt_sense_inv
XRSrise5 rise5 rise_in5 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise5 rise_in5 ph5 vdd vss gt_sense_inv
XSrise6 rise6 ph6 vdd vss gt_sense_inv
XRSrise7 rise7 rise_in7 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise7 rise_in7 ph7 vdd vss gt_sense_inv
XRSrise8 p2 rise_in8 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise8 rise_in8 ph8 vdd vss gt_sense_inv
XRSrise9 rise9 rise_in9 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise9 rise_in9 ph9 vdd vss gt_sense_inv
XSrise10 rise10 ph10 vdd vss gt_sense_inv
XRSrise11 rise11 rise_in11 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise11 rise_in11 ph11 vdd vss gt_sense_inv
XRSrise12 n3 rise_in12 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise12 rise_in12 ph12 vdd vss gt_sense_inv
XRSrise13 rise13 rise_in13 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise13 rise_in13 ph13 vdd vss gt_sense_inv
XSrise14 rise14 ph14 vdd vss gt_sense_inv
XRSrise15 rise15 rise_in15 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise15 rise_in15 ph15 vdd vss gt_sense_inv
XRSrise16 p4 rise_in16 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise16 rise_in16 ph16 vdd vss gt_sense_inv
XRSrise17 rise17 rise_in17 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise17 rise_in17 ph17 vdd vss gt_sense_inv
XSrise18 rise18 ph18 vdd vss gt_sense_inv
XRSrise19 rise19 rise_in19 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise19 rise_in19 ph19 vdd vss gt_sense_inv
XRSrise20 n5 rise_in20 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise20 rise_in20 ph20 vdd vss gt_sense_inv
XRSrise21 rise21 rise_in21 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise21 rise_in21 ph21 vdd vss gt_sense_inv
XSrise22 rise22 ph22 vdd vss gt_sense_inv
XRSrise23 rise23 rise_in23 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise23 rise_in23 ph23 vdd vss gt_sense_inv
XRSrise24 p6 rise_in24 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise24 rise_in24 ph24 vdd vss gt_sense_inv
XRSrise25 rise25 rise_in25 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise25 rise_in25 ph25 vdd vss gt_sense_inv
XSrise26 rise26 ph26 vdd vss gt_sense_inv
XRSrise27 rise27 rise_in27 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise27 rise_in27 ph27 vdd vss gt_sense_inv
XRSrise28 n7 rise_in28 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise28 rise_in28 ph28 vdd vss gt_sense_inv
XRSrise29 rise29 rise_in29 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise29 rise_in29 ph29 vdd vss gt_sense_inv
XSrise30 rise30 ph30 vdd vss gt_sense_inv
XRSrise31 rise31 rise_in31 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise31 rise_in31 ph31 vdd vss gt_sense_inv
XRSrise32 p8 rise_in32 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise32 rise_in32 ph32 vdd vss gt_sense_inv
XRSrise33 rise33 rise_in33 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise33 rise_in33 ph33 vdd vss gt_sense_inv
XSrise34 rise34 ph34 vdd vss gt_sense_inv
XRSrise35 rise35 rise_in35 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise35 rise_in35 ph35 vdd vss gt_sense_inv
XRSrise36 n9 rise_in36 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise36 rise_in36 ph36 vdd vss gt_sense_inv
XRSrise37 rise37 rise_in37 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise37 rise_in37 ph37 vdd vss gt_sense_inv
XSrise38 rise38 ph38 vdd vss gt_sense_inv
XRSrise39 rise39 rise_in39 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise39 rise_in39 ph39 vdd vss gt_sense_inv
XRSrise40 p10 rise_in40 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise40 rise_in40 ph40 vdd vss gt_sense_inv
XRSrise41 rise41 rise_in41 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise41 rise_in41 ph41 vdd vss gt_sense_inv
XSrise42 rise42 ph42 vdd vss gt_sense_inv
XRSrise43 rise43 rise_in43 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise43 rise_in43 ph43 vdd vss gt_sense_inv
XRSrise44 n11 rise_in44 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise44 rise_in44 ph44 vdd vss gt_sense_inv
XRSrise45 rise45 rise_in45 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise45 rise_in45 ph45 vdd vss gt_sense_inv
XSrise46 rise46 ph46 vdd vss gt_sense_inv
XRSrise47 rise47 rise_in47 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise47 rise_in47 ph47 vdd vss gt_sense_inv
XRSrise48 p12 rise_in48 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise48 rise_in48 ph48 vdd vss gt_sense_inv
XRSrise49 rise49 rise_in49 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise49 rise_in49 ph49 vdd vss gt_sense_inv
XSrise50 rise50 ph50 vdd vss gt_sense_inv
XRSrise51 rise51 rise_in51 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise51 rise_in51 ph51 vdd vss gt_sense_inv
XRSrise52 n13 rise_in52 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise52 rise_in52 ph52 vdd vss gt_sense_inv
XRSrise53 rise53 rise_in53 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise53 rise_in53 ph53 vdd vss gt_sense_inv
XSrise54 rise54 ph54 vdd vss gt_sense_inv
XRSrise55 rise55 rise_in55 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise55 rise_in55 ph55 vdd vss gt_sense_inv
XRSrise56 p14 rise_in56 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise56 rise_in56 ph56 vdd vss gt_sense_inv
XRSrise57 rise57 rise_in57 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise57 rise_in57 ph57 vdd vss gt_sense_inv
XSrise58 rise58 ph58 vdd vss gt_sense_inv
XRSrise59 rise59 rise_in59 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise59 rise_in59 ph59 vdd vss gt_sense_inv
XRSrise60 n15 rise_in60 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise60 rise_in60 ph60 vdd vss gt_sense_inv
XRSrise61 rise61 rise_in61 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise61 rise_in61 ph61 vdd vss gt_sense_inv
XSrise62 rise62 ph62 vdd vss gt_sense_inv
XRSrise63 rise63 rise_in63 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise63 rise_in63 ph63 vdd vss gt_sense_inv
XRSrise64 tap16 rise_in64 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise64 rise_in64 vdd vss gt_sense_dummy
XRSrise65 rise65 rise_in65 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSrise65 rise_in65 vdd vss gt_sense_dummy
XSrise66 rise66 vdd vss gt_sense_dummy
XRSrise67 rise67 rise_in67 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSrise67 rise_in67 vdd vss gt_sense_dummy
XRSrise68 n17 rise_in68 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSrise68 rise_in68 vdd vss gt_sense_dummy

* sense dummies of the early segment, as on a ring interval and on E17's far end
XRSearly_rise0 early_n early_rise_in0 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSearly_rise0 early_rise_in0 vdd vss gt_sense_dummy
XRSearly_rise1 early_rise1 early_rise_in1 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSearly_rise1 early_rise_in1 vdd vss gt_sense_dummy
XSearly_rise2 early_rise2 vdd vss gt_sense_dummy
XRSearly_rise3 early_rise3 early_rise_in3 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSearly_rise3 early_rise_in3 vdd vss gt_sense_dummy

* falling string, closed on N0
XRfall0 n0 fall1 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall1 fall1 fall2 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall2 fall2 fall3 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall3 fall3 p1 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall4 p1 fall5 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall5 fall5 fall6 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall6 fall6 fall7 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall7 fall7 n2 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall8 n2 fall9 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall9 fall9 fall10 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall10 fall10 fall11 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall11 fall11 p3 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall12 p3 fall13 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall13 fall13 fall14 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall14 fall14 fall15 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall15 fall15 n4 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall16 n4 fall17 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall17 fall17 fall18 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall18 fall18 fall19 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall19 fall19 p5 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall20 p5 fall21 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall21 fall21 fall22 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall22 fall22 fall23 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall23 fall23 n6 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall24 n6 fall25 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall25 fall25 fall26 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall26 fall26 fall27 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall27 fall27 p7 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall28 p7 fall29 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall29 fall29 fall30 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall30 fall30 fall31 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall31 fall31 n8 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall32 n8 fall33 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall33 fall33 fall34 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall34 fall34 fall35 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall35 fall35 p9 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall36 p9 fall37 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall37 fall37 fall38 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall38 fall38 fall39 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall39 fall39 n10 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall40 n10 fall41 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall41 fall41 fall42 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall42 fall42 fall43 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall43 fall43 p11 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall44 p11 fall45 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall45 fall45 fall46 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall46 fall46 fall47 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall47 fall47 n12 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall48 n12 fall49 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall49 fall49 fall50 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall50 fall50 fall51 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall51 fall51 p13 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall52 p13 fall53 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall53 fall53 fall54 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall54 fall54 fall55 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall55 fall55 n14 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall56 n14 fall57 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall57 fall57 fall58 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall58 fall58 fall59 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall59 fall59 p15 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall60 p15 fall61 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall61 fall61 fall62 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall62 fall62 fall63 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall63 fall63 n0 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall64 n16 fall65 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall65 fall65 fall66 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall66 fall66 fall67 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRfall67 fall67 p17 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1

* falling string, earlier neighbour of N16
XRearly_fall0 early_p early_fall1 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRearly_fall1 early_fall1 early_fall2 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRearly_fall2 early_fall2 early_fall3 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRearly_fall3 early_fall3 n16 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1

* sense dummies, the gates of a sense inverter without its output stage, behind the same series resistors
XRSfall0 n0 fall_in0 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall0 fall_in0 vdd vss gt_sense_dummy
XRSfall1 fall1 fall_in1 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall1 fall_in1 vdd vss gt_sense_dummy
XSfall2 fall2 vdd vss gt_sense_dummy
XRSfall3 fall3 fall_in3 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall3 fall_in3 vdd vss gt_sense_dummy
XRSfall4 p1 fall_in4 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall4 fall_in4 vdd vss gt_sense_dummy
XRSfall5 fall5 fall_in5 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall5 fall_in5 vdd vss gt_sense_dummy
XSfall6 fall6 vdd vss gt_sense_dummy
XRSfall7 fall7 fall_in7 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall7 fall_in7 vdd vss gt_sense_dummy
XRSfall8 n2 fall_in8 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall8 fall_in8 vdd vss gt_sense_dummy
XRSfall9 fall9 fall_in9 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall9 fall_in9 vdd vss gt_sense_dummy
XSfall10 fall10 vdd vss gt_sense_dummy
XRSfall11 fall11 fall_in11 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall11 fall_in11 vdd vss gt_sense_dummy
XRSfall12 p3 fall_in12 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall12 fall_in12 vdd vss gt_sense_dummy
XRSfall13 fall13 fall_in13 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall13 fall_in13 vdd vss gt_sense_dummy
XSfall14 fall14 vdd vss gt_sense_dummy
XRSfall15 fall15 fall_in15 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall15 fall_in15 vdd vss gt_sense_dummy
XRSfall16 n4 fall_in16 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall16 fall_in16 vdd vss gt_sense_dummy
XRSfall17 fall17 fall_in17 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall17 fall_in17 vdd vss gt_sense_dummy
XSfall18 fall18 vdd vss gt_sense_dummy
XRSfall19 fall19 fall_in19 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall19 fall_in19 vdd vss gt_sense_dummy
XRSfall20 p5 fall_in20 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall20 fall_in20 vdd vss gt_sense_dummy
XRSfall21 fall21 fall_in21 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall21 fall_in21 vdd vss gt_sense_dummy
XSfall22 fall22 vdd vss gt_sense_dummy
XRSfall23 fall23 fall_in23 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall23 fall_in23 vdd vss gt_sense_dummy
XRSfall24 n6 fall_in24 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall24 fall_in24 vdd vss gt_sense_dummy
XRSfall25 fall25 fall_in25 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall25 fall_in25 vdd vss gt_sense_dummy
XSfall26 fall26 vdd vss gt_sense_dummy
XRSfall27 fall27 fall_in27 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall27 fall_in27 vdd vss gt_sense_dummy
XRSfall28 p7 fall_in28 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall28 fall_in28 vdd vss gt_sense_dummy
XRSfall29 fall29 fall_in29 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall29 fall_in29 vdd vss gt_sense_dummy
XSfall30 fall30 vdd vss gt_sense_dummy
XRSfall31 fall31 fall_in31 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall31 fall_in31 vdd vss gt_sense_dummy
XRSfall32 n8 fall_in32 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall32 fall_in32 vdd vss gt_sense_dummy
XRSfall33 fall33 fall_in33 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall33 fall_in33 vdd vss gt_sense_dummy
XSfall34 fall34 vdd vss gt_sense_dummy
XRSfall35 fall35 fall_in35 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall35 fall_in35 vdd vss gt_sense_dummy
XRSfall36 p9 fall_in36 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall36 fall_in36 vdd vss gt_sense_dummy
XRSfall37 fall37 fall_in37 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall37 fall_in37 vdd vss gt_sense_dummy
XSfall38 fall38 vdd vss gt_sense_dummy
XRSfall39 fall39 fall_in39 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall39 fall_in39 vdd vss gt_sense_dummy
XRSfall40 n10 fall_in40 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall40 fall_in40 vdd vss gt_sense_dummy
XRSfall41 fall41 fall_in41 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall41 fall_in41 vdd vss gt_sense_dummy
XSfall42 fall42 vdd vss gt_sense_dummy
XRSfall43 fall43 fall_in43 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall43 fall_in43 vdd vss gt_sense_dummy
XRSfall44 p11 fall_in44 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall44 fall_in44 vdd vss gt_sense_dummy
XRSfall45 fall45 fall_in45 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall45 fall_in45 vdd vss gt_sense_dummy
XSfall46 fall46 vdd vss gt_sense_dummy
XRSfall47 fall47 fall_in47 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall47 fall_in47 vdd vss gt_sense_dummy
XRSfall48 n12 fall_in48 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall48 fall_in48 vdd vss gt_sense_dummy
XRSfall49 fall49 fall_in49 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall49 fall_in49 vdd vss gt_sense_dummy
XSfall50 fall50 vdd vss gt_sense_dummy
XRSfall51 fall51 fall_in51 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall51 fall_in51 vdd vss gt_sense_dummy
XRSfall52 p13 fall_in52 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall52 fall_in52 vdd vss gt_sense_dummy
XRSfall53 fall53 fall_in53 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall53 fall_in53 vdd vss gt_sense_dummy
XSfall54 fall54 vdd vss gt_sense_dummy
XRSfall55 fall55 fall_in55 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall55 fall_in55 vdd vss gt_sense_dummy
XRSfall56 n14 fall_in56 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall56 fall_in56 vdd vss gt_sense_dummy
XRSfall57 fall57 fall_in57 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall57 fall_in57 vdd vss gt_sense_dummy
XSfall58 fall58 vdd vss gt_sense_dummy
XRSfall59 fall59 fall_in59 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall59 fall_in59 vdd vss gt_sense_dummy
XRSfall60 p15 fall_in60 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall60 fall_in60 vdd vss gt_sense_dummy
XRSfall61 fall61 fall_in61 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall61 fall_in61 vdd vss gt_sense_dummy
XSfall62 fall62 vdd vss gt_sense_dummy
XRSfall63 fall63 fall_in63 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall63 fall_in63 vdd vss gt_sense_dummy
XRSfall64 n16 fall_in64 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall64 fall_in64 vdd vss gt_sense_dummy
XRSfall65 fall65 fall_in65 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSfall65 fall_in65 vdd vss gt_sense_dummy
XSfall66 fall66 vdd vss gt_sense_dummy
XRSfall67 fall67 fall_in67 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSfall67 fall_in67 vdd vss gt_sense_dummy
XRSfall68 p17 fall_in68 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSfall68 fall_in68 vdd vss gt_sense_dummy

* sense dummies of the early segment, falling side
XRSearly_fall0 early_p early_fall_in0 vss sky130_fd_pr__res_high_po W=0.35 L=45.6 mult=1 m=1
XSearly_fall0 early_fall_in0 vdd vss gt_sense_dummy
XRSearly_fall1 early_fall1 early_fall_in1 vss sky130_fd_pr__res_high_po W=0.35 L=11.8 mult=1 m=1
XSearly_fall1 early_fall_in1 vdd vss gt_sense_dummy
XSearly_fall2 early_fall2 vdd vss gt_sense_dummy
XRSearly_fall3 early_fall3 early_fall_in3 vss sky130_fd_pr__res_high_po W=0.35 L=12.85 mult=1 m=1
XSearly_fall3 early_fall_in3 vdd vss gt_sense_dummy

* tap buffer loads on the falling rail
* The phase detector's buffers load tap0 and tap16 only, so copies on n0 and n16 keep the two rails of E0 and E16
* equally loaded.
Xtap_load0 n0 vss vss vdd vdd tap_load_out0 sky130_fd_sc_hd__buf_2
Xtap_load16 n16 vss vss vdd vdd tap_load_out16 sky130_fd_sc_hd__buf_2
Cw_tap_load0 tap_load_out0 vss 3f
Cw_tap_load16 tap_load_out16 vss 3f
.ends
