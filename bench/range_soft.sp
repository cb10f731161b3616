Gratingtap range, maximum-delay end with a softer reference drive
.include ../spice/gt_line.spice
.include lib/loads.spice

Vdd vdd 0 {vdd}

* As bench/range.sp's slow line, with ref_clk through 50 ohm into a buf_2 and enable through 50 ohm into
* a buf_1: slower edges into the retiming cell and the clamp reference than gt_dll's pin drive.
Vref ref_src 0 PULSE(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
Rref ref_src ref_in 50
Xsclk ref_in 0 0 vdd vdd slow_ref_clk sky130_fd_sc_hd__buf_2
Ven en_src 0 PWL(0 0 81.6n 0 81.7n {vdd} 345n {vdd} 345.1n 0)
Ren en_src en_in 50
Xsen en_in 0 0 vdd vdd slow_enable sky130_fd_sc_hd__buf_1

Vslow slow_ctrl 0 {vdd}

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
save v(vdd) v(slow_en_int) v(slow_tap0) v(slow_tap16) v(sph16) v(sph32) v(sph48)
tran 5p 370n 0 20p
let half = v(vdd)[0] / 2

* one wave from tap 0 through taps 4, 8 and 12 to tap 16, launched four periods before en_int falls
let slow_t0 = 0
let slow_t4 = 0
let slow_t8 = 0
let slow_t12 = 0
let slow_t16 = 0
let slow_shut = 0
meas tran slow_open when v(slow_en_int)=$&half rise=1
meas tran slow_shut when v(slow_en_int)=$&half fall=1 td=$&slow_open
if slow_shut = 0
  echo "Error: the gated reference did not stop, so the lost edges cannot be counted"
  quit 1
end
let slow_launch = slow_shut - 10.6e-9
meas tran slow_t0 when v(slow_tap0)=$&half rise=1 td=$&slow_launch
meas tran slow_t4 when v(sph16)=$&half fall=1 td=$&slow_t0
meas tran slow_t8 when v(sph32)=$&half fall=1 td=$&slow_t4
meas tran slow_t12 when v(sph48)=$&half fall=1 td=$&slow_t8
meas tran slow_t16 when v(slow_tap16)=$&half rise=1 td=$&slow_t12

* lost edges over the whole hold, tap 0 against tap 16 after the line has drained
let npoints = length(time)
let last = npoints - 1
let before = npoints - 2

let window = time[1,$&last] gt slow_open
let slow_above0 = v(slow_tap0) gt half
let slow_above16 = v(slow_tap16) gt half
let slow_rises0 = window * (slow_above0[1,$&last] gt slow_above0[0,$&before])
let slow_rises16 = window * (slow_above16[1,$&last] gt slow_above16[0,$&before])
let slow_edges0 = floor(mean(slow_rises0) * length(slow_rises0) + 0.5)
let slow_edges16 = floor(mean(slow_rises16) * length(slow_rises16) + 0.5)

* The counts hold only if the line was stopped and are quiet in the last three periods.
let quiet_from = time[$&last] - 7.5e-9
let late = time[1,$&last] gt quiet_from
let slow_late = late * (slow_rises0 + slow_rises16)
if vecmax(slow_late) > 0
  echo "Error: edges still in flight at the end, so the lost edges cannot be counted"
  quit 1
end
if slow_edges0 < 3
  echo "Error: fewer than three edges left tap 0"
  quit 1
end

let slow_lost_edges = slow_edges0 - slow_edges16
echo "slow_tap0_edges = $&slow_edges0"
echo "slow_lost_edges = $&slow_lost_edges"

* A stalled line leaves the measured wave unfinished, so its delay is not printed and its row fails.
let slow_whole = (slow_t4 gt slow_t0) and (slow_t8 gt slow_t4) and (slow_t12 gt slow_t8) and (slow_t16 gt slow_t12)
if slow_whole
  let max_delay_periods = (slow_t16 - slow_t0) / 2.5e-9
  echo "max_delay_periods = $&max_delay_periods"
else
  echo "the measured wave did not reach tap 16 at the maximum-delay end"
end
quit
.endc
.end
