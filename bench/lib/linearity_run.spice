* Locked DLL run for the DNL/INL extractor
.include dll_bench.spice
.include reference.spice
.include lock_point.spice
.param enable_at=5.4n

* The loop starts 25 mV off its lock point, more than 1 LSB of delay at every corner, so that
* the settle check of the post script sees a pull-in and not a loop parked short of lock.
.ic v(xdll.vctrl)={lock_vctrl+0.025}
* The loop starts in lock: the clamp reference from its running state (na on its ramp between
* packets and nc at ng, as bench/lib/lock_point.py explains) and its clock-stopped detector cleared.
.ic v(xdll.xclamp.na)={clamp_na} v(xdll.xclamp.nb)={clamp_nb} v(xdll.xclamp.ng)={clamp_ng} v(xdll.xclamp.nc)={clamp_ng}
+ v(xdll.xclamp.idle)=0

* The whole run is kept, to show the pull-in; the last 20 cycles show that it has settled.
* Each deck sets its own stop time.
.option klu

.control
save v(xdll.tap0) v(xdll.xline.n15) v(xdll.tap16) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21) v(ph22) v(ph23) v(ph24) v(ph25) v(ph26) v(ph27) v(ph28) v(ph29) v(ph30) v(ph31) v(ph32) v(ph33) v(ph34) v(ph35) v(ph36) v(ph37) v(ph38) v(ph39) v(ph40) v(ph41) v(ph42) v(ph43) v(ph44) v(ph45) v(ph46) v(ph47) v(ph48) v(ph49) v(ph50) v(ph51) v(ph52) v(ph53) v(ph54) v(ph55) v(ph56) v(ph57) v(ph58) v(ph59) v(ph60) v(ph61) v(ph62) v(ph63)
run
wrdata crossings.txt v(xdll.tap0) v(xdll.xline.n15) v(xdll.tap16) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21) v(ph22) v(ph23) v(ph24) v(ph25) v(ph26) v(ph27) v(ph28) v(ph29) v(ph30) v(ph31) v(ph32) v(ph33) v(ph34) v(ph35) v(ph36) v(ph37) v(ph38) v(ph39) v(ph40) v(ph41) v(ph42) v(ph43) v(ph44) v(ph45) v(ph46) v(ph47) v(ph48) v(ph49) v(ph50) v(ph51) v(ph52) v(ph53) v(ph54) v(ph55) v(ph56) v(ph57) v(ph58) v(ph59) v(ph60) v(ph61) v(ph62) v(ph63)
.endc
