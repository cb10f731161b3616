Gratingtap range: line delay at both ends of the control range
.include ../spice/gt_line.spice
.include lib/loads.spice

Vdd vdd 0 {vdd}

* reference clock, gated pair as gt_enable_retime drives E0
Vref ref_src 0 PULSE(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
Rref ref_src ref_in 50
Xclk ref_in 0 0 vdd vdd ref_buf sky130_fd_sc_hd__buf_2
Xfp ref_buf 0 0 vdd vdd fast_p sky130_fd_sc_hd__buf_4
Xfn ref_buf 0 0 vdd vdd fast_n sky130_fd_sc_hd__inv_4
Xsp ref_buf 0 0 vdd vdd slow_p sky130_fd_sc_hd__buf_4
Xsn ref_buf 0 0 vdd vdd slow_n sky130_fd_sc_hd__inv_4

* vctrl held at each rail
Vfast fast_ctrl 0 0
Vslow slow_ctrl 0 {vdd}

* minimum-delay end
Xfbias fast_ctrl fast_vbp fast_vbn fast_ibias vdd 0 gt_bias
Xfline fast_p fast_n fast_vbp fast_vbn fast_tap0 fast_tap16
+ fph0 fph1 fph2 fph3 fph4 fph5 fph6 fph7 fph8 fph9 fph10 fph11 fph12 fph13 fph14 fph15
+ fph16 fph17 fph18 fph19 fph20 fph21 fph22 fph23 fph24 fph25 fph26 fph27 fph28 fph29 fph30 fph31
+ fph32 fph33 fph34 fph35 fph36 fph37 fph38 fph39 fph40 fph41 fph42 fph43 fph44 fph45 fph46 fph47
+ fph48 fph49 fph50 fph51 fph52 fph53 fph54 fph55 fph56 fph57 fph58 fph59 fph60 fph61 fph62 fph63
+ vdd 0 gt_line

* maximum-delay end
Xsbias slow_ctrl slow_vbp slow_vbn slow_ibias vdd 0 gt_bias
Xsline slow_p slow_n slow_vbp slow_vbn slow_tap0 slow_tap16
+ sph0 sph1 sph2 sph3 sph4 sph5 sph6 sph7 sph8 sph9 sph10 sph11 sph12 sph13 sph14 sph15
+ sph16 sph17 sph18 sph19 sph20 sph21 sph22 sph23 sph24 sph25 sph26 sph27 sph28 sph29 sph30 sph31
+ sph32 sph33 sph34 sph35 sph36 sph37 sph38 sph39 sph40 sph41 sph42 sph43 sph44 sph45 sph46 sph47
+ sph48 sph49 sph50 sph51 sph52 sph53 sph54 sph55 sph56 sph57 sph58 sph59 sph60 sph61 sph62 sph63
+ vdd 0 gt_line

* charge-pump input diode on ibias
Xfib fast_ibias fast_ibias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsib slow_ibias slow_ibias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* both banks' D inputs on every phase
XLfa0 fph0 vdd 0 gt_d_load
XLfb0 fph0 vdd 0 gt_d_load
XLfa1 fph1 vdd 0 gt_d_load
XLfb1 fph1 vdd 0 gt_d_load
XLfa2 fph2 vdd 0 gt_d_load
XLfb2 fph2 vdd 0 gt_d_load
XLfa3 fph3 vdd 0 gt_d_load
XLfb3 fph3 vdd 0 gt_d_load
XLfa4 fph4 vdd 0 gt_d_load
XLfb4 fph4 vdd 0 gt_d_load
XLfa5 fph5 vdd 0 gt_d_load
XLfb5 fph5 vdd 0 gt_d_load
XLfa6 fph6 vdd 0 gt_d_load
XLfb6 fph6 vdd 0 gt_d_load
XLfa7 fph7 vdd 0 gt_d_load
XLfb7 fph7 vdd 0 gt_d_load
XLfa8 fph8 vdd 0 gt_d_load
XLfb8 fph8 vdd 0 gt_d_load
XLfa9 fph9 vdd 0 gt_d_load
XLfb9 fph9 vdd 0 gt_d_load
XLfa10 fph10 vdd 0 gt_d_load
XLfb10 fph10 vdd 0 gt_d_load
XLfa11 fph11 vdd 0 gt_d_load
XLfb11 fph11 vdd 0 gt_d_load
XLfa12 fph12 vdd 0 gt_d_load
XLfb12 fph12 vdd 0 gt_d_load
XLfa13 fph13 vdd 0 gt_d_load
XLfb13 fph13 vdd 0 gt_d_load
XLfa14 fph14 vdd 0 gt_d_load
XLfb14 fph14 vdd 0 gt_d_load
XLfa15 fph15 vdd 0 gt_d_load
XLfb15 fph15 vdd 0 gt_d_load
XLfa16 fph16 vdd 0 gt_d_load
XLfb16 fph16 vdd 0 gt_d_load
XLfa17 fph17 vdd 0 gt_d_load
XLfb17 fph17 vdd 0 gt_d_load
XLfa18 fph18 vdd 0 gt_d_load
XLfb18 fph18 vdd 0 gt_d_load
XLfa19 fph19 vdd 0 gt_d_load
XLfb19 fph19 vdd 0 gt_d_load
XLfa20 fph20 vdd 0 gt_d_load
XLfb20 fph20 vdd 0 gt_d_load
XLfa21 fph21 vdd 0 gt_d_load
XLfb21 fph21 vdd 0 gt_d_load
XLfa22 fph22 vdd 0 gt_d_load
XLfb22 fph22 vdd 0 gt_d_load
XLfa23 fph23 vdd 0 gt_d_load
XLfb23 fph23 vdd 0 gt_d_load
XLfa24 fph24 vdd 0 gt_d_load
XLfb24 fph24 vdd 0 gt_d_load
XLfa25 fph25 vdd 0 gt_d_load
XLfb25 fph25 vdd 0 gt_d_load
XLfa26 fph26 vdd 0 gt_d_load
XLfb26 fph26 vdd 0 gt_d_load
XLfa27 fph27 vdd 0 gt_d_load
XLfb27 fph27 vdd 0 gt_d_load
XLfa28 fph28 vdd 0 gt_d_load
XLfb28 fph28 vdd 0 gt_d_load
XLfa29 fph29 vdd 0 gt_d_load
XLfb29 fph29 vdd 0 gt_d_load
XLfa30 fph30 vdd 0 gt_d_load
XLfb30 fph30 vdd 0 gt_d_load
XLfa31 fph31 vdd 0 gt_d_load
XLfb31 fph31 vdd 0 gt_d_load
XLfa32 fph32 vdd 0 gt_d_load
XLfb32 fph32 vdd 0 gt_d_load
XLfa33 fph33 vdd 0 gt_d_load
XLfb33 fph33 vdd 0 gt_d_load
XLfa34 fph34 vdd 0 gt_d_load
XLfb34 fph34 vdd 0 gt_d_load
XLfa35 fph35 vdd 0 gt_d_load
XLfb35 fph35 vdd 0 gt_d_load
XLfa36 fph36 vdd 0 gt_d_load
XLfb36 fph36 vdd 0 gt_d_load
XLfa37 fph37 vdd 0 gt_d_load
XLfb37 fph37 vdd 0 gt_d_load
XLfa38 fph38 vdd 0 gt_d_load
XLfb38 fph38 vdd 0 gt_d_load
XLfa39 fph39 vdd 0 gt_d_load
XLfb39 fph39 vdd 0 gt_d_load
XLfa40 fph40 vdd 0 gt_d_load
XLfb40 fph40 vdd 0 gt_d_load
XLfa41 fph41 vdd 0 gt_d_load
XLfb41 fph41 vdd 0 gt_d_load
XLfa42 fph42 vdd 0 gt_d_load
XLfb42 fph42 vdd 0 gt_d_load
XLfa43 fph43 vdd 0 gt_d_load
XLfb43 fph43 vdd 0 gt_d_load
XLfa44 fph44 vdd 0 gt_d_load
XLfb44 fph44 vdd 0 gt_d_load
XLfa45 fph45 vdd 0 gt_d_load
XLfb45 fph45 vdd 0 gt_d_load
XLfa46 fph46 vdd 0 gt_d_load
XLfb46 fph46 vdd 0 gt_d_load
XLfa47 fph47 vdd 0 gt_d_load
XLfb47 fph47 vdd 0 gt_d_load
XLfa48 fph48 vdd 0 gt_d_load
XLfb48 fph48 vdd 0 gt_d_load
XLfa49 fph49 vdd 0 gt_d_load
XLfb49 fph49 vdd 0 gt_d_load
XLfa50 fph50 vdd 0 gt_d_load
XLfb50 fph50 vdd 0 gt_d_load
XLfa51 fph51 vdd 0 gt_d_load
XLfb51 fph51 vdd 0 gt_d_load
XLfa52 fph52 vdd 0 gt_d_load
XLfb52 fph52 vdd 0 gt_d_load
XLfa53 fph53 vdd 0 gt_d_load
XLfb53 fph53 vdd 0 gt_d_load
XLfa54 fph54 vdd 0 gt_d_load
XLfb54 fph54 vdd 0 gt_d_load
XLfa55 fph55 vdd 0 gt_d_load
XLfb55 fph55 vdd 0 gt_d_load
XLfa56 fph56 vdd 0 gt_d_load
XLfb56 fph56 vdd 0 gt_d_load
XLfa57 fph57 vdd 0 gt_d_load
XLfb57 fph57 vdd 0 gt_d_load
XLfa58 fph58 vdd 0 gt_d_load
XLfb58 fph58 vdd 0 gt_d_load
XLfa59 fph59 vdd 0 gt_d_load
XLfb59 fph59 vdd 0 gt_d_load
XLfa60 fph60 vdd 0 gt_d_load
XLfb60 fph60 vdd 0 gt_d_load
XLfa61 fph61 vdd 0 gt_d_load
XLfb61 fph61 vdd 0 gt_d_load
XLfa62 fph62 vdd 0 gt_d_load
XLfb62 fph62 vdd 0 gt_d_load
XLfa63 fph63 vdd 0 gt_d_load
XLfb63 fph63 vdd 0 gt_d_load
XLsa0 sph0 vdd 0 gt_d_load
XLsb0 sph0 vdd 0 gt_d_load
XLsa1 sph1 vdd 0 gt_d_load
XLsb1 sph1 vdd 0 gt_d_load
XLsa2 sph2 vdd 0 gt_d_load
XLsb2 sph2 vdd 0 gt_d_load
XLsa3 sph3 vdd 0 gt_d_load
XLsb3 sph3 vdd 0 gt_d_load
XLsa4 sph4 vdd 0 gt_d_load
XLsb4 sph4 vdd 0 gt_d_load
XLsa5 sph5 vdd 0 gt_d_load
XLsb5 sph5 vdd 0 gt_d_load
XLsa6 sph6 vdd 0 gt_d_load
XLsb6 sph6 vdd 0 gt_d_load
XLsa7 sph7 vdd 0 gt_d_load
XLsb7 sph7 vdd 0 gt_d_load
XLsa8 sph8 vdd 0 gt_d_load
XLsb8 sph8 vdd 0 gt_d_load
XLsa9 sph9 vdd 0 gt_d_load
XLsb9 sph9 vdd 0 gt_d_load
XLsa10 sph10 vdd 0 gt_d_load
XLsb10 sph10 vdd 0 gt_d_load
XLsa11 sph11 vdd 0 gt_d_load
XLsb11 sph11 vdd 0 gt_d_load
XLsa12 sph12 vdd 0 gt_d_load
XLsb12 sph12 vdd 0 gt_d_load
XLsa13 sph13 vdd 0 gt_d_load
XLsb13 sph13 vdd 0 gt_d_load
XLsa14 sph14 vdd 0 gt_d_load
XLsb14 sph14 vdd 0 gt_d_load
XLsa15 sph15 vdd 0 gt_d_load
XLsb15 sph15 vdd 0 gt_d_load
XLsa16 sph16 vdd 0 gt_d_load
XLsb16 sph16 vdd 0 gt_d_load
XLsa17 sph17 vdd 0 gt_d_load
XLsb17 sph17 vdd 0 gt_d_load
XLsa18 sph18 vdd 0 gt_d_load
XLsb18 sph18 vdd 0 gt_d_load
XLsa19 sph19 vdd 0 gt_d_load
XLsb19 sph19 vdd 0 gt_d_load
XLsa20 sph20 vdd 0 gt_d_load
XLsb20 sph20 vdd 0 gt_d_load
XLsa21 sph21 vdd 0 gt_d_load
XLsb21 sph21 vdd 0 gt_d_load
XLsa22 sph22 vdd 0 gt_d_load
XLsb22 sph22 vdd 0 gt_d_load
XLsa23 sph23 vdd 0 gt_d_load
XLsb23 sph23 vdd 0 gt_d_load
XLsa24 sph24 vdd 0 gt_d_load
XLsb24 sph24 vdd 0 gt_d_load
XLsa25 sph25 vdd 0 gt_d_load
XLsb25 sph25 vdd 0 gt_d_load
XLsa26 sph26 vdd 0 gt_d_load
XLsb26 sph26 vdd 0 gt_d_load
XLsa27 sph27 vdd 0 gt_d_load
XLsb27 sph27 vdd 0 gt_d_load
XLsa28 sph28 vdd 0 gt_d_load
XLsb28 sph28 vdd 0 gt_d_load
XLsa29 sph29 vdd 0 gt_d_load
XLsb29 sph29 vdd 0 gt_d_load
XLsa30 sph30 vdd 0 gt_d_load
XLsb30 sph30 vdd 0 gt_d_load
XLsa31 sph31 vdd 0 gt_d_load
XLsb31 sph31 vdd 0 gt_d_load
XLsa32 sph32 vdd 0 gt_d_load
XLsb32 sph32 vdd 0 gt_d_load
XLsa33 sph33 vdd 0 gt_d_load
XLsb33 sph33 vdd 0 gt_d_load
XLsa34 sph34 vdd 0 gt_d_load
XLsb34 sph34 vdd 0 gt_d_load
XLsa35 sph35 vdd 0 gt_d_load
XLsb35 sph35 vdd 0 gt_d_load
XLsa36 sph36 vdd 0 gt_d_load
XLsb36 sph36 vdd 0 gt_d_load
XLsa37 sph37 vdd 0 gt_d_load
XLsb37 sph37 vdd 0 gt_d_load
XLsa38 sph38 vdd 0 gt_d_load
XLsb38 sph38 vdd 0 gt_d_load
XLsa39 sph39 vdd 0 gt_d_load
XLsb39 sph39 vdd 0 gt_d_load
XLsa40 sph40 vdd 0 gt_d_load
XLsb40 sph40 vdd 0 gt_d_load
XLsa41 sph41 vdd 0 gt_d_load
XLsb41 sph41 vdd 0 gt_d_load
XLsa42 sph42 vdd 0 gt_d_load
XLsb42 sph42 vdd 0 gt_d_load
XLsa43 sph43 vdd 0 gt_d_load
XLsb43 sph43 vdd 0 gt_d_load
XLsa44 sph44 vdd 0 gt_d_load
XLsb44 sph44 vdd 0 gt_d_load
XLsa45 sph45 vdd 0 gt_d_load
XLsb45 sph45 vdd 0 gt_d_load
XLsa46 sph46 vdd 0 gt_d_load
XLsb46 sph46 vdd 0 gt_d_load
XLsa47 sph47 vdd 0 gt_d_load
XLsb47 sph47 vdd 0 gt_d_load
XLsa48 sph48 vdd 0 gt_d_load
XLsb48 sph48 vdd 0 gt_d_load
XLsa49 sph49 vdd 0 gt_d_load
XLsb49 sph49 vdd 0 gt_d_load
XLsa50 sph50 vdd 0 gt_d_load
XLsb50 sph50 vdd 0 gt_d_load
XLsa51 sph51 vdd 0 gt_d_load
XLsb51 sph51 vdd 0 gt_d_load
XLsa52 sph52 vdd 0 gt_d_load
XLsb52 sph52 vdd 0 gt_d_load
XLsa53 sph53 vdd 0 gt_d_load
XLsb53 sph53 vdd 0 gt_d_load
XLsa54 sph54 vdd 0 gt_d_load
XLsb54 sph54 vdd 0 gt_d_load
XLsa55 sph55 vdd 0 gt_d_load
XLsb55 sph55 vdd 0 gt_d_load
XLsa56 sph56 vdd 0 gt_d_load
XLsb56 sph56 vdd 0 gt_d_load
XLsa57 sph57 vdd 0 gt_d_load
XLsb57 sph57 vdd 0 gt_d_load
XLsa58 sph58 vdd 0 gt_d_load
XLsb58 sph58 vdd 0 gt_d_load
XLsa59 sph59 vdd 0 gt_d_load
XLsb59 sph59 vdd 0 gt_d_load
XLsa60 sph60 vdd 0 gt_d_load
XLsb60 sph60 vdd 0 gt_d_load
XLsa61 sph61 vdd 0 gt_d_load
XLsb61 sph61 vdd 0 gt_d_load
XLsa62 sph62 vdd 0 gt_d_load
XLsb62 sph62 vdd 0 gt_d_load
XLsa63 sph63 vdd 0 gt_d_load
XLsb63 sph63 vdd 0 gt_d_load

.control
save v(vdd) v(fast_tap0) v(fast_tap16) v(fph16) v(fph32) v(fph48) v(slow_tap0) v(slow_tap16) v(sph16) v(sph32) v(sph48)
tran 5p 12.5n 0 5p
let half = v(vdd)[0] / 2

* follow one wave from tap 0 through taps 4, 8 and 12 to tap 16
meas tran fast_t0 when v(fast_tap0)=$&half rise=3
meas tran fast_t4 when v(fph16)=$&half fall=1 td=$&fast_t0
meas tran fast_t8 when v(fph32)=$&half fall=1 td=$&fast_t4
meas tran fast_t12 when v(fph48)=$&half fall=1 td=$&fast_t8
meas tran fast_t16 when v(fast_tap16)=$&half rise=1 td=$&fast_t12
meas tran slow_t0 when v(slow_tap0)=$&half rise=3
meas tran slow_t4 when v(sph16)=$&half fall=1 td=$&slow_t0
meas tran slow_t8 when v(sph32)=$&half fall=1 td=$&slow_t4
meas tran slow_t12 when v(sph48)=$&half fall=1 td=$&slow_t8
meas tran slow_t16 when v(slow_tap16)=$&half rise=1 td=$&slow_t12

let min_delay_periods = (fast_t16 - fast_t0) / 2.5e-9
let max_delay_periods = (slow_t16 - slow_t0) / 2.5e-9
echo "min_delay_periods = $&min_delay_periods"
echo "max_delay_periods = $&max_delay_periods"
.endc
.end
