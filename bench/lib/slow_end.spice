* Slow-end measure of one line held at vctrl = vdd, for the benches that run only the slow line:
* the line's delay over one wave launched four periods before en_int falls, and the rising
* edges lost between tap 0 and tap 16 over the whole hold.
.control
save v(vdd) v(slow_en_int) v(slow_tap0) v(slow_tap16) v(sph16) v(sph32) v(sph48)
tran 5p 370n 0 20p
let half = v(vdd)[0] / 2

* one wave from tap 0 through taps 4, 8 and 12 to tap 16, launched four periods before en_int falls;
* taps 4, 8 and 12 are sensed phases, which fall a sense delay after their taps, so tap 16's rise is
* taken from 0.5 ns before the sensed tap 12: at tt, 85 C the fast line's raw tap 16 rose before ph48
* fell, and the wave took tap 16's next edge (1.487 T).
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
let slow_from16 = slow_t12 - 0.5e-9
if slow_from16 < 0
  let slow_from16 = 0
end
meas tran slow_t16 when v(slow_tap16)=$&half rise=1 td=$&slow_from16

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
let slow_whole = (slow_t4 gt slow_t0) and (slow_t8 gt slow_t4) and (slow_t12 gt slow_t8) and (slow_t16 gt slow_from16)
if slow_whole
  let max_delay_periods = (slow_t16 - slow_t0) / 2.5e-9
  echo "max_delay_periods = $&max_delay_periods"
else
  echo "the measured wave did not reach tap 16 at the maximum-delay end"
end
quit
.endc
