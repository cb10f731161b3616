Gratingtap range: line delay at both ends of the control range
.include ../spice/gt_line.spice
.include lib/loads.spice
.include lib/range_line.spice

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
Xfast fast_ref_clk fast_enable fast_ctrl fast_en_int fast_tap0 fast_tap16 fph16 fph32 fph48 vdd 0 range_line

* maximum-delay end
Xslow slow_ref_clk slow_enable slow_ctrl slow_en_int slow_tap0 slow_tap16 sph16 sph32 sph48 vdd 0 range_line

* trtol 28, four times ngspice's default truncation-error tolerance: the figures are whole periods and
* edge counts, which it moved by 0.003 T at most (doc/notes/bench-run-time.md); 37% less time.
.option klu trtol=28
.control
save v(vdd) v(fast_en_int) v(fast_tap0) v(fast_tap16) v(fph16) v(fph32) v(fph48)
+ v(slow_en_int) v(slow_tap0) v(slow_tap16) v(sph16) v(sph32) v(sph48)
tran 5p 370n 0 20p
let half = v(vdd)[0] / 2

* one wave from tap 0 through taps 4, 8 and 12 to tap 16, launched four periods before en_int falls;
* taps 4, 8 and 12 are sensed phases, which fall a sense delay after their taps, so tap 16's rise is
* taken from 0.5 ns before the sensed tap 12: at tt, 85 C the fast line's raw tap 16 rose before ph48
* fell, and the wave took tap 16's next edge (1.487 T).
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
let fast_from16 = fast_t12 - 0.5e-9
if fast_from16 < 0
  let fast_from16 = 0
end
meas tran fast_t16 when v(fast_tap16)=$&half rise=1 td=$&fast_from16
meas tran slow_t0 when v(slow_tap0)=$&half rise=1 td=$&slow_launch
meas tran slow_t4 when v(sph16)=$&half fall=1 td=$&slow_t0
meas tran slow_t8 when v(sph32)=$&half fall=1 td=$&slow_t4
meas tran slow_t12 when v(sph48)=$&half fall=1 td=$&slow_t8
let slow_from16 = slow_t12 - 0.5e-9
if slow_from16 < 0
  let slow_from16 = 0
end
meas tran slow_t16 when v(slow_tap16)=$&half rise=1 td=$&slow_from16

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
let fast_whole = (fast_t4 gt fast_t0) and (fast_t8 gt fast_t4) and (fast_t12 gt fast_t8) and (fast_t16 gt fast_from16)
let slow_whole = (slow_t4 gt slow_t0) and (slow_t8 gt slow_t4) and (slow_t12 gt slow_t8) and (slow_t16 gt slow_from16)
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
