Gratingtap phase detector re-arm after a long DN pulse
* gt_pfd with its pump at the slow-end pattern, ref leading fb by T - gap, one copy for each gap

* One detector, ref and fb through tap buffers as in the DLL, the pump on upb and dnb at code 8.
* fb starts 7 ns - gap, so the first counted ref edge (4.5 ns) leads and every later ref edge
* comes gap after an fb edge that ends a DN pulse.
.subckt rearm_copy dnb upb vdd vss gap=500p
Vref ref_src vss PULSE(0 {vdd} 2n 50p 50p 1.2n 2.5n)
Vfb fb_src vss PULSE(0 {vdd} {7n - gap} 50p 50p 1.2n 2.5n)
Ven en_src vss PWL(0 0 1n 0 1.05n {vdd})
Rref ref_src ref_drv 100
Xbuf_ref ref_drv vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
Rfb fb_src fb_drv 100
Xbuf_fb fb_drv vss vss vdd vdd fb sky130_fd_sc_hd__buf_2
Ren en_src en_drv 100
Xbuf_en en_drv vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Cw_ref ref vss 3f
Cw_fb fb vss 3f

* run tied to en, as in cp_trim
Xpfd ref fb en en upb dnb vdd vss gt_pfd

* pump with vctrl and vrep held at mid-supply and an ideal bias current
Ibias vdd ibias 18u
Vctrl vctrl vss {vdd/2}
Vrep vrep vss {vdd/2}
Xpump upb dnb vss vss vss vdd ibias vctrl vrep vbp vcp vcn vdd vss gt_charge_pump
.ends

Vdd vdd 0 {vdd}

X150 dnb150 upb150 vdd 0 rearm_copy gap=150p
X175 dnb175 upb175 vdd 0 rearm_copy gap=175p
X200 dnb200 upb200 vdd 0 rearm_copy gap=200p
X225 dnb225 upb225 vdd 0 rearm_copy gap=225p
X250 dnb250 upb250 vdd 0 rearm_copy gap=250p
X275 dnb275 upb275 vdd 0 rearm_copy gap=275p
X300 dnb300 upb300 vdd 0 rearm_copy gap=300p
X325 dnb325 upb325 vdd 0 rearm_copy gap=325p
X350 dnb350 upb350 vdd 0 rearm_copy gap=350p
X375 dnb375 upb375 vdd 0 rearm_copy gap=375p
X400 dnb400 upb400 vdd 0 rearm_copy gap=400p
X425 dnb425 upb425 vdd 0 rearm_copy gap=425p
X450 dnb450 upb450 vdd 0 rearm_copy gap=450p
X475 dnb475 upb475 vdd 0 rearm_copy gap=475p
X500 dnb500 upb500 vdd 0 rearm_copy gap=500p

.option klu
.control
set num_threads=1
save v(vdd) v(dnb150) v(dnb175) v(dnb200) v(dnb225) v(dnb250) v(dnb275) v(dnb300) v(dnb325)
+ v(dnb350) v(dnb375) v(dnb400) v(dnb425) v(dnb450) v(dnb475) v(dnb500)
+ v(upb150) v(upb250) v(upb350) v(upb500)
tran 2p 14.5n 0 5p

let half = v(vdd)[0] / 2
let last_miss = 0

* Three test edges at 7, 9.5 and 12 ns, each judged up to the next fb edge.
* An edge has its pulse when the DN pulse before it has ended (dnb high at some point from the fb
* edge to 1.2 ns after the ref edge) and dnb is low for at least half of the rest of the window.
* The window starts 1.2 ns late because, once the detector has paired fb with the wrong ref edge,
* every ref edge still gives a reset-length pulse on dnb up to 0.7 ns after it at ss_cold.
foreach gap 150 175 200 225 250 275 300 325 350 375 400 425 450 475 500
  let dn_low = v(dnb$gap) lt half
  let pulses = 0
  foreach edge 7 9.5 12
    let ref_edge = $edge * 1e-9
    let fb_before = ref_edge - $gap * 1e-12
    let settled = ref_edge + 1.2e-9
    let fb_next = ref_edge + 2.5e-9 - $gap * 1e-12
    let top = 0
    let low_time = 0
    meas tran top max v(dnb$gap) from=$&fb_before to=$&settled
    meas tran low_time integ dn_low from=$&settled to=$&fb_next
    if top gt half and low_time ge 0.5 * (fb_next - settled)
      let pulses = pulses + 1
    end
  end
  echo "gap $gap ps: $&pulses of 3 ref edges got a DN pulse"
  if pulses lt 3
    let last_miss = $gap
  end
end

if last_miss ge 500
  echo "Error: a ref edge 500 ps after the fb edge got no DN pulse"
  quit 1
end
if last_miss eq 0
  let rearm_gap = 150
else
  let rearm_gap = last_miss + 25
end
echo "rearm_gap_ps = $&rearm_gap"
quit
.endc

.end
