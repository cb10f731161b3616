range probe
Vdd vdd 0 {vdd}
R1 vdd 0 1k
.control
op
print v(vdd)
.endc
.end
