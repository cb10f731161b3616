* Gratingtap DLL in lock: tap crossings for DNL, INL and static phase error
.include lib/linearity_run.spice

* The trim table is not built yet, so the loop runs at the middle code.
.param code=8
.end
