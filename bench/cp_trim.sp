* Charge pump up/down ratio over the 16 trim codes, reset overlap and smallest pulse

.param b0=0 b1=0 b2=0 b3=1
Vdd vdd 0 {vdd}
Vss vss 0 0

* ref, fb, enable and trim through kit buffers
Vref ref_src 0 PWL(0n 0 2n 0 2.05n {vdd} 2.55n {vdd} 2.6n 0 6.6n 0 6.65n {vdd} 7.15n {vdd} 7.2n 0 8n 0 8.05n {vdd} 8.55n {vdd} 8.6n 0 13n 0 13.05n {vdd} 13.55n {vdd} 13.6n 0 15.5n 0 15.55n {vdd} 16.05n {vdd} 16.1n 0 18n 0 18.05n {vdd} 18.55n {vdd} 18.6n 0 20.5n 0 20.55n {vdd} 21.05n {vdd} 21.1n 0 23n 0 23.05n {vdd} 23.55n {vdd} 23.6n 0 25.5n 0 25.55n {vdd} 26.05n {vdd} 26.1n 0 28n 0 28.05n {vdd} 28.55n {vdd} 28.6n 0 30.5n 0 30.55n {vdd} 31.05n {vdd} 31.1n 0 33n 0 33.05n {vdd} 33.55n {vdd} 33.6n 0)
Vfb fb_src 0 PWL(0n 0 4n 0 4.05n {vdd} 4.55n {vdd} 4.6n 0 11n 0 11.05n {vdd} 11.55n {vdd} 11.6n 0 13n 0 13.05n {vdd} 13.55n {vdd} 13.6n 0 15.5n 0 15.55n {vdd} 16.05n {vdd} 16.1n 0 17.9975n 0 18.0475n {vdd} 18.5475n {vdd} 18.5975n 0 20.495n 0 20.545n {vdd} 21.045n {vdd} 21.095n 0 22.99n 0 23.04n {vdd} 23.54n {vdd} 23.59n 0 25.48n 0 25.53n {vdd} 26.03n {vdd} 26.08n 0 27.96n 0 28.01n {vdd} 28.51n {vdd} 28.56n 0 30.505n 0 30.555n {vdd} 31.055n {vdd} 31.105n 0 33.02n 0 33.07n {vdd} 33.57n {vdd} 33.62n 0)
Ven en_src 0 PWL(0 0 1n 0 1.05n {vdd})
Vtrim0 trim0_src 0 {vdd*b0}
Vtrim1 trim1_src 0 {vdd*b1}
Vtrim2 trim2_src 0 {vdd*b2}
Vtrim3 trim3_src 0 {vdd*b3}
Rref ref_src ref_drv 100
Xbuf_ref ref_drv vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
Rfb fb_src fb_drv 100
Xbuf_fb fb_drv vss vss vdd vdd fb sky130_fd_sc_hd__buf_2
Ren en_src en_drv 100
Xbuf_en en_drv vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Rtrim0 trim0_src trim0_drv 100
Xbuf_trim0 trim0_drv vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
Rtrim1 trim1_src trim1_drv 100
Xbuf_trim1 trim1_drv vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
Rtrim2 trim2_src trim2_drv 100
Xbuf_trim2 trim2_drv vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
Rtrim3 trim3_src trim3_drv 100
Xbuf_trim3 trim3_drv vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2

* Pump bias from the bias mirror, its own vctrl at mid-range
Vctrl_bias vctrl_bias 0 {vdd/2}
Xbias vctrl_bias vbp vbn ibias vdd vss gt_bias

Xpfd ref fb en up upb dn dnb vdd vss gt_pfd
Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vctrl vdd vss gt_charge_pump
Xfilter vctrl vss gt_loop_filter

* vctrl held mid-range, its current is the measurement
Vctrl vctrl 0 0.9

.save v(up) v(dn) v(vdd) i(vctrl)

.control
set num_threads=1

* one run per code, the trim is static in use
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
reset
tran 5p 11.6n 0 5p
meas tran iup0 avg i(vctrl) from=5.5n to=6.5n
meas tran idn0 avg i(vctrl) from=9.5n to=10.9n
let ratio0 = 100 * (iup0 / (-idn0) - 1)
set ratio0 = "$&ratio0"
echo "code 0 up_a = $&iup0 down_a = $&idn0 ratio_pct = $&ratio0"

alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=0
reset
tran 5p 11.6n 0 5p
meas tran iup1 avg i(vctrl) from=5.5n to=6.5n
meas tran idn1 avg i(vctrl) from=9.5n to=10.9n
let ratio1 = 100 * (iup1 / (-idn1) - 1)
set ratio1 = "$&ratio1"
echo "code 1 up_a = $&iup1 down_a = $&idn1 ratio_pct = $&ratio1"

alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=0
reset
tran 5p 11.6n 0 5p
meas tran iup2 avg i(vctrl) from=5.5n to=6.5n
meas tran idn2 avg i(vctrl) from=9.5n to=10.9n
let ratio2 = 100 * (iup2 / (-idn2) - 1)
set ratio2 = "$&ratio2"
echo "code 2 up_a = $&iup2 down_a = $&idn2 ratio_pct = $&ratio2"

alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=0
reset
tran 5p 11.6n 0 5p
meas tran iup3 avg i(vctrl) from=5.5n to=6.5n
meas tran idn3 avg i(vctrl) from=9.5n to=10.9n
let ratio3 = 100 * (iup3 / (-idn3) - 1)
set ratio3 = "$&ratio3"
echo "code 3 up_a = $&iup3 down_a = $&idn3 ratio_pct = $&ratio3"

alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=0
reset
tran 5p 11.6n 0 5p
meas tran iup4 avg i(vctrl) from=5.5n to=6.5n
meas tran idn4 avg i(vctrl) from=9.5n to=10.9n
let ratio4 = 100 * (iup4 / (-idn4) - 1)
set ratio4 = "$&ratio4"
echo "code 4 up_a = $&iup4 down_a = $&idn4 ratio_pct = $&ratio4"

alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam b3=0
reset
tran 5p 11.6n 0 5p
meas tran iup5 avg i(vctrl) from=5.5n to=6.5n
meas tran idn5 avg i(vctrl) from=9.5n to=10.9n
let ratio5 = 100 * (iup5 / (-idn5) - 1)
set ratio5 = "$&ratio5"
echo "code 5 up_a = $&iup5 down_a = $&idn5 ratio_pct = $&ratio5"

alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam b3=0
reset
tran 5p 11.6n 0 5p
meas tran iup6 avg i(vctrl) from=5.5n to=6.5n
meas tran idn6 avg i(vctrl) from=9.5n to=10.9n
let ratio6 = 100 * (iup6 / (-idn6) - 1)
set ratio6 = "$&ratio6"
echo "code 6 up_a = $&iup6 down_a = $&idn6 ratio_pct = $&ratio6"

alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=0
reset
tran 5p 11.6n 0 5p
meas tran iup7 avg i(vctrl) from=5.5n to=6.5n
meas tran idn7 avg i(vctrl) from=9.5n to=10.9n
let ratio7 = 100 * (iup7 / (-idn7) - 1)
set ratio7 = "$&ratio7"
echo "code 7 up_a = $&iup7 down_a = $&idn7 ratio_pct = $&ratio7"

alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=1
reset
tran 5p 11.6n 0 5p
meas tran iup9 avg i(vctrl) from=5.5n to=6.5n
meas tran idn9 avg i(vctrl) from=9.5n to=10.9n
let ratio9 = 100 * (iup9 / (-idn9) - 1)
set ratio9 = "$&ratio9"
echo "code 9 up_a = $&iup9 down_a = $&idn9 ratio_pct = $&ratio9"

alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=1
reset
tran 5p 11.6n 0 5p
meas tran iup10 avg i(vctrl) from=5.5n to=6.5n
meas tran idn10 avg i(vctrl) from=9.5n to=10.9n
let ratio10 = 100 * (iup10 / (-idn10) - 1)
set ratio10 = "$&ratio10"
echo "code 10 up_a = $&iup10 down_a = $&idn10 ratio_pct = $&ratio10"

alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=1
reset
tran 5p 11.6n 0 5p
meas tran iup11 avg i(vctrl) from=5.5n to=6.5n
meas tran idn11 avg i(vctrl) from=9.5n to=10.9n
let ratio11 = 100 * (iup11 / (-idn11) - 1)
set ratio11 = "$&ratio11"
echo "code 11 up_a = $&iup11 down_a = $&idn11 ratio_pct = $&ratio11"

alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=1
reset
tran 5p 11.6n 0 5p
meas tran iup12 avg i(vctrl) from=5.5n to=6.5n
meas tran idn12 avg i(vctrl) from=9.5n to=10.9n
let ratio12 = 100 * (iup12 / (-idn12) - 1)
set ratio12 = "$&ratio12"
echo "code 12 up_a = $&iup12 down_a = $&idn12 ratio_pct = $&ratio12"

alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam b3=1
reset
tran 5p 11.6n 0 5p
meas tran iup13 avg i(vctrl) from=5.5n to=6.5n
meas tran idn13 avg i(vctrl) from=9.5n to=10.9n
let ratio13 = 100 * (iup13 / (-idn13) - 1)
set ratio13 = "$&ratio13"
echo "code 13 up_a = $&iup13 down_a = $&idn13 ratio_pct = $&ratio13"

alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam b3=1
reset
tran 5p 11.6n 0 5p
meas tran iup14 avg i(vctrl) from=5.5n to=6.5n
meas tran idn14 avg i(vctrl) from=9.5n to=10.9n
let ratio14 = 100 * (iup14 / (-idn14) - 1)
set ratio14 = "$&ratio14"
echo "code 14 up_a = $&iup14 down_a = $&idn14 ratio_pct = $&ratio14"

alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
reset
tran 5p 11.6n 0 5p
meas tran iup15 avg i(vctrl) from=5.5n to=6.5n
meas tran idn15 avg i(vctrl) from=9.5n to=10.9n
let ratio15 = 100 * (iup15 / (-idn15) - 1)
set ratio15 = "$&ratio15"
echo "code 15 up_a = $&iup15 down_a = $&idn15 ratio_pct = $&ratio15"

alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
reset
tran 5p 35.5n 0 5p
meas tran iup8 avg i(vctrl) from=5.5n to=6.5n
meas tran idn8 avg i(vctrl) from=9.5n to=10.9n
let ratio8 = 100 * (iup8 / (-idn8) - 1)
set ratio8 = "$&ratio8"
echo "code 8 up_a = $&iup8 down_a = $&idn8 ratio_pct = $&ratio8"

* both currents must be flat across the window
meas tran iup8_early avg i(vctrl) from=5.5n to=6.0n
meas tran iup8_late avg i(vctrl) from=6.0n to=6.5n
meas tran idn8_early avg i(vctrl) from=9.5n to=10.2n
meas tran idn8_late avg i(vctrl) from=10.2n to=10.9n
let up_drift = 100 * (iup8_late / iup8_early - 1)
let down_drift = 100 * (idn8_late / idn8_early - 1)

* steps between adjacent codes
let step0 = $ratio1 - $ratio0
let step1 = $ratio2 - $ratio1
let step2 = $ratio3 - $ratio2
let step3 = $ratio4 - $ratio3
let step4 = $ratio5 - $ratio4
let step5 = $ratio6 - $ratio5
let step6 = $ratio7 - $ratio6
let step7 = $ratio8 - $ratio7
let step8 = $ratio9 - $ratio8
let step9 = $ratio10 - $ratio9
let step10 = $ratio11 - $ratio10
let step11 = $ratio12 - $ratio11
let step12 = $ratio13 - $ratio12
let step13 = $ratio14 - $ratio13
let step14 = $ratio15 - $ratio14
compose steps values $&step0 $&step1 $&step2 $&step3 $&step4 $&step5 $&step6 $&step7 $&step8 $&step9 $&step10 $&step11 $&step12 $&step13 $&step14
let least = vecmin(steps)
let greatest = vecmax(steps)

* reset overlap at zero phase error, second event
let half = v(vdd)[0] / 2
meas tran wup trig v(up) val=$&half rise=1 from=15.2n targ v(up) val=$&half fall=1 from=15.2n
meas tran wdn trig v(dn) val=$&half rise=1 from=15.2n targ v(dn) val=$&half fall=1 from=15.2n
let t_rst = 1e12 * max(wup, wdn)

* net charge per event against the zero-error event at 15.5 ns
meas tran q0 integ i(vctrl) from=15.2n to=17.7n
meas tran q1 integ i(vctrl) from=17.7n to=20.2n
meas tran q2 integ i(vctrl) from=20.2n to=22.7n
meas tran q3 integ i(vctrl) from=22.7n to=25.2n
meas tran q4 integ i(vctrl) from=25.2n to=27.7n
meas tran q5 integ i(vctrl) from=27.7n to=30.2n
meas tran q6 integ i(vctrl) from=30.2n to=32.7n
meas tran q7 integ i(vctrl) from=32.7n to=35.2n
let gain_up_2p5 = (q1 - q0) / (iup8 * 2.5e-12)
let gain_up_5 = (q2 - q0) / (iup8 * 5e-12)
let gain_up_10 = (q3 - q0) / (iup8 * 10e-12)
let gain_up_20 = (q4 - q0) / (iup8 * 20e-12)
let gain_up_40 = (q5 - q0) / (iup8 * 40e-12)
let gain_down_5 = (q6 - q0) / (idn8 * 5e-12)
let gain_down_20 = (q7 - q0) / (idn8 * 20e-12)
echo "fb lead 2.5 ps charge_gain = $&gain_up_2p5"
echo "fb lead 5 ps charge_gain = $&gain_up_5"
echo "fb lead 10 ps charge_gain = $&gain_up_10"
echo "fb lead 20 ps charge_gain = $&gain_up_20"
echo "fb lead 40 ps charge_gain = $&gain_up_40"
echo "ref lead 5 ps charge_gain = $&gain_down_5"
echo "ref lead 20 ps charge_gain = $&gain_down_20"

* smallest lead from which every longer up lead, and both down leads, move at least half the charge
let min_pulse = 1000
if gain_down_5 > 0.5 & gain_down_20 > 0.5
  if gain_up_40 > 0.5
    let min_pulse = 40
    if gain_up_20 > 0.5
      let min_pulse = 20
      if gain_up_10 > 0.5
        let min_pulse = 10
        if gain_up_5 > 0.5
          let min_pulse = 5
          if gain_up_2p5 > 0.5
            let min_pulse = 2.5
          end
        end
      end
    end
  end
end

echo "lowest_pct = $ratio0"
echo "highest_pct = $ratio15"
echo "least_step_pct = $&least"
echo "greatest_step_pct = $&greatest"
echo "t_rst_ps = $&t_rst"
echo "min_pulse_ps = $&min_pulse"
echo "up_drift_pct = $&up_drift"
echo "down_drift_pct = $&down_drift"
.endc

.end
