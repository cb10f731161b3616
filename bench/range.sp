Gratingtap range: line delay at both ends of the control range
.include ../spice/gt_line.spice
.include lib/loads.spice

Vdd vdd 0 {vdd}

* Reference clock and enable as gt_dll sees them: the ref_clk pin from a kit buf_4 with 5 fF on it, and
* enable through a buf_2, one of each a line, as for one macro. The clamp reference starts from its
* clock-off operating point, and enable rises 81 ns after ref_clk's first edge. Each line then runs 105
* periods at its end of the range, because a line can lose its edges only after tens of periods there.
* enable falls at 345 ns and the lines drain for the edge count.
Vref ref_src 0 PULSE(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
Xfclk ref_src 0 0 vdd vdd fast_ref_clk sky130_fd_sc_hd__buf_4
Xsclk ref_src 0 0 vdd vdd slow_ref_clk sky130_fd_sc_hd__buf_4
Cfclk fast_ref_clk 0 5f
Csclk slow_ref_clk 0 5f
Ven en_src 0 PWL(0 0 81.6n 0 81.7n {vdd} 345n {vdd} 345.1n 0)
Xfen en_src 0 0 vdd vdd fast_enable sky130_fd_sc_hd__buf_2
Xsen en_src 0 0 vdd vdd slow_enable sky130_fd_sc_hd__buf_2

* vctrl held at each rail
Vfast fast_ctrl 0 0
Vslow slow_ctrl 0 {vdd}

* minimum-delay end
Xfretime fast_ref_clk fast_enable fast_ref_p fast_ref_n fast_en_int fast_run vdd 0 gt_enable_retime
Xfclamp fast_ref_clk fast_iclamp vdd 0 gt_clamp_ref
Xfbias fast_ctrl fast_iclamp fast_vbp fast_vbn fast_ibias vdd 0 gt_bias
Xfline fast_ref_p fast_ref_n fast_vbp fast_vbn fast_tap0 fast_tap16
+ fph0 fph1 fph2 fph3 fph4 fph5 fph6 fph7 fph8 fph9 fph10 fph11 fph12 fph13 fph14 fph15
+ fph16 fph17 fph18 fph19 fph20 fph21 fph22 fph23 fph24 fph25 fph26 fph27 fph28 fph29 fph30 fph31
+ fph32 fph33 fph34 fph35 fph36 fph37 fph38 fph39 fph40 fph41 fph42 fph43 fph44 fph45 fph46 fph47
+ fph48 fph49 fph50 fph51 fph52 fph53 fph54 fph55 fph56 fph57 fph58 fph59 fph60 fph61 fph62 fph63
+ vdd 0 gt_line
Xfib fast_ibias fast_ibias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the phase detector's tap buffers, as in gt_dll
Xfbuf_ref fast_tap0 0 0 vdd vdd fast_ref_b sky130_fd_sc_hd__buf_2
Xfbuf_fb fast_tap16 0 0 vdd vdd fast_fb_b sky130_fd_sc_hd__buf_2
Cfw_ref fast_ref_b 0 3f
Cfw_fb fast_fb_b 0 3f
XLf0 fph0 vdd 0 gt_phase_load
XLf1 fph1 vdd 0 gt_phase_load
XLf2 fph2 vdd 0 gt_phase_load
XLf3 fph3 vdd 0 gt_phase_load
XLf4 fph4 vdd 0 gt_phase_load
XLf5 fph5 vdd 0 gt_phase_load
XLf6 fph6 vdd 0 gt_phase_load
XLf7 fph7 vdd 0 gt_phase_load
XLf8 fph8 vdd 0 gt_phase_load
XLf9 fph9 vdd 0 gt_phase_load
XLf10 fph10 vdd 0 gt_phase_load
XLf11 fph11 vdd 0 gt_phase_load
XLf12 fph12 vdd 0 gt_phase_load
XLf13 fph13 vdd 0 gt_phase_load
XLf14 fph14 vdd 0 gt_phase_load
XLf15 fph15 vdd 0 gt_phase_load
XLf16 fph16 vdd 0 gt_phase_load
XLf17 fph17 vdd 0 gt_phase_load
XLf18 fph18 vdd 0 gt_phase_load
XLf19 fph19 vdd 0 gt_phase_load
XLf20 fph20 vdd 0 gt_phase_load
XLf21 fph21 vdd 0 gt_phase_load
XLf22 fph22 vdd 0 gt_phase_load
XLf23 fph23 vdd 0 gt_phase_load
XLf24 fph24 vdd 0 gt_phase_load
XLf25 fph25 vdd 0 gt_phase_load
XLf26 fph26 vdd 0 gt_phase_load
XLf27 fph27 vdd 0 gt_phase_load
XLf28 fph28 vdd 0 gt_phase_load
XLf29 fph29 vdd 0 gt_phase_load
XLf30 fph30 vdd 0 gt_phase_load
XLf31 fph31 vdd 0 gt_phase_load
XLf32 fph32 vdd 0 gt_phase_load
XLf33 fph33 vdd 0 gt_phase_load
XLf34 fph34 vdd 0 gt_phase_load
XLf35 fph35 vdd 0 gt_phase_load
XLf36 fph36 vdd 0 gt_phase_load
XLf37 fph37 vdd 0 gt_phase_load
XLf38 fph38 vdd 0 gt_phase_load
XLf39 fph39 vdd 0 gt_phase_load
XLf40 fph40 vdd 0 gt_phase_load
XLf41 fph41 vdd 0 gt_phase_load
XLf42 fph42 vdd 0 gt_phase_load
XLf43 fph43 vdd 0 gt_phase_load
XLf44 fph44 vdd 0 gt_phase_load
XLf45 fph45 vdd 0 gt_phase_load
XLf46 fph46 vdd 0 gt_phase_load
XLf47 fph47 vdd 0 gt_phase_load
XLf48 fph48 vdd 0 gt_phase_load
XLf49 fph49 vdd 0 gt_phase_load
XLf50 fph50 vdd 0 gt_phase_load
XLf51 fph51 vdd 0 gt_phase_load
XLf52 fph52 vdd 0 gt_phase_load
XLf53 fph53 vdd 0 gt_phase_load
XLf54 fph54 vdd 0 gt_phase_load
XLf55 fph55 vdd 0 gt_phase_load
XLf56 fph56 vdd 0 gt_phase_load
XLf57 fph57 vdd 0 gt_phase_load
XLf58 fph58 vdd 0 gt_phase_load
XLf59 fph59 vdd 0 gt_phase_load
XLf60 fph60 vdd 0 gt_phase_load
XLf61 fph61 vdd 0 gt_phase_load
XLf62 fph62 vdd 0 gt_phase_load
XLf63 fph63 vdd 0 gt_phase_load

* maximum-delay end
Xsretime slow_ref_clk slow_enable slow_ref_p slow_ref_n slow_en_int slow_run vdd 0 gt_enable_retime
Xsclamp slow_ref_clk slow_iclamp vdd 0 gt_clamp_ref
Xsbias slow_ctrl slow_iclamp slow_vbp slow_vbn slow_ibias vdd 0 gt_bias
Xsline slow_ref_p slow_ref_n slow_vbp slow_vbn slow_tap0 slow_tap16
+ sph0 sph1 sph2 sph3 sph4 sph5 sph6 sph7 sph8 sph9 sph10 sph11 sph12 sph13 sph14 sph15
+ sph16 sph17 sph18 sph19 sph20 sph21 sph22 sph23 sph24 sph25 sph26 sph27 sph28 sph29 sph30 sph31
+ sph32 sph33 sph34 sph35 sph36 sph37 sph38 sph39 sph40 sph41 sph42 sph43 sph44 sph45 sph46 sph47
+ sph48 sph49 sph50 sph51 sph52 sph53 sph54 sph55 sph56 sph57 sph58 sph59 sph60 sph61 sph62 sph63
+ vdd 0 gt_line
Xsib slow_ibias slow_ibias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the phase detector's tap buffers, as in gt_dll
Xsbuf_ref slow_tap0 0 0 vdd vdd slow_ref_b sky130_fd_sc_hd__buf_2
Xsbuf_fb slow_tap16 0 0 vdd vdd slow_fb_b sky130_fd_sc_hd__buf_2
Csw_ref slow_ref_b 0 3f
Csw_fb slow_fb_b 0 3f
XLs0 sph0 vdd 0 gt_phase_load
XLs1 sph1 vdd 0 gt_phase_load
XLs2 sph2 vdd 0 gt_phase_load
XLs3 sph3 vdd 0 gt_phase_load
XLs4 sph4 vdd 0 gt_phase_load
XLs5 sph5 vdd 0 gt_phase_load
XLs6 sph6 vdd 0 gt_phase_load
XLs7 sph7 vdd 0 gt_phase_load
XLs8 sph8 vdd 0 gt_phase_load
XLs9 sph9 vdd 0 gt_phase_load
XLs10 sph10 vdd 0 gt_phase_load
XLs11 sph11 vdd 0 gt_phase_load
XLs12 sph12 vdd 0 gt_phase_load
XLs13 sph13 vdd 0 gt_phase_load
XLs14 sph14 vdd 0 gt_phase_load
XLs15 sph15 vdd 0 gt_phase_load
XLs16 sph16 vdd 0 gt_phase_load
XLs17 sph17 vdd 0 gt_phase_load
XLs18 sph18 vdd 0 gt_phase_load
XLs19 sph19 vdd 0 gt_phase_load
XLs20 sph20 vdd 0 gt_phase_load
XLs21 sph21 vdd 0 gt_phase_load
XLs22 sph22 vdd 0 gt_phase_load
XLs23 sph23 vdd 0 gt_phase_load
XLs24 sph24 vdd 0 gt_phase_load
XLs25 sph25 vdd 0 gt_phase_load
XLs26 sph26 vdd 0 gt_phase_load
XLs27 sph27 vdd 0 gt_phase_load
XLs28 sph28 vdd 0 gt_phase_load
XLs29 sph29 vdd 0 gt_phase_load
XLs30 sph30 vdd 0 gt_phase_load
XLs31 sph31 vdd 0 gt_phase_load
XLs32 sph32 vdd 0 gt_phase_load
XLs33 sph33 vdd 0 gt_phase_load
XLs34 sph34 vdd 0 gt_phase_load
XLs35 sph35 vdd 0 gt_phase_load
XLs36 sph36 vdd 0 gt_phase_load
XLs37 sph37 vdd 0 gt_phase_load
XLs38 sph38 vdd 0 gt_phase_load
XLs39 sph39 vdd 0 gt_phase_load
XLs40 sph40 vdd 0 gt_phase_load
XLs41 sph41 vdd 0 gt_phase_load
XLs42 sph42 vdd 0 gt_phase_load
XLs43 sph43 vdd 0 gt_phase_load
XLs44 sph44 vdd 0 gt_phase_load
XLs45 sph45 vdd 0 gt_phase_load
XLs46 sph46 vdd 0 gt_phase_load
XLs47 sph47 vdd 0 gt_phase_load
XLs48 sph48 vdd 0 gt_phase_load
XLs49 sph49 vdd 0 gt_phase_load
XLs50 sph50 vdd 0 gt_phase_load
XLs51 sph51 vdd 0 gt_phase_load
XLs52 sph52 vdd 0 gt_phase_load
XLs53 sph53 vdd 0 gt_phase_load
XLs54 sph54 vdd 0 gt_phase_load
XLs55 sph55 vdd 0 gt_phase_load
XLs56 sph56 vdd 0 gt_phase_load
XLs57 sph57 vdd 0 gt_phase_load
XLs58 sph58 vdd 0 gt_phase_load
XLs59 sph59 vdd 0 gt_phase_load
XLs60 sph60 vdd 0 gt_phase_load
XLs61 sph61 vdd 0 gt_phase_load
XLs62 sph62 vdd 0 gt_phase_load
XLs63 sph63 vdd 0 gt_phase_load

* trtol 28, four times ngspice's default truncation-error tolerance: the figures are whole periods and
* edge counts, which it moved by 0.003 T at most (doc/notes/bench-run-time.md); 37% less time.
.option klu trtol=28
.control
save v(vdd) v(fast_en_int) v(fast_tap0) v(fast_tap16) v(fph16) v(fph32) v(fph48)
+ v(slow_en_int) v(slow_tap0) v(slow_tap16) v(sph16) v(sph32) v(sph48)
tran 5p 370n 0 20p
let half = v(vdd)[0] / 2

* one wave from tap 0 through taps 4, 8 and 12 to tap 16, launched four periods before en_int falls
let fast_t0 = 0
let fast_t4 = 0
let fast_t8 = 0
let fast_t12 = 0
let fast_t16 = 0
let slow_t0 = 0
let slow_t4 = 0
let slow_t8 = 0
let slow_t12 = 0
let slow_t16 = 0
let fast_shut = 0
let slow_shut = 0
meas tran fast_open when v(fast_en_int)=$&half rise=1
meas tran slow_open when v(slow_en_int)=$&half rise=1
meas tran fast_shut when v(fast_en_int)=$&half fall=1 td=$&fast_open
meas tran slow_shut when v(slow_en_int)=$&half fall=1 td=$&slow_open
if fast_shut = 0 or slow_shut = 0
  echo "Error: the gated reference did not stop, so the lost edges cannot be counted"
  quit 1
end
let fast_launch = fast_shut - 10.6e-9
let slow_launch = slow_shut - 10.6e-9
meas tran fast_t0 when v(fast_tap0)=$&half rise=1 td=$&fast_launch
meas tran fast_t4 when v(fph16)=$&half fall=1 td=$&fast_t0
meas tran fast_t8 when v(fph32)=$&half fall=1 td=$&fast_t4
meas tran fast_t12 when v(fph48)=$&half fall=1 td=$&fast_t8
meas tran fast_t16 when v(fast_tap16)=$&half rise=1 td=$&fast_t12
meas tran slow_t0 when v(slow_tap0)=$&half rise=1 td=$&slow_launch
meas tran slow_t4 when v(sph16)=$&half fall=1 td=$&slow_t0
meas tran slow_t8 when v(sph32)=$&half fall=1 td=$&slow_t4
meas tran slow_t12 when v(sph48)=$&half fall=1 td=$&slow_t8
meas tran slow_t16 when v(slow_tap16)=$&half rise=1 td=$&slow_t12

* lost edges over the whole hold, tap 0 against tap 16 after the line has drained
let npoints = length(time)
let last = npoints - 1
let before = npoints - 2
let window = time[1,$&last] gt fast_open

let fast_above0 = v(fast_tap0) gt half
let fast_above16 = v(fast_tap16) gt half
let fast_rises0 = window * (fast_above0[1,$&last] gt fast_above0[0,$&before])
let fast_rises16 = window * (fast_above16[1,$&last] gt fast_above16[0,$&before])
let fast_edges0 = floor(mean(fast_rises0) * length(fast_rises0) + 0.5)
let fast_edges16 = floor(mean(fast_rises16) * length(fast_rises16) + 0.5)

let window = time[1,$&last] gt slow_open
let slow_above0 = v(slow_tap0) gt half
let slow_above16 = v(slow_tap16) gt half
let slow_rises0 = window * (slow_above0[1,$&last] gt slow_above0[0,$&before])
let slow_rises16 = window * (slow_above16[1,$&last] gt slow_above16[0,$&before])
let slow_edges0 = floor(mean(slow_rises0) * length(slow_rises0) + 0.5)
let slow_edges16 = floor(mean(slow_rises16) * length(slow_rises16) + 0.5)

* The counts hold only if both lines were stopped and are quiet in the last three periods.
let quiet_from = time[$&last] - 7.5e-9
let late = time[1,$&last] gt quiet_from
let fast_late = late * (fast_rises0 + fast_rises16)
let slow_late = late * (slow_rises0 + slow_rises16)
if vecmax(fast_late) > 0 or vecmax(slow_late) > 0
  echo "Error: edges still in flight at the end, so the lost edges cannot be counted"
  quit 1
end
if fast_edges0 < 3 or slow_edges0 < 3
  echo "Error: fewer than three edges left tap 0"
  quit 1
end

let fast_lost_edges = fast_edges0 - fast_edges16
let slow_lost_edges = slow_edges0 - slow_edges16
echo "fast_tap0_edges = $&fast_edges0"
echo "slow_tap0_edges = $&slow_edges0"
echo "fast_lost_edges = $&fast_lost_edges"
echo "slow_lost_edges = $&slow_lost_edges"

* A stalled line leaves the measured wave unfinished, so its delay is not printed and its row fails.
let fast_whole = (fast_t4 gt fast_t0) and (fast_t8 gt fast_t4) and (fast_t12 gt fast_t8) and (fast_t16 gt fast_t12)
let slow_whole = (slow_t4 gt slow_t0) and (slow_t8 gt slow_t4) and (slow_t12 gt slow_t8) and (slow_t16 gt slow_t12)
if fast_whole
  let min_delay_periods = (fast_t16 - fast_t0) / 2.5e-9
  echo "min_delay_periods = $&min_delay_periods"
else
  echo "the measured wave did not reach tap 16 at the minimum-delay end"
end
if slow_whole
  let max_delay_periods = (slow_t16 - slow_t0) / 2.5e-9
  echo "max_delay_periods = $&max_delay_periods"
else
  echo "the measured wave did not reach tap 16 at the maximum-delay end"
end
quit
.endc
.end
