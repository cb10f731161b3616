* Gratingtap DLL in lock at the middle trim code: tap crossings for INL over mismatch
.include lib/linearity_run.spice
.param code=8
.end
