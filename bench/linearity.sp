* Gratingtap DLL in lock: tap crossings for DNL, INL and static phase error
.include lib/linearity_run.spice

* The trim table is not built yet, so the loop runs at the middle code.
.param code=8

* The pump starts about 55 ns in and the pull-in from 25 mV takes about 60 cycles. The 250 ns
* waves of the CI run of commit bb52895, cut at 220 ns, still passed the settle check (tt moved
* 0.096 ps of the 0.2 allowed over its last 20 cycles) and read the same figures within 0.005 ps
* and 0.00001 LSB, so the run stops at 230 ns.
.tran 5p 230n 0 10p
.end
